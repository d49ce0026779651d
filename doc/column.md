# Column periphery guide

![column_pair layout](column_pair.png)

Each column of the periphery reads and writes one bit of every word. Its unit is the column pair (`column_pair`), two columns of sixteen bitcells with, for each column, a precharge, a write driver, a data latch, a sense amplifier and an output latch. The sense amplifier is two columns wide, so the pair stacks two amplifier tiers: the lower tier serves the even column and the upper tier the odd one. The macro will tile eight pairs side by side, and the column bench runs the same cell.

In a read, the precharge is turned off, the word line rises, and the selected cell pulls one bitline of its pair down. When the sense enable rises, the amplifier's isolation devices open and its latch regenerates the split into a full swing on its two latch nodes. The output latch is set or reset from those nodes while the sense enable is high, and holds dout until the next read. In a write, the data latch holds din, the write pulse turns on the write driver's two stacks, and one bitline of the pair is pulled to vss while the word line is high. The sense enable stays low in a write, because the macro gates it with the latched read (design review PR-4), so dout is left as it was.

## Ports

| Port | Direction | Function |
|---|---|---|
| wl0 to wl15 | in | word lines, on met2 at the west edge |
| bl0, blb0, bl1, blb1 | inout | the two bitline pairs, labelled on met1 between the precharge and the array, for benches |
| din0, din1 | in | write data, on met3 at the south edge. din has no hold delay: it must stay stable until latch_enable_b has risen at the column pairs, several gate delays after the rising edge of clk, and a din that changes earlier is written in place of the sampled one |
| dout0, dout1 | out | read data, on met3 at the south edge |
| precharge_b | in | precharge and equalise while low |
| write_pulse | in | write enable pulse, active high |
| sense_enable | in | fires both amplifiers and opens the output latches |
| latch_enable_b | in | data latches transparent while low |
| vdd, vss | inout | supplies |

The control lines and the supplies run across the pair on horizontal straps and rails that reach both side edges, so that pairs abut into the full width. vdd, vss and sense_enable are drawn in several such pieces (the tiers, the bands of latches and drivers, and the array), and the level above joins them, as the sign-off entry's `joined` list states. The clock does not enter the pair: the latch enable that the access control makes carries it.

## Blocks

| Block | Circuit | Devices, W / L (um) |
|---|---|---|
| `precharge` | two pfets from vdd to the bitlines and an equaliser across them, on `precharge_b` | three pfets 1.0 / 0.15 |
| `write_driver` | on each bitline an nfet on `write_pulse` in series with an nfet on the data (blb) or its complement (bl), the complement made inside from `din` | four nfets 3.0 / 0.15, inverter 0.42 and 0.84 / 0.15 |
| `data_latch` | transmission-gate latch, transparent while `latch_enable_b` is low, with a clocked-inverter keeper | nfets 0.42 / 0.15, pfets 0.42 and 0.84 / 0.15 |
| `sense_amplifier` | latch-type with PMOS isolation (see the sense amplifier guide) | |
| `output_latch` | NAND set-reset latch, set by sense_enable and not db, reset by sense_enable and not d, with an output driver for 20 fF | inputs 0.42 and 0.84 / 0.15, gates 0.84 / 0.15, driver 1.0 and 2.0 / 0.15 |

Each block has its schematic in `xschem/` (typed out from its device table by `xschem/typed_schematics.py`), its generator in `sram/`, and its own entry in the sign-off configuration, where it passes DRC in both decks, LVS with sizes and RC extraction. The pair's schematic, `sram/column_pair.spice`, is typed out by `sram/column_pair.py`. The pair's own 34 vias, drawn by the router's via code, are two-cut stacks, and the cut check in `make test` counts them.

Every block is one column wide (5.1 um) except the amplifier, and each keeps to the same rules so that it abuts its own mirror image and the bands above and below it. Shared inputs and supplies are met2 rails across the whole width, the bitline cells carry the bitlines as met1 strips at the bitcell's positions from edge to edge, no block uses met4, and met3 holds only the pins that the pair lands its lines on.

| Block | Size (um) | Area (um2) | Pins the pair reaches |
|---|---|---|---|
| `precharge` | 5.100 x 2.855 | 14.56 | bitline strips, the column vdd strip that meets the array's, met2 rails |
| `write_driver` | 5.100 x 7.145 | 36.44 | bitline strips, din as a met3 pad, met2 rails |
| `data_latch` | 5.100 x 8.630 | 42.99 | d as a met3 strip from the south edge, q as a met3 pad, met2 rails |
| `output_latch` | 5.100 x 17.180 | 85.58 | d and db as met2 bars across the top, q as a met3 pad, met2 rails |
| `sense_amplifier` | 10.200 x 18.230 | 177.33 | its bitline bars from the side on met2, its output trunks on met3, its enable bar on met3 |
| `column_pair` | 10.200 x 105.980 | 1081.0 | |

The areas are the `CELL.area_um2` figures of `signoff run` on commit d6272c8. The latches are tall because the library's series stack gives every finger one gate, so each device of a gate stands as a stack of its own with its bars, and the rows need routing channels between them. The output latch alone is 17.2 um, and the column periphery comes to 80.6 um against the architecture's estimate of about 50 um.

## Floorplan

The pair is 10.2 um wide, two bitcell columns, and the even column's cells are mirrored to make the odd column's. From the south edge up, the bands are:

| Band | Cells | Gap above it | What the gap carries |
|---|---|---|---|
| data latches | `data_latch`, `data_latch` mirrored | 0.4 um | |
| output latches | `output_latch`, `output_latch` mirrored | 2.4 um | the channel that turns the amplifiers' outputs onto the latches' input bars |
| lower tier | `sense_amplifier`, serving column 0 | 1.5 um | the lower amplifier's enable strap; the upper amplifier's outputs turning onto their tracks |
| upper tier | `sense_amplifier` mirrored, serving column 1 | 2.6 um | the upper amplifier's enable strap; the four bitlines turning onto their tracks |
| write drivers | `write_driver`, `write_driver` mirrored | 0.4 um | |
| precharge | `precharge`, `precharge` mirrored | 1.0 um | the bitlines and the column vdd lines joining the array |
| array | 16 rows by 2 columns of `bitcell_6t` | | |

Above the upper tier the bitlines run on met1 at the bitcell's own positions, through the precharge and write driver, which carry them as met1 strips. In the gap over the upper tier each line turns onto a met3 track. Column 0's lines take the outer tracks, 0.87 um from each side edge, and pass over the whole upper tier into the lower amplifier, which they enter from its two sides on met2. Column 1's lines take the inner tracks, 1.52 um from each side edge, and enter the upper amplifier the same way. So bl and blb of each column run on the same metal at mirror images about the pair's centre, over mirror-image neighbours, and the two lines of a pair differ only in the first turn, where blb0 crosses 4.7 um of the pair on met2 and bl0 0.4 um.

The upper amplifier's two output trunks leave its bottom on met3, turn outwards onto the inner tracks and pass over the lower tier, again as mirror images. In the channel above the output latches the four outputs turn onto the latches' input bars on met2. The latched data rises from each data latch to its write driver on a met4 track at 2.15 um from the side edge, and each output latch's dout falls on met4 to a met3 pin on the south edge. The amplifiers leave 2.2 um free on met2 and met3 at each side, and 2.8 um on met4, which is where every line that passes a tier runs.

## The column bench

The `column` bench (`benches/column.sp`, with `benches/column_post.py` and `sram/column_figures.py`) runs on the extracted `column_pair` with R and C at the six corners. Its precharge, word lines, write pulse, sense enable, latch enable and data come from the bench's own sources with fixed timing. They stand in for the row periphery and the self-timing until the macro exists, so the bench shows that the column works when it is driven this way, not that the macro's control logic drives it so.

Each 5 ns cycle starts at t0 = 1 ns + 5 ns x k, and every edge takes 50 ps.

| Signal | Timing in each cycle |
|---|---|
| latch_enable_b | high (latches closed) from t0 to t0 + 2.5 ns; din moves at t0 + 2.7 ns, and in a write it also swings to the opposite value from t0 + 0.4 ns to t0 + 1.4 ns |
| precharge_b | high (precharge off) from t0 + 0.2 ns to t0 + 2.2 ns |
| word line | high from t0 + 0.6 ns to t0 + 1.6 ns |
| write_pulse, writes only | high from t0 + 0.3 ns to t0 + 1.7 ns |
| sense_enable, reads only | rises 100 ps after the word line's midpoint, falls at t0 + 2.0 ns |

The eight cycles write 0 and then 1 into row 15, the row farthest from the periphery, and into row 0, the nearest, in both columns, and read each back. Column 1 always gets the opposite of column 0's data, and every write writes the opposite of the dout that the column shows before it, so a write that leaked onto dout would change it (design review PR-4).

| Cycle | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| operation | write row 15 | read row 15 | write row 0 | read row 0 | write row 0 | read row 0 | write row 15 | read row 15 |
| data (column 0, column 1) | 0, 1 | | 1, 0 | | 0, 1 | | 1, 0 | |

Every storage node starts from a fixed pattern with `.ic`, because an operating point from nothing leaves each symmetric latch at its metastable point. At 41 ns the clock stops with every word line low, the precharge on and the latches closed, and the supply current is averaged from 300 ns to 500 ns. The current settles for a few hundred nanoseconds after the clock stops, while the stack nodes of the latches and the amplifiers' tails leak to their levels.

| Figure | What it is |
|---|---|
| `read_errors` | reads whose dout, in either column, differs at the end of the cycle from the data last written to that row |
| `dout_write_disturb` | writes after which a column's dout differs from its value before the write |
| `split_mv` | the smaller bitline split, over the two reads of row 15 and both columns, at the midpoint of sense_enable |
| `write_flip_ps` | from the word line's midpoint to q crossing qb in the writes of row 15, the slowest |
| `sense_to_dout_ps` | from the sense enable's midpoint to dout crossing half the supply, into 20 fF, in the reads of row 15, the slowest |
| `written_bitline_mv` | the bitline being written, 150 ps after the word line's midpoint in the writes of row 15, the highest |
| `precharge_mv` | the split left between a column's bitlines as the word line of the read after each write starts to rise, the largest |
| `standby_na` | the average vdd current of the pair over the standby window |

The standby figure is printed only when every storage node of the 32 cells and both output latches' held nodes stayed below 10% or above 90% of the supply over the whole window (design review finding 5). Otherwise the post script fails the run. That check is in `sram/column_figures.py` with its tests in `tests/test_column_figures.py`.

The project's rows `column_read_errors` and `column_write_disturb` hold the first two figures at 0 at every corner, and `column_sense_to_dout` holds the output latch to the architecture's target at ss, 1.62 V, 125 C. The other figures are printed for the architecture's block targets and for the read-path and replica steps, which will set the sense enable from a replica instead of a fixed delay.

| Corner | read errors | write disturbs | split (mV) | write flip (ps) | sense to dout (ps) | written bitline (mV) | precharge (mV) | standby (nA) |
|---|---|---|---|---|---|---|---|---|
| tt, 1.62 V, 25 C | 0 | 0 | 274.4 | 75.9 | 738.6 | 28.3 | 3.89 | 4.50 |
| tt, 1.98 V, 25 C | 0 | 0 | 417.7 | 62.9 | 509.4 | 15.9 | 4.39 | 7.25 |
| ss, 1.62 V, 125 C | 0 | 0 | 176.1 | 113.8 | 886.1 | 73.1 | 3.71 | 68.6 |
| ss, 1.98 V, 125 C | 0 | 0 | 277.0 | 90.3 | 627.0 | 62.9 | 4.23 | 101.4 |
| ff, 1.62 V, -40 C | 0 | 0 | 397.3 | 57.0 | 615.9 | 7.6 | 3.94 | 2.03 |
| ff, 1.98 V, -40 C | 0 | 0 | 584.7 | 47.9 | 427.8 | 4.9 | 4.44 | 2.71 |

These are from `signoff run signoff/sram16x16.toml` on commit d6272c8 on 2026-12-25, and each corner's run took about 2 minutes (`make test` prints every bench's wall time after the sign-off). The sense amplifier's input pair (3.0/0.3 fingers) and the write driver's pull-downs (3.0/0.15) were widened at the read-path step. The wider pair put more latch-node capacitance on the bitlines and raised the written bitline at ss, 1.62 V from 95.5 mV to 111.4 mV (`signoff sim` of the column bench on commit bdca2ea), and the wider driver brought it to 73.1 mV.

| Block | Target at ss, 1.62 V, 125 C (architecture) | Measured |
|---|---|---|
| precharge | a bitline at 0 V after a write back within 10 mV of its partner before the next word line rises | 3.7 mV, met |
| write driver | the bitline below 100 mV within 150 ps of the word line | 73.1 mV, met |
| data latch | din held through the whole access | din swings to the opposite value during every write, and every read returned the latched data, met |
| output latch | dout valid within 0.4 ns of the sense enable into 20 fF | 886.1 ps, not met |

The output latch misses its target, and the row `column_sense_to_dout` stands in `signoff/pending`. In the first read of row 15 at ss, 1.62 V, in column 0, probed on 2026-12-25 by a copy of the bench with more measures (`signoff sim` of the extracted pair, before the input pair was widened), the amplifier's latch node crossed half the supply 200 ps after the sense enable, and then the latch's input inverter, its gating gate, its set-reset gate and its driver took 170, 120, 170 and 190 ps. Four gates after the amplifier cannot meet 0.4 ns at a corner where a fanout-of-4 inverter takes 84 ps, and they also miss the timing budget's 0.8 ns for the amplifier, the latch and the driver together, so the latch is to be redrawn with fewer or larger stages. The clock-to-out limit of 6 ns leaves room for the 0.5 ns that this costs against the budget's 2.4 ns. The standby figure is the pair's own. The macro's standby_leakage row is judged at tt, 25 C, where eight pairs would draw about 58 nA at 1.98 V against the 1 uA limit, and the output and data latches draw most of it.

The write driver has pulled the bitline down before the word line rises, so the cell turns over at once. While it turns over, the cell's access device pulls against the driver's two series devices, and in the same runs the bitline sat at 89 mV to 93 mV at the flip at ss, 1.62 V (the bench's `low_bitline` measures).

## Bitline capacitance

`benches/bitline_capacitance.sp` measures the capacitance on each bitline of the extracted pair, and on the parts of it, with every block as a read finds it before the sense enable: word lines low, precharge off, write pulse and sense enable low, din at rest. Each line in turn carries a 1 V AC source on the supply while every other source is an AC ground, and the capacitance is the source's imaginary current over 2 pi f. The amplifier's latch node sits on the bitline through the isolation devices, and its floating tail follows slowly through the input pair, so the figure depends on the pace. At 10 MHz every node follows, and at 1 GHz, the pace of a read, the latch node lags. The figures below are from `make read-path` on commit d6272c8 on 2026-12-25, at tt, 1.62 V, 25 C with the bitlines at the supply (at the supply less 0.2 V they are under 0.5% lower at 10 MHz and about 9% lower at 1 GHz).

| Line | 10 MHz (fF) | 1 GHz (fF) |
|---|---|---|
| bl0, the even column, over the upper tier | 58.5 | 45.1 |
| blb0 | 60.3 | 46.5 |
| bl1, the odd column | 58.5 | 43.0 |
| blb1 | 60.7 | 44.5 |

| Part, bl side (blb side) | 10 MHz (fF) | 1 GHz (fF) |
|---|---|---|
| 16 cells and their wire, the edge column of `bitcell_array_16x16` | 8.1 (8.6) | 8.1 (8.6) |
| `precharge` | 2.7 (3.0) | 2.7 (3.0) |
| `write_driver` | 3.3 (3.3) | 3.3 (3.3) |
| `sense_amplifier` with en low, 5 fF on each latch node | 38.8 (38.9) | 26.7 (26.7) |
| the output latch's input, each | 3.5 | 3.5 |
| the rest on bl1 (blb1), the wire through the bands and the amplifier's outputs | 5.5 (6.9) | 2.2 (2.9) |

The amplifier carries two thirds of a read bitline. The even column's lines are about 2 fF larger at 1 GHz than the odd column's, for the pass-over wire, and blb is 1.5 fF to 2.2 fF larger than bl in each column. The cells and the precharge give 0.8 fF of that, and in column 0 blb0's first turn is 4.7 um of met2 against 0.4 um for bl0. The architecture estimated about 35 fF for a read bitline.

Two discharges of bl1 by a constant current (`tests/cases/bitline_discharge.sp`, the second method) give the capacitance over its first 0.2 V. At 2 uA, slow enough for every node to follow, it is 57.1 fF, 2% under the 10 MHz figure. At 100 uA, about a cell's read current at tt, the line falls 0.2 V in 56 ps and shows only 27.7 fF, because over that time the latch node has not followed yet.

A replica bitline of 16 cells with only its precharge and its detector at the foot carries no latch node, so its capacitance does not depend on the pace. From the same extractions it is 8.1 fF for the cells and their wire, 2.7 fF for the precharge, and 1.8 fF for a detector of a 1.68/0.15 pfet and a 0.42/0.15 nfet (not yet drawn), or 12.6 fF, against the architecture's estimate of about 12 fF. Over the 1 GHz figures, C_replica/C_bitline is 0.27 to 0.29, so k = 1 gives a split of about (vdd/3) x 0.28, or 150 mV at 1.62 V, against the architecture's 180 mV.

The split in the column bench was compared once with a hand calculation. A DC operating point of the extracted cell with its word line high and both bitlines at the supply (`tests/cases/cell_read_current.sp`, run by `make read-path`) draws 71.0 uA at ss, 1.62 V, 125 C. Over the bench's 100 ps from the word line's midpoint to the sense enable's, that current takes I t / C off a line.

| Read at ss, 1.62 V | line | C at 1 GHz (fF) | I t / C (mV) | column bench (mV) |
|---|---|---|---|---|
| row 15, column 0 | bl0 | 45.1 | 157.6 | 206.4 |
| row 15, column 1 | blb1 | 44.5 | 159.7 | 199.6 |
| row 15 again, column 0 | blb0 | 46.5 | 152.7 | 176.1 |
| row 15 again, column 1 | bl1 | 43.0 | 165.2 | 216.1 |

The bench's split is 13% to 24% above the hand calculation. Two effects that the calculation leaves out both raise it: the line that the cell discharges sees less than its 1 GHz capacitance over the first tens of picoseconds, as the fast discharge shows, and the bitlines start about 0.1 V above the supply after the precharge turns off. With the 10 MHz figures the hand calculation would read 31% to 44% low. The smallest split, 176.1 mV, is on the largest line, blb0.

## Second methods

Two figures were compared once with a second method on the extracted cells, at ss, 1.62 V, 125 C and tt, 1.98 V, 25 C, by `make column-methods` on commit 9899ce8.

The write flip was first set beside the bitcell's write trip. The low bitline at the flip, 112 mV at ss and 138 mV at tt, lies far below the extracted cell's write trip without mismatch (535.4 mV at ss, 1.62 V in the bitcell guide), as it must for the cell to flip, but that does not bound the flip time. The flip time was therefore compared with the extracted cell alone (`tests/cases/column_write_flip.sp`), with bl held at the bench's level at the flip and the bench's 50 ps word-line edge.

| Figure | ss, 1.62 V, 125 C | tt, 1.98 V, 25 C |
|---|---|---|
| `write_flip_ps`, column bench | 117.6 ps | 63.9 ps |
| the cell alone, bl held at 112 mV and 138 mV | 106.2 ps | 59.4 ps |

The bench is 11% and 8% slower. The pair's word line comes through the extracted wire from the west edge and its bitline is not held, which the cell alone leaves out.

The standby current was compared with the sum of every block's current from an operating point, each block on its own sources in the state that the bench leaves at standby (`tests/cases/column_standby.sp`, one cell in each state standing for sixteen).

| Figure (nA) | ss, 1.62 V, 125 C | tt, 1.98 V, 25 C |
|---|---|---|
| `standby_na`, column bench | 67.6 | 6.79 |
| sum of the blocks | 65.9 | 5.32 |
| 32 cells | 2.93 | 0.60 |
| two output latches | 40.8 | 3.06 |
| two data latches | 17.5 | 1.27 |
| two write drivers | 4.49 | 0.32 |
| two sense amplifiers | 0.11 | 0.03 |

The bench reads 3% above the sum at ss and 28% above it at tt. The gap at tt, where every current is smallest, was not traced further. Both comparisons would show a factor of 2 or a figure taken on the wrong edge. The split is checked by a second method in the read-path step.

## Rerunning

`make` builds every cell, `make test` signs them off with the rest of the project, and `signoff sim signoff/sram16x16.toml column` runs the column bench alone at the six corners on the extracted pair (about 2 minutes on 6 cores). `make column-methods` runs the two second methods above once on the extracted cells, through a configuration in `build/` that adds their decks to the sign-off's. `make read-path` runs the capacitance deck, the two discharges, the cell's read current at the six corners and the offset with ideal bitline sources, through `tests/cases/read_path.toml`, which includes the sign-off's configuration. `make cycle-times` times one write and one read on three decks for the CI time budget (sign-off guide). `make png` draws the picture at the top.
