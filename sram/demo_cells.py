"""Demonstration cells for the primitives."""

from __future__ import annotations

import argparse
from pathlib import Path
from typing import Callable

from alkali_lattice.layout import LayoutCell
from alkali_lattice.magic import run_magic
from alkali_lattice.primitives.mos import TERMINAL_LAYER, MosStack
from alkali_lattice.primitives.tap_strip import TapStrip
from alkali_lattice.tech import rule


def _label_ports(cell: LayoutCell, terminals: dict, ports: list[str], nets: tuple[str, ...]) -> LayoutCell:
    for port, net in zip(ports, nets):
        cell.add_port(port, TERMINAL_LAYER, terminals[net][0])
    return cell


def demo_mos_stack() -> LayoutCell:
    """Three pfet fingers in series, W = 420 nm and L = 150 nm, with their own tap on vdd."""
    stack = MosStack("pfet", width=420, length=150, fingers=3, tap=True, series=True)
    cell, terminals = stack.build("demo_mos_stack")
    return _label_ports(cell, terminals, ["g", "s", "d", "vdd"], ("G", "S", "D", "B"))


def demo_mos_parallel() -> LayoutCell:
    """Two nfet fingers in parallel, W = 840 nm and L = 150 nm, with their own tap on vss."""
    stack = MosStack("nfet", width=840, length=150, fingers=2, tap=True)
    cell, terminals = stack.build("demo_mos_parallel")
    return _label_ports(cell, terminals, ["g", "s", "d", "vss"], ("G", "S", "D", "B"))


def demo_tap_strip() -> LayoutCell:
    """Two untapped pfet fingers, W = 840 nm and L = 150 nm, over an n tap strip that ties their well to vdd."""
    cell, terminals = MosStack("pfet", width=840, length=150, fingers=2).build("demo_tap_strip")
    diffusion = next(shape.rect for shape in cell.shapes if shape.layer == "pdiff")
    device_well = next(shape.rect for shape in cell.shapes if shape.layer == "nwell")

    # place the strip a met1 space below the source bar
    lowest_metal = min(shape.rect.y1 for shape in cell.shapes if shape.layer == "metal1")
    strip, strip_terminals = TapStrip("n", diffusion.width).build()
    strip_metal = strip_terminals["tap"][0]
    dy = lowest_metal - rule("m1.2") - strip_metal.y2
    for shape in strip.shapes:
        cell.add_rect(shape.layer, shape.rect.moved(diffusion.x1, dy))

    # merge the two wells
    strip_well = next(shape.rect for shape in strip.shapes if shape.layer == "nwell").moved(diffusion.x1, dy)
    cell.add_rect("nwell", device_well.union(strip_well))

    terminals["B"] = [strip_metal.moved(diffusion.x1, dy)]
    return _label_ports(cell, terminals, ["g", "s", "d", "vdd"], ("G", "S", "D", "B"))


DEMO_CELLS = {
    "demo_mos_stack": demo_mos_stack,
    "demo_mos_parallel": demo_mos_parallel,
    "demo_tap_strip": demo_tap_strip,
}


def main(argv=None, cells: dict[str, Callable[[], LayoutCell]] | None = None) -> int:
    """Write one demonstration cell's Magic Tcl, then its GDS unless --tcl-only is given."""
    cells = DEMO_CELLS if cells is None else cells
    parser = argparse.ArgumentParser(description="Write a demonstration cell's Magic Tcl, then its GDS.")
    parser.add_argument("--cell", choices=sorted(cells), required=True)
    parser.add_argument("--tcl", type=Path, help="default build/tcl/CELL.tcl")
    parser.add_argument("--gds", type=Path, help="default build/gds/CELL.gds")
    parser.add_argument("--mag-dir", type=Path, default=Path("build/mag"))
    parser.add_argument("--tcl-only", action="store_true", help="write the Tcl and leave Magic to the caller")
    args = parser.parse_args(argv)
    tcl = args.tcl or Path("build/tcl") / f"{args.cell}.tcl"
    gds = args.gds or Path("build/gds") / f"{args.cell}.gds"

    # write the Tcl
    cell = cells[args.cell]()
    for folder in (tcl.parent, gds.parent, args.mag_dir):
        folder.mkdir(parents=True, exist_ok=True)
    tcl.write_text(cell.magic_tcl(gds_path=str(gds.resolve()), mag_dir=str(args.mag_dir.resolve())))
    box = cell.bbox()
    print(f"{cell.name}: {box.width / 1000:.3f} x {box.height / 1000:.3f} um, "
          f"ports {' '.join(cell.ports)}, Tcl in {tcl}")
    if args.tcl_only:
        return 0

    # paint it in Magic
    run_magic(tcl)
    print(f"{cell.name}: GDS in {gds}, layout in {args.mag_dir / (cell.name + '.mag')}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
