"""Substrate and well tap strips."""

from __future__ import annotations

from dataclasses import dataclass

from ..geometry import GRID_NM, Rect
from ..layout import LayoutCell
from ..tech import rule
from .mos import TERMINAL_LAYER, _min_area_strip, _spread

# Magic layers of the tap and its contact for each kind
TAP_LAYERS = {"p": ("psubdiff", "psubdiffcont"), "n": ("nsubdiff", "nsubdiffcont")}


def _round_up(value: int, step: int) -> int:
    return -(-value // step) * step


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
        if self.kind not in TAP_LAYERS:
            raise ValueError(f"unknown tap kind {self.kind!r}, expected 'p' (substrate) or 'n' (well)")
        if not isinstance(self.length, int) or isinstance(self.length, bool):
            raise ValueError(f"strip length {self.length!r} is not an integer number of nm")
        if self.length % GRID_NM:
            raise ValueError(f"strip length {self.length} nm is off the {GRID_NM} nm grid")
        if self.length < self.min_length():
            raise ValueError(f"strip length {self.length} nm is below the {self.min_length()} nm "
                             f"that one licon with its licon.7 enclosure needs")
        if not isinstance(self.vertical, bool):
            raise ValueError(f"vertical must be True or False, not {self.vertical!r}")

    @staticmethod
    def min_length() -> int:
        return rule("licon.1") + 2 * rule("licon.7")

    @staticmethod
    def tap_width() -> int:
        """Width of the tap diffusion across the strip."""
        return rule("licon.1") + 2 * rule("licon.5a")

    def licon_centres(self) -> list[int]:
        return _spread(rule("licon.7"), self.length - rule("licon.7"), rule("licon.1"),
                       rule("licon.1") + rule("licon.2"))

    def build(self, name: str | None = None) -> tuple[LayoutCell, dict[str, list[Rect]]]:
        """Draw the strip; return the cell and its met1 terminal as {"tap": [rect]}."""
        cell = LayoutCell(name or f"tap_{self.kind}_l{self.length}" + ("_v" if self.vertical else ""))
        tap_layer, contact_layer = TAP_LAYERS[self.kind]
        half = rule("licon.1") // 2
        shapes: list[tuple[str, Rect]] = []

        # lay the tap diffusion
        tap_half = self.tap_width() // 2
        tap = Rect(0, -tap_half, self.length, tap_half)
        shapes.append((tap_layer, tap))

        # spread the licons and cover them in li1
        contact_x = self.licon_centres()
        shapes += [(contact_layer, Rect.centred(x, 0, 2 * half, 2 * half)) for x in contact_x]
        li = Rect(contact_x[0] - half - rule("li.5"), -half, contact_x[-1] + half + rule("li.5"), half)
        shapes.append(("locali", _min_area_strip(li, rule("li.6"), horizontal=True)))

        # spread the mcons and cover them in met1
        mcon_size = rule("ct.1")
        mcon_x = _spread(li.x1, li.x2, mcon_size, mcon_size + rule("ct.2"))
        shapes += [("viali", Rect.centred(x, 0, mcon_size, mcon_size)) for x in mcon_x]
        metal_half = mcon_size // 2 + rule("m1.4")
        metal = Rect(mcon_x[0] - mcon_size // 2 - rule("m1.5"), -metal_half,
                     mcon_x[-1] + mcon_size // 2 + rule("m1.5"), metal_half)
        metal = _min_area_strip(metal, rule("m1.6"), horizontal=True)
        shapes.append((TERMINAL_LAYER, metal))

        # wrap an n strip in its well
        if self.kind == "n":
            well = tap.grown(rule("difftap.10"))
            grow_y = max(0, rule("nwell.1") - well.height)
            shapes.append(("nwell", well.grown(0, _round_up(grow_y, 2 * GRID_NM) // 2)))

        # draw, turning a vertical strip
        for layer, rect in shapes:
            if self.vertical:
                rect = Rect(rect.y1, rect.x1, rect.y2, rect.x2)
            cell.add_rect(layer, rect)
        terminal = Rect(metal.y1, metal.x1, metal.y2, metal.x2) if self.vertical else metal
        return cell, {"tap": [terminal]}
