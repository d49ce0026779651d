"""Guard rings of tap diffusion."""

from __future__ import annotations

from dataclasses import dataclass

from ..contacts import licon, mcon
from ..geometry import Rect, Transform, snap_down
from ..layout import LayoutCell
from ..tech import DIFFUSION_LAYERS, TAP_LAYERS, rule
from .device_row import DEVICES, TAP_GAP, TERMINAL_LAYER, check_size, check_tap_kind, spread, with_pins

# size, pitch and end margin of the cut rows along a side
LICON_ROW = (rule("licon.1"), rule("licon.1") + rule("licon.2"), rule("licon.2"))
MCON_ROW = (rule("ct.1"), rule("ct.1") + rule("ct.2"), rule("ct.2"))

# narrowest side: a licon row in tap, an mcon row in met1, li1
MIN_WIDTH = max(rule("licon.1") + 2 * rule("licon.5a"), rule("ct.1") + 2 * rule("m1.4"), rule("li.1"))

# shortest side: one licon and one mcon at their margins from both ends
MIN_INNER = max(size + 2 * margin for size, _, margin in (LICON_ROW, MCON_ROW))

# diffusion layers of an enclosed cell, all kept at the diffusion spacing
_DIFFUSION_LAYERS = (*DEVICES, *DIFFUSION_LAYERS["nfet"], *DIFFUSION_LAYERS["pfet"],
                     *TAP_LAYERS["p"], *TAP_LAYERS["n"])

# layers that an n ring's nwell would wrongly cover
_REFUSED_IN_N_RING = ("nfet", *DIFFUSION_LAYERS["nfet"], *TAP_LAYERS["p"])


@dataclass(frozen=True)
class GuardRing:
    """A closed ring of tap, li1 and met1 around the Rect inner, sizes in nm.

    Every side is width wide on all three layers. The bottom and top sides run the
    full outer width, corners included; the left and right sides run between them,
    the inner height. Each side carries one row of licon and one row of mcon on its
    centre line. A row of cuts of size s at pitch p (size plus spacing) keeps a margin
    e from each end of its side, so a side of length L holds

        n = (L - 2 e - s) // p + 1

    cuts, centred along the side: licon s = 170 (licon.1), p = 340 (licon.1 + licon.2),
    e = 170 (licon.2); mcon s = 170 (ct.1), p = 360 (ct.1 + ct.2), e = 190 (ct.2).
    The margin keeps a left or right side's cuts at their spacing from the cuts of
    the bottom and top sides. A p ring taps the substrate; an n ring sits in one
    nwell that covers the ring and all it encloses, so it ties pfet bodies inside it.
    """

    kind: str
    inner: Rect
    width: int | None = None

    def __post_init__(self):
        check_tap_kind(self.kind, "guard ring")
        if not isinstance(self.inner, Rect):
            raise ValueError(f"inner must be a Rect, not {self.inner!r}")
        if min(self.inner.width, self.inner.height) < MIN_INNER:
            raise ValueError(
                f"inner Rect {self.inner.width} x {self.inner.height} nm is too small to hold anything: "
                f"each side must be at least {MIN_INNER} nm, the length a side needs for one licon "
                f"and one mcon at their spacing from its ends")
        if self.width is not None:
            check_size(self.width, "ring width", MIN_WIDTH, "licon.1 + 2 x licon.5a")

    @property
    def side_width(self) -> int:
        return MIN_WIDTH if self.width is None else self.width

    @property
    def outer(self) -> Rect:
        return self.inner.grown(self.side_width)

    @property
    def cell_name(self) -> str:
        return f"guard_ring_{self.kind}_{self.inner.width}x{self.inner.height}_w{self.side_width}"

    def sides(self) -> dict[str, Rect]:
        """The four sides by name: bottom and top with the corners, left and right between them."""
        inner, outer = self.inner, self.outer
        return {
            "bottom": Rect(outer.x1, outer.y1, outer.x2, inner.y1),
            "top": Rect(outer.x1, inner.y2, outer.x2, outer.y2),
            "left": Rect(outer.x1, inner.y1, inner.x1, inner.y2),
            "right": Rect(inner.x2, inner.y1, outer.x2, inner.y2),
        }

    def _cut_centres(self, side: Rect, horizontal: bool, row: tuple[int, int, int]) -> list[tuple[int, int]]:
        """Centres of one row of cuts on the centre line of a side."""
        size, pitch, margin = row
        across = snap_down((self.side_width - size) // 2) + size // 2
        if horizontal:
            return [(x, side.y1 + across) for x in spread(side.x1 + margin, side.x2 - margin, size, pitch)]
        return [(side.x1 + across, y) for y in spread(side.y1 + margin, side.y2 - margin, size, pitch)]

    def build(self, name: str | None = None) -> LayoutCell:
        """Draw the ring, with its met1 sides (bottom, top, left, right) as the pin ring."""
        cell = LayoutCell(name or self.cell_name)
        tap_layer, contact_layer = TAP_LAYERS[self.kind]
        sides = self.sides()

        # draw each side on tap, li1 and met1
        for rect in sides.values():
            for layer in (tap_layer, "locali", TERMINAL_LAYER):
                cell.add_rect(layer, rect)

        # spread the cuts along each side
        for side, rect in sides.items():
            horizontal = side in ("bottom", "top")
            for x, y in self._cut_centres(rect, horizontal, LICON_ROW):
                licon(cell, contact_layer, x, y)
            for x, y in self._cut_centres(rect, horizontal, MCON_ROW):
                mcon(cell, x, y)

        # draw the nwell of an n ring over all it encloses
        if self.kind == "n":
            cell.add_rect("nwell", self.outer.grown(rule("difftap.10")))

        return with_pins(cell, {"ring": list(sides.values())})


def _clearances(kind: str) -> dict[str, int]:
    """Spacing from the ring's inner edge to each layer of an enclosed cell."""
    clear = {layer: TAP_GAP for layer in _DIFFUSION_LAYERS}
    clear["poly"] = rule("poly.5")
    # Magic counts a p tap as p diffusion in the poly contact spacing, so a p ring needs the wider rule.
    clear["polycont"] = rule("licon.9+psdm.5a") if kind == "p" else rule("licon.14")
    clear["locali"] = clear["viali"] = rule("li.3")
    clear["metal1"] = rule("m1.2")
    if kind == "p":
        clear["nwell"] = rule("difftap.11")
    return clear


def surround(cell: LayoutCell, kind: str, width: int | None = None,
             name: str | None = None) -> LayoutCell:
    """Place cell as an instance inside a guard ring at the kit's spacing from its shapes.

    The ring clears the cell's diffusion, tap, poly, li1 and met1, and a p ring its nwell;
    it draws nothing above met1. An n ring refuses a cell with n diffusion or a p tap,
    which its nwell would cover. The new cell has the ring's outer lower left corner at
    the origin, and it carries the ring's pin and every pin of the enclosed cell under
    its own name.
    """
    check_tap_kind(kind, "guard ring")

    # find the clear area around the cell's shapes
    clear = _clearances(kind)
    inner = None
    for shape in cell.flat_shapes():
        if kind == "n" and shape.layer in _REFUSED_IN_N_RING:
            raise ValueError(f"an n ring's nwell would cover the {shape.layer} of {cell.name}")
        if shape.layer in clear:
            grown = shape.rect.grown(clear[shape.layer])
            inner = grown if inner is None else inner.union(grown)
    if inner is None:
        raise ValueError(f"{cell.name} has no shapes for a guard ring to enclose")

    # draw the ring with its outer corner on the origin
    side_width = GuardRing(kind, inner, width).side_width
    shift = Transform("R0", side_width - inner.x1, side_width - inner.y1)
    ring = GuardRing(kind, shift.rect(inner), width).build(name or f"{cell.name}_ring_{kind}")
    ring.add_pins_of(ring.place(cell, shift, name="enclosed"))
    return ring
