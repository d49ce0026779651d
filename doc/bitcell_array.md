# Bitcell array guide

![demo_array_tiler layout](demo_array_tiler.png)

`bitcell_array_16x16` holds 16 rows by 16 columns of `bitcell_6t`, placed by the array tiler. Odd rows are mirrored about x and odd columns about y, so each pair of rows shares one tap row and one vss rail, and each pair of columns shares its word-line contacts. The picture shows `demo_array_tiler`, two rows by four columns from the same generator with a tap strip between the two column pairs.

| Port | Layer | Edge | Function |
|---|---|---|---|
| bl0 to bl15, blb0 to blb15 | met1 | south | bitlines, one pair for each column |
| wl0 to wl15 | met2 | west | word lines, one for each row |
| vdd | met2 | north | strap across the top, with a via1 on each column's vdd line |
| vss | met1 | east | tap strip down the east edge, with a via1 on each of the eight vss rails |

## Taps and the strip

Every bitcell carries its own p and n taps on its tap edge, so no diffusion in the array lies more than 1.8 um from the centre of a tap contact (the farthest corner of n diffusion from a p tap contact in `demo_array_tiler`, as the generator's shapes give it), against the 15 um that the kit's latch-up rules (LU.2 and LU.3) allow. The array therefore needs no tap strip for the tap distance.

Its one strip, `bitcell_tap_strip`, runs down the east edge, where it adds a p tap column and joins the vss rails. The strip is one row high and is mirrored with its row, so it also carries the word line and the vss rail across when the tiler places it between column groups, as in the demonstration cell. A strip may sit only on a boundary between columns that share no word-line contact (an even boundary).

## Schematic

The array's schematic, `sram/bitcell_array_16x16.spice`, is typed out by `sram/bitcell_array.py`, and `make schematics` types it out again after a change to that script. A unit test fails when the committed file differs from the generator's output. Its `bitcell_6t` subcircuit comes from the bitcell's own schematic.

## Sign-off

The figures below are from the sign-off of `.ci/run` on a clean clone on 2026-12-25.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no error in either deck |
| LVS | matched its schematic with 1536 devices and 50 ports |
| area (`bitcell_array_16x16.area_um2`) | 2104.9 um2 |

The area is the GDS outline of 82.03 um by 25.66 um, with the implants that Magic adds. The bare pitch of 16 by 16 cells is 2042.5 um2. The rest is the east strip (0.36 um wide), the vdd strap and the edge contacts and implants that reach past the pitch.

The bitcell itself, its ports and its abutment are described in the bitcell guide, section Layout.
