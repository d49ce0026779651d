"""Demonstration cells for the primitives."""

from __future__ import annotations

import argparse
from pathlib import Path

from alkali_lattice.layout import LayoutCell
from alkali_lattice.magic import run_magic
from alkali_lattice.primitives.mos import TERMINAL_LAYER, MosStack

# port order, the same as in xschem/mos_stack_demo.sch
MOS_STACK_DEMO_PORTS = ["g", "s", "d", "vss"]

# port order, the same as in xschem/mos_series_demo.sch
MOS_SERIES_DEMO_PORTS = ["g", "s", "d", "vdd"]


def mos_stack_demo() -> LayoutCell:
    """A tapped two-finger nfet, W = 840 nm and L = 150 nm per finger, with its body on vss."""
    stack = MosStack("nfet", width=840, length=150, fingers=2, tap=True)
    cell, terminals = stack.build("mos_stack_demo")

    # label the ports on the joined met1
    for port, net in zip(MOS_STACK_DEMO_PORTS, ("G", "S", "D", "B")):
        cell.add_port(port, TERMINAL_LAYER, terminals[net][0])
    return cell


def mos_series_demo() -> LayoutCell:
    """A tapped three-finger pfet in series, W = 420 nm and L = 150 nm per finger, with its body on vdd."""
    stack = MosStack("pfet", width=420, length=150, fingers=3, tap=True, series=True)
    cell, terminals = stack.build("mos_series_demo")

    # label the ports on the joined met1
    for port, net in zip(MOS_SERIES_DEMO_PORTS, ("G", "S", "D", "B")):
        cell.add_port(port, TERMINAL_LAYER, terminals[net][0])
    return cell


DEMO_CELLS = {"mos_stack_demo": mos_stack_demo, "mos_series_demo": mos_series_demo}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Write a demonstration cell's Magic Tcl, then its GDS.")
    parser.add_argument("--cell", choices=sorted(DEMO_CELLS), default="mos_stack_demo")
    parser.add_argument("--tcl", type=Path, help="default build/tcl/CELL.tcl")
    parser.add_argument("--gds", type=Path, help="default build/gds/CELL.gds")
    parser.add_argument("--mag-dir", type=Path, default=Path("build/mag"))
    parser.add_argument("--tcl-only", action="store_true", help="write the Tcl and leave Magic to the caller")
    args = parser.parse_args(argv)
    tcl = args.tcl or Path("build/tcl") / f"{args.cell}.tcl"
    gds = args.gds or Path("build/gds") / f"{args.cell}.gds"

    # write the Tcl
    cell = DEMO_CELLS[args.cell]()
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
