# Layout library guide

alkali-lattice draws SKY130 layout in Python and writes it out as Magic Tcl, which Magic paints, saves and writes to GDS. You build a `LayoutCell` from rectangles, labels, ports, pins and placed instances, or from the primitives that draw devices, taps and rings. The router joins the nets of a placed cell and is described in the router guide.

| Module | Role |
|---|---|
| `alkali_lattice/tech.py` | SKY130 rule values, each named by its rule in the kit's periphery rules, the Magic layer names, and the tables of tap and diffusion layers |
| `alkali_lattice/geometry.py` | rectangles in integer nanometres on the 5 nm grid, points, the eight orientations and the grid helpers |
| `alkali_lattice/layout.py` | `LayoutCell` with shapes, labels, ports in a stated order, pins, placed instances and the Magic Tcl writer |
| `alkali_lattice/contacts.py` | contacts and vias at the sizes that Magic draws them |
| `alkali_lattice/magic.py` | runs Magic in batch on a Tcl file and fails with a clear message on any error |
| `alkali_lattice/spice.py` | SPICE subcircuit parser (subcircuits, X and M instances, parameters, continuation lines, comments), which names the line of every error |
| `alkali_lattice/netgraph.py` | draws and places the devices of a subcircuit and maps each net to its terminals |
| `alkali_lattice/placement.py` | `Placement`, which places cells and enters each instance's pins under their nets, `PlacedCell` and `Terminal`, and `lower_left` |
| `alkali_lattice/route/` | the router: route shapes, their options, the two-cut vias and the trunk search, described in the router guide |
| `alkali_lattice/primitives/device_row.py` | what the primitives share: contact rows across a diffusion strip, met1 bars wide enough for a via1, a pfet's nwell, the checks of sizes and flags, and the terminal layer met1 |
| `alkali_lattice/primitives/mos.py` | a MOS device or stack of parallel or series fingers with diffusion contacts, gate access up to met1 and an optional body tap |
| `alkali_lattice/primitives/matched_pair.py` | two devices with a common source, interleaved or in the common-centroid order A B B A, with dummies at each end and an optional tap at both ends |
| `alkali_lattice/primitives/tap_strip.py` | a row or column of substrate or well taps with licon, li1, mcon and met1 along it |
| `alkali_lattice/primitives/guard_ring.py` | a closed ring of p or n tap with li1 and met1 all round, drawn around a Rect or around a placed cell at the kit's spacing |
| `alkali_lattice/primitives/array_tiler.py` | rows by columns of a cell at its pitch, mirrored on alternate rows and columns, with strip cells on chosen column boundaries |

Two scripts check the GDS that the library writes.

| Script | Check |
|---|---|
| `scripts/check_cuts.py` | the cut shapes of a routed GDS, described in the router guide |
| `scripts/check_guard_ring.py` | the guard ring of the sense amplifier's GDS, described in the sense amplifier guide, section Guard-ring check |

## Geometry

Geometry is kept in nanometres. A shape off the 5 nm grid, a shape with no area, an unknown layer or a rule missing from the tech table raises an error. Orientations follow the usual names (R0, R90, R180, R270, MX, MY, MXR90, MYR90), with R90 turning counter-clockwise, and the Tcl writer maps them to Magic's own.

The grid helpers in `geometry.py` keep computed coordinates on the grid. `snap_down` and `snap_up` round a value onto the grid, `middle` gives the centre of a span rounded down onto the grid, and `half_growth` gives the growth on each side that adds at least a given total. `rect_distance` gives the edge-to-edge distance of two rectangles, which is zero where they touch or overlap.

`tech.py` holds the Magic layers of each device's channel diffusion and its contact (`DIFFUSION_LAYERS`), of a tap and its contact by the tap's implant (`TAP_LAYERS`), and the implant of the tap that ties each device's body (`BODY_TAP`).

## Pins and ports

A port is a label on metal that Magic and LVS see, and ports keep the order in which you add them. A pin draws nothing. It records a connection point of a cell, one or more rectangles on one metal layer, so that a parent can reach it through its instances.

| Call | What it does |
|---|---|
| `cell.add_pin(name, layer, rects)` | records a pin on a metal layer, the joining rectangle first where there is one |
| `cell.pin(name)` | returns a pin, and names the cell's pins when there is no such pin |
| `instance.pin(name)` | returns a pin of a placed cell in the parent's coordinates |
| `cell.add_pins_of(instance, prefix)` | records every pin of an instance as a pin of the cell, its name prefixed |
| `cell.export_pin(instance, pin, port, index)` | makes an instance's pin a port of the cell, on the pin's largest rectangle or the one at `index` |

`export_pin` copies the metal under the label into the parent, because Magic joins a label only to paint of the label's own cell.

Every primitive's `build()` returns its cell with a met1 pin for each of its nets, the joining bar first. From a placed instance you get a pin in the parent's coordinates, as `instance.pin("D")` gives the drain of a MOS stack. The cell that `surround()` makes carries the ring's pin `ring` and every pin of the enclosed cell under its own name. The bitcell records its five ports as pins in the same way, on the met1 strips of `bl`, `blb` and `vdd` and on the met2 rails of `wl` and `vss`.

## Placement

`Placement` places cells into a `PlacedCell` and enters each pin that carries a net as a `Terminal`, which the router then joins. This is how a cell built from other cells is put together.

```python
from alkali_lattice.placement import Placement, lower_left
from alkali_lattice.primitives.mos import MosStack

placement = Placement("inverter")
pull_down = MosStack("nfet", 420, 150, tap=True).build()
pull_up = MosStack("pfet", 840, 150, tap=True).build()
placement.add("down", pull_down, {"D": "out", "G": "in", "S": "vss", "B": "vss"}, lower_left(pull_down, 0, 0))
placement.add("up", pull_up, {"D": "out", "G": "in", "S": "vdd", "B": "vdd"}, lower_left(pull_up, 0, 3000))
placement.cell.add_connectivity_route("met2", r"^out$", "-|")
placement.export("out", "down", "D")
```

| Call | What it does |
|---|---|
| `add(name, cell, nets, transform, bars)` | places a cell and enters each named pin under its net; with `bars`, routes land on each pin's first rectangle instead of its largest |
| `enter(name, pin, placed_pin, net, bars)` | enters a pin that is already in the cell's coordinates, such as a pin of a cell nested in an instance |
| `tie(net, first, second)` | bridges two met1 rectangles of one net across the gap between them and enters the bridge under the net, so that the routes of other nets keep clear of it |
| `export(port, instance, pin)` | makes a terminal a port of the cell, labelled where routes land on it |
| `lower_left(cell, x, y, orientation)` | the transform that puts the cell's turned outline with its lower left corner on (x, y) |

`place()` in `netgraph.py` uses `Placement` for the devices of a SPICE subcircuit, and refuses a device line of a kit device that does not give four nets (d g s b), a gap or pitch that is negative or off the grid (naming the argument), and a placement in which terminals of two nets on different devices come closer than the met1 spacing.

## Magic Tcl

`LayoutCell.magic_tcl` writes the Tcl that paints each cell, saves it into a folder of `.mag` files and writes the GDS. Every name and path is quoted for Tcl, so bus names such as `addr[0]` and paths with spaces are written as they are. A cell, instance or label name with a brace, a backslash or a space is refused, and so is a path with a brace or a backslash. `python3 -m sram.cells write CELL` writes the Tcl of a registered cell, and make runs it for every cell.

## Primitives

The primitives draw with poly, li1 and met1 only, and leave via1 and the metals above to the cells that use them. The primitives have demonstration cells, each of which carries its own taps or guard ring and is signed off with the bitcell.

| Cell | Contents |
|---|---|
| `demo_mos_stack` | three pfet fingers in series, 0.42/0.15, with their own tap |
| `demo_mos_parallel` | two nfet fingers in parallel, 0.84/0.15, with their own tap |
| `demo_tap_strip` | two pfet fingers, 0.84/0.15, whose only well tie is an n tap strip below them |
| `demo_matched_pair` | an nfet pair of two 1.0/0.3 fingers a side, interleaved, a dummy at each end |
| `demo_matched_pair_abba` | the same pair in the order A B B A |
| `demo_guard_ring` | two nfet fingers, 0.84/0.15, whose only body tie is a p tap guard ring |
| `demo_array_tiler` | two rows by four columns of `bitcell_6t` with a tap strip between the column pairs, shown in the bitcell array guide |

### Matched pair

![demo_matched_pair_abba layout](demo_matched_pair_abba.png)

In the matched pair the gates of A rise to a poly bar above the diffusion and those of B drop to one below, with each drain's met1 bar on its own side. The common source runs on li1 columns to an li1 and met1 bar on each side, so that both halves see the same wiring around their gates. A dummy's gate is on the body and both of its regions carry the net of the region it shares with its neighbour, so it holds no current. In the interleaved order B then A cannot share a region, so the diffusion breaks after each A B couple. In the order A B B A both end dummies sit on the drain of A, which therefore carries more junction capacitance than the drain of B. Without a tap, the level above must tap the pair within the kit's 15 um.

The schematics of the matched-pair demonstration cells are typed out from device tables by `xschem/typed_schematics.py`, and a unit test fails when the committed files differ from its output. `make schematics` types them out again.

### Guard ring

![demo_guard_ring layout](demo_guard_ring.png)

The guard ring's bottom and top sides run the full outer width, and its left and right sides run between them. Each side carries one row of licon and one row of mcon on its centre line, centred along the side, with a margin of the cut's spacing from each end. A side of length L then holds (L - 510 nm) // 340 nm + 1 licons and (L - 550 nm) // 360 nm + 1 mcons. An n ring lies in one nwell that covers everything it encloses, so it can surround pfets only.

### Pictures

The pictures of this guide come from `make png`.

| Cell | Picture |
|---|---|
| `demo_tap_strip` | ![demo_tap_strip](demo_tap_strip.png) |
| `demo_matched_pair` | ![demo_matched_pair](demo_matched_pair.png) |
