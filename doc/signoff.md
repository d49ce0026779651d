# Sign-off guide

`sram16x16` is signed off by `signoff`, the project's sign-off tool, on the configuration `signoff/sram16x16.toml`. The configuration includes the locked specification, `signoff/sram16x16.limits.toml`, which is never edited here, and adds the project's own rows, benches and planted faults. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, and no release is cut while that list holds a row.

## What make test runs

`make test` runs five steps and prints the wall time and exit status of each.

| Step | What it checks |
|---|---|
| build | every layout and netlist is written, as by `make` |
| cut-check | every router via of the routed cells is a pair of cuts, and at least as many router vias are found as the registry gives for the cell (the router guide describes the check) |
| ring-check | the sense amplifier's guard ring is closed and carries its hand-worked cut counts (sense amplifier guide, section Guard-ring check) |
| unit-tests | the unit tests under `tests`, as `make unit` runs them |
| signoff | `signoff run signoff/sram16x16.toml`, then the wall time of every bench from its run folders (`scripts/bench_times.py`, which fails if a bench did not run), then the rows of `signoff/pending` |

`signoff` exits with status 0 on `SIGNOFF OPEN` as on `SIGNOFF PASS`, so a `make test` that succeeds does not mean that the macro is signed off. The verdict is the last line of the sign-off's output.

## What signoff run judges

For every cell of the configuration that is laid out, `signoff run` judges the following.

| Check | What must hold |
|---|---|
| DRC | no error in the kit's KLayout deck or in Magic's full rules |
| LVS | netgen matches the layout to its schematic, with the pins and the device sizes |
| extraction | the cell is extracted, with R and C for the bitcell, the sense amplifier, the column blocks and the column pair, and the benches simulate that netlist |
| specification rows | each row's figure meets its limit at its corners, over the mismatch samples that the row states |
| planted faults | each fault, applied and built on its own, makes its named check fail |

The specification's rows are measured by three benches, `bitcell` on the extracted bitcell, `offset` on the extracted sense amplifier and `column` on the extracted column pair. The bitcell guide, the sense amplifier guide and the column periphery guide describe them.

| Fault | What it plants | What must catch it |
|---|---|---|
| `pulldown_narrow` | the bitcell's pull-down at the access width | the row `read_snm_design` |
| `trunk_cut_dropped` | the lowest trunk via of `route_trunk_branch` left out after the router's checks | LVS of `route_trunk_branch` |
| `guard_ring_deleted` | the sense amplifier's guard ring left undrawn | the guard-ring check (`found 0 licon`) |

## Status

The run that `make test` makes ends `SIGNOFF OPEN`. The bitcell, the 16 by 16 array, the sense amplifier, the precharge, write driver, data latch and output latch, the column pair, the demonstration cells of the primitives and the route demonstration cells pass DRC in both decks, LVS with pins and device sizes, and extraction. The bitcell meets the read_snm and write_trip rows at tt, ss and ff after extraction and the project's `read_snm_design` row. The sense amplifier's offset is measured on the extracted cell at all six corners in a read's conditions (the column's bitline capacitance discharged by a cell, the enable from a driver of the whole enable net) and meets the project's budget rows. The column pair reads and writes its far and near rows at all six corners with no read error and no write that disturbs dout, which the project's rows `column_read_errors` and `column_write_disturb` hold. Its output latch misses the architecture's target for the time from the sense enable to dout, which the row `column_sense_to_dout` shows and `signoff/pending` lists with the measured figure. The row periphery (input latches, access control, both predecoders, the decoder pair and their assembly) passes DRC, LVS and extraction, and its bench on the extracted periphery and array meets the project's rows for the accesses per clock edge, the hold errors, the standby word lines, the word-line glitch and the clock-to-word-line budget at every corner. The decoder's path mismatch misses its row at ss and ff, which `signoff/pending` lists with the measured figures. The planted faults `pulldown_narrow`, `trunk_cut_dropped` and `guard_ring_deleted` are caught.

The macro's rows other than these have no bench yet, and the macro, the self-timing, the views and the replica fault are not built. Each of these is a row of `signoff/pending`, which gives its reason.

The figures of each block are in its guide: the bitcell's in the bitcell guide, section Figures, the array's in the bitcell array guide, section Sign-off, the sense amplifier's in the sense amplifier guide, sections Offset and Resolution, the column pair's in the column periphery guide, section The column bench, and the row periphery's in the row periphery guide, section Row bench.

## Run times

In the `signoff` output the time on the `spec` line is the wall time of every bench's runs (the bitcell Monte Carlo, 3 corners of 40 runs; the sense amplifier's, 6 corners of 40 runs; the column bench and the row bench, one run at each of the six corners; and the decoder's path-mismatch deck, 2 corners of 40 runs), and the time on the `faults` line is that of the three faults, each a run of its own. After the sign-off, `make test` prints each bench's wall time from its run folders. The times below are from `.ci/run` on a clean clone of commit b7b617f held on 2 cores (`taskset -c 0,1` of 8), with an empty HOME, from 01:05 to 01:47 UTC on 2026-12-26. Other simulations ran on the other cores meanwhile.

| Part | Wall time |
|---|---|
| build, cut check and ring check | 32 s |
| unit tests, 844 at that commit | 34 s |
| layout checks, DRC, LVS and extraction of 37 cells | 12 s, 29 s and 29 s |
| `spec` line, all five benches | 2160 s |
| the bitcell bench, 120 runs | 200 s |
| the offset bench, 240 runs of about 3.6 s | 441 s |
| the column bench, 6 runs of about 112 s | 356 s |
| the row bench, 6 runs of about 256 s | 813 s |
| the path-mismatch deck, 80 runs of about 10 s | 442 s |
| `faults` line, the three planted faults | 288 s |
| the whole job | 2522 s (42.0 minutes) |

The row bench is the dearest run so far. Its deck holds the array's 1,536 devices with their capacitance and the extracted row periphery with its resistance, and steps through 21 cycles of 3.5 ns.

## CI time budget

CI must end within 60 minutes on 2 cores. The table below holds each step's cost on 2 cores, measured where the step exists and estimated from measured costs where it does not. It replaces the architecture's first estimate, whose pattern-test row was the least certain.

The cost of one access cycle was measured on three decks at ss, 1.62 V, 125 C, each a write and a read (the first two cycles of the column bench, with its sources, `.ic` and 50 ps step limit), each run alone under `taskset -c 0,1` three times between 19:45 and 19:50 UTC on 2026-12-25 by `make cycle-times` on commit 05c6245. The table gives the median. The eight-pair deck is eight extracted pairs on shared word lines and controls, and it reads back all 16 columns. The trimmed deck keeps the nearest and farthest pairs and puts six load pairs between them, each load column the two access devices of every row alone, as the architecture's CI time budget describes it. It is an estimate of the pattern test's deck, without the decoder, the replica column and the dummy row.

| Deck | MOSFETs | resistors | capacitors | nodes | set-up (s) | transient (s) | s per 5 ns cycle |
|---|---|---|---|---|---|---|---|
| `cycle_pair`, the extracted pair | 322 | 2261 | 4279 | 1354 | 1.45 | 4.49 | 2.25 |
| `cycle_array8`, eight extracted pairs | 2576 | 18088 | 34232 | 10776 | 28.0 | 46.6 | 23.3 |
| `cycle_trimmed`, two pairs and six load pairs | 1028 | 4522 | 8558 | 2700 | 3.6 | 13.1 | 6.6 |

The set-up of the eight-pair deck is mostly the operating point with `.ic` on every cell (1.9 s without it), so the macro's benches will write their cells rather than set them. Of the transient's time points, about two thirds come from the 50 ps step limit, so a cycle's cost grows with the clock period.

The pattern test runs 100 cycles at each corner (three patterns of 16 writes and 16 reads, and four cycles of standby entry and exit), and 64 more at one corner for the two address passes of the trimmed array. The rest of the macro (decoder, access control, input latches, replica column and dummy row, about 460 devices) is expected to raise the cost of a cycle by about 1.18 on the full array and 1.54 on the trimmed one. With every corner as slow as ss and the bench's 5 ns clock, that gives the following.

| Form of the pattern test | per corner | six corners, CPU | six corners on 2 cores |
|---|---|---|---|
| full macro, eight pairs | 46 min | 278 min | 139 min |
| trimmed array | 17 min (28 min at the corner with the address passes) | 113 min | 57 min |

The pattern test in CI is therefore the trimmed array, and the full macro's pattern test runs outside CI at every corner through `make pattern-full` (not written yet). Its clock period will be set from the measured clock_to_out with margin, and the cost of a cycle falls with it. At a 3 ns period the trimmed test is expected near 34 minutes on 2 cores.

| Step | on 2 cores | how it is known |
|---|---|---|
| install, build, cut and ring checks, unit tests | 1 min | measured, see Run times |
| DRC, LVS and extraction of every cell | 1 min | measured, see Run times |
| bitcell Monte Carlo, 3 corners of 40 runs | 3 min | measured |
| sense amplifier Monte Carlo, 6 corners of 40 runs | 7 min | measured |
| column bench, 6 corners | 6 min | measured |
| row bench, 6 corners | 14 min | measured |
| decoder path mismatch, 2 corners of 40 runs | 7 min | measured |
| three planted faults | 5 min | measured |
| `split_mc`, 40 runs of one read at six corners on the reduced deck | 8 min | estimated from the pair's cost of a cycle and set-up (about 4 s a run) |
| access bench, six corners | 15 min | estimated from the eight-pair cycle, about 10 cycles a corner and a standby window taken from an operating point |
| pattern test on the trimmed array, 3 ns clock | 34 min | estimated above |
| the fourth planted fault, `replica_short` | 3 min | estimated as one run of `split_mc` at one corner |
| total | about 104 min | 44 minutes measured, 60 estimated |

The budget does not close on 2 cores. Without dropping a row, a corner or a fault, three levers remain. Two are for the whole-macro step, and the third is the row bench's: its array could be set to its written state by a short write rather than `.ic`, and its 21 cycles share one operating point that takes a large part of each run. The pattern test can run with a longer step limit than the column bench's 50 ps, because bit errors are a logic figure (the column bench's flips and splits moved by under 2% between 10 ps and 50 ps limits), and the access bench can take its standby current from an operating point of the written state instead of a long transient. Until then the row `sram16x16:spec:pattern_errors` in `signoff/pending` names the overrun.
