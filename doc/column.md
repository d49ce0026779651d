# Column periphery guide

![column_pair layout](column_pair.png)

The column periphery reads and writes one bit of each word. Its unit is the column pair (`column_pair`), two columns of sixteen bitcells with, for each column, a precharge, a write driver, a data latch, a sense amplifier and an output latch. The sense amplifier is two columns wide, so the pair stacks two amplifier tiers: the lower tier serves the even column and the upper tier the odd one. The macro will tile eight pairs side by side, and the column bench runs the same cell.

In a read, the precharge is turned off, the word line rises, and the selected cell pulls one bitline of its pair down. When the sense enable rises, the amplifier's isolation devices open and its latch regenerates the split into a full swing on its two latch nodes. The output latch is set or reset from those nodes while the sense enable is high, and holds dout until the next read. In a write, the data latch holds din, the write pulse turns on the write driver's two stacks, and one bitline of the pair is pulled to vss while the word line is high. The sense enable stays low in a write, because the macro gates it with the latched read (design review PR-4), so dout is left as it was.

## Ports

| Port | Direction | Function |
|---|---|---|
| wl0 to wl15 | in | word lines, on met2 at the west edge |
| bl0, blb0, bl1, blb1 | inout | the two bitline pairs, labelled on met1 between the precharge and the array, for benches |
| din0, din1 | in | write data, on met3 at the south edge |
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
| `write_driver` | on each bitline an nfet on `write_pulse` in series with an nfet on the data (blb) or its complement (bl), the complement made inside from `din` | four nfets 2.0 / 0.15, inverter 0.42 and 0.84 / 0.15 |
| `data_latch` | transmission-gate latch, transparent while `latch_enable_b` is low, with a clocked-inverter keeper | nfets 0.42 / 0.15, pfets 0.42 and 0.84 / 0.15 |
| `sense_amplifier` | latch-type with PMOS isolation (see the sense amplifier guide) | |
| `output_latch` | NAND set-reset latch, set by sense_enable and not db, reset by sense_enable and not d, with an output driver for 20 fF | inputs 0.42 and 0.84 / 0.15, gates 0.84 / 0.15, driver 1.0 and 2.0 / 0.15 |

Each block has its schematic in `xschem/` (typed out from its device table by `xschem/typed_schematics.py`), its generator in `sram/`, and its own entry in the sign-off configuration, where it passes DRC in both decks, LVS with sizes and RC extraction. The pair's schematic, `sram/column_pair.spice`, is typed out by `sram/column_pair.py`.

BLOCK_LAYOUT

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

BENCH

## Rerunning

RERUN
