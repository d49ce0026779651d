# Sense amplifier guide

![sense_amplifier layout](sense_amplifier.png)

`sense_amplifier` is a latch-type sense amplifier with PMOS isolation devices on the bitlines. While the sense enable `en` is low, the isolation devices pass the bitlines into the two latch nodes and the footer is off. When `en` rises, the isolation devices open, the footer pulls the common source of the cross-coupled NMOS pair down, and the pair and its PMOS loads regenerate the small difference into a full swing. The latch nodes are the outputs: `dout` goes high when `bl` is above `blb`, and `doutb` when it is below. Both outputs must be loaded alike.

| Port | Direction | Function |
|---|---|---|
| bl, blb | inout | bitline pair |
| en | in | sense enable, active high |
| dout, doutb | out | latch nodes, full swing once resolved |
| vdd, vss | inout | supplies |

| Devices | Fingers | W / L per finger (um) | Notes |
|---|---|---|---|
| input pair, each half | 2 | 3.0 / 0.3 | drawn A B B A, a shorted dummy at each end of each half |
| latch loads, each half | 2 | 0.42 / 0.15 | drawn the same way as the input pair |
| isolation, each bitline | 2 | 0.84 / 0.15 | open while en is low |
| footer | 2 | 1.0 / 0.15 | fired by en |

The schematic is `xschem/sense_amplifier.sch`, typed out from its device table by `xschem/typed_schematics.py`, and the layout is written by `sram/sense_amplifier.py` from the library's primitives and router.

## Layout

The cell spans two bitcell columns, 10.2 um, and the drawn shapes keep 0.67 um inside that width on each side. From the bottom, the rows are the footer, the input pair in its p tap guard ring, the latch loads and the isolation devices, and the loads and isolation devices share one nwell. The drawn shapes are 8.86 um by 19.47 um, as `make` prints them; the vss bar under the footer reaches 0.6 um below the rows. The area that `signoff run` reported on commit d6272c8 (`sense_amplifier.area_um2`) is 177.3 um2.

Each amplifier is two columns wide and serves one column, so the sixteen amplifiers stand in two tiers of eight, each tier as wide as the array. The lower tier serves the even columns and the upper tier the odd ones, and the even columns' bitlines pass over the upper tier on metal that the amplifiers leave free. The column periphery guide shows how the column pair carries them.

The input pair is two mirrored halves, A B and B A, each a matched pair with one finger of each device and a shorted dummy at each end. An A B B A row on one diffusion strip would give dout two drain regions and both end dummies, and doutb one drain region. In this kind of amplifier the latch nodes first fall together from the supply and the difference in their capacitance decides the race. In a one-off ngspice run on 2026-12-25 with the junction areas of such a row estimated by hand, the offset without mismatch lay beyond the 100 mV of the search, and the split halves, whose nodes carry the same regions, brought it to 0.2 mV. The same holds for the loads.

The routes are chosen for the same balance. Each latch node runs on met2 branches to a met3 trunk, dout on the left and doutb on the right, so that each node has one outer and one inner terminal in each half and the two trunks mirror each other about the centre. The enable rises on met3 exactly up the centre line to a bar over the isolation devices, so that it couples to both latch nodes alike. In an earlier layout that routed the enable down one side, the extracted cell coupled 1.27 fF from en to doutb and 0.23 fF to dout, and `signoff sim` without mismatch at ss gave 51.7 mV of offset; with the enable on the centre line the couplings are 0.63 fF each and the same run gave -3.0 mV (-2.5 mV with the bench's present timing). The tail and the supplies run on met4, and the sources and dummies are tied to their taps and to the guard ring on met1.

## Guard-ring check

The input pair's guard ring is a closed ring of p tap with licon, li1, mcon and met1 all round. `make ring`, which is part of `make test`, runs `scripts/check_guard_ring.py` on the GDS. It fails unless the ring is closed on all four sides in tap with its implant, li1 and met1, and each side carries the cut counts of `tests/cases/sense_amplifier_ring.toml`. Those counts are worked out by hand in that file from the ring's footprint in the GDS and the cut pitches, so a generator that drops the ring cannot drop the expected counts with it.

| Side | licon | mcon |
|---|---|---|
| bottom, top | 25 | 24 |
| left, right | 19 | 18 |

The planted fault `guard_ring_deleted` stops the ring from being drawn and is caught by that count (`found 0 licon`).

## Offset

The `offset` bench (`benches/offset.sp`, with `benches/offset_post.py`) runs on the extracted cell with R and C. Each bitline is a capacitor of 16.3 fF (bl) or 17.8 fF (blb), the part of the odd column's extracted bitline in front of the isolation devices (column periphery guide, section Bitline capacitance). The odd column is used because its part in front is the smaller one, and a smaller bitline droops more with the latch nodes while the enable rises. The enable comes from an inverter of a 48/0.15 pfet and a 24/0.15 nfet into the rest of the enable net of eight column pairs (316.6 fF), which gives a 10% to 90% rise of 104 ps at ss, 1.62 V and 69 ps at ff, 1.98 V. The bench prints it as `enable_rise_ps` from the measured read's edge, and the same driver and load alone with one edge (`tests/cases/enable_edge.sp`, in `make read-path`) gave 103.8 ps and 69.3 ps. The sense-enable chain's last stage must be at least that strong. The latch nodes carry 5 fF capacitors in place of the output latch, for its inputs (3.5 fF measured) and their wire, and every figure of this section is taken with them. The extracted output latch couples its sense enable more to its d input (dout) than to db (0.41 fF against 0.06 fF in `signoff extract` of commit f943a18), so with it on the latch nodes the offset is shifted negative and a read of 0 needs more split, by an amount the project has not measured.

Each run holds one mismatch sample. Each step of the search first fires the enable once with no difference, as the read before it would, then holds both bitlines at the supply for 3 ns through a precharge switch and lets go of them 0.55 ns before the enable, as the column bench's cycle does. The amplifier's tail floats between reads. After a read it recharges through the latch for about a nanosecond, and an operating point leaves it 0.3 V higher than a read does. With one input finger 10% wider on the schematic at tt, 1.62 V, a bench that started from the operating point found 2.0 mV of offset where this bench finds 3.6 mV. A bitcell of the same sample then gives its read current (71 uA at ss, 1.62 V), and that current discharges one bitline (bl for a negative difference, blb for a positive one) until the driver's input starts to fall. The search decides both ends of -100 mV to +100 mV and then halves the range eleven times. Each step prints its target and the difference that the bitlines held as the enable passed 10% of the supply. The post script checks that every held difference lies within half its target plus 2 mV of it and in the targets' order, that the ends disagree in the right sense and that every step tried the middle of the range before it. It then prints `offset_mv`, the middle of the held differences of the last range, positive when `bl` must be above `blb`, and `negated_offset_mv`. A run whose ends do not disagree is an undecided search and fails.

| Corner | Mean minus 3 sigma of offset_mv | Mean minus 3 sigma of negated_offset_mv | With ideal bitline sources, the two tails |
|---|---|---|---|
| tt, 1.62 V, 25 C | -31.2 mV | -27.5 mV | -16.4 mV, -14.5 mV |
| tt, 1.98 V, 25 C | -31.4 mV | -25.1 mV | -17.4 mV, -14.0 mV |
| ss, 1.62 V, 125 C | -33.7 mV | -29.4 mV | -16.7 mV, -14.7 mV |
| ss, 1.98 V, 125 C | -34.0 mV | -27.0 mV | -17.6 mV, -14.2 mV |
| ff, 1.62 V, -40 C | -29.4 mV | -25.5 mV | -16.3 mV, -14.1 mV |
| ff, 1.98 V, -40 C | -29.4 mV | -23.5 mV | -17.1 mV, -13.7 mV |

The first two columns are from `signoff sim signoff/sram16x16.toml offset --samples 40` on commit b5eb40e on 2026-12-25, which runs the bench as `signoff run` does, 40 runs at each corner. The pair's budget is a 3-sigma offset of 45 mV, and the rows `offset_low_tail_corners`, `offset_high_tail_corners` and the two `offset_budget_slowest` rows hold both tails to it at every corner. The locked rows `offset_low_tail` and `offset_high_tail` give the same figures at the slowest corner to the `sense_margin` goal.

The last column holds the bitlines with ideal sources instead, on the same 40 draws, from the `offset_ideal` step of `make read-path` on commit b5eb40e (`scripts/offset_ideal_deck.py` turns the bench's capacitors into sources and nothing else, so the sources hold each step's difference through the earlier read too). A read's conditions double the offset that ideal sources show, because the latch nodes and the bitlines fall together while the isolation devices are still open, and the input pair's mismatch current then works against the held difference for longer.

The amplifier was first built with input fingers of 1.0/0.3. With ideal sources its tails were -30.0 mV to -32.9 mV. In a read's conditions (this bench's first form, without the earlier read, `signoff sim` on commit 930aa9d) they were -48 mV to -51 mV at every corner, over the budget, and in a scratch run of the same draws at ss, 1.62 V with ideal sources every sample's capacitive offset was 1.57 times its ideal-source offset. A run with one finger at a time 10% wider showed the input pair's share scaled by 1.64 and the isolation devices' by about 2, with the loads' share small. Closing the isolation devices before the footer fired (the footer driven from the enable through two small inverters) made it worse in a scratch run at ss, 1.62 V (a sigma of 19.4 mV on its own draws, which the added devices changed, against 16.3 mV), so that change was not taken. Input fingers of 3.0/0.3 brought the tails to -37 mV and -28 mV at ss, 1.62 V in a scratch run on the extracted netlist with the fingers widened, and the amplifier was redrawn with them.

The bisection was compared once with a second method on the schematic at tt, 1.62 V (`tests/test_sense_amplifier_methods.py`, run by `make unit`). With one finger of A or of B made 10% wider, a transient that keeps the bench's capacitors, driver, loads and timing, precharges before every cycle and raises the target difference by 1 mV a cycle found the flip at +3.01 mV and -3.79 mV of held difference, where the bisection found +3.56 mV and -3.30 mV. The test passes when the two agree within 1 mV.

## Resolution

The time from the enable's midpoint until the losing output falls through half the supply, at a 50 mV target difference, is printed by every run of the bench as `resolve_ps`, and the enable's 10% to 90% rise as `enable_rise_ps`. Without mismatch on the extracted cell (`signoff sim signoff/sram16x16.toml offset --samples 0` on commit b5eb40e) it was 216.5 ps at ss, 1.62 V, 125 C, against the 0.4 ns that the architecture's timing budget gives the sense amplifier and the output latch together. The same run gave 169.8 ps at tt, 1.62 V and 96.6 ps at ff, 1.98 V, and an offset without mismatch of -1.0 mV to +0.8 mV at the six corners. These figures are taken with 5 fF capacitors in place of the output latch; with the extracted output latch the offset is shifted negative (section Offset).

## Rerunning

```
make build/gds/sense_amplifier.gds build/netlist/sense_amplifier.spice
make ring
signoff sim signoff/sram16x16.toml offset --corner ss_125C_1v62 --samples 40
make read-path
```
