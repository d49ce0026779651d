"""Substrate and well tap strips."""

from __future__ import annotations

from dataclasses import dataclass

from ..geometry import Rect, half_growth
from ..layout import LayoutCell
from ..tech import TAP_LAYERS, rule
from .device_row import (CUT, MCON, TERMINAL_LAYER, ContactRows, check_flag, check_size, check_tap_kind,
                         min_area_strip, with_pins)


@dataclass(frozen=True)
class TapStrip:
    """A row of substrate (p) or well (n) taps with licon, li1, mcon and met1 along its length.

    The strip runs along x from 0 to length, centred on y = 0; a vertical strip is the
    same drawing with x and y exchanged. Cuts are spread at their rule pitch and centred,
    keeping licon.7 of tap beyond the end cuts.
    """

    kind: str
    length: int
    vertical: bool = False

    def __post_init__(self):
        check_tap_kind(self.kind, "tap")
        check_size(self.length, "strip length", self.min_length(), "licon.1 + 2 x licon.7")
        check_flag(self.vertical, "vertical")

    @staticmethod
    def min_length() -> int:
        return CUT + 2 * rule("licon.7")

    @staticmethod
    def tap_width() -> int:
        """Width of the tap diffusion across the strip."""
        return CUT + 2 * rule("licon.5a")

    def build(self, name: str | None = None) -> LayoutCell:
        """Draw the strip, with its met1 as the pin tap."""
        cell = LayoutCell(name or f"tap_{self.kind}_l{self.length}" + ("_v" if self.vertical else ""))
        tap_layer, contact_layer = TAP_LAYERS[self.kind]
        half = CUT // 2
        shapes: list[tuple[str, Rect]] = []

        # lay the tap diffusion
        tap_half = self.tap_width() // 2
        tap = Rect(0, -tap_half, self.length, tap_half)
        shapes.append((tap_layer, tap))

        # spread the licons and cover them in li1
        rows = ContactRows.between(rule("licon.7"), self.length - rule("licon.7"))
        shapes += [(contact_layer, Rect.centred(x, 0, CUT, CUT)) for x in rows.licons]
        li = Rect(rows.li_low, -half, rows.li_high, half)
        shapes.append(("locali", min_area_strip(li, rule("li.6"), horizontal=True)))

        # spread the mcons and cover them in met1
        shapes += [("viali", Rect.centred(x, 0, MCON, MCON)) for x in rows.mcons]
        metal_half = MCON // 2 + rule("m1.4")
        metal = Rect(rows.metal_low, -metal_half, rows.metal_high, metal_half)
        metal = min_area_strip(metal, rule("m1.6"), horizontal=True)
        shapes.append((TERMINAL_LAYER, metal))

        # wrap an n strip in its well
        if self.kind == "n":
            well = tap.grown(rule("difftap.10"))
            short_x = max(0, rule("nwell.1") - well.width)
            short_y = max(0, rule("nwell.1") - well.height)
            shapes.append(("nwell", well.grown(half_growth(short_x), half_growth(short_y))))

        # draw, turning a vertical strip
        for layer, rect in shapes:
            if self.vertical:
                rect = Rect(rect.y1, rect.x1, rect.y2, rect.x2)
            cell.add_rect(layer, rect)
        terminal = Rect(metal.y1, metal.x1, metal.y2, metal.x2) if self.vertical else metal
        return with_pins(cell, {"tap": [terminal]})
