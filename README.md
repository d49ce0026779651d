# alkali-lattice

alkali-lattice is a Python library of layout primitives for the SKY130 process that writes Magic Tcl, and `sram16x16`, a 16-word by 16-bit synchronous single-port SRAM built with it from `nfet_01v8` and `pfet_01v8` devices. The macro is meant for a microcontroller's scratch memory and must keep working from 1.62 V to 1.98 V at the tt, ss and ff corners after RC extraction. Every device is drawn by the library, and no kit cell or kit macro is used.

The project is being built in the order that the architecture sets out. The 6T bitcell, the core of the layout library and the MOS stack primitive are in place and pass DRC and LVS. The bitcell's sizes come from code, and its read stability, writability and retention voltage are measured after extraction over mismatch at tt, ss and ff. The rest of the macro is still open (see Sign-off status).

## Set-up

You need the sky130A kit under `$PDK_ROOT`, Magic, netgen, xschem, KLayout, ngspice and `signoff` on your `PATH`, and Python 3.11 or newer with NumPy. Install the package and its test tools once with `python3 -m pip install -e ".[test]"`. Then two commands cover the work:

```
make         # build every layout and netlist, and print where the views are
make test    # build, run the unit tests and the whole sign-off
```

`make test` prints the wall time of each step, the sign-off verdict and the list of open items in `signoff/pending`. CI runs `.ci/run`, which installs what it needs and then calls `make test`.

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

The abutment pitch is 5.100 um by 1.565 um (7.98 um2), as printed by `make`. The area that `signoff run signoff/sram16x16.toml` measured on 2026-12-25 (`bitcell_6t.area_um2`) is 11.204 um2. That figure is the bounding box of everything drawn, including the halves of the shared taps and contacts that reach past the pitch. A flat 3 by 3 tile of the sized cell, mirrored on alternate rows and columns, was run once on 2026-12-25 through Magic's full DRC and the kit's KLayout deck and showed no error. The array itself will be signed off with the array tiler.

| Row | Limit | Worst corner after extraction, `signoff run` on 2026-12-25 |
|---|---|---|
| read_snm, mean minus 3 sigma of 40 runs | at least 50 mV | 247.4 mV at ff, -40 C |
| read_snm_design, the project's floor | at least 215 mV | 247.4 mV at ff, -40 C |
| write_trip, mean minus 3 sigma of 40 runs | at least 150 mV | 357.8 mV at ss, 125 C |
| retention_voltage (stretch), mean plus 3 sigma | at most 800 mV | 141.3 mV at tt |

The picture is made by `make png`, which runs `scripts/render_layout.py` in KLayout.

## Layout library

| Module | Role |
|---|---|
| `alkali_lattice/tech.py` | SKY130 rule values, each named by its rule in the kit's periphery rules, and the Magic layer names |
| `alkali_lattice/geometry.py` | rectangles in integer nanometres on the 5 nm grid, points and the eight orientations |
| `alkali_lattice/layout.py` | `LayoutCell` with shapes, labels, ports in a stated order, placed instances and the Magic Tcl writer |
| `alkali_lattice/contacts.py` | contacts and vias at the sizes that Magic draws them |
| `alkali_lattice/magic.py` | runs Magic in batch on a Tcl file and fails with a clear message on any error |
| `alkali_lattice/primitives/mos.py` | a MOS device or stack of parallel or series fingers with diffusion contacts, gate access up to met1 and an optional body tap |

Geometry is kept in nanometres. A shape off the 5 nm grid, a shape with no area, an unknown layer or a rule missing from the tech table raises an error. Orientations follow the usual names (R0, R90, R180, R270, MX, MY, MXR90, MYR90), with R90 turning counter-clockwise, and the Tcl writer maps them to Magic's own.

The demonstration cells `mos_stack_demo` (a tapped nfet of two parallel fingers) and `mos_series_demo` (a tapped pfet of three series fingers) are signed off with the bitcell.

## Sign-off status

The run that `make test` makes ends `SIGNOFF OPEN`. The bitcell and the two MOS stack demonstration cells pass DRC, LVS and extraction. The bitcell meets the read_snm and write_trip rows at tt, ss and ff after extraction and the project's `read_snm_design` row, and the planted fault `pulldown_narrow` is caught by that row. In the `signoff` output the time on the `spec` line is the wall time of the bitcell Monte Carlo (3 corners of 40 runs), which is the only bench so far, and the `faults` line is that of the fault's own 120 runs. In `.ci/run` on a clean clone held on 2 cores on 2026-12-25 they took 220 s and 177 s, and the whole job 7 minutes. The macro's rows have no bench yet, and the macro, the periphery, the router, the views and the other planted faults are not built. Each of these is a row of `signoff/pending`.

## Documents

- `doc/bitcell.md` is the guide to the bitcell: its sizes, its figures at each corner and its benches.
- `doc/bitcell_sweep.md` is the table of the sizing sweep, written by `make sizing`.
- `doc/design_review.rst` lists the findings against the architecture and how each is covered.
