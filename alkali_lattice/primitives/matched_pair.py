"""Matched transistor pairs."""

from __future__ import annotations

from dataclasses import dataclass

from ..contacts import VIA1_PAIR_LENGTH, licon, mcon
from ..geometry import Rect, half_growth, snap_down, snap_up
from ..layout import LayoutCell
from ..tech import BODY_TAP, DIFFUSION_LAYERS, TAP_LAYERS, rule
from .device_row import (BAR_END, BAR_WIDTH, COLUMN_OFFSET, CONTACTED_SPACE, CUT, DEVICES, DIFFUSION_END, LI_END,
                         MCON, POLY_PAD_END, POLY_PAD_HALF, TAP_GAP, TAP_HALF_WIDTH, ContactRows, check_count,
                         check_device, check_flag, gate_centre, min_area_strip, pfet_well, poly_contact_space,
                         spread, with_pins)

# name of a dummy gate in order()
DUMMY = "dummy"


@dataclass(frozen=True)
class Gate:
    """One gate: A, B or dummy, with the nets of the regions on its left and right."""

    kind: str
    left: str
    right: str


def _orient(devices: list[str], drain_first: bool) -> list[Gate]:
    """Turn each finger to share the region before it if it can, else as the first finger was turned."""
    gates: list[Gate] = []
    for device in devices:
        drain = f"D_{device}"
        if gates and gates[-1].right in (drain, "S"):
            left = gates[-1].right
        else:
            left = drain if drain_first else "S"
        right = "S" if left == drain else drain
        gates.append(Gate(device, left, right))
    return gates


def _shared(gates: list[Gate]) -> int:
    return sum(before.right == after.left for before, after in zip(gates, gates[1:]))


def _router_bar(bar: Rect, span: tuple[int, int]) -> Rect:
    """Run a horizontal met1 bar over the whole span, and at least a via1 pair's length and the met1 area."""
    bar = Rect(min(bar.x1, span[0]), bar.y1, max(bar.x2, span[1]), bar.y2)
    bar = min_area_strip(bar, rule("m1.6"), horizontal=True)
    short = VIA1_PAIR_LENGTH - bar.width
    return bar.grown(half_growth(short), 0) if short > 0 else bar


@dataclass(frozen=True)
class MatchedPair:
    """Two matched devices of one type with a common source, sizes in nm (width per finger).

    A = (D_A, G_A, S) and B = (D_B, G_B, S), each of `fingers` gates, run A B A B ... or, with
    common_centroid, A B B A repeated fingers/2 times, with `dummies` dummy gates at each end.
    Walking the gates left to right, two neighbours share the region between them when it can
    carry one net for both, and the first finger is turned so that the most regions are shared.
    Where two neighbours cannot share, as B then A in the interleaved order, the diffusion breaks
    and a new strip starts at the diffusion spacing. The interleaved pair so comes out as one
    strip D_A S D_B for each A B couple, and the common-centroid pair as the single strip
    D_A S D_B S D_A ...

    A dummy's gate is on the net DUMMY (the body, which holds it off) and both of its regions
    carry the net of the region it shares with its neighbour. Without a tap, the level above
    must tap the body within 15 um of every device, which Magic's full DRC checks (LU.2).
    """

    device: str
    width: int
    length: int
    fingers: int
    common_centroid: bool = False
    dummies: int = 1
    tap: bool = False

    def __post_init__(self):
        check_device(self.device, self.width, self.length, self.fingers)
        check_flag(self.common_centroid, "common_centroid")
        if self.common_centroid and self.fingers % 2:
            raise ValueError(f"common_centroid needs an even number of fingers for A B B A, not {self.fingers}")
        check_count(self.dummies, "dummies", 0)
        check_flag(self.tap, "tap")

    @property
    def model(self) -> str:
        return DEVICES[self.device]

    @property
    def cell_name(self) -> str:
        name = f"pair_{self.device}_w{self.width}_l{self.length}_f{self.fingers}_d{self.dummies}"
        if self.common_centroid:
            name += "_cc"
        return name + "_tap" if self.tap else name

    def order(self) -> list[str]:
        """The gate sequence left to right, such as ["dummy", "A", "B", "B", "A", "dummy"]."""
        if self.common_centroid:
            devices = ["A", "B", "B", "A"] * (self.fingers // 2)
        else:
            devices = ["A", "B"] * self.fingers
        return [DUMMY] * self.dummies + devices + [DUMMY] * self.dummies

    def gates(self) -> list[Gate]:
        """Every gate left to right with the nets on its two sides."""
        devices = [kind for kind in self.order() if kind != DUMMY]

        # turn the first finger to share the most regions
        gates = max(_orient(devices, True), _orient(devices, False), key=_shared)

        # Short each dummy to the end region beside it. Both end dummies then load the end
        # regions' nets: D_A and D_B in the interleaved order, D_A twice with common_centroid.
        left = [Gate(DUMMY, gates[0].left, gates[0].left)] * self.dummies
        right = [Gate(DUMMY, gates[-1].right, gates[-1].right)] * self.dummies
        return left + gates + right

    def strips(self) -> list[list[Gate]]:
        """The gates of each diffusion strip, left to right."""
        strips: list[list[Gate]] = []
        for gate in self.gates():
            if strips and strips[-1][-1].right == gate.left:
                strips[-1].append(gate)
            else:
                strips.append([gate])
        return strips

    def diffusion_nets(self) -> list[list[str]]:
        """Net of each diffusion region, left to right, one list per strip."""
        return [[strip[0].left] + [gate.right for gate in strip] for strip in self.strips()]

    def build(self, name: str | None = None) -> LayoutCell:
        """Draw the pair, with a met1 pin for each net, each pin's joining bar first.

        The pins are D_A, D_B, S, G_A, G_B, DUMMY when there are dummies, and B with a tap.
        A's gate and drain are wired above the diffusion and B's below, each the mirror of the
        other: the interleaved pair turned by 180 degrees is itself with A and B exchanged.
        S has a met1 bar on each side, joined through li1 columns; the one above is its terminal.
        What is not mirrored is the common-centroid order itself, which puts A's gates at the
        outside, makes A's gate bar the longer, and puts both end dummies on D_A.
        """
        cell = LayoutCell(name or self.cell_name)
        diffusion_layer, contact_layer = DIFFUSION_LAYERS[self.device]
        half = CUT // 2
        bar_half = BAR_WIDTH // 2

        # place gates and regions
        gate_x: list[tuple[int, Gate]] = []
        regions: list[tuple[int, str]] = []
        diffusions: list[Rect] = []
        x = 0
        for gates in self.strips():
            strip_x1 = x
            regions.append((x + DIFFUSION_END - COLUMN_OFFSET, gates[0].left))
            x += DIFFUSION_END
            for gate in gates:
                gate_x.append((x, gate))
                regions.append((x + self.length + COLUMN_OFFSET, gate.right))
                x += self.length + CONTACTED_SPACE
            x += DIFFUSION_END - CONTACTED_SPACE
            diffusions.append(Rect(strip_x1, 0, x, self.width))
            x += rule("difftap.3")
        diffusion_x2 = diffusions[-1].x2

        # place the contact rows
        rows = ContactRows.across(self.width)

        # place the ring columns
        ring_x = (-TAP_GAP - TAP_HALF_WIDTH, diffusion_x2 + TAP_GAP + TAP_HALF_WIDTH)

        # Run every bar between the ring columns, a met1 space clear of them, so that a router
        # via can sit anywhere along it.
        span = (snap_up(ring_x[0] + bar_half + rule("m1.2")), snap_down(ring_x[1] - bar_half - rule("m1.2")))

        # place the dummy contacts
        # Give each end's dummies one shared poly pad above and one below: separate pads, wider
        # than a short gate, came closer than poly.2.
        dummy_contact = poly_contact_space(self.device) + half
        dummy_pad = dummy_contact + POLY_PAD_END
        dummy_ends = []
        if self.dummies:
            for group, outer_x in ((gate_x[:self.dummies], ring_x[0]), (gate_x[-self.dummies:], ring_x[1])):
                centres = [gate_centre(x, self.length) for x, _ in group]
                pad = (min(group[0][0], centres[0] - POLY_PAD_HALF),
                       max(group[-1][0] + self.length, centres[-1] + POLY_PAD_HALF))
                dummy_ends.append(([x for x, _ in group], centres, pad, outer_x))

        # place the gate bars
        # Contact each bar over the drain regions between its device's first and last gates,
        # which keeps its li1 pads clear of the source columns.
        bars: dict[str, tuple[int, int, list[int]]] = {}
        for device in ("A", "B"):
            own = [(x, gate) for x, gate in gate_x if gate.kind == device]
            first, last = own[0][0], own[-1][0] + self.length
            drains = [rx for rx, net in regions if net != "S" and first < rx < last]
            if not drains:
                # With one finger each no drain lies between, so take the one beside the finger,
                # A's on the left and B's on the right, which keeps the two point-mirrored.
                if device == "A":
                    drains = [rx for rx, net in regions if net == own[0][1].left and rx < first][-1:]
                else:
                    drains = [rx for rx, net in regions if net == own[-1][1].right and rx > last][:1]
            bars[device] = (min(first, drains[0] - POLY_PAD_END), max(last, drains[-1] + POLY_PAD_END), drains)

        # stack the bands outward
        # Each band is placed by its centre's distance from the diffusion edge, the same above
        # and below: drain bar, gate bar, source bar, then the ring.
        reach = max(rows.metal_high - self.width, -rows.metal_low)
        drain_bar = reach + rule("m1.2") + bar_half
        gate_bar = max(drain_bar + BAR_WIDTH + rule("m1.2"),
                       rule("poly.8") + rule("poly.2") + POLY_PAD_HALF,
                       dummy_contact + CUT + rule("li.3"))

        # clear the dummy pads
        # Raise the gate bars above the dummy pads where the two come within poly.2 along x,
        # as with one finger each, whose bars reach over the end drains.
        space = rule("poly.2")
        if any(x1 < pad_x2 + space and pad_x1 < x2 + space
               for x1, x2, _ in bars.values() for _, _, (pad_x1, pad_x2), _ in dummy_ends):
            gate_bar = max(gate_bar, dummy_pad + space + POLY_PAD_HALF)

        # stack the source bar and ring
        source_bar = gate_bar + max(BAR_WIDTH + rule("m1.2"), CUT + rule("li.3"))
        ring_bar = source_bar + BAR_WIDTH + rule("m1.2")

        # turn band centres into y
        def band(centre: int, half_height: int, top: bool) -> tuple[int, int]:
            if top:
                return self.width + centre - half_height, self.width + centre + half_height
            return -centre - half_height, -centre + half_height

        # draw the diffusion strips
        for rect in diffusions:
            cell.add_rect(diffusion_layer, rect)

        # draw gates to their bars
        top_bar = band(gate_bar, POLY_PAD_HALF, True)
        bottom_bar = band(gate_bar, POLY_PAD_HALF, False)
        cap = rule("poly.8")
        for x, gate in gate_x:
            if gate.kind == "A":
                cell.add_rect("poly", Rect(x, -cap, x + self.length, top_bar[0]))
            elif gate.kind == "B":
                cell.add_rect("poly", Rect(x, bottom_bar[1], x + self.length, self.width + cap))

        # contact the gate bars
        terminals: dict[str, list[Rect]] = {}
        for device, top in (("A", True), ("B", False)):
            x1, x2, drains = bars[device]
            y1, y2 = band(gate_bar, POLY_PAD_HALF, top)
            centre = (y1 + y2) // 2
            cell.add_rect("poly", Rect(x1, y1, x2, y2))
            for rx in drains:
                licon(cell, "polycont", rx, centre)
                cell.add_rect("locali", Rect(rx - LI_END, centre - half, rx + LI_END, centre + half))
                mcon(cell, rx, centre)
            bar = Rect(min(x1, drains[0] - BAR_END), centre - bar_half,
                       max(x2, drains[-1] + BAR_END), centre + bar_half)
            bar = _router_bar(bar, span)
            cell.add_rect("metal1", bar)
            terminals[f"G_{device}"] = [bar]

        # contact every region
        for rx, _ in regions:
            rows.draw_licons(cell, contact_layer, rx)

        # join the sources on li1
        sources = [rx for rx, net in regions if net == "S"]
        top_source = band(source_bar, half, True)
        bottom_source = band(source_bar, half, False)
        for rx in sources:
            cell.add_rect("locali", Rect(rx - half, bottom_source[0], rx + half, top_source[1]))
        for y1, y2 in (top_source, bottom_source):
            cell.add_rect("locali", Rect(sources[0] - half, y1, sources[-1] + half, y2))

        # cover the source bars
        # Cover both li1 bars with met1, so that the two gate bars see the same neighbours. The
        # one below joins the one above only through the li1 columns, so only the one above is
        # the terminal.
        for top in (True, False):
            y1, y2 = band(source_bar, bar_half, top)
            for rx in sources:
                mcon(cell, rx, (y1 + y2) // 2)
            bar = Rect(sources[0] - BAR_END, y1, sources[-1] + BAR_END, y2)
            bar = _router_bar(bar, span)
            cell.add_rect("metal1", bar)
            if top:
                terminals["S"] = [bar]

        # join the drains on met1
        for device, top in (("A", True), ("B", False)):
            net = f"D_{device}"
            y1, y2 = band(drain_bar, bar_half, top)
            columns = []
            for rx, region_net in regions:
                if region_net != net:
                    continue
                rows.draw_li_column(cell, rx)
                column = Rect(rx - bar_half, min(y1, rows.metal_low), rx + bar_half, max(y2, rows.metal_high))
                cell.add_rect("metal1", column)
                columns.append(column)
            bar = Rect(columns[0].x1, y1, columns[-1].x2, y2)
            bar = _router_bar(bar, span)
            cell.add_rect("metal1", bar)
            terminals[net] = [bar] + columns

        # contact and strap the dummies
        for gates, centres, (pad_x1, pad_x2), outer_x in dummy_ends:
            for x in gates:
                cell.add_rect("poly", Rect(x, -dummy_pad, x + self.length, self.width + dummy_pad))
            for top in (True, False):
                y1, y2 = band(dummy_contact, half, top)
                cell.add_rect("poly", Rect(pad_x1, y1 - rule("licon.8a"), pad_x2, y2 + rule("licon.8a")))
                for centre in centres:
                    licon(cell, "polycont", centre, y1 + half)
                cell.add_rect("locali", Rect(min(outer_x, centres[0] - LI_END), y1,
                                             max(outer_x, centres[-1] + LI_END), y2))

        # draw the taps and ring
        body = diffusions[0].union(diffusions[-1])
        if self.dummies or self.tap:
            top_ring = band(ring_bar, bar_half, True)
            bottom_ring = band(ring_bar, bar_half, False)
            if self.dummies:
                li_bottom, li_top = -dummy_contact - half, self.width + dummy_contact + half
            else:
                li_bottom, li_top = rows.li_low, rows.li_high
            columns = []
            for tx in ring_x:
                if self.tap:
                    tap_layer, tap_contact_layer = TAP_LAYERS[BODY_TAP[self.device]]
                    tap = Rect(tx - TAP_HALF_WIDTH, 0, tx + TAP_HALF_WIDTH, self.width)
                    cell.add_rect(tap_layer, tap)
                    rows.draw_licons(cell, tap_contact_layer, tx)
                    body = body.union(tap)
                cell.add_rect("locali", Rect(tx - half, li_bottom, tx + half, li_top))
                for y in spread(li_bottom, li_top, MCON, MCON + rule("ct.2")):
                    mcon(cell, tx, y)
                column = Rect(tx - bar_half, bottom_ring[0], tx + bar_half, top_ring[1])
                cell.add_rect("metal1", column)
                columns.append(column)
            ring = [Rect(columns[0].x1, y1, columns[-1].x2, y2) for y1, y2 in (top_ring, bottom_ring)]
            for rect in ring:
                cell.add_rect("metal1", rect)
            if self.dummies:
                terminals["DUMMY"] = ring + columns
            if self.tap:
                terminals["B"] = ring + columns

        # draw a pfet's nwell
        if self.device == "pfet":
            cell.add_rect("nwell", pfet_well(body))

        return with_pins(cell, terminals)
