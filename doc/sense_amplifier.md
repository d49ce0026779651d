# Sense amplifier guide

![sense_amplifier layout](sense_amplifier.png)

`sense_amplifier` is a latch-type sense amplifier with PMOS isolation devices on the bitlines. While the sense enable `en` is low, the isolation devices pass the bitlines into the two latch nodes and the footer is off. When `en` rises, the isolation devices open, the footer pulls the common source of the cross-coupled NMOS pair down, and the pair and its PMOS loads regenerate the small difference into a full swing. The latch nodes are the outputs: `dout` goes high when `bl` is above `blb`, and `doutb` when it is below. Both outputs must be loaded alike, which the output latch that follows does.

| Port | Direction | Function |
|---|---|---|
| bl, blb | inout | bitline pair |
| en | in | sense enable, active high |
| dout, doutb | out | latch nodes, full swing once resolved |
| vdd, vss | inout | supplies |

| Devices | Fingers | W / L per finger (um) | Notes |
|---|---|---|---|
| input pair, each half | 2 | 1.0 / 0.3 | drawn A B B A, a shorted dummy at each end of each half |
| latch loads, each half | 2 | 0.42 / 0.15 | drawn the same way as the input pair |
| isolation, each bitline | 2 | 0.84 / 0.15 | open while en is low |
| footer | 2 | 1.0 / 0.15 | fired by en |

The schematic is `xschem/sense_amplifier.sch`, typed out from its device table by `xschem/typed_schematics.py`, and the layout is written by `sram/sense_amplifier.py` from the library's primitives and router.

## Layout

The cell spans two bitcell columns, 10.2 um, and the drawn shapes keep 0.67 um inside that width on each side. From the bottom, the rows are the footer, the input pair in its p tap guard ring, the latch loads and the isolation devices, and the loads and isolation devices share one nwell. The drawn shapes are 8.86 um by 17.47 um, as `make` prints them; the vss bar under the footer reaches 0.6 um below the rows. The area that `signoff run` reported on 2026-12-25 (`sense_amplifier.area_um2`) is 159.1 um2.

Each amplifier is two columns wide and serves one column, so the sixteen amplifiers stand in two tiers of eight, each tier as wide as the array. The lower tier serves the even columns and the upper tier the odd ones, and the even columns' bitlines pass over the upper tier on metal that the amplifiers leave free. The column periphery guide shows how the column pair carries them.

The input pair is two mirrored halves, A B and B A, each a matched pair with one finger of each device and a shorted dummy at each end. An A B B A row on one diffusion strip would give dout two drain regions and both end dummies, and doutb one drain region. In this kind of amplifier the latch nodes first fall together from the supply and the difference in their capacitance decides the race. In a one-off ngspice run on 2026-12-25 with the junction areas of such a row estimated by hand, the offset without mismatch lay beyond the 100 mV of the search, and the split halves, whose nodes carry the same regions, brought it to 0.2 mV. The same holds for the loads.

The routes are chosen for the same balance. Each latch node runs on met2 branches to a met3 trunk, dout on the left and doutb on the right, so that each node has one outer and one inner terminal in each half and the two trunks mirror each other about the centre. The enable rises on met3 exactly up the centre line to a bar over the isolation devices, so that it couples to both latch nodes alike. In an earlier layout that routed the enable down one side, the extracted cell coupled 1.27 fF from en to doutb and 0.23 fF to dout, and `signoff sim` without mismatch at ss gave 51.7 mV of offset; with the enable on the centre line the couplings are 0.63 fF each and the same run gave -3.0 mV (-2.5 mV with the bench's present timing). The tail and the supplies run on met4, and the sources and dummies are tied to their taps and to the guard ring on met1.

## Guard-ring check

The input pair's guard ring is a closed ring of p tap with licon, li1, mcon and met1 all round. `make ring`, which is part of `make test`, runs `scripts/check_guard_ring.py` on the GDS. It fails unless the ring is closed on all four sides in tap with its implant, li1 and met1, and each side carries the cut counts of `tests/cases/sense_amplifier_ring.toml`. Those counts are worked out by hand in that file from the ring's footprint in the GDS and the cut pitches, so a generator that drops the ring cannot drop the expected counts with it.

| Side | licon | mcon |
|---|---|---|
| bottom, top | 25 | 24 |
| left, right | 13 | 12 |

The planted fault `guard_ring_deleted` stops the ring from being drawn and is caught by that count (`found 0 licon`).

## Offset

The `offset` bench (`benches/offset.sp`, with `benches/offset_post.py`) runs on the extracted cell with R and C. Each run holds one mismatch sample. It lowers one bitline below the supply by the difference under test, as a read does, fires `en` and reads `dout` 1 ns later. It first decides both ends of -100 mV to +100 mV, then halves the range eleven times, so the last range is 0.1 mV wide. The post script checks that the ends disagree in the right sense and that every step tried the middle of the range before it, and prints `offset_mv` (positive when `bl` must be above `blb`) and `negated_offset_mv`. A run whose ends do not disagree is an undecided search and fails.

| Corner | Mean minus 3 sigma of offset_mv | Mean minus 3 sigma of negated_offset_mv |
|---|---|---|
| tt, 1.62 V, 25 C | -30.3 mV | -31.1 mV |
| tt, 1.98 V, 25 C | -32.4 mV | -31.2 mV |
| ss, 1.62 V, 125 C | -30.8 mV | -31.1 mV |
| ss, 1.98 V, 125 C | -32.9 mV | -31.5 mV |
| ff, 1.62 V, -40 C | -30.0 mV | -30.9 mV |
| ff, 1.98 V, -40 C | -31.7 mV | -31.1 mV |

The figures are from `signoff run signoff/sram16x16.toml` on 2026-12-25, 40 runs at each corner, and the clean-clone run of `.ci/run` that day gave the same values. The pair's budget is a 3-sigma offset of 45 mV, and the rows `offset_low_tail_corners`, `offset_high_tail_corners` and the two `offset_budget_slowest` rows hold both tails to it at every corner. The locked rows `offset_low_tail` and `offset_high_tail` give the same figures at the slowest corner to the `sense_margin` goal.

The bisection was compared once with a second method on the schematic at tt, 1.62 V (`tests/test_sense_amplifier_methods.py`). With one finger of A or of B made 10% wider, a transient that ramps the difference by 1 mV every 4 ns sense cycle found the flip at +8.0 mV and -8.0 mV, where the bisection found +7.57 mV and -7.57 mV.

## Resolution

The time from the enable's midpoint until the losing output falls through half the supply, at a 50 mV difference, is printed by every run of the bench as `resolve_ps`. Without mismatch on the extracted cell (`signoff sim signoff/sram16x16.toml offset --samples 0` on 2026-12-25) it was 213.6 ps at ss, 1.62 V, 125 C, against the 0.4 ns that the architecture's timing budget gives the sense amplifier and the output latch together. The same run gave 164.2 ps at tt, 1.62 V and 94.9 ps at ff, 1.98 V, and an offset without mismatch of -2.0 mV to -3.4 mV at the six corners.

## Rerunning

```
make build/gds/sense_amplifier.gds build/netlist/sense_amplifier.spice
make ring
signoff sim signoff/sram16x16.toml offset --corner ss_125C_1v62 --samples 40
```
