"""Layout helpers shared by the column latches."""

from __future__ import annotations

from alkali_lattice.geometry import Rect, Transform, middle
from alkali_lattice.layout import Instance, LayoutCell, Pin
from alkali_lattice.placement import PlacedCell, Placement
from alkali_lattice.primitives.mos import TERMINAL_LAYER, MosStack
from alkali_lattice.primitives.tap_strip import TapStrip
from alkali_lattice.route import VIA_LEVELS, via_stack
from alkali_lattice.route.common import wire_rect
from alkali_lattice.route.vias import footprint
from alkali_lattice.tech import DIFFUSION_LAYERS, rule
from sram.periphery import EDGE, PITCH, RAIL_HEIGHT

# column pitch, the outline's width
WIDTH = PITCH

# keep-out from the outline's edges for everything but the rails
MARGIN = EDGE

# height of a met2 rail, and of a met1 bar that carries a row of two-cut vias
RAIL = RAIL_HEIGHT
BAR = 260

# narrowest met1 and met2 wire and their spacing
WIRE = rule("m1.1")
M1_SPACE = rule("m1.2")
M2_SPACE = rule("m2.2")

GATE_LENGTH = 150

# half length of a two-cut via1's pads along its cuts
VIA1_HALF = footprint(VIA_LEVELS["metal1"], True, 0, 0).y2

# half width of a two-cut via1's pads across its cuts
VIA1_SIDE = VIA_LEVELS["metal1"].across // 2

# Magic grows each diffusion's and tap's implant psdm.5a beyond it, and the implant too
# must keep the margin, so a tap strip's centre stays this far inside the outline.
IMPLANT = rule("psdm.5a")
TAP_INSET = MARGIN + IMPLANT + TapStrip.tap_width() // 2

# orientation of a device by whether its gate strip faces up and whether its columns are swapped
ORIENTATIONS = {(True, False): "R0", (True, True): "MY", (False, False): "MX", (False, True): "R180"}


class LatchLayout:
    """A placed cell of single-finger devices in rows, with the met1, vias and rails that join them.

    Every metal shape drawn here is entered under its net, so that the router keeps
    other nets clear of it, and every via is a pair of cuts counted in vias.
    """

    def __init__(self, name: str):
        self.placement = Placement(name)
        self.cell: PlacedCell = self.placement.cell
        self.vias = 0
        self._cells: dict[tuple, LayoutCell] = {}
        self._net = ""

    # devices
    def stack(self, kind: str, width: int) -> LayoutCell:
        """One untapped finger of L = 150 nm, built once for each type and width."""
        key = ("stack", kind, width)
        if key not in self._cells:
            self._cells[key] = MosStack(kind, width, GATE_LENGTH).build()
        return self._cells[key]

    def device(self, name: str, kind: str, width: int, nets: dict[str, str], x: int, y: int,
               gate_up: bool, swapped: bool = False) -> Instance:
        """Place a device with its diffusion's left edge on x.

        With gate_up the gate strip faces up and y is the diffusion's bottom edge, else the
        device is mirrored in y and y is its top edge. swapped puts the source column on the
        right instead of the left.
        """
        cell = self.stack(kind, width)
        diffusion = cell.bbox(layers=(DIFFUSION_LAYERS[kind][0],))
        dx = x + diffusion.x2 if swapped else x - diffusion.x1
        dy = y - diffusion.y1 if gate_up else y + diffusion.y1
        return self.placement.add(name, cell, nets, Transform(ORIENTATIONS[(gate_up, swapped)], dx, dy))

    def place_columns(self, columns: dict[str, list[tuple]], xs: dict[str, int], rows: tuple[int, int]) -> None:
        """Place each column's first device gate up on the lower row and its second mirrored on the upper.

        A device is (name, type, W, (drain, gate, source), source on the right); rows are the
        lower row's diffusion bottom and the upper row's diffusion top.
        """
        for column, devices in columns.items():
            for (name, kind, width, (drain, gate, source), swapped), y, gate_up in zip(devices, rows, (True, False)):
                self.device(name, kind, width, {"D": drain, "G": gate, "S": source}, xs[column], y, gate_up,
                            swapped)

    def gate_ties(self, columns: dict[str, list[tuple]]) -> dict[str, Rect]:
        """Tie each column's two gates across its channel; return the ties by column."""
        return {column: self.gate_tie(lower[3][1], lower[0], upper[0]) for column, (lower, upper) in columns.items()}

    def column(self, instance: str, pin: str) -> Rect:
        """The contact column of a source or drain, or the gate strip."""
        rects = self.cell.instance(instance).pin(pin).rects
        return rects[0] if pin == "G" else rects[1]

    def drain_bar(self, instance: str) -> Rect:
        return self.cell.instance(instance).pin("D").rects[0]

    # metal
    def metal(self, net: str, layer: str, rect: Rect) -> Rect:
        self.cell.add_rect(layer, rect)
        self.cell.routed.append((net, layer, rect))
        return rect

    def add_rect(self, layer: str, rect: Rect, part: str = "") -> None:
        """Sink for the router's via drawing; the net is the one of the via being drawn."""
        self.metal(self._net, layer, rect)

    def via(self, net: str, lower: str, upper: str, x: int, y: int, vertical: bool = True) -> dict[str, Rect]:
        """Two-cut vias from lower up to upper centred on (x, y); return the pad on each metal."""
        self._net = net
        pads = via_stack(self, lower, upper, x, y, vertical)
        self.vias += len(pads) - 1
        return pads

    def terminal(self, name: str, net: str, rect: Rect) -> None:
        """Enter a met1 rectangle as a terminal, for a route to land on."""
        self.placement.enter(name, "T", Pin(TERMINAL_LAYER, (rect,)), net)

    def strap(self, net: str, terminals: str) -> None:
        """Join terminals by a met2 strap at the height of the first one's middle."""
        results = self.cell.add_connectivity_route("met2", f"^{net}$", "-", "strap,nolabel",
                                                   include_instances=terminals)
        self.vias += sum(result.vias for result in results)

    def anchored_strap(self, net: str, y: int, first: Rect, others: list[Rect]) -> None:
        """Strap met1 rectangles of a net on met2 at height y, each with a two-cut via."""
        names = [f"{net}_{index}" for index in range(len(others) + 1)]
        self.terminal(names[0], net, Rect(first.x1, y - VIA1_HALF, first.x2, y + VIA1_HALF))
        for name, rect in zip(names[1:], others):
            self.terminal(name, net, rect)
        self.strap(net, "^(" + "|".join(names) + ")$")

    def tie(self, net: str, first: Rect, second: Rect) -> Rect:
        return self.placement.tie(net, first, second)

    def gate_tie(self, net: str, lower: str, upper: str) -> Rect:
        """The met1 from one device's gate strip to another's above it, both strips included."""
        bottom, top = self.column(lower, "G"), self.column(upper, "G")
        return self.metal(net, "metal1", Rect(max(bottom.x1, top.x1), bottom.y1, min(bottom.x2, top.x2), top.y2))

    def beside_gate(self, instance: str, left: bool, width: int = BAR) -> tuple[int, int]:
        """The x span of a met1 strip a space beside a device's gate strip."""
        gate = self.column(instance, "G")
        x1 = gate.x1 - M1_SPACE - width if left else gate.x2 + M1_SPACE
        return x1, x1 + width

    def drain_strip(self, net: str, lower: str, upper: str, left: bool, y1: int | None = None,
                    y2: int | None = None) -> Rect:
        """A met1 strip beside the lower device's gate tie, from its drain bar to the upper device's unless told."""
        x1, x2 = self.beside_gate(lower, left)
        bottom = self.drain_bar(lower).y1 if y1 is None else y1
        top = self.drain_bar(upper).y2 if y2 is None else y2
        return self.metal(net, "metal1", Rect(x1, bottom, x2, top))

    def drain_stub(self, net: str, pfet: str, nfet: str, left: bool) -> Rect:
        """A pfet's drain run into the channel beside its gate tie, stopping a space short of the nfet's drain."""
        x1, x2 = self.beside_gate(pfet, left)
        pfet_bar, nfet_bar = self.drain_bar(pfet), self.drain_bar(nfet)
        if pfet_bar.y1 < nfet_bar.y1:
            return self.metal(net, "metal1", Rect(x1, pfet_bar.y1, x2, nfet_bar.y1 - M1_SPACE))
        return self.metal(net, "metal1", Rect(x1, nfet_bar.y2 + M1_SPACE, x2, pfet_bar.y2))

    def wire(self, net: str, layer: str, x1: int, y1: int, x2: int, y2: int) -> Rect:
        """A wire of the layer's width along x or y between two centres."""
        return self.metal(net, layer, wire_rect(layer, x1, y1, x2, y2))

    def join_source(self, net: str, instance: str, bar: Rect) -> None:
        """Run a device's source column on met1 to the bar above or below it."""
        source = self.column(instance, "S")
        if source.y2 < bar.y1:
            self.metal(net, "metal1", Rect(source.x1, source.y2, source.x2, bar.y1))
        elif source.y1 > bar.y2:
            self.metal(net, "metal1", Rect(source.x1, bar.y2, source.x2, source.y1))

    # rails and taps
    def rail(self, net: str, y1: int) -> Rect:
        """A met2 rail across the whole width."""
        return self.metal(net, "metal2", Rect(0, y1, WIDTH, y1 + RAIL))

    def bottom_supply(self, net: str) -> tuple[Rect, Rect]:
        """The met1 bar along the south edge with its tap and its rail over it; return the bar and the rail."""
        bar = Rect(MARGIN, TAP_INSET - BAR // 2, WIDTH - MARGIN, TAP_INSET + BAR // 2)
        return bar, self.rail(net, TAP_INSET - RAIL // 2)

    def tap(self, kind: str, x1: int, x2: int, y: int) -> Rect:
        """A horizontal tap strip centred on y; return its met1."""
        key = ("tap", kind, x2 - x1)
        if key not in self._cells:
            self._cells[key] = TapStrip(kind, x2 - x1).build()
        strip = self._cells[key]
        instance = self.cell.place(strip, Transform("R0", x1, y), f"tap_{kind}_{len(self.cell.instances)}")
        return instance.pin("tap").rects[0]

    def rail_vias(self, net: str, bar: Rect, xs: list[int]) -> None:
        """Two-cut vias from a met1 bar up to the rail over it."""
        for x in xs:
            self.via(net, "metal1", "metal2", x, middle(bar.y1, bar.y2), vertical=False)

    def nwell(self, rects: list[Rect]) -> Rect:
        """One nwell across the whole width over the given wells."""
        well = Rect(0, min(rect.y1 for rect in rects), WIDTH, max(rect.y2 for rect in rects))
        self.cell.add_rect("nwell", well)
        return well

    def wells(self, y1: int, y2: int) -> list[Rect]:
        """The devices' wells between two heights."""
        return [shape.rect for shape in self.cell.flat_shapes()
                if shape.layer == "nwell" and y1 <= shape.rect.y1 and shape.rect.y2 <= y2]


def port(cell: LayoutCell, name: str, layer: str, rect: Rect) -> None:
    """Label a port on metal that the cell draws, and record it as a pin."""
    cell.add_port(name, layer, rect)
    cell.add_pin(name, layer, [rect])
