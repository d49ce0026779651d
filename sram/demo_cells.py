"""Demonstration cells for the primitives."""

from __future__ import annotations

from alkali_lattice.layout import LayoutCell
from alkali_lattice.primitives.mos import TERMINAL_LAYER, MosStack
from alkali_lattice.primitives.tap_strip import TapStrip
from alkali_lattice.tech import rule


def _label_ports(cell: LayoutCell, ports: list[str], pins: tuple[str, ...]) -> LayoutCell:
    """Label ports on the joining rectangles of the cell's own pins."""
    for port, name in zip(ports, pins):
        pin = cell.pin(name)
        cell.add_port(port, pin.layer, pin.rects[0])
    return cell


def demo_mos_stack() -> LayoutCell:
    """Three pfet fingers in series, W = 420 nm and L = 150 nm, with their own tap on vdd."""
    stack = MosStack("pfet", width=420, length=150, fingers=3, tap=True, series=True)
    return _label_ports(stack.build("demo_mos_stack"), ["g", "s", "d", "vdd"], ("G", "S", "D", "B"))


def demo_mos_parallel() -> LayoutCell:
    """Two nfet fingers in parallel, W = 840 nm and L = 150 nm, with their own tap on vss."""
    stack = MosStack("nfet", width=840, length=150, fingers=2, tap=True)
    return _label_ports(stack.build("demo_mos_parallel"), ["g", "s", "d", "vss"], ("G", "S", "D", "B"))


def demo_tap_strip() -> LayoutCell:
    """Two untapped pfet fingers, W = 840 nm and L = 150 nm, over an n tap strip that ties their well to vdd."""
    cell = MosStack("pfet", width=840, length=150, fingers=2).build("demo_tap_strip")
    diffusion = next(shape.rect for shape in cell.shapes if shape.layer == "pdiff")
    device_well = next(shape.rect for shape in cell.shapes if shape.layer == "nwell")

    # place the strip a met1 space below the source bar
    lowest_metal = min(shape.rect.y1 for shape in cell.shapes if shape.layer == "metal1")
    strip = TapStrip("n", diffusion.width).build()
    strip_metal = strip.pin("tap").rects[0]
    dy = lowest_metal - rule("m1.2") - strip_metal.y2
    for shape in strip.shapes:
        cell.add_rect(shape.layer, shape.rect.moved(diffusion.x1, dy))

    # merge the two wells
    strip_well = next(shape.rect for shape in strip.shapes if shape.layer == "nwell").moved(diffusion.x1, dy)
    cell.add_rect("nwell", device_well.union(strip_well))

    cell.add_pin("B", TERMINAL_LAYER, [strip_metal.moved(diffusion.x1, dy)])
    return _label_ports(cell, ["g", "s", "d", "vdd"], ("G", "S", "D", "B"))
