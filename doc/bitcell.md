# Bitcell guide

![bitcell_6t layout](bitcell_6t.png)

`bitcell_6t` is the 6T cell of `sram16x16`. Its sizes come from two ratios in `sram/sizing.py`, and one ngspice deck, `benches/bitcell.sp`, measures every figure of the cell in each run, so that one Monte Carlo sample is one ngspice start. The sign-off reads the deck's figures on the extracted layout at tt, ss and ff, 1.62 V, with 40 mismatch samples at each corner.

## Sizes

| Device | W / L (um) | Ratio to the access device |
|---|---|---|
| access (2) | 0.42 / 0.15 | |
| pull-down (2) | 0.84 / 0.15 | cell ratio 2.0 |
| pull-up (2) | 0.42 / 0.25 | pull-up ratio 0.6 |

The access device is the smallest that the kit's `nfet_01v8` model accepts (0.42 um by 0.15 um), so the two ratios fix the other devices. The pull-down keeps the access length and sets the cell ratio by its width. A pull-up ratio of 1 or more widens the pull-up, and a ratio below 1 keeps the smallest width and lengthens it. `derive_sizes` applies these steps, snaps to the 5 nm grid and refuses any device below the model's floor.

The layout grows a longer pull-up gate down toward its storage-node contact, where the cell has room up to 0.275 um before licon.11 binds, so the pitch stays 5.100 um by 1.565 um (7.98 um2). A narrower pull-down does not shrink the cell, because the vss tap and its via must stay clear of the bitline on one side and of the pull-up's implant on the other. The generator then keeps the source contact on the narrow diffusion and runs li1 along the tap row to the via. As the generator computes it, every cell ratio from 1 to 1.75 gives a pitch of 7.974 um2, against 7.981 um2 at a ratio of 2. These pairs of cell ratio and pull-up ratio were drawn and passed DRC and LVS through `signoff run --only drc,lvs`: 1, 1.25, 1.5 and 1.75 at 0.6, and 1 at 1.25, 1.25 at 1.25, 1.5 at 1, 2 at 0.8, 2 at 0.6 and 2 at 1.

## Layout

`bitcell_6t` is a conventional 6T cell drawn under the kit's ordinary logic rules, without the SRAM core-area marker or any relaxed rule. The word line runs across the bottom in poly and met2, the bitlines run up on met1, and vdd runs up on met1 in the middle. The cross-coupling uses li1 for one storage node and met2 for the other. The picture above is drawn by `make png`.

| Port | Layer | Function |
|---|---|---|
| bl | met1 | bitline |
| blb | met1 | complement bitline |
| wl | met2 | word line |
| vdd | met1 | supply |
| vss | met2 | ground |

The cell taps its own wells, so it passes DRC and LVS on its own. The p and n taps and the vss rail sit on the top edge of the pitch and the bitline contacts on the bottom edge, so a row mirrored about either edge lays the same tap or contact over this one and shares it. The word-line poly contact sits on the right edge and is shared in the same way by the mirrored column. `make` prints the abutment pitch of section Sizes when it writes the cell.

The area that `signoff run signoff/sram16x16.toml` measured on 2026-12-25 (`bitcell_6t.area_um2`) is 11.204 um2. That figure is the bounding box of everything drawn, including the halves of the shared taps and contacts that reach past the pitch. The tiled array is signed off as a whole, as the bitcell array guide describes.

## How the sizes were chosen

`make sizing` runs every pair of the cell ratios 1, 1.25, 1.5, 1.75, 2, 2.25 and 2.5 and the pull-up ratios 1.25, 1, 0.8 and 0.6 through the bitcell bench on a netlist of the schematic, with 40 samples at each of the three corners. The area budget is the pitch of the starting cell that the architecture gives (section Bitcell: 0.42/0.84/0.42 at 0.15 um), and a pair whose pitch exceeds it is not run, which leaves 15 of the 28 pairs. Of the pairs that fit, the sweep takes the one whose smaller margin over the two rows is largest, each margin being the worst corner's mean minus 3 sigma less the row's limit (50 mV for read_snm, 150 mV for write_trip). Among pairs of equal margin the smaller pitch wins. The sweep writes its choice into `sram/bitcell_choice.json` and the sizes into `xschem/bitcell_6t.sch`, and it writes nothing when any pair within the budget gave no figures. A unit test fails if the schematic's W and L differ from `chosen_sizes()`, and the layout generator takes its sizes from the same function.

The sweep writes its figures for every pair into the sizing sweep table. At equal area the cell ratio buys read stability and costs writability, and a longer pull-up buys writability and lowers the retention voltage at a small cost in read stability, and it leaks far less (the architecture, section Standby leakage). The chosen pair, a cell ratio of 2 with a pull-up ratio of 0.6, has a margin of 220 mV, bound by read at ff, with 232 mV on write at ss. Every other pair within the budget has less.

## Figures

The Monte Carlo figures below are from `signoff sim signoff/sram16x16.toml bitcell` on 2026-12-25 on the extracted cell (40 samples a corner, fixed seeds). The mean minus 3 sigma and mean plus 3 sigma values are also those that `signoff run` reported in `.ci/run` on a clean clone the same day. The figures without mismatch are from `make bitcell-plots` on the same day.

| Figure | tt, 25 C | ss, 125 C | ff, -40 C | Row and limit |
|---|---|---|---|---|
| read SNM, mean / sigma (mV) | 333.7 / 21.8 | 349.9 / 21.8 | 310.8 / 21.2 | |
| read SNM, mean minus 3 sigma (mV) | 268.4 | 284.4 | 247.4 | read_snm, at least 50; read_snm_design, at least 215 |
| write trip, mean / sigma (mV) | 589.7 / 50.9 | 513.5 / 51.9 | 648.8 / 50.0 | |
| write trip, mean minus 3 sigma (mV) | 436.8 | 357.8 | 498.7 | write_trip, at least 150 |
| retention voltage, mean / sigma (mV) | 87.5 / 17.9 | 156.0 / 21.3 | 93.8 / 21.1 | |
| retention voltage, mean plus 3 sigma (mV) | 141.3 | | | retention_voltage (stretch), at most 800 |
| hold SNM, mean (mV) | 635.0 | 630.6 | 612.2 | |

| Figure without mismatch | tt, 25 C | ss, 125 C | ff, -40 C |
|---|---|---|---|
| read SNM (mV) | 348.8 | 365.8 | 324.7 |
| hold SNM (mV) | 642.6 | 640.3 | 618.6 |
| SVNM (mV) | 561.6 | 571.2 | 477.0 |
| SINM (uA) | 171.4 | 136.2 | 194.3 |
| WTV (mV) | 883.2 | 883.2 | 787.6 |
| WTI (uA) | 10.8 | 12.8 | 9.0 |
| write trip (mV) | 612.9 | 535.4 | 671.6 |
| retention voltage (mV) | 58.8 | 135.2 | 59.6 |

![butterfly curves](bitcell_butterfly.png)

![N-curves](bitcell_ncurve.png)

## The design's own read-stability floor

The specification's 50 mV read_snm row cannot tell the sized cell from one whose pull-down has been narrowed to the access width (the design review, finding 1), so the configuration adds the row `read_snm_design` on the same figure, samples and corners. Its limit was derived once, from the run above. The sized cell's worst corner is 247.4 mV at ff. The guard is 30 mV, about four times the standard error of a 40-run estimate of mean minus 3 sigma at the ff sigma of 21.2 mV (21.2 x (1/40 + 9/78)^0.5 = 7.9 mV), so that new seeds or a small change of extraction do not trip the row. 247.4 less 30 is 217.4 mV, rounded down to 215 mV. No build step writes or moves this limit, so a cell that gets worse fails the row.

The planted fault `tests/faults/pulldown_narrow.patch` sets the pull-down to the access width in `sram/sizing.py` and in the schematic, and its build remakes only the bitcell. In the same sign-off run the extracted ratio-1 cell gave a mean minus 3 sigma of 137.4 mV at tt, 156.6 mV at ss and 108.0 mV at ff. It passes the specification's 50 mV row at every corner and fails `read_snm_design` at every corner, and the faults check reported the catch. The sweep's schematic figures for the ratio-1 pairs are in its table beside the chosen one.

## What the bench does

| Part | Conditions | Figures |
|---|---|---|
| read butterfly | word line and both bitlines at vdd, q forced and then qb forced from -10% to 110% of vdd | read_snm_mv |
| N-curve | the same sweep of q, current into q | svnm_mv, sinm_ua, wtv_mv, wtc_ua |
| write trip | blb writes q = 1, then bl falls from vdd to 0 over 500 ns; then the mirror for qb | write_trip_mv, the weaker side |
| hold butterfly | word line off, at vdd and then down a 20 mV grid from 0.80 V to 0.04 V | hold_snm_mv, drv_mv |

The SNM is the side of the largest square in each lobe, found by turning both curves by 45 degrees, where the square's diagonal is the gap between the curves at one abscissa. The smaller lobe is reported. A weak cell in read can hold a third state between the two, which adds two crossings in the middle, and the data states' eyes are then the outer ones. The retention voltage is the lowest grid supply above which every hold SNM is positive, refined by extrapolating the SNM linearly toward the failing supply beneath it.

The kit's HSPICE mode, which `signoff` and the architecture's `[spice] init` both set, makes ngspice solve every point of a DC sweep from scratch instead of from the previous point. A DC sweep therefore cannot follow one state of a latch, so the write trip is taken from a slow transient ramp instead. At tt on the schematic the ramp gave 605.1 mV in the method checks' run below, where a DC sweep run by hand without that mode on 2026-12-25 flipped the cell between 607.5 mV and 608.3 mV, so the ramp's lag is about 3 mV and errs low. The forced-node sweeps have a single solution at every point, so the mode does not change them, though at ff, -40 C and low supply an odd point lands off the curve. Such points are dropped, up to a tenth of the points between the rails, and a retention grid that still cannot be judged leaves only `drv_mv` out of that run. The grid runs on far below a femtoampere there, so the deck sets gmin to 1e-18 S and parks its forcing sources behind 1e18 Ohm. In one ff sample rerun by hand on 2026-12-25, the retention voltage moved by less than 0.1 mV from there to 1e-20 S and 1e21 Ohm.

## Checks of the methods

`tests/test_bitcell_methods.py` runs these second methods at tt, 1.62 V, 25 C without mismatch on the chosen sizes, through ngspice without the HSPICE mode. The figures are from its run on 2026-12-25.

| Bench figure | Second method | Result |
|---|---|---|
| read SNM 368.5 mV | series noise sources in both inverter inputs, swept until the cell flips | 368.2 mV; the test allows 5 mV |
| write trip 605.1 mV | transient writes with bl held for 20 ns at 15 mV above and below it | kept above, written below |
| SVNM and WTV | crossings of the two read butterfly curves | within 2 mV |
| SINM and WTI | the current summed from every other source | within 1% |
| retention voltage 114.2 mV of a cell with one pull-down at the access width | zero crossings of the hold N-curve at 5 mV above and below it | 3 above, 1 below |

The computations themselves have unit tests in `tests/test_bitcell_figures.py` and `tests/test_bitcell_bench.py` on hand-made curves.

## Rerunning

| Command | What it does |
|---|---|
| `make sizing WORKERS=3` | the sweep, 14 minutes on 6 cores on 2026-12-25; `REUSE=1` reads back pairs that an earlier sweep finished |
| `make bitcell-plots` | the bench without mismatch at the three corners, and the two pictures above |
| `signoff sim signoff/sram16x16.toml bitcell` | the Monte Carlo of the bench on the extracted cell, about 4 minutes on 2 cores |
| `python3 -m pytest tests/test_bitcell_methods.py -s` | the second methods, printing their figures |

The plots need matplotlib (`python3 -m pip install -e ".[plot]"`).
