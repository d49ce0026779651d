"""Two-cut vias and via stacks."""

from __future__ import annotations

from dataclasses import dataclass

from ..geometry import Rect, middle, snap_down
from ..tech import rule
from .common import METALS, RouteError


@dataclass(frozen=True)
class ViaLevel:
    """How Magic draws a two-cut via between one metal and the next, sizes in nm.

    The painted contact holds the cuts and the border that Magic keeps around them.
    lower_along is the extra lower metal at the two ends of the pair (the enclosure
    rule for one pair of opposite sides); upper_all is extra upper metal all round.
    """

    contact: str
    cut: int
    spacing: int
    border: int
    lower_along: int
    upper_along: int
    upper_all: int

    @property
    def across(self) -> int:
        return self.cut + 2 * self.border

    @property
    def along(self) -> int:
        return 2 * self.cut + self.spacing + 2 * self.border


VIA_LEVELS = {
    "metal1": ViaLevel("via1", rule("via.1a"), rule("via.2"), rule("via.4a"),
                       rule("via.5a") - rule("via.4a"), rule("m2.5") - rule("m2.4"), 0),
    "metal2": ViaLevel("via2", rule("via2.1a"), rule("via2.2"), rule("via2.4"),
                       rule("via2.5") - rule("via2.4"), 0, rule("m3.4") - rule("via2.4")),
    "metal3": ViaLevel("via3", rule("via3.1"), rule("via3.2"), rule("via3.4"),
                       rule("via3.5") - rule("via3.4"), 0, rule("m4.3") - rule("via3.4")),
}


class Trial:
    """A sink that keeps what vias would draw, to try them in place or to measure their pads."""

    def __init__(self):
        self.shapes: list[tuple[str, Rect]] = []

    def add_rect(self, layer: str, rect: Rect, part: str = "") -> None:
        self.shapes.append((layer, rect))


def is_vertical(rect: Rect, along_route_vertical: bool) -> bool:
    """Whether the cuts on a rectangle stand in a column (1x2) rather than a row (2x1)."""
    if rect.height != rect.width:
        return rect.height > rect.width
    return along_route_vertical


def footprint(level: ViaLevel, vertical: bool, x: int, y: int) -> Rect:
    """The lower metal that a two-cut via needs around its centre."""
    along = level.along // 2 + level.lower_along
    across = level.across // 2
    return Rect(x - across, y - along, x + across, y + along) if vertical else \
        Rect(x - along, y - across, x + along, y + across)


def draw_via(sink, lower: str, x: int, y: int, vertical: bool, part: str = "") -> dict[str, Rect]:
    """Draw one two-cut via from a metal to the next, centred on (x, y); return both metal pads."""
    level = VIA_LEVELS[lower]
    upper = METALS[METALS.index(lower) + 1]
    half_along, half_across = level.along // 2, level.across // 2
    if vertical:
        contact = Rect(x - half_across, y - half_along, x + half_across, y + half_along)
    else:
        contact = Rect(x - half_along, y - half_across, x + half_along, y + half_across)
    sink.add_rect(level.contact, contact, part)

    # add the metal that the enclosure rules ask beyond the painted contact
    def grown(along: int, every: int) -> Rect:
        rect = contact.grown(every)
        return rect.grown(0, along) if vertical else rect.grown(along, 0)

    pads = {lower: grown(level.lower_along, 0), upper: grown(level.upper_along, level.upper_all)}
    for layer, pad in pads.items():
        sink.add_rect(layer, pad, part)
    return pads


def via_stack(sink, lower: str, upper: str, x: int, y: int, vertical: bool,
              upper_vertical: bool | None = None, part: str = "") -> dict[str, Rect]:
    """Draw two-cut vias from lower up to upper at one point; return the pad on each metal."""
    pads: dict[str, Rect] = {}
    start, stop = METALS.index(lower), METALS.index(upper)
    for index in range(start, stop):
        turn = vertical if index == start or upper_vertical is None else upper_vertical
        for layer, pad in draw_via(sink, METALS[index], x, y, turn, part).items():
            pads[layer] = pad if layer not in pads else pads[layer].union(pad)
    return pads


def fit_via(terminal, lower: str, vertical: bool, x: int, y: int, fixed: str = "") -> tuple[int, int]:
    """Move a via's centre onto a terminal's access rectangle, nearest to (x, y).

    The via's lower metal must lie inside the rectangle, so that the router adds no
    metal on the terminal's layer. fixed names the axes ("x", "y") that may not move.
    """
    rect = terminal.access
    extent = footprint(VIA_LEVELS[lower], vertical, 0, 0)
    half_x, half_y = extent.x2, extent.y2
    shape = "1x2" if vertical else "2x1"
    if rect.width < 2 * half_x or rect.height < 2 * half_y:
        raise RouteError(f"two {VIA_LEVELS[lower].contact} cuts ({shape}) do not fit on {terminal}, "
                         f"whose access rectangle is {rect.width} x {rect.height} nm")
    placed_x = min(max(snap_down(x), rect.x1 + half_x), rect.x2 - half_x)
    placed_y = min(max(snap_down(y), rect.y1 + half_y), rect.y2 - half_y)
    for axis, wanted, placed in (("x", snap_down(x), placed_x), ("y", snap_down(y), placed_y)):
        if axis in fixed and placed != wanted:
            raise RouteError(f"two {VIA_LEVELS[lower].contact} cuts ({shape}) do not fit on {terminal} "
                             f"at {axis} = {wanted} nm, where the route must cross it")
    return placed_x, placed_y


def fill_points(terminal, lower: str, vertical: bool) -> list[tuple[int, int]]:
    """Centres of as many two-cut vias as the access rectangle holds along its length."""
    rect = terminal.access
    level = VIA_LEVELS[lower]
    extent = footprint(level, vertical, 0, 0)
    length = 2 * (extent.y2 if vertical else extent.x2)
    # Keep the vias of a fill twice the cut spacing apart, so that each stays a pair of its own.
    pitch = length + 2 * level.spacing
    span = rect.height if vertical else rect.width
    if span < length:
        fit_via(terminal, lower, vertical, rect.x1, rect.y1)
    count = (span - length) // pitch + 1
    start = (rect.y1 if vertical else rect.x1) + snap_down((span - (count - 1) * pitch - length) // 2) + length // 2
    centre_x, centre_y = middle(rect.x1, rect.x2), middle(rect.y1, rect.y2)
    if vertical:
        return [(centre_x, start + index * pitch) for index in range(count)]
    return [(start + index * pitch, centre_y) for index in range(count)]
