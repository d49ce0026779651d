Design review findings
======================

This table lists the findings of the design review against the
alkali-lattice architecture and shows how each one is covered. Ids DR-1 to
DR-11 follow the numbering of the design review, and R2-1 and R2-2 are the
two cases of a second review. ST-1 to ST-5 come from the review of the
self-timing change, PR-1 to PR-4 from the review of the column and row
periphery, and SA-1 and SA-2 from measurements of the sense amplifier as built. For
each finding you can see the failing case, the fix and the test or run that
covers it. Where that test belongs to a later part of the work, the status
names the step from the architecture, Order of work. At present the bitcell
with its sizing and its bench, the layout library with its primitives and
its router, the 16 by 16 array, the sense amplifier, the column pair with
its periphery and its bench, the read path's measurements, the row
periphery with its bench, the sign-off configuration and CI exist. DR-1 and DR-6 are handled, DR-7, DR-8 and DR-9
are covered, DR-2 is handled for the bitcell, PR-4 is covered for the
column, PR-1 is covered for the row periphery, SA-1 is covered, SA-2 is open, PR-2 and PR-3 have their measurements, and every
other row is open.
The open cases R2-1 and R2-2 are also named in the reasons of their rows in
``signoff/pending``. No fix changes a limit of the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 14 30 8 26 20 12

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR-1
     - ``pulldown_narrow`` cannot fail read_snm
     - A ratio-1 cell (all devices 0.42/0.15) still reaches 126 mV to
       200 mV at mean minus 3 sigma at 1.62 V. That is far above the 50 mV
       row, so the fault passes.
     - high
     - The specification row is kept. The sizing code adds the design row
       ``read_snm_design`` (sized cell less a guard, about 250 mV) and the
       fault is aimed at it. The cell is never weakened for the catch.
     - The ``bitcell`` bench at the three 1.62 V corners for both cells,
       and the ``pulldown_narrow`` fault entry.
     - handled: the sizing sweep (``make sizing`` on 2026-12-25) ran the
       ratio-1 cells beside the chosen one on the schematic. In
       ``signoff run`` on 2026-12-25 the extracted ratio-1 cell passed the
       50 mV row and failed ``read_snm_design`` at tt, ss and ff, and the
       faults check caught ``pulldown_narrow``. The figures and the
       derivation of the design row's limit are in the bitcell guide,
       section The design's own read-stability floor.
   * - DR-2
     - CI time budget does not fit
     - The first estimate came to 200 to 270 CPU minutes against 60
       minutes on 2 cores. A later measurement put a small deck at about
       0.5 s, and the whole-macro pattern test now decides the budget.
     - high
     - One bitcell deck measures every figure. The ``[spice] init`` lines
       add the kit's fast settings and one thread, and decks use KLU.
       Faults rebuild only what they touch. The pattern test moves to the
       trimmed array if CI does not fit.
     - The pattern test timed on the first extracted column under a
       two-core ``taskset``, and the wall time CI prints for every run.
     - bitcell part handled: one deck prints every bitcell figure, the
       ``[spice] init`` lines carry the kit's settings and one thread, and
       the deck runs with KLU. The wall times of the 120 bitcell runs and
       the 240 sense-amplifier runs, of the three faults and of the whole
       job in the clean-clone run of ``.ci/run`` under ``taskset -c 0,1``
       are in the sign-off guide, section Run times. The
       offset bench was shortened before that run (the enable fires at
       0.2 ns and is read 1 ns later), which cut its share from about
       960 s. The cost of a cycle was timed at the read-path step (see
       PR-3), and the sign-off guide, section CI time budget, holds the
       table rebuilt from it. On those costs the budget does not close on
       2 cores, which the pending row of the pattern test names.
   * - DR-3
     - Replica timing misses ``replica_short`` or loses the split at ff
     - With k of 4 or more, a two-cell replica (62 ps against 96 ps at ss)
       moves the sense enable too little. With k of 1 or 2, D scales by
       x0.55 and the replica by x0.38, and the sense enable comes at or
       before the split at ff, 1.98 V, -40 C.
     - high
     - k = 3 for a split of 150 mV to 200 mV at ss, with D stated in the
       design note and the budget row set to 0.1 ns. The project adds its
       own sense-margin row at all six corners.
     - The ``access`` bench at six corners, the all-corner sense-margin
       row and the ``replica_short`` fault entry.
     - open, for the replica timing step
   * - DR-4
     - Entering or leaving standby starts an access
     - At ss the pulse starts about 90 ps after the edge, and the cs and we
       flip-flops settle about 260 ps after it. For about 170 ps the pulse
       sees the old cs, so a cycle with cs low, we high and addr 9 writes
       word 9.
     - high
     - Every input passes a latch that is transparent while clk is low,
       and the pulse is clk gated by the latched cs. The pattern test adds
       standby entry and exit with we high, and checks that dout holds
       while cs is low.
     - The ``pattern`` bench sequence.
     - open, for the whole-macro step
   * - DR-5
     - Leakage bench measures metastable cells
     - An operating point with no initial state leaves each cell at
       q = qb (0.73 V at 1.62 V). Each draws 6.9 uA, about 1.9 mA for 272
       cells against the 1 uA limit.
     - medium
     - The current is averaged only after every cell is written or set
       with ``.ic``. The figure fails unless every storage node is within
       10% of a rail.
     - The ``access`` bench and the tests of the leakage-state check.
     - open, for the whole-macro step
   * - DR-6
     - Tapless cells fail DRC and LVS on their own
     - Without taps, Magic extracts a floating nwell and nfet bodies on an
       untied substrate. netgen cannot match the bulks, and full DRC
       reports missing taps.
     - medium
     - The bitcell's wells are tapped inside the cell, with edge taps
       shared with the mirrored neighbour. Every demonstration cell
       carries its own taps, tap strip or guard ring.
     - ``signoff run`` on the bitcell, the array and the demonstration
       cells, which judges their DRC and LVS.
     - handled: the bitcell, ``bitcell_array_16x16``, the sense amplifier,
       the seven demonstration cells of the primitives and the sixteen
       route demonstration cells each carry their own taps and pass both
       DRC decks and LVS in ``signoff run``.
   * - DR-7
     - ``trunk_cut_dropped`` passes LVS as first written
     - Every router via has two cuts. Dropping one leaves trunk and branch
       joined, and netgen passes. Making the router raise instead crashes
       the build, which is no catch.
     - medium
     - The patch leaves out a whole two-cut trunk via after the router's
       checks, in a demo cell where that branch is a device terminal's only
       connection.
     - The ``trunk_cut_dropped`` fault entry on the trunk-and-branch demo
       cell.
     - covered: ``tests/faults/trunk_cut_dropped.patch`` leaves out the
       lowest trunk via of ``route_trunk_branch`` after the router's checks,
       the router has no switch for it, and the faults check of
       ``signoff run`` needs ``lvs:route_trunk_branch`` to fail. In a
       scratch run on 2026-12-25 the patched cell failed LVS (port d lacks
       two drains) while the cut-shape check still passed on its eight
       remaining vias.
   * - DR-8
     - Guard-ring count compared with the generator's own record
     - A patch that drops the ring call also drops the record, so zero
       expected taps match zero drawn. Otherwise the fault is caught by a
       missing input or by LVS, for the wrong reason.
     - medium
     - The expected counts are a committed file derived by hand from the
       footprint and the rule pitches. A missing ring, a gap, a missing
       layer or fewer contacts fail.
     - The tests of the guard-ring check and the ``guard_ring_deleted``
       fault entry.
     - covered: ``tests/cases/sense_amplifier_ring.toml`` holds the counts
       worked out by hand from the ring's footprint in the GDS and the cut
       pitches, which the sense amplifier guide lists in its section
       Guard-ring check. ``make ring`` checks them in CI, the
       check's tests fail a gap, a missing met1, a missing cut and a
       missing or unreadable GDS, and the ``guard_ring_deleted`` fault,
       which returns before the ring is drawn, is caught by the count
       (``found 0 licon``) in ``signoff run``.
   * - DR-9
     - First sense-amplifier pair misses its offset budget
     - A 0.5/0.3 finger has a threshold sigma near 20.5 mV. Two per half
       give a 3-sigma pair offset of 62 mV before the latch, against a
       budget below 50 mV.
     - medium
     - Two 1.0/0.3 fingers per half, drawn ABBA with dummies, for about
       34 mV. The budget is 45 mV with the latch and the error of a 40-run
       sigma.
     - The ``offset`` bench on the extracted sense amplifier.
     - covered: two fingers a side, drawn as two mirrored A B halves with
       shorted dummies, in a p tap guard ring. The fingers were 1.0/0.3
       until the offset bench read the amplifier in a read's conditions
       (SA-1), where that pair missed the budget, and they are now
       3.0/0.3. In ``signoff sim`` on commit b5eb40e the extracted cell's mean
       minus 3 sigma of 40 runs stays within the 45 mV budget for both
       signs at all six corners in a read's conditions, which the
       project's own offset rows hold. The figures are in the sense
       amplifier guide, section Offset.
   * - DR-10
     - Liberty comparison covers clock-to-out only
     - If the command's models checks cannot serve the macro, setup, hold,
       pin capacitance and leakage in the Liberty go unchecked.
     - low
     - The project's own comparison checks each of them at one point
       against an independent ngspice run.
     - The tests of the Liberty comparison.
     - open, for the views step
   * - DR-11
     - Smaller corrections
     - The bitline load is nearer 25 fF to 30 fF with the periphery wire.
       The slow-cold crossing lacked clock_to_out, though pfets are weaker
       at -40 C and 1.62 V. The installed ngspice starts several threads.
     - low
     - The load counts the periphery wire. The slow-cold crossing includes
       clock_to_out. Every run sets one thread.
     - The corner crossing runs and the ``[spice] init`` lines.
     - open, for the whole-macro step
   * - R2-1
     - Sense enable has 13 ps to 24 ps of margin at ff
     - A 60 ps to 80 ps split at ss with a 118 ps replica needs D of
       -58 ps to -38 ps. Scaled to ff, 1.98 V, -40 C, that leaves
       0.38 x 118 - 0.55 x 58 = 13 ps (24 ps at best). A 3% random
       difference on the 0.5 ns decoder path is 15 ps and loses the split.
       No row sees it, because the access and pattern benches have no
       mismatch and the all-corner row subtracts only the amplifier offset.
     - high
     - Set the split for margin at every corner with mismatch in the
       replica and cell paths, and add a Monte Carlo row for it. Then make
       the planted replica fault severe enough to fail. The design is never
       weakened to catch it.
     - A Monte Carlo timing row at every corner.
     - open, for the replica timing step
   * - R2-2
     - Trimmed pattern test misses a decoder fault
     - Only columns 0 and 15 are kept. There the checkerboard depends only
       on address parity, and marching ones leaves both columns at 0 for
       words 1 to 14. A fault where addresses 2 and 4 select one row passes
       with zero bit errors, and LVS passes if the schematic shares it.
     - medium
     - At one corner, two passes are added to the trimmed test. The first
       writes address bits 0 and 1 into the two columns and the second
       bits 2 and 3. All 16 words are read after each pass.
     - The ``pattern`` bench.
     - open, for the whole-macro step

Review of the self-timing change
--------------------------------

Findings ST-1 to ST-5 came from a review of the self-timing change by hand
calculation. Each is open for the replica timing step, and each names the
run that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 16 34 8 36

   * - Id
     - Finding
     - Fix
     - Severity
     - Covered by, and status
   * - ST-1
     - The sense-enable buffer's delay was counted nowhere, so
       ``replica_short`` passed
     - The read path carries an exact copy of the sense-enable chain, with
       a dummy load equal to the sense-enable net, and the design note
       states the difference between the chain and its copy at each corner.
     - critical
     - ``split_mc``, the sense_margin goal and the ``replica_short`` fault
       entry; open, for the replica timing step. ``build:cell:self_timing``
       must show the chain's copy.
   * - ST-2
     - The dummy decoder row drove a lighter load than a real row
     - The dummy row is a real row at the array edge, over 16 dummy cells
       (32 access gates) with open bitline contacts, and its predecoder gate
       carries a real one's load. D is stated from extraction at each
       corner.
     - critical
     - ``split_mc`` at six corners and the pattern test; open, for the
       replica timing step. ``build:cell:replica_bitline`` and
       ``build:cell:self_timing`` must show the dummy row's full load.
   * - ST-3
     - The replica's fixed load left ``replica_short`` passing
     - k = 2 (k = 1 since PR-2) with a detector trip near 2vdd/3, the
       replica's precharge and detector at the foot of its column with no
       periphery wire, and the fault's split predicted from the extracted
       capacitance.
     - major
     - The ``replica_short`` fault entry and the design note's prediction;
       open, for the replica timing step.
   * - ST-4
     - The CI budget overran 60 minutes on 2 cores, and ``split_mc`` was
       not in it
     - The budget is held as CPU minutes over 2 cores, ``split_mc`` runs
       one read on a reduced extracted deck, and each is timed under a
       two-core ``taskset`` before it is added.
     - major
     - The wall time that CI prints for every run, and the two-core timing
       runs at the column and replica steps; open. The sense amplifier's
       Monte Carlo now stands in CI at all six corners (see DR-2).
   * - ST-5
     - The trimmed array changed the loads that set the split
     - The trimmed array keeps every timing-path load, and it is compared
       once with the full macro at ss and ff, within 15 mV of split and
       10 ps of clock_to_out.
     - major
     - That comparison run, recorded with the choice of the trimmed form;
       open, for the whole-macro step. ``sram16x16:spec:pattern_errors``
       must show the kept loads if it runs on the trimmed array.

Second review
-------------

Cases R2-1 and R2-2 came from a second review, which read the architecture
and its specification without simulation. Each will be run with the
shortest simulation that would show it, once its block exists.

Review of the column and row periphery
--------------------------------------

Findings PR-1 to PR-4 came from a review of the Column periphery and Row
periphery sections before the column periphery was built, backed by three
small decks at ss, 125 C, 1.62 V.

.. list-table::
   :header-rows: 1
   :widths: 6 16 34 8 36

   * - Id
     - Finding
     - Fix
     - Severity
     - Covered by, and status
   * - PR-1
     - The access pulse fired again for as long as clk was high
     - The access is set by the rising edge of clk (a one-shot, or a
       flip-flop clocked by clk with the latched cs as data, cleared by the
       replica), and the input latches stay closed until the access has
       ended, not only while clk is high.
     - critical
     - Covered for the row periphery by the row bench at six corners
       (row periphery guide, section Row bench): the bench's reset is
       released a precharge time after it rises while clk is still high,
       and the rows ``row_accesses_per_edge`` (exactly one word-line pulse
       after each rising edge with cs high) and ``row_hold_errors`` (the
       inputs change 50 ps after every edge and, in two short-clock cycles,
       while the access outlasts the high phase) hold it. In the macro the
       pattern bench's write followed by cs low, then a read at the
       shortest clock-high time (architecture, Macro benches) will cover
       it, at ss and ff; that bench is open, for the macro step.
   * - PR-2
     - With the amplifier as built, k = 2 met neither ``split_mc`` nor the
       ``replica_short`` catch
     - k = 1. The amplifier's latch node (24 fF seen at its bitline input
       with en low) puts a read bitline near 35 fF against about 12 fF for
       the replica. Any load that tunes the replica is drawn with each
       replica cell, never at its foot, and the design note states both
       capacitances from extraction.
     - critical
     - The extracted bitline capacitances of the column pair,
       ``split_mc`` at six corners and the ``replica_short`` fault. The
       capacitances are measured (``make read-path`` on commit d6272c8 on
       2026-12-25, column periphery guide, section Bitline capacitance).
       A read bitline carries 58 fF to 61 fF when every node follows and
       43 fF to 47 fF at the pace of a read, because the latch node lags
       behind the isolation devices, against the 35 fF of the estimate.
       A replica bitline of 16 cells with its precharge and a detector
       would carry about 12.6 fF, so k = 1 gives about 150 mV at 1.62 V
       rather than 180 mV. ``split_mc`` and the fault are open, for the
       replica timing step.
   * - PR-3
     - The trimmed pattern test cost about five times its budget row
     - Each removed column becomes a load column (the two access devices
       alone on the word-line geometry, storage sides at the rails), and
       the CI budget table is rebuilt from timed cycles of the column pair
       and of the whole array with its column periphery.
     - high
     - The two timed cycles and the trimmed-against-full comparison. The
       cycles are timed (``make cycle-times`` on commit 05c6245 on
       2026-12-25: 2.25 s a cycle on the pair, 23.3 s on the eight-pair
       array and 6.6 s on a trimmed deck under ``taskset -c 0,1``), and the
       sign-off guide, section CI time budget, holds the rebuilt table and
       the pattern test's form. On these costs the budget does not close
       on 2 cores, which ``signoff/pending`` names. The trimmed-against-full
       comparison is open, for the whole-macro step.
   * - PR-4
     - The sense enable fired in writes, so dout took the write data
     - The sense-enable chain's input is gated by the latched read, with
       the same gate in the read path's copy of the chain. The write pulse
       and the access reset are taken from the detector before that gate.
     - medium
     - The column bench's disturb check and the pattern bench's check that
       dout after each write equals dout before it. Covered for the
       column: see below. The pattern bench is open, for the whole-macro
       step.

PR-4 is covered for the column. The ``column`` bench writes into each
column the opposite of the dout that it shows, with the sense enable held
low in writes as the macro's read gate will hold it, and counts the writes
after which dout changed. In ``signoff run`` on commit 9899ce8 on
2026-12-25 the row ``column_write_disturb`` was 0 at all six corners on the
extracted column pair. A scratch run of the same bench on the pair's
schematic with the sense enable also fired in the writes, as PR-4's failing
case does, gave ``dout_write_disturb`` = 2, so the count sees the failure.
The column guide, section The column bench, gives the figures.

Measurement of the sense amplifier as built
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 16 34 8 36

   * - Id
     - Finding
     - Fix
     - Severity
     - Covered by, and status
   * - SA-1
     - The offset bench's ideal bitline sources under-read the offset
     - The offset bench drives the amplifier from the column's extracted
       bitline capacitance, discharged as a cell would, with the enable
       edge of the sense-enable chain, and the offset rows are judged
       there. Where the 45 mV budget is exceeded, the amplifier is changed,
       never the budget.
     - medium
     - The offset bench in a read's conditions at six corners and the
       sense-margin rows that read it; covered. The ``offset`` bench now
       drives the extracted amplifier from the odd column's extracted
       bitline capacitance in front of the isolation devices, discharged
       by a bitcell's read current, with the enable from an inverter into
       the enable net of eight pairs (a 104 ps rise at ss, 1.62 V), after
       an earlier read with the column's precharge timing. There the
       1.0/0.3 input pair's tails were 48 mV to 51 mV, over the budget,
       and the pair was widened to 3.0/0.3 fingers. In ``signoff sim`` of
       the bench on commit b5eb40e on 2026-12-25 the tails are -23.5 mV to
       -34.0 mV at the six corners and the offset rows are met. The same
       draws with ideal bitline sources give tails of -13.7 mV to
       -17.6 mV, which the sense amplifier guide, section Offset, keeps for
       comparison.
   * - SA-2
     - 5 fF capacitors stand in for the output latch
     - Measure the offset with the extracted output latch
     - medium
     - Open: its enable coupling shifts the offset negative (sense
       amplifier guide, section Offset)
