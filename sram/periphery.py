"""Column periphery floorplan."""

from __future__ import annotations

from alkali_lattice.geometry import Rect
from alkali_lattice.placement import Placement
from alkali_lattice.route import VIA_LEVELS, draw_via

# column pitch, and the cell's own x of the met1 strips that continue from the bitcell array
PITCH = 5100
BITLINE_X = {"bl": (395, 625), "blb": (4475, 4705)}
VDD_STRIP_X = (2515, 2745)

# keep-in margins from the outline: every shape but the rails and strips, and the nwell
EDGE = 200
WELL_EDGE = 650

RAIL_HEIGHT = 300

# met1 length under a two-cut via1 of the router
VIA_PAIR = VIA_LEVELS["metal1"].along + 2 * VIA_LEVELS["metal1"].lower_along


class _Sink:
    """Paints what draw_via draws into a placed cell, entering its metal under one net."""

    def __init__(self, placement: Placement, net: str):
        self.placement, self.net = placement, net

    def add_rect(self, layer: str, rect: Rect, part: str = "") -> None:
        self.placement.cell.add_rect(layer, rect)
        if layer.startswith("metal"):
            self.placement.cell.routed.append((self.net, layer, rect))


def rail(placement: Placement, net: str, y1: int, height: int = RAIL_HEIGHT) -> Rect:
    """Draw a met2 rail of a net across the whole pitch from y1 up."""
    rect = Rect(0, y1, PITCH, y1 + height)
    placement.cell.add_rect("metal2", rect)
    placement.cell.routed.append((net, "metal2", rect))
    return rect


def strip(placement: Placement, net: str, x: tuple[int, int], y1: int, y2: int) -> Rect:
    """Draw a vertical met1 strip of a net."""
    rect = Rect(x[0], y1, x[1], y2)
    placement.cell.add_rect("metal1", rect)
    placement.cell.routed.append((net, "metal1", rect))
    return rect


def metal(placement: Placement, net: str, layer: str, rect: Rect) -> Rect:
    """Draw a piece of metal of a net, such as a landing pad, and keep other routes clear of it."""
    placement.cell.add_rect(layer, rect)
    placement.cell.routed.append((net, layer, rect))
    return rect


def via(placement: Placement, net: str, lower: str, x: int, y: int, vertical: bool) -> None:
    """Drop a two-cut via of the router from a metal to the next at (x, y)."""
    draw_via(_Sink(placement, net), lower, x, y, vertical)


def label(placement: Placement, name: str, layer: str, rect: Rect) -> None:
    """Label a port on drawn metal and record it as the cell's pin of the same name."""
    placement.cell.add_port(name, layer, rect)
    placement.cell.add_pin(name, layer, [rect])
