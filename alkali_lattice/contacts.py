"""Contact and via cuts as Magic draws them."""

from __future__ import annotations

from .geometry import Rect
from .layout import LayoutCell
from .tech import rule

# Magic draws a via1 or via2 contact with its metal border included, so the
# painted square is the cut plus the lower metal's enclosure on each side.
VIA1_DRAWN = rule("via.1a") + 2 * rule("via.4a")
VIA2_DRAWN = rule("via2.1a") + 2 * rule("via2.4")

# met1 that a router via of two via1 cuts in a row needs: the cuts, their spacing and
# the one-direction enclosure at both ends
VIA1_PAIR_LENGTH = 2 * rule("via.1a") + rule("via.2") + 2 * rule("via.5a")


def licon(cell: LayoutCell, layer: str, x: int, y: int) -> Rect:
    """One licon of the given Magic contact type (ndiffc, pdiffc, polycont, taps) centred on (x, y)."""
    size = rule("licon.1")
    rect = Rect.centred(x, y, size, size)
    cell.add_rect(layer, rect)
    return rect


def mcon(cell: LayoutCell, x: int, y: int) -> Rect:
    size = rule("ct.1")
    rect = Rect.centred(x, y, size, size)
    cell.add_rect("viali", rect)
    return rect


def via1(cell: LayoutCell, x: int, y: int, horizontal: bool = True) -> tuple[Rect, Rect]:
    """One via1 centred on (x, y); return the met1 and met2 pads, long in x when horizontal."""
    drawn = Rect.centred(x, y, VIA1_DRAWN, VIA1_DRAWN)
    cell.add_rect("via1", drawn)
    m1_extra = rule("via.5a") - rule("via.4a")
    m2_extra = rule("m2.5") - rule("m2.4")
    m1 = drawn.grown(m1_extra, 0) if horizontal else drawn.grown(0, m1_extra)
    m2 = drawn.grown(m2_extra, 0) if horizontal else drawn.grown(0, m2_extra)
    cell.add_rect("metal1", m1)
    cell.add_rect("metal2", m2)
    return m1, m2


def li_to_met2(cell: LayoutCell, x: int, y: int, horizontal: bool = True) -> tuple[Rect, Rect]:
    """An mcon and a via1 stacked on (x, y); return the met1 and met2 pads."""
    mcon(cell, x, y)
    return via1(cell, x, y, horizontal)
