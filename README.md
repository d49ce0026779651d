# alkali-lattice

alkali-lattice is a Python library of layout primitives for the SKY130 process that writes Magic Tcl, and `sram16x16`, a 16-word by 16-bit synchronous single-port SRAM built with it from `nfet_01v8` and `pfet_01v8` devices. The macro is meant for a microcontroller's scratch memory and must keep working from 1.62 V to 1.98 V at the tt, ss and ff corners after RC extraction. Every device is drawn by the library, and no kit cell or kit macro is used.

The project is being built in the order that the architecture sets out. The 6T bitcell, the layout library with all of its primitives, the tapped 16 by 16 bitcell array, the router with all of its shapes and the sense amplifier are in place and pass DRC and LVS. The bitcell's sizes come from code, and its read stability, writability and retention voltage are measured after extraction over mismatch at tt, ss and ff. The rest of the macro is still open (see Sign-off status).

## Set-up

You need the sky130A kit under `$PDK_ROOT`, Magic, netgen, xschem, KLayout, ngspice and `signoff` on your `PATH`, and Python 3.11 or newer with pip. Two commands cover the work on a fresh clone, with nothing run before them:

```
make         # build every layout and netlist, and print where the views are
make test    # build, check the router's cuts, run the unit tests and the whole sign-off
```

`make test` first installs pytest and NumPy with pip when Python cannot import them. It prints the wall time of each step, the sign-off verdict and the list of open items in `signoff/pending`. CI runs `.ci/run`, which installs make and rsync where they are missing and then calls `make test`.

If you work beside a checkout of the shared files, `make lock` copies the locked specification into `signoff/`. `make sizing` sweeps the bitcell sizes through the bitcell bench and `make bitcell-plots` draws its curves (which needs `python3 -m pip install -e ".[plot]"`). Neither runs in CI.

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it. It judges DRC (the kit's KLayout deck and Magic's full rules), LVS with netgen, RC extraction and the specification's rows over corners and mismatch. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, and no release is cut while that list holds a row.

The configuration is `signoff/sram16x16.toml`. It includes `signoff/sram16x16.limits.toml`, a copy of the locked specification, which must never be edited here.

## Bitcell

![bitcell_6t layout](doc/bitcell_6t.png)

`bitcell_6t` is a conventional 6T cell drawn under the kit's ordinary logic rules, without the SRAM core-area marker or any relaxed rule. The word line runs across the bottom in poly and met2, the bitlines run up on met1, and vdd runs up on met1 in the middle. The cross-coupling uses li1 for one storage node and met2 for the other.

| Device | W / L (um) |
|---|---|
| access (2) | 0.42 / 0.15 |
| pull-down (2) | 0.84 / 0.15 |
| pull-up (2) | 0.42 / 0.25 |

The sizes are a cell ratio of 2 and a pull-up ratio of 0.6, which `sram/sizing.py` turns into widths and lengths and which its sweep chose among the 15 of 28 pairs that fit the pitch of the architecture's starting cell. The layout generator and the schematic take them from there. `doc/bitcell.md` explains the choice, gives the figures at each corner and shows how to rerun them.

| Port | Layer | Function |
|---|---|---|
| bl | met1 | bitline |
| blb | met1 | complement bitline |
| wl | met2 | word line |
| vdd | met1 | supply |
| vss | met2 | ground |

The cell taps its own wells, so it passes DRC and LVS on its own. The p and n taps and the vss rail sit on the top edge of the pitch and the bitline contacts on the bottom edge, so a row mirrored about either edge lays the same tap or contact over this one and shares it. The word-line poly contact sits on the right edge and is shared in the same way by the mirrored column.

The abutment pitch is 5.100 um by 1.565 um (7.98 um2), as printed by `make`. The area that `signoff run signoff/sram16x16.toml` measured on 2026-12-25 (`bitcell_6t.area_um2`) is 11.204 um2. That figure is the bounding box of everything drawn, including the halves of the shared taps and contacts that reach past the pitch. The tiled array below is signed off as a whole.

| Row | Limit | Worst corner after extraction, `signoff run` on 2026-12-25 |
|---|---|---|
| read_snm, mean minus 3 sigma of 40 runs | at least 50 mV | 247.4 mV at ff, -40 C |
| read_snm_design, the project's floor | at least 215 mV | 247.4 mV at ff, -40 C |
| write_trip, mean minus 3 sigma of 40 runs | at least 150 mV | 357.8 mV at ss, 125 C |
| retention_voltage (stretch), mean plus 3 sigma | at most 800 mV | 141.3 mV at tt |

The picture is made by `make png`, which runs `scripts/render_layout.py` in KLayout.

## Bitcell array

![demo_array_tiler layout](doc/demo_array_tiler.png)

`bitcell_array_16x16` holds 16 rows by 16 columns of `bitcell_6t`, placed by the array tiler. Odd rows are mirrored about x and odd columns about y, so each pair of rows shares one tap row and one vss rail, and each pair of columns shares its word-line contacts. The picture shows `demo_array_tiler`, two rows by four columns from the same generator with a tap strip between the two column pairs.

| Port | Layer | Edge | Function |
|---|---|---|---|
| bl0 to bl15, blb0 to blb15 | met1 | south | bitlines, one pair for each column |
| wl0 to wl15 | met2 | west | word lines, one for each row |
| vdd | met2 | north | strap across the top, with a via1 on each column's vdd line |
| vss | met1 | east | tap strip down the east edge, with a via1 on each of the eight vss rails |

Every bitcell carries its own p and n taps on its tap edge, so no diffusion in the array lies more than 1.8 um from the centre of a tap contact (the farthest corner of n diffusion from a p tap contact in `demo_array_tiler`, as the generator's shapes give it), against the 15 um that the kit's latch-up rules (LU.2 and LU.3) allow. The array therefore needs no tap strip for the tap distance. Its one strip, `bitcell_tap_strip`, runs down the east edge, where it adds a p tap column and joins the vss rails. The strip is one row high and is mirrored with its row, so it also carries the word line and the vss rail across when the tiler places it between column groups, as in the demonstration cell. A strip may sit only on a boundary between columns that share no word-line contact (an even boundary).

The array's schematic, `sram/bitcell_array_16x16.spice`, is typed out by `sram/bitcell_array.py` (`make schematics`), and a unit test fails when the committed file differs from the generator's output. Its `bitcell_6t` subcircuit comes from the bitcell's own schematic. In the sign-off of `.ci/run` on a clean clone on 2026-12-25 the array had no DRC error in either deck and matched its schematic with 1536 devices and 50 ports. The area that run reported (`bitcell_array_16x16.area_um2`) is 2104.9 um2, the GDS outline of 82.03 um by 25.66 um with the implants that Magic adds. The bare pitch of 16 by 16 cells is 2042.5 um2. The rest is the east strip (0.36 um wide), the vdd strap and the edge contacts and implants that reach past the pitch.

## Sense amplifier

![sense_amplifier layout](doc/sense_amplifier.png)

`sense_amplifier` is a latch-type sense amplifier with PMOS isolation devices on the bitlines, a sense enable `en` and the two latch nodes as its full-swing outputs `dout` and `doutb`. Its NMOS input pair has two 1.0/0.3 fingers a side, drawn as two mirrored halves (A B, then B A) with a shorted dummy at each end of each half, inside a closed p tap guard ring with contacts on li1 and met1. The cell spans two bitcell columns (10.2 um), and its drawn shapes are 8.86 um by 17.47 um as `make` prints them. The area that `signoff run` reported on 2026-12-25 (`sense_amplifier.area_um2`) is 159.1 um2. The sixteen amplifiers will stand in two tiers of eight, each tier as wide as the array: the lower tier serves the even columns and the upper tier the odd ones, whose bitlines pass over the lower tier. `doc/sense_amplifier.md` is its guide.

| Port | Direction | Function |
|---|---|---|
| bl, blb | inout | bitline pair |
| en | in | sense enable, active high |
| dout, doutb | out | latch nodes; dout high when bl is above blb |
| vdd, vss | inout | supplies |

| Row | Limit | Worst corner after extraction, `signoff run` on 2026-12-25 |
|---|---|---|
| offset_low_tail and offset_high_tail (locked, for the sense_margin goal), mean minus 3 sigma of 40 runs at ss, 1.62 V | none (stretch) | -30.8 mV and -31.1 mV |
| offset_low_tail_corners, offset_high_tail_corners and offset_budget_slowest, the project's own budget rows | at least -45 mV at all six corners | -32.9 mV at ss, 1.98 V, 125 C |

At a 50 mV difference the losing output falls through half the supply 213.6 ps after the enable's midpoint at ss, 1.62 V, 125 C, without mismatch (`signoff sim signoff/sram16x16.toml offset --samples 0` on 2026-12-25).

The guard ring is checked by `scripts/check_guard_ring.py` (`make ring`, part of `make test`), which reads the GDS and fails unless the ring is closed on all four sides in tap with its implant, li1 and met1, and each side carries the licon and mcon counts of `tests/cases/sense_amplifier_ring.toml`. Those counts are worked out by hand in that file from the ring's footprint and the cut pitches. The planted fault `guard_ring_deleted` stops the ring from being drawn and is caught by that count.

## Layout library

| Module | Role |
|---|---|
| `alkali_lattice/tech.py` | SKY130 rule values, each named by its rule in the kit's periphery rules, and the Magic layer names |
| `alkali_lattice/geometry.py` | rectangles in integer nanometres on the 5 nm grid, points and the eight orientations |
| `alkali_lattice/layout.py` | `LayoutCell` with shapes, labels, ports in a stated order, placed instances and the Magic Tcl writer |
| `alkali_lattice/contacts.py` | contacts and vias at the sizes that Magic draws them |
| `alkali_lattice/magic.py` | runs Magic in batch on a Tcl file and fails with a clear message on any error |
| `alkali_lattice/spice.py` | SPICE subcircuit parser (subcircuits, X and M instances, parameters, continuation lines, comments), which names the line of every error |
| `alkali_lattice/netgraph.py` | draws and places the devices of a subcircuit and maps each net to its terminals |
| `alkali_lattice/route.py` | route shapes, their options and the two-cut vias |
| `scripts/check_cuts.py` | the cut-shape check of a routed GDS |
| `scripts/check_guard_ring.py` | the guard-ring check of the sense amplifier's GDS |
| `alkali_lattice/primitives/device_row.py` | what the primitives share: contact rows across a diffusion strip, met1 bars wide enough for a via1, a pfet's nwell, the checks of sizes and flags, and the terminal layer met1 |
| `alkali_lattice/primitives/mos.py` | a MOS device or stack of parallel or series fingers with diffusion contacts, gate access up to met1 and an optional body tap |
| `alkali_lattice/primitives/matched_pair.py` | two devices with a common source, interleaved or in the common-centroid order A B B A, with dummies at each end and an optional tap at both ends |
| `alkali_lattice/primitives/tap_strip.py` | a row or column of substrate or well taps with licon, li1, mcon and met1 along it |
| `alkali_lattice/primitives/guard_ring.py` | a closed ring of p or n tap with li1 and met1 all round, drawn around a Rect or around a placed cell at the kit's spacing |
| `alkali_lattice/primitives/array_tiler.py` | rows by columns of a cell at its pitch, mirrored on alternate rows and columns, with strip cells on chosen column boundaries |

Geometry is kept in nanometres. A shape off the 5 nm grid, a shape with no area, an unknown layer or a rule missing from the tech table raises an error. Orientations follow the usual names (R0, R90, R180, R270, MX, MY, MXR90, MYR90), with R90 turning counter-clockwise, and the Tcl writer maps them to Magic's own.

The primitives draw with poly, li1 and met1 only, and leave via1 and the metals above to the cells that use them. Each primitive has a demonstration cell that carries its own taps or guard ring and is signed off with the bitcell.

| Cell | Contents |
|---|---|
| `demo_mos_stack` | three pfet fingers in series, 0.42/0.15, with their own tap |
| `demo_mos_parallel` | two nfet fingers in parallel, 0.84/0.15, with their own tap |
| `demo_tap_strip` | two pfet fingers, 0.84/0.15, whose only well tie is an n tap strip below them |
| `demo_matched_pair` | an nfet pair of two 1.0/0.3 fingers a side, interleaved, a dummy at each end |
| `demo_matched_pair_abba` | the same pair in the order A B B A |
| `demo_guard_ring` | two nfet fingers, 0.84/0.15, whose only body tie is a p tap guard ring |
| `demo_array_tiler` | two rows by four columns of `bitcell_6t` with a tap strip between the column pairs |

![demo_matched_pair_abba layout](doc/demo_matched_pair_abba.png)

A primitive's `build()` returns its cell and its met1 terminals by name, each net's joining bar first, and records every terminal as a pin of the cell as well. From a placed instance you get a pin in the parent's coordinates, as `instance.pin("D")` gives the drain of a MOS stack. The cell that `surround()` makes carries the ring's pin `ring` and every pin of the enclosed cell under its own name. The bitcell records its five ports as pins in the same way, on the met1 strips of `bl`, `blb` and `vdd` and on the met2 rails of `wl` and `vss`.

In the matched pair the gates of A rise to a poly bar above the diffusion and those of B drop to one below, with each drain's met1 bar on its own side. The common source runs on li1 columns to an li1 and met1 bar on each side, so that both halves see the same wiring around their gates. A dummy's gate is on the body and both of its regions carry the net of the region it shares with its neighbour, so it holds no current. In the interleaved order B then A cannot share a region, so the diffusion breaks after each A B couple. In the order A B B A both end dummies sit on the drain of A, which therefore carries more junction capacitance than the drain of B. Without a tap, the level above must tap the pair within the kit's 15 um.

The guard ring's bottom and top sides run the full outer width, and its left and right sides run between them. Each side carries one row of licon and one row of mcon on its centre line, centred along the side, with a margin of the cut's spacing from each end. A side of length L then holds (L - 510 nm) // 340 nm + 1 licons and (L - 550 nm) // 360 nm + 1 mcons. An n ring lies in one nwell that covers everything it encloses, so it can surround pfets only.

The schematics of the matched-pair demonstration cells are typed out from device tables by `xschem/typed_schematics.py`, and a unit test fails when the committed files differ from its output.

## Router

The router follows the ideas of the net-driven router in the cicpy Routes guide (sections Preferred APIs, Route types and Options), in its own code and names. You describe a cell as a SPICE subcircuit, `alkali_lattice/spice.py` parses it, and `alkali_lattice/netgraph.py` draws each device line as a tapped MOS stack, places the instances in columns and maps every net to the met1 terminals of the placed instances. You then ask for each route by layer, net-name regular expression and shape.

```python
from alkali_lattice.netgraph import DEVICE_MODELS, place
from alkali_lattice.spice import read_spice

library = read_spice("tests/cases/routes.spice", known_cells=DEVICE_MODELS)
cell = place(library.subcircuits["route_left"], columns=[["XM1", "XM2"], ["XM3"]])
cell.add_connectivity_route("met2", r"^d$", "-|--", "nolabel")
```

A device line gives W as the total width of its nf fingers, and L, in um (`XM1 d g s vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2`). A terminal's access rectangle is the largest of its met1 rectangles, which is the joining bar of a wide stack or the single column of a two-finger drain. `add_connectivity_route(layer, regex, route_type, options, cuts, exclude_instances, include_instances)` routes every net that the expression finds, after the two instance filters. A regular expression that finds no net raises an error.

| Shape | Code | Demonstration cell | What it draws |
|---|---|---|---|
| straight | `-` | `route_straight` | one terminal to another along x; on the terminals' own layer it fills the band they share |
| straight with cuts | `-` | `route_straight_cuts` | the same on a higher metal, with a via stack at the start and the end |
| left | `-\|--` | `route_left` | many terminals to one on their right, with the trunk a metal space beside the group |
| right | `--\|-` | `route_right` | one terminal to many on its right, with the trunk a metal space before the group |
| vertical | `\|\|` | `route_vertical` | stacked terminals joined straight up over their common x range |
| U left | `\|-` | `route_u_left` | a vertical trunk left of stacked terminals, with both ends returned into it |
| U right | `-\|` | `route_u_right` | the same with the trunk on the right |
| U top | `--\|` | `route_u_top` | a horizontal bar above terminals side by side, with a stub down to each |
| U bottom | `\|--` | `route_u_bottom` | the same with the bar below |
| strap | option `strap` | `route_strap` | the first terminal of the net as anchor, strapped along x through every peer in line with it |
| vertical strap | option `strap,vertical` | `route_strap_vertical` | the same along y |
| trunk and branch | `add_orthogonal_connectivity_route` | `route_trunk_branch`, `route_trunk_branch_16` | a vertical trunk on a free track, a horizontal branch from each terminal, and a 1x2 trunk via where each branch meets the trunk |

`add_orthogonal_connectivity_route(vertical_layer, horizontal_layer, regex, options, cuts, exclude_instances, include_instances, access_layer=None)` collects the terminals on the access layer (the vertical layer unless you name another), drops a via stack on the middle of each up to the horizontal layer, and looks for a free track for the trunk. Tracks are tried outward from the terminals, right then left, one track pitch at a time, starting a metal space clear of the stacks. A track is free when no metal of another net lies within its layer's spacing of the trunk or of a trunk via's pads, and the route raises an error that names the net when no track inside the cell is free. Branches at one height share their trunk via. The keyword `side` ("left" or "right") keeps the search to one side, and a placement may set the cell's outline for it. `route_trunk_branch_16` joins the gates of 16 devices at the bitcell's column pitch of 5.1 um, the shape of a control line across the column periphery, and because the gates stand in one row its branches form one bar with a single trunk via.

| Option | Effect |
|---|---|
| `fillhcut` | fills a horizontal access rectangle with 2x1 vias along its length (`route_straight_fillhcut`) |
| `fillvcut` | fills a vertical access rectangle with 1x2 vias along its length (`route_straight_fillvcut`) |
| `antenna` | lifts a vertical trunk two metals up with a stack of 1x2 vias at each end, and keeps it on its layer when the trunk is too short for the two stacks (`route_vertical_antenna`) |
| `trackN` | moves the trunk of a left, right or U route N track pitches (width plus spacing) away from its terminals, or toward them for a negative N |
| `noSpace` | puts that trunk against the terminals' edge instead of a metal space beyond it |
| `novert` | leaves out the trunk of a left or right route, for a trunk that you draw another way |
| `offsethigh`, `offsetlow` | moves the stubs on the group side of a left or right route one wire width up or down |
| `offsethighend`, `offsetlowend` | does the same on the side of the single terminal |
| `strap`, `vertical` | straps instead of the shape's own logic; `vertical` is refused without `strap` |
| `nolabel` | leaves out the net-name label that a route otherwise puts on its first wire |

The trunk-and-branch route takes only `nolabel`. Every other name of the guide's Options section is read and refused with a message that it is not served yet, an option given to a shape that it does not change is refused, and an unknown name is refused as unknown.

Before a route draws anything it checks each new metal shape against the terminals and the earlier routes of every other net on the same layer, and raises an error that names both nets where they would touch or come closer than the layer's spacing. Where a via stack may sit anywhere along its access rectangle (the trunk-and-branch, U and vertical routes), it slides in 10 nm steps from the middle until its pads clear every other net. A placement can mark terminals that it has already joined to their net on met1, and routes then leave them out.

Every via that the router places is exactly two cuts, 1x2 on a vertical access rectangle and 2x1 on a horizontal one, painted as one Magic contact of the size that holds two cuts with their border. The lower metal of the via must lie inside the terminal's access rectangle, so that the router adds no metal on the terminal's layer, and the route raises an error where two cuts do not fit. The `cuts` argument must therefore be 2. The MOS stack draws its bars and columns 260 nm wide, the width of a drawn via1, so that a via1 fits on them.

The cut-shape check, `scripts/check_cuts.py`, reads a routed GDS and fails when a router via is not a 1x2 or 2x1 pair of cuts, or when fewer router vias are found than the route draws. It tells the router's vias from the devices' contacts by hierarchy and layer: the router draws only in the routed cell itself, every device is an instance of a cell of its own, and the primitives draw no cut above mcon (a unit test asserts this for each primitive). So every via, via2, via3 and via4 cut among the top cell's own shapes is a router cut, and the cuts inside instances are ignored. `make test` runs the check on every route demonstration cell before the unit tests.

The pictures below come from `make png`, one for each route demonstration cell.

| Cell | Picture |
|---|---|
| `route_straight` | ![route_straight](doc/route_straight.png) |
| `route_straight_cuts` | ![route_straight_cuts](doc/route_straight_cuts.png) |
| `route_straight_fillhcut` | ![route_straight_fillhcut](doc/route_straight_fillhcut.png) |
| `route_straight_fillvcut` | ![route_straight_fillvcut](doc/route_straight_fillvcut.png) |
| `route_left` | ![route_left](doc/route_left.png) |
| `route_right` | ![route_right](doc/route_right.png) |
| `route_vertical` | ![route_vertical](doc/route_vertical.png) |
| `route_vertical_antenna` | ![route_vertical_antenna](doc/route_vertical_antenna.png) |
| `route_u_left` | ![route_u_left](doc/route_u_left.png) |
| `route_u_right` | ![route_u_right](doc/route_u_right.png) |
| `route_u_top` | ![route_u_top](doc/route_u_top.png) |
| `route_u_bottom` | ![route_u_bottom](doc/route_u_bottom.png) |
| `route_strap` | ![route_strap](doc/route_strap.png) |
| `route_strap_vertical` | ![route_strap_vertical](doc/route_strap_vertical.png) |
| `route_trunk_branch` | ![route_trunk_branch](doc/route_trunk_branch.png) |
| `route_trunk_branch_16` | ![route_trunk_branch_16](doc/route_trunk_branch_16.png) |

## Sign-off status

The run that `make test` makes ends `SIGNOFF OPEN`. The bitcell, the 16 by 16 array, the sense amplifier, the demonstration cells of the primitives and the route demonstration cells pass DRC in both decks, LVS with pins and device sizes, and extraction. The bitcell meets the read_snm and write_trip rows at tt, ss and ff after extraction and the project's `read_snm_design` row. The sense amplifier's offset is measured on the extracted cell at all six corners and meets the project's budget rows. The planted faults `pulldown_narrow`, `trunk_cut_dropped` and `guard_ring_deleted` are caught. In the `signoff` output the time on the `spec` line is the wall time of the bitcell Monte Carlo (3 corners of 40 runs) and the sense amplifier's (6 corners of 40 runs), and the `faults` line that of the three faults, each a run of its own. In `.ci/run` on a clean clone held on 2 cores on 2026-12-25 they took 506 s and 536 s, the layout checks (DRC, LVS and extraction of 26 cells) 46 s, and the whole job 19 minutes. The macro's rows other than these have no bench yet, and the macro, the rest of the periphery, the views and the replica fault are not built. Each of these is a row of `signoff/pending`.

## Documents

- `doc/bitcell.md` is the guide to the bitcell: its sizes, its figures at each corner and its benches.
- `doc/bitcell_sweep.md` is the table of the sizing sweep, written by `make sizing`.
- `doc/sense_amplifier.md` is the guide to the sense amplifier: its circuit, layout, offset and resolution.
- `doc/design_review.rst` lists the findings against the architecture and how each is covered.
