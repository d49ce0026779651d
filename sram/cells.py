"""Cell registry and writer."""

from __future__ import annotations

import argparse
import importlib.util
import sys
import tomllib
from dataclasses import dataclass
from functools import partial
from pathlib import Path
from typing import Callable

from alkali_lattice.layout import LayoutCell

ROOT = Path(__file__).resolve().parents[1]
ROUTES_SPICE = "tests/cases/routes.spice"
TYPED_SCHEMATICS = "xschem/typed_schematics.py"


@dataclass(frozen=True)
class Cell:
    """A cell with a layout generator and an LVS schematic.

    schematic is the source of the LVS netlist: an xschem drawing, which make netlists into
    build/netlist, or a SPICE file read as it is. typed_by names the script that types the
    schematic out, where it is generated. vias is the least number of router vias that the
    cut check must find in the GDS, for cells that the router draws in.
    """

    name: str
    build: Callable[[], LayoutCell]
    schematic: str
    typed_by: str = ""
    vias: int | None = None
    picture: bool = False
    note: Callable[[], str] | None = None

    @property
    def netlisted(self) -> bool:
        """Whether make netlists the schematic from xschem."""
        return self.schematic.endswith(".sch")

    @property
    def netlist(self) -> str:
        """The netlist that LVS reads."""
        return f"build/netlist/{self.name}.spice" if self.netlisted else self.schematic

    def type_out(self) -> str:
        """The text of a typed schematic, as its script writes it."""
        if self.typed_by == TYPED_SCHEMATICS:
            module = _load_script(TYPED_SCHEMATICS)
            table = module.SCHEMATICS[self.name]
            return module.schematic(self.name, table["title"], table["pins"], table["devices"],
                                    table.get("instances", ()))
        if self.typed_by == "sram/bitcell_array.py":
            from sram.bitcell_array import netlist
            return netlist(self.name)
        if self.typed_by == "sram/column_pair.py":
            from sram.column_pair import netlist
            return netlist()
        if self.typed_by == "sram/row_periphery.py":
            from sram.row_periphery import netlist
            return netlist()
        raise ValueError(f"{self.name}: the schematic {self.schematic} is not typed out by a script")


def _load_script(path: str):
    spec = importlib.util.spec_from_file_location(Path(path).stem, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _registry() -> dict[str, Cell]:
    from sram import (access_control, bitcell, bitcell_array, column_pair, data_latch, demo_cells, demo_guard_ring,
                      demo_matched_pair, demo_routes, input_latches, output_latch, precharge, predecoder,
                      predecoder_gated, row_driver_pair, row_periphery, sense_amplifier, write_driver)

    def bitcell_pitch() -> str:
        frame = bitcell.build_bitcell()[1]
        return f"abutment pitch {frame.width / 1000:.3f} x {frame.height / 1000:.3f} um"

    cells = [
        Cell("bitcell_6t", lambda: bitcell.build_bitcell()[0], "xschem/bitcell_6t.sch", picture=True,
             note=bitcell_pitch),
        Cell("bitcell_array_16x16", partial(bitcell_array.build_array, "bitcell_array_16x16"),
             "sram/bitcell_array_16x16.spice", typed_by="sram/bitcell_array.py"),
        Cell("sense_amplifier", sense_amplifier.build, "xschem/sense_amplifier.sch", typed_by=TYPED_SCHEMATICS,
             vias=55, picture=True),
        Cell("precharge", precharge.build, "xschem/precharge.sch", typed_by=TYPED_SCHEMATICS, vias=3,
             picture=True),
        Cell("write_driver", write_driver.build, "xschem/write_driver.sch", typed_by=TYPED_SCHEMATICS,
             vias=9, picture=True),
        Cell("data_latch", data_latch.build, "xschem/data_latch.sch", typed_by=TYPED_SCHEMATICS, vias=19,
             picture=True),
        Cell("output_latch", output_latch.build, "xschem/output_latch.sch", typed_by=TYPED_SCHEMATICS, vias=32,
             picture=True),
        Cell("column_pair", column_pair.build, "sram/column_pair.spice", typed_by="sram/column_pair.py", vias=34,
             picture=True),
        Cell("input_latches", input_latches.build, "xschem/input_latches.sch", typed_by=TYPED_SCHEMATICS,
             vias=60, picture=True),
        Cell("predecoder", predecoder.build, "xschem/predecoder.sch", typed_by=TYPED_SCHEMATICS, vias=44,
             picture=True),
        Cell("predecoder_gated", predecoder_gated.build, "xschem/predecoder_gated.sch", typed_by=TYPED_SCHEMATICS,
             vias=62, picture=True),
        Cell("access_control", access_control.build, "xschem/access_control.sch", typed_by=TYPED_SCHEMATICS,
             vias=71, picture=True),
        Cell("row_periphery", row_periphery.build, "sram/row_periphery.spice", typed_by="sram/row_periphery.py",
             vias=105, picture=True),
        Cell("row_driver_pair", row_driver_pair.build, "xschem/row_driver_pair.sch", typed_by=TYPED_SCHEMATICS,
             picture=True),
        Cell("demo_mos_stack", demo_cells.demo_mos_stack, "xschem/demo_mos_stack.sch"),
        Cell("demo_mos_parallel", demo_cells.demo_mos_parallel, "xschem/demo_mos_parallel.sch"),
        Cell("demo_tap_strip", demo_cells.demo_tap_strip, "xschem/demo_tap_strip.sch", picture=True),
        Cell("demo_matched_pair", demo_matched_pair.demo_matched_pair, "xschem/demo_matched_pair.sch",
             typed_by=TYPED_SCHEMATICS, picture=True),
        Cell("demo_matched_pair_abba", demo_matched_pair.demo_matched_pair_abba, "xschem/demo_matched_pair_abba.sch",
             typed_by=TYPED_SCHEMATICS, picture=True),
        Cell("demo_guard_ring", demo_guard_ring.demo_guard_ring, "xschem/demo_guard_ring.sch", picture=True),
        Cell("demo_array_tiler", partial(bitcell_array.build_array, "demo_array_tiler"),
             "sram/demo_array_tiler.spice", typed_by="sram/bitcell_array.py", picture=True),
    ]

    # route demonstration cells; the cut check expects at least the vias that each route draws
    for name, vias in ROUTE_VIAS.items():
        cells.append(Cell(name, partial(demo_routes.build_demo, name), ROUTES_SPICE, vias=vias, picture=True))
    return {cell.name: cell for cell in cells}


# router vias of each route demonstration cell; route_straight stays on met1
ROUTE_VIAS = {
    "route_straight": 0, "route_straight_cuts": 4, "route_straight_fillhcut": 4, "route_straight_fillvcut": 4,
    "route_left": 3, "route_right": 3, "route_vertical": 2, "route_vertical_antenna": 6,
    "route_u_left": 2, "route_u_right": 2, "route_u_top": 2, "route_u_bottom": 2,
    "route_strap": 3, "route_strap_vertical": 3, "route_trunk_branch": 9, "route_trunk_branch_16": 33,
}

_CELLS: dict[str, Cell] | None = None


def cells() -> dict[str, Cell]:
    """Every registered cell by name, in build order."""
    global _CELLS
    if _CELLS is None:
        _CELLS = _registry()
    return _CELLS


def write_tcl(name: str, tcl: Path, gds: Path, mag_dir: Path) -> LayoutCell:
    """Build a registered cell and write the Magic Tcl that paints it, saves it and writes its GDS."""
    entry = cells()[name]
    layout = entry.build()
    if layout.name != name:
        raise ValueError(f"the generator of {name} built a cell named {layout.name}")
    for folder in (tcl.parent, gds.parent, mag_dir):
        folder.mkdir(parents=True, exist_ok=True)
    tcl.write_text(layout.magic_tcl(gds_path=str(gds.resolve()), mag_dir=str(mag_dir.resolve())))
    return layout


def config_mismatches(text: str, source: str = "signoff configuration") -> list[str]:
    """What the sign-off configuration's [[cell]] entries and the registry disagree on.

    An entry with an empty layout is a cell of the specification that is not laid out yet,
    so it names no registered cell. Each other entry must name one, and every registered
    cell must have one, with the registry's schematic where the entry sets its own.
    """
    try:
        config = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{source} is not TOML: {error}") from None
    entries = config.get("cell")
    if not isinstance(entries, list) or not entries:
        raise ValueError(f"{source} has no [[cell]] entries")
    problems = []
    named = set()
    for entry in entries:
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise ValueError(f"{source}: a [[cell]] entry has no name")
        named.add(name)
        if entry.get("layout") == "":
            continue
        if name not in cells():
            problems.append(f"{source}: [[cell]] {name} names no registered cell")
        elif "schematic" in entry and entry["schematic"] != cells()[name].netlist:
            problems.append(f"{source}: [[cell]] {name} reads {entry['schematic']}, "
                            f"the registry {cells()[name].netlist}")
    problems += [f"{source}: registered cell {name} has no [[cell]] entry" for name in cells() if name not in named]
    return problems


def make_variables() -> str:
    """The registry as make variables, for the Makefile to include."""
    registered = cells().values()
    lines = ["# cell lists from the registry in sram/cells.py; generated by python3 -m sram.cells make",
             "CELLS = " + " ".join(cell.name for cell in registered),
             "NETLISTED = " + " ".join(cell.name for cell in registered if cell.netlisted),
             "CUT_CELLS = " + " ".join(cell.name for cell in registered if cell.vias is not None),
             "PICTURES = " + " ".join(cell.name for cell in registered if cell.picture)]
    lines += [f"VIAS_{cell.name} = {cell.vias}" for cell in registered if cell.vias is not None]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Write a registered cell's Magic Tcl, or list the registry.")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("write", help="write one cell's Magic Tcl")
    write.add_argument("cell")
    write.add_argument("--tcl", type=Path, help="default build/tcl/CELL.tcl")
    write.add_argument("--gds", type=Path, help="default build/gds/CELL.gds")
    write.add_argument("--mag-dir", type=Path, default=Path("build/mag"))
    commands.add_parser("make", help="print the cell lists as make variables")
    commands.add_parser("views", help="print each cell's views")
    commands.add_parser("schematics", help="type out the generated schematics again")
    args = parser.parse_args(argv)

    # write one cell
    if args.command == "write":
        if args.cell not in cells():
            parser.error(f"{args.cell} is not a registered cell; the cells are {', '.join(cells())}")
        tcl = args.tcl or Path("build/tcl") / f"{args.cell}.tcl"
        gds = args.gds or Path("build/gds") / f"{args.cell}.gds"
        layout = write_tcl(args.cell, tcl, gds, args.mag_dir)
        box = layout.bbox()
        note = cells()[args.cell].note
        print(f"{layout.name}: {box.width / 1000:.3f} x {box.height / 1000:.3f} um drawn"
              + (f", {note()}" if note else "") + f", ports {' '.join(layout.ports)}, Tcl in {tcl}")
        return 0

    # print the make variables
    if args.command == "make":
        sys.stdout.write(make_variables())
        return 0

    # list the views
    if args.command == "views":
        for cell in cells().values():
            print(f"  {cell.name}: build/gds/{cell.name}.gds, build/mag/{cell.name}.mag, {cell.netlist}")
        return 0

    # type out the generated schematics
    for cell in cells().values():
        if cell.typed_by:
            (ROOT / cell.schematic).write_text(cell.type_out())
            print(f"{cell.name}: typed out {cell.schematic} ({cell.typed_by})")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
