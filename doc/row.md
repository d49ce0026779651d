# Row periphery guide

![row_periphery layout](row_periphery.png)

The row periphery starts every access and picks its word line. It sits west of the array, as tall as a column pair (105.98 um), and holds the input latches for cs, we and addr, the access control, a gated and an ungated 2-to-4 predecoder, and eight decoder pairs that drive the sixteen word lines. The macro abuts it to the first column pair, whose word lines, precharge_b, write_pulse and latch_enable_b it meets on its east edge.

An access starts on the rising edge of clk when the latched cs is high. A one-shot on the edge sets a set-reset stage, whose output is the access. The access turns the precharge off, enables the gated predecoder, and, with the latched we, gives the write pulse. The gated predecoder decodes addr1 and addr0, the ungated one addr3 and addr2, and each decoder row combines one line of each in a NAND2 followed by its word-line driver, so exactly one word line rises. A reset input ends the access. In the macro the replica path will drive it, and until then the row bench drives it from its own source. The input latches are transparent only while clk is low and no access runs, so an access keeps the address, cs and we that it started with even when it outlasts the high phase of the clock (design review PR-1).

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | every access starts on its rising edge |
| cs, we | in | chip select and write enable, latched |
| addr0 to addr3 | in | word address, latched |
| reset | in | ends the access; the replica path's detector in the macro |
| wl0 to wl15 | out | word lines, on met2 at the array's rows on the east edge |
| precharge_b | out | high during the access, so the precharge is off |
| write_pulse | out | high during an access with the latched we high |
| latch_enable_b | out | high while clk is high or the access runs; closes every input latch, the data latches of the column pairs too |
| vdd, vss | inout | supplies, labelled on the met3 straps |

The inputs enter on met3 at the south edge. The outputs to the column pairs are met2 stubs on the east edge at the heights of the column pair's rails, so that the rails continue across the boundary.

## Timing

![timing of one read and one write](row_timing.svg)

The diagram shows one read of word 5 and one write of word 10 on the extracted row periphery driving the extracted array, drawn by `make row-methods` from its run on commit b7b617f at tt, 1.62 V, 25 C. The latch enable rises as clk rises and falls only after both clk and the access have fallen. The word line follows the access by the predecoder and the decoder row, the precharge stays off while the access runs, and the write pulse follows the access when we was latched high. The reset here comes from the bench 1.4 ns after the edge.

Each of cs, we and addr0 to addr3 passes through a hold delay of two long-channel inverters (0.42/0.5 and 0.84/0.5) before its latch. The latch enable reaches the latches three gates after clk and drives the data latches of all sixteen columns too, so it closes them well after the edge, and without the delay an address that changed 50 ps after the edge passed into the latch at ss, ff and tt in a scratch deck of the schematics, which was not kept. In a scratch deck on the extracted input latches of commit f80d447, also not kept, with the enable rising in 150 ps from the edge, the delayed input moved 478 ps (rising) and 505 ps (falling) after the enable's midpoint at ss, 1.62 V, and 200 ps and 236 ps at ff, 1.98 V, and the latched output did not move. In the row bench every input changes 50 ps after an edge, and no access moves at any corner. The cost is setup time: an input must arrive about 0.5 ns before the edge at ss, 1.62 V. din has no hold delay. It must stay stable until latch_enable_b has risen at the column pairs, several gate delays after the rising edge of clk, and a din that changes earlier is written in place of the sampled one. The row bench has no din, so it does not test this.

## Cells

| Cell | Circuit | Size (um) |
|---|---|---|
| `input_latches` | six `data_latch` cells for cs, we and addr0 to addr3, each behind its hold delay | 8.700 x 51.780 |
| `access_control` | the one-shot (clk, two long-channel inverters and a NAND3 with the latched cs), the NAND set-reset stage, the access buffer, the precharge_b chain, the write-pulse gate and the buffered latch enable | 9.470 x 44.550 |
| `predecoder_gated` | addr0 and addr1 with their complements into four NAND3s with the access next to the output, each with a line driver (nfet 2.0, pfets 2 x 2.0) | 9.960 x 32.650 |
| `predecoder` | addr2 and addr3 into four NAND2s with line drivers (0.84 and 1.68) | 9.250 x 19.380 |
| `row_driver_pair` | two rows, each a NAND2 (1.0/0.15) of its select line and its group line and a word-line driver (pfets 2 x 1.5, nfet 1.5) | 12.600 x 3.130 |
| `row_periphery` | the cells above, eight decoder pairs at the array's pitch, the channel and the supply straps | 34.360 x 105.980 |

Each cell has its schematic in `xschem/`, typed out from its device table by `xschem/typed_schematics.py` (the input latches place the `data_latch` symbol), its generator in `sram/`, and its own entry in the sign-off configuration, where it passes DRC in both decks, LVS with sizes and RC extraction. The schematic of `row_periphery` is `sram/row_periphery.spice`, typed out by `sram/row_periphery.py`.

Row r is decoded as select line 2 addr1 + addr0 and group line addr3 addr2, so the gated select lines each serve four rows spread over the whole height, and the group lines four neighbouring rows. The select line is the late input of the row's NAND2 and sits next to its output.

## Floorplan

The decoder pair is two bitcell rows tall, with its lower row the mirror image of the upper one, and each row's devices lie in one line along the row with their widths along x. A first floorplan with the widths along y did not fit: a 1.0 um finger with its gate contact and poly spacing needs about 1.75 um of height against the row's 1.565 um, and with two rows stacked only one met2 track per row was left for the select, group and internal nets. Turning the devices costs width instead, and the pair is 12.6 um wide. Its word lines and its vss rail continue the array's met2 at the same heights, and its vdd rails stop 400 nm short of the array.

The row periphery has three columns. The west column holds the input latches from the south edge, then the ungated predecoder and the gated predecoder, all turned so that their pins face east. A channel of eleven met3 tracks at a pitch of 1.04 um runs up beside them, and each net lands on its pins by met2 stubs with two-cut vias. The east column holds the access control at the bottom and the eight decoder pairs at the array's rows, their pins facing the channel. The tracks are given to the nets by interval partitioning, west-column nets to the west tracks, and the generator refuses a track order in which two stubs at one height would cross. latch_enable_b, write_pulse and precharge_b leave the channel east on met2 at the column pair's rail heights, under the east column or above the access control. vdd and vss are straps on met3 over each column, joined by met4 bars over the channel.

The row periphery is 34.4 um wide against the architecture's estimate of about 15 um. The latch and gate cells of the library are tall (every device stands as a stack of its own with its bars), so the logic fills two columns, and the channel takes another 11.8 um.

## Row bench

The row bench (`benches/row.sp`, typed out with the path-mismatch deck and the test inputs by `sram/row_bench.py`) runs the extracted `row_periphery` into the extracted `bitcell_array_16x16`, whose word lines are its load. Every cell of the array holds a checkerboard, set by `.ic`, with every bitline at vdd. The control outputs carry capacitors for the eight column pairs' inputs (precharge_b 95 fF, write_pulse 170 fF, latch_enable_b 65 fF), estimated from their gate area and rails until the macro is extracted.

The clock period is 3.5 ns, 2.2 ns high. The bench's reset rises 1.4 ns after each rising edge and is released 0.5 ns later, while clk is still high, so that an access started by the level of clk would fire again within the cycle. One run steps through the sixteen addresses, with we high on the odd ones, then runs two cycles whose clock is high for only 0.4 ns, two cycles with cs low and we high, and one read. The inputs of each cycle arrive 50 ps after the previous rising edge, so every access is also a hold test, and after a short cycle's edge they arrive 0.5 ns later, while clk is low and the access still runs. `benches/row_post.py` reads the word lines and the write pulse from the run's table.

| Figure | What it is | Row |
|---|---|---|
| `clk_to_wl_ps` | rising clk to the selected word line at half the supply, the slowest address | at most 1300 ps at ss, 1.62 V |
| `wl_rise_ps` | the word line's 10% to 90% rise, the slowest address | reported |
| `wl_glitch_mv` | the largest excursion from vss of any word line outside the cycles that select it | at most 10% of the supply |
| `accesses_per_edge` | word-line pulses after each rising edge with cs high, the count farthest from one | exactly 1 |
| `hold_errors` | accesses in which a word line other than the latched address's crossed half the supply, or the write pulse did not follow the latched we from its rise to the reset | 0 |
| `standby_wl` | word lines that cross half the supply in a cycle with cs low | 0 |

The array is extracted with capacitance only in this bench, as in every bench that uses it, because with resistance too (9,015 resistors and 21,476 capacitors) one nanosecond took 137 s in a scratch run at ss on 2026-12-25 (the array with a schematic periphery, not kept), against about 3 s for the bench as committed. The word line is then one node, so the figures are taken at the driver's end. The word line's met2 is about 82 um long and 0.26 um wide, near 40 ohms, which with 40 fF moves the far end by under 2 ps.

Figures of `signoff sim signoff/sram16x16.toml row` on commit 67c2215, the same in the clean-clone CI run of commit b7b617f:

| Corner | clk_to_wl_ps | wl_rise_ps | wl_glitch_mv | accesses_per_edge | hold_errors | standby_wl |
|---|---|---|---|---|---|---|
| tt_025C_1v62 | 944.9 | 266.8 | 86.5 | 1 | 0 | 0 |
| tt_025C_1v98 | 676.8 | 209.3 | 114.7 | 1 | 0 | 0 |
| ss_125C_1v62 | 1093.4 | 283.4 | 92.9 | 1 | 0 | 0 |
| ss_125C_1v98 | 802.4 | 229.6 | 121.6 | 1 | 0 | 0 |
| ff_n40C_1v62 | 825.5 | 257.8 | 81.8 | 1 | 0 | 0 |
| ff_n40C_1v98 | 591.3 | 199.7 | 109.2 | 1 | 0 | 0 |

Every row holds at every corner. The largest glitches are undershoots of a word line while its neighbour across a pair boundary (220 nm of met2 away) falls.

A 0.7 ns low phase of the clock (a 3.2 ns period, in a run of the bench on commit 174b775 that the present schedule replaced) was too short at ss: the latch enable falls only after clk and the access have fallen, the latches then pass the new address, and with the previous cycle's address still in the latches at the edge, two word lines rose. With the access reset 1.4 ns after the edge, as in this bench, 1.3 ns of clock low is clean at every corner. The latches reopen only after the access ends, so with the access lasting until clk falls, 1.3 ns of clock low fails at ss, 1.62 V, where a second word line rises (a reported run on the extracted row periphery and column pair, not repeated here). The minimum time from the end of the access to the next rising edge belongs in the macro's datasheet.

### Stage delays and the timing budget

Delays from clk to word line 0 at half the supply (`tests/cases/row_stages.sp` on commit 67c2215), in ps:

| Corner | set_b | state | access | select0 | wl0_b | wl0 | sum |
|---|---|---|---|---|---|---|---|
| tt_025C_1v62 | 96.3 | 142.1 | 220.5 | 208.1 | 84.8 | 138.2 | 890.0 |
| ss_125C_1v62 | 130.3 | 156.2 | 254.7 | 234.5 | 107.0 | 147.2 | 1030.0 |
| ff_n40C_1v98 | 58.2 | 86.8 | 137.3 | 130.8 | 46.7 | 94.8 | 554.6 |

At ss, 1.62 V the architecture's timing budget gives 0.4 ns to the clock buffer and access control and 0.9 ns to the address latch, predecoder, decoder and word-line driver. The access takes 541 ps from clk (the one-shot's NAND3, the set-reset stage and the access buffer into the gated predecoder), 141 ps over its share, and the select line, the row NAND2 and the driver take 489 ps, 411 ps under theirs, because the address is latched before the edge. The slowest address gives 1093 ps against the 1.3 ns of both. The rest of the budget is not built yet: the copy of the sense-enable chain (0.2 ns) and the replica (0.1 ns) come with the self-timing, and the sense amplifier with the output latch and its driver take 886 ps in the column bench against 0.8 ns. With the figures measured so far the read path comes to about 2.3 ns against the 6 ns of clock_to_out.

### Path mismatch

`benches/row_mc.sp` runs one access to row 0 and then one to row 15 on the extracted periphery, with each word line loaded by the array's extracted full-swing load (34.3 fF, and 40.7 fF for row 15, at tt). Both accesses share the clock buffer and the access control, so the difference of their clock-to-word-line delays holds the mismatch of the gated predecoder's gate and line driver, the row NAND2 and the word-line driver of each row. The row `row_path_mismatch` holds its sigma over 40 runs to 1.66 ps, the architecture's 5 ps at 3 sigma.

| Corner | path_difference_ps, 40 runs | sigma |
|---|---|---|
| ss_125C_1v62 | 34.3 to 69.3 | 7.85 ps |
| ff_n40C_1v98 | 19.2 to 33.0 (mean 24.9) | 3.08 ps |

The row misses at both corners and is listed in `signoff/pending` (runs of `signoff sim ... row_mc --samples 40` on commit 67c2215). A 40-run Monte Carlo of the stage deck at ss, on the cells of commit 67c2215, gives the sigma of each stage on row 0's path: 2.73 ps (set_b), 1.84 ps (state), 6.49 ps (access), 2.44 ps (select0), 3.21 ps (wl0_b) and 1.69 ps (wl0). The first three are shared by every row and cancel in the difference. Of the rest, the row NAND2 (two 1.0/0.15 nfets in series) is the largest, and all the stages that differ are drawn at L = 0.15 um and 1.0 um to 2.0 um. A sigma that falls with the square root of gate area would need about twenty times their area to reach 1.66 ps, which the two-row pitch does not hold. No resized attempt has been run yet. The systematic part (about 25 ps at ff and about 50 ps at ss) comes from row 15's heavier word line and longer select line, and the self-timing's dummy row will be compared with a real row the same way.

## Second methods

- Driver stage: the extracted word line of row 0 takes 34.1 fF over a full swing at ss, 1.62 V (`tests/cases/wordline_load.sp`; 33.9 fF in small signal at 0 V), and the driver's pfets deliver 357 uA into a word line at 0 V and 286 uA at half the supply, 322 uA on average (`tests/cases/wordline_driver.sp`). With a step at its input the driver would take 34.1 fF x 0.81 V / 322 uA = 86 ps to half the supply, and its input falls in 131 ps (10% to 90%), which adds about half of that. The estimate of 151 ps stands against the measured 147 ps of the stage. The load and the current come from runs of those two decks on commit 5fd0529, whose array and decoder pair are unchanged since, and the stage and its input edge from `tests/cases/row_stages.sp` on commit b7b617f.
- Word-line glitch: the row bench with a 30 fF capacitor between word lines 3 and 4 (`tests/cases/row_coupled.sp`, a test input and not a change to the design) gives `wl_glitch_mv` = 184.9 mV at tt, 1.62 V against 86.5 mV without it, so the figure rises when a neighbour couples (run of that deck on commit 67c2215).
- The counts (`accesses_per_edge`, `hold_errors`, `standby_wl`) and the glitch are computed by `sram/row_figures.py`, whose unit tests feed it waveforms with a second pulse, a missing pulse, a moved word line, a write pulse that follows a late we, a line just above and just below half the supply and an undershoot.

The architecture expected 22 fF to 29 fF on a word line. The extracted array gives 34 fF, and 40 fF on row 15, which runs beside the array's vdd strap at its top edge.
