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
    device, device_terminals = stack.build()
    cell, ring_terminals = surround(device, "p", name="demo_guard_ring")
    placement = cell.instances[0].transform

    # label the device's ports in the top cell
    # Copy each terminal's met1 into the top cell under its label, because Magic's
    # hierarchical extraction of the .mag joins a label only to paint of its own cell.
    for port, net in zip(DEMO_GUARD_RING_PORTS, ("G", "S", "D")):
        pad = placement.rect(device_terminals[net][0])
        cell.add_rect(TERMINAL_LAYER, pad)
        cell.add_port(port, TERMINAL_LAYER, pad)

    # label the ring
    cell.add_port("vss", TERMINAL_LAYER, ring_terminals["ring"][0])
    return cell

