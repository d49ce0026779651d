# alkali-lattice

alkali-lattice is a Python library of layout primitives for the SKY130 process that writes Magic Tcl, and `sram16x16`, a 16-word by 16-bit synchronous single-port SRAM built with it from `nfet_01v8` and `pfet_01v8` devices. The macro is meant for a microcontroller's scratch memory and must keep working from 1.62 V to 1.98 V at the tt, ss and ff corners after RC extraction. Every device is drawn by the library, and no kit cell or kit macro is used.

The library draws MOS stacks, matched pairs, tap strips, guard rings and tiled arrays, and its router joins the nets of a placed SPICE subcircuit in a small set of route shapes. The project is being built in the order that the architecture sets out. The 6T bitcell, the tapped 16 by 16 bitcell array, the sense amplifier, the column periphery with its column pair and the row periphery with its decoder, access control and input latches are in place, together with a demonstration cell for each primitive and each route shape, and they pass DRC and LVS. The bitcell's sizes come from code, and its read stability, writability and retention voltage are measured after extraction over mismatch at tt, ss and ff. The rest of the macro is still open, as the sign-off guide lists in its section Status.

## Set-up

You need the sky130A kit under `$PDK_ROOT`, Magic, netgen, xschem, KLayout, ngspice and `signoff` on your `PATH`, and Python 3.11 or newer. Two commands cover the work on a fresh clone, with nothing run before them:

```
make         # build every layout and netlist, and print where the views are
make test    # build, check the router's cuts and the guard ring, run the unit tests and the whole sign-off
```

`make unit` runs the unit tests alone. `make test` prints the wall time of each step, the sign-off verdict and the list of open items in `signoff/pending`.

make chooses the Python interpreter once for every step. `make PYTHON=/path/to/python3` uses the one you name. Otherwise make uses `python3` when it can import NumPy and pytest, and else it sets up a virtual environment in `build/venv` with the system's site packages, into which pip installs pytest (and NumPy too where the system has none). This is how a Debian `python3` that refuses `pip install` outside a virtual environment (PEP 668) is served. make then puts the chosen interpreter first on `PATH` as `python3` (`build/python/python3`), so the sign-off's bench post scripts and the builds of its planted faults use it too.

CI runs `.ci/run`, which installs make, rsync and Debian's `python3-venv` where they are missing and then calls `make test`.

A few targets are for development and do not run in CI:

| Command | What it does |
|---|---|
| `make lock` | copies the locked specification into `signoff/` when you work beside a checkout of the shared files |
| `make sizing` | sweeps the bitcell sizes through the bitcell bench |
| `make bitcell-plots` | draws the bitcell's curves, which needs matplotlib (`python3 -m pip install -e ".[plot]"`) |
| `make schematics` | types out the generated schematics again after a change to their scripts |
| `make png` | draws the layout pictures of the documents in KLayout, with `scripts/render_layout.py` |
| `make column-methods` | runs the column bench's two second methods once on the extracted cells |
| `make read-path` | measures the bitline capacitances, the cell's read current and the offset with ideal bitline sources on the extracted cells |
| `make cycle-times` | times one write and one read on the extracted pair, an eight-pair array and a trimmed array under `taskset -c 0,1` |
| `make row-methods` | measures the word-line load and the driver's current, runs the row bench with two word lines coupled, and draws the row guide's timing diagram |

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, and no release is cut while that list holds a row.

The configuration is `signoff/sram16x16.toml`. It includes `signoff/sram16x16.limits.toml`, the locked copy of the specification, which is never edited here. Each cell is declared once, in the registry `sram/cells.py`, with its generator, its schematic source and, for a cell that the router draws in, the least number of router vias that the cut check must find. A unit test fails when the registry and the configuration's `[[cell]]` entries disagree.

What the sign-off judges, what passes and what is open are in the sign-off guide.

## Documents

| Document | Contents |
|---|---|
| [Layout library guide](doc/library.md) | the library's modules, geometry rules, pins, placement, primitives and demonstration cells |
| [Router guide](doc/router.md) | the net-driven router, its route shapes and options, and the cut-shape check |
| [Bitcell guide](doc/bitcell.md) | the 6T cell, its layout and ports, its sizes and how they were chosen, its figures at each corner and its bench |
| [Sizing sweep table](doc/bitcell_sweep.md) | the figures of every pair of the sizing sweep, written by `make sizing` |
| [Bitcell array guide](doc/bitcell_array.md) | the tapped 16 by 16 array, its ports, taps and sign-off result |
| [Sense amplifier guide](doc/sense_amplifier.md) | the sense amplifier's circuit, layout, guard ring, offset and resolution |
| [Column periphery guide](doc/column.md) | the precharge, write driver, data and output latches, the column pair's floorplan, the column bench's figures and the bitline capacitances |
| [Row periphery guide](doc/row.md) | the input latches, the edge-started access control, the predecoders and decoder rows, the row periphery's floorplan, the row bench's figures and the decoder's path mismatch |
| [Sign-off guide](doc/signoff.md) | what `make test` and `signoff run` judge, the present status, the run times and the CI time budget |
| [Design review findings](doc/design_review.rst) | the findings against the architecture and how each is covered |
