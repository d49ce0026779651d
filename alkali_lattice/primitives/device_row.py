"""Device row geometry."""

from __future__ import annotations

from dataclasses import dataclass

from ..contacts import VIA1_DRAWN, licon, mcon
from ..geometry import GRID_NM, Rect, half_growth, snap_down
from ..layout import LayoutCell
from ..tech import TAP_LAYERS, rule

# device types and their kit models
DEVICES = {"nfet": "nfet_01v8", "pfet": "pfet_01v8"}

# layer of every terminal rectangle and pin
TERMINAL_LAYER = "metal1"

# cut sizes
CUT = rule("licon.1")
MCON = rule("ct.1")

# Make every met1 bar and column wide enough to carry a router via1 inside it.
BAR_WIDTH = max(MCON + 2 * rule("m1.4"), VIA1_DRAWN)

# met1 and li1 past the centre of the last cut of a row
BAR_END = MCON // 2 + rule("m1.5")
LI_END = CUT // 2 + rule("li.5")

# poly past the centre of a poly licon, across and along its pad
POLY_PAD_HALF = CUT // 2 + rule("licon.8")
POLY_PAD_END = CUT // 2 + rule("licon.8a")

# diffusion past an end gate, wide enough for a contact column
DIFFUSION_END = max(rule("poly.7"), rule("licon.11") + CUT + rule("licon.5a"))

# space between two gates with a contact column between them
CONTACTED_SPACE = 2 * rule("licon.11") + CUT

# gate edge to the centre of the contact column beside it
COLUMN_OFFSET = rule("licon.11") + CUT // 2

# Keep a tap's implant clear of a diffusion's, which Magic grows from each side.
TAP_GAP = max(rule("difftap.3"), 2 * rule("psdm.5a"))

# half width of a tap one licon wide
TAP_HALF_WIDTH = rule("licon.7") + CUT // 2


def spread(low: int, high: int, size: int, pitch: int) -> list[int]:
    """Centres of as many cuts as fit between low and high at pitch, at least one, centred."""
    count = max(1, (high - low - size) // pitch + 1)
    span = (count - 1) * pitch + size
    first = low + snap_down((high - low - span) // 2) + size // 2
    return [first + index * pitch for index in range(count)]


def min_area_strip(rect: Rect, area: int, horizontal: bool) -> Rect:
    """Lengthen a strip about its centre until it reaches area (nm2)."""
    if horizontal:
        extra = -(-area // rect.height) - rect.width
    else:
        extra = -(-area // rect.width) - rect.height
    if extra <= 0:
        return rect
    grow = half_growth(extra)
    return rect.grown(grow, 0) if horizontal else rect.grown(0, grow)


def gate_centre(x: int, length: int) -> int:
    """Centre of a gate that starts at x, on the grid."""
    return x + snap_down(length // 2)


def poly_contact_space(device: str) -> int:
    """Space from a poly licon to the device's diffusion, wider to p+ diffusion."""
    return rule("licon.9+psdm.5a") if device == "pfet" else rule("licon.14")


def pfet_well(body: Rect) -> Rect:
    """The nwell around a pfet's diffusion and tap, widened to nwell.1 where it falls short."""
    well = body.grown(max(rule("difftap.8"), rule("difftap.10")))
    short_x = max(0, rule("nwell.1") - well.width)
    short_y = max(0, rule("nwell.1") - well.height)
    return well.grown(half_growth(short_x), half_growth(short_y))


@dataclass(frozen=True)
class ContactRows:
    """Positions along a contact column: licon and mcon centres, the li1 over the licons and the met1 over the mcons."""

    licons: tuple[int, ...]
    mcons: tuple[int, ...]
    li_low: int
    li_high: int
    metal_low: int
    metal_high: int

    @classmethod
    def between(cls, low: int, high: int) -> "ContactRows":
        """Licons spread from low to high, then mcons spread along the li1 that covers them."""
        licons = spread(low, high, CUT, CUT + rule("licon.2"))
        li_low, li_high = licons[0] - LI_END, licons[-1] + LI_END
        mcons = spread(li_low, li_high, MCON, MCON + rule("ct.2"))
        return cls(tuple(licons), tuple(mcons), li_low, li_high, mcons[0] - BAR_END, mcons[-1] + BAR_END)

    @classmethod
    def across(cls, width: int) -> "ContactRows":
        """The rows across a diffusion strip from 0 to width, licon.5c inside its edges."""
        return cls.between(rule("licon.5c"), width - rule("licon.5c"))

    def draw_licons(self, cell: LayoutCell, layer: str, x: int) -> None:
        for y in self.licons:
            licon(cell, layer, x, y)

    def draw_li_column(self, cell: LayoutCell, x: int) -> None:
        """The li1 column over the licons at x and the mcons on it."""
        cell.add_rect("locali", Rect(x - CUT // 2, self.li_low, x + CUT // 2, self.li_high))
        for y in self.mcons:
            mcon(cell, x, y)

    def draw_column(self, cell: LayoutCell, layer: str, x: int) -> None:
        self.draw_licons(cell, layer, x)
        self.draw_li_column(cell, x)


def with_pins(cell: LayoutCell, terminals: dict[str, list[Rect]]) -> LayoutCell:
    """Record each terminal as a met1 pin of the cell, its rectangles in order; return the cell."""
    for name, rects in terminals.items():
        cell.add_pin(name, TERMINAL_LAYER, rects)
    return cell


def check_size(value, name: str, floor: int, floor_rule: str) -> None:
    """Refuse a size in nm that is not an integer, lies below floor or is off the grid."""
    if not isinstance(value, int) or isinstance(value, bool):
        raise ValueError(f"{name} {value!r} is not an integer number of nm")
    if value < floor:
        raise ValueError(f"{name} = {value} nm is below {floor_rule} ({floor} nm)")
    if value % GRID_NM:
        raise ValueError(f"{name} = {value} nm is off the {GRID_NM} nm grid")


def check_flag(value, name: str) -> None:
    if not isinstance(value, bool):
        raise ValueError(f"{name} must be True or False, not {value!r}")


def check_count(value, name: str, floor: int) -> None:
    if not isinstance(value, int) or isinstance(value, bool) or value < floor:
        raise ValueError(f"{name} must be a whole number of at least {floor}, not {value!r}")


def check_tap_kind(kind, what: str) -> None:
    if kind not in TAP_LAYERS:
        raise ValueError(f"unknown {what} kind {kind!r}, expected p (substrate) or n (well)")


def check_device(device: str, width: int, length: int, fingers: int) -> None:
    """Refuse a device type, size or finger count that the kit's models or rules do not allow."""
    if device not in DEVICES:
        known = " or ".join(DEVICES)
        raise ValueError(f"unknown device type {device!r}, expected {known}")
    check_size(width, "channel width W", rule("difftap.2"), "difftap.2")
    check_size(length, "gate length L", rule("poly.1a"), "poly.1a")
    check_count(fingers, "fingers", 1)
