"""Guard ring demonstration cell."""

from __future__ import annotations

from alkali_lattice.layout import LayoutCell
from alkali_lattice.primitives.guard_ring import surround
from alkali_lattice.primitives.mos import TERMINAL_LAYER, MosStack

# port order, the same as in xschem/demo_guard_ring.sch
DEMO_GUARD_RING_PORTS = ["g", "s", "d", "vss"]


def demo_guard_ring() -> LayoutCell:
    """A two-finger nfet, W = 840 nm and L = 150 nm per finger, whose only body tie is a p-tap ring on vss."""
    stack = MosStack("nfet", width=840, length=150, fingers=2)
    cell = surround(stack.build(), "p", name="demo_guard_ring")

    # label the device's ports on the joining bars
    device = cell.instance("enclosed")
    for port, pin in zip(DEMO_GUARD_RING_PORTS, ("G", "S", "D")):
        cell.export_pin(device, pin, port, index=0)

    # label the ring
    cell.add_port("vss", TERMINAL_LAYER, cell.pin("ring").rects[0])
    return cell

