"""Gate-row layout of the row periphery's logic cells."""

from __future__ import annotations

from dataclasses import dataclass, field

from alkali_lattice.geometry import Rect, Transform, middle, snap_down, snap_up
from alkali_lattice.layout import LayoutCell
from alkali_lattice.placement import PlacedCell
from alkali_lattice.primitives.mos import MosStack
from alkali_lattice.primitives.tap_strip import TapStrip
from alkali_lattice.tech import DIFFUSION_LAYERS, rule

from sram.latch_layout import BAR, M1_SPACE, M2_SPACE, MARGIN, TAP_INSET, VIA1_HALF, VIA1_SIDE, LatchLayout, port

SUPPLIES = ("vdd", "vss")
WIDTH_LIMIT = 10000

# met2 tracks: a port stub's height, and one pitch is a via pad's half length, the spacing
# and half a track, so that a pad never comes closer than m2.2 to the next track
TRACK = 300
TRACK_PITCH = VIA1_HALF + M2_SPACE + TRACK // 2

# A riser rising from the lower row and one falling from the upper row in the same
# slot keep m1.2 between their via pads, which takes two track pitches. The same holds
# for two verticals that share a slot and meet in one tier.
RISER_TRACKS = 2

# half height of a supply bar, the tap strip's met1 included
BAR_HALF = 150

# the vss spine along the west edge, and the space kept beside each spine
VSS_SPINE = (MARGIN, MARGIN + BAR)
SPINE_PITCH = BAR + M1_SPACE

# wells and diffusions keep nwell at 650 nm from the outline
WELL_EDGE = 650
WELL_ENCLOSURE = rule("difftap.10")
FIRST_DIFFUSION = 850
DIFFUSION_SPACE = rule("difftap.3")

# centre of a supply bar from the edge it runs along: the p tap keeps the margin with its
# implant, the n tap keeps its own nwell, which nwell.1 widens, 650 nm inside
TAP_WELL_HALF = max(TapStrip.tap_width() // 2 + WELL_ENCLOSURE, rule("nwell.1") // 2)
EDGE_BAR = {"vss": TAP_INSET, "vdd": WELL_EDGE + TAP_WELL_HALF}

# centre distance of a vdd bar and a vss bar where two tiers do not share one
DOUBLE_BAR = 800

RAIL_VIA_PITCH = 1600

# edge rail beyond the bar under it
RAIL_OVER = 20


@dataclass(frozen=True)
class Device:
    """One device of a schematic table: name, W and L in nm, drain and source nets.

    fingers > 1 draws table devices in parallel as one stack, whose W is per finger.
    """

    name: str
    width: int
    drain: str
    source: str
    length: int = 150
    fingers: int = 1


@dataclass(frozen=True)
class Column:
    """Devices on one gate net, an nfet and a pfet whose gate strips are tied across the channel."""

    gate: str
    nfet: Device | None = None
    pfet: Device | None = None


@dataclass
class _Placed:
    column: Column
    lower: Device | None
    upper: Device | None
    gate_x: int
    riser_x: int
    strips: tuple[int, int]


@dataclass
class _Tier:
    lower_kind: str
    columns: list[_Placed] = field(default_factory=list)
    pins: dict[str, list[tuple[str, int, "_Placed"]]] = field(default_factory=dict)
    above: list[tuple[str, str]] = field(default_factory=list)
    order: list[tuple[str, str]] = field(default_factory=list)
    tracks: dict[str, int] = field(default_factory=dict)
    low: int = 0
    high: int = 0

    @property
    def upper_kind(self) -> str:
        return "pfet" if self.lower_kind == "nfet" else "nfet"

    def track_y(self, net: str) -> int:
        return self.low + VIA1_HALF + self.tracks[net] * TRACK_PITCH


def supply_of(kind: str) -> str:
    return "vss" if kind == "nfet" else "vdd"


class GateRows:
    """Tiers of gate columns between supply bars, joined on met1 risers and met2 tracks.

    Each tier holds a lower row of devices with their gate strips up and an upper row
    mirrored, with the channel between them. A column's gate strips are tied across the
    channel on met1, each drain that carries a routed net rises beside its gate into the
    channel, and every routed net of a tier runs on one met2 track there. Series nodes are
    tied in their row. Nets in several tiers join on met1 verticals east of the vdd spine,
    and signal ports are their tracks run out to the west edge.
    """

    def __init__(self, name: str, tiers: list[list[Column]], bottom: str, ports: list[str],
                 share_slots: bool = False, port_floor: dict[int, int] | None = None):
        if bottom not in SUPPLIES:
            raise ValueError(f"{name}: the bottom supply must be vdd or vss, not {bottom!r}")
        top = "vdd" if bottom == "vss" else "vss"
        self.name = name
        self.ports = ports
        self.share_slots = share_slots
        self.port_floor = port_floor or {}
        self.layout = LatchLayout(name)
        self.cell: PlacedCell = self.layout.cell
        lower = "nfet" if bottom == "vss" else "pfet"
        self.tiers = []
        for columns in tiers:
            self.tiers.append(_Tier(lower))
            self.tiers[-1].columns = columns
            lower = "pfet" if lower == "nfet" else "nfet"

        # The top tier turns to put the other supply along the top edge, and then does not
        # share its bar with the tier below.
        self.tiers[-1].lower_kind = "pfet" if top == "vss" else "nfet"
        self.stacks: dict[tuple, LayoutCell] = {}

    # devices
    def stack(self, kind: str, device: Device) -> LayoutCell:
        key = (kind, device.width, device.length, device.fingers)
        if key not in self.stacks:
            self.stacks[key] = MosStack(kind, device.width, device.length, device.fingers).build()
        return self.stacks[key]

    def local(self, kind: str, device: Device) -> dict[str, Rect | int]:
        """A stack's diffusion, gate strip and S bar relative to its last gate's centre."""
        cell = self.stack(kind, device)
        last = cell.pin("G").rects[-1]
        centre = middle(last.x1, last.x2)
        return {"centre": centre, "diffusion": cell.bbox(layers=(DIFFUSION_LAYERS[kind][0],)),
                "strip": cell.pin("G").rects[0], "source": cell.pin("S").rects[0]}

    def depth(self, kind: str, device: Device) -> int:
        """Distance from the gate strip's inner edge to the far edge of the S bar."""
        geometry = self.local(kind, device)
        return geometry["strip"].y1 - geometry["source"].y1

    # placement along x
    def place_columns(self, tier: _Tier) -> None:
        placed, previous = [], None
        for column in tier.columns:
            lower = column.nfet if tier.lower_kind == "nfet" else column.pfet
            upper = column.pfet if tier.lower_kind == "nfet" else column.nfet
            devices = [(kind, device) for kind, device in ((tier.lower_kind, lower), (tier.upper_kind, upper))
                       if device is not None]
            shapes = [self.local(kind, device) for kind, device in devices]
            left = min(shape["diffusion"].x1 - shape["centre"] for shape in shapes)
            right = max(shape["diffusion"].x2 - shape["centre"] for shape in shapes)
            strip_left = min(shape["strip"].x1 - shape["centre"] for shape in shapes)
            strip_right = max(shape["strip"].x2 - shape["centre"] for shape in shapes)
            tie = (max(shape["strip"].x1 - shape["centre"] for shape in shapes),
                   min(shape["strip"].x2 - shape["centre"] for shape in shapes))
            riser = strip_right + M1_SPACE
            if previous is None:
                gate_x = FIRST_DIFFUSION - left
            else:
                gate_x = max(previous["gate_x"] + previous["right"] + DIFFUSION_SPACE - left,
                             previous["gate_x"] + previous["riser"] + BAR + M1_SPACE - strip_left)
            previous = {"gate_x": gate_x, "right": right, "riser": riser}
            placed.append(_Placed(column, lower, upper, gate_x, gate_x + riser,
                                  (gate_x + tie[0], gate_x + tie[1])))
        tier.columns = placed

    def right_edge(self, tier: _Tier) -> int:
        return max(column.riser_x + BAR for column in tier.columns)

    # nets
    def series_ties(self, tier: _Tier) -> list[tuple[str, _Placed, _Placed, str]]:
        """Source-drain ties of neighbours in a row: net, left column, right column, row."""
        ties = []
        for row in ("lower", "upper"):
            previous = None
            for column in tier.columns:
                device = getattr(column, row)
                if device is None:
                    continue
                if device.source not in SUPPLIES:
                    if previous is None or getattr(previous, row).drain != device.source:
                        raise ValueError(f"{self.name}: the source {device.source} of {device.name} "
                                         "is not the drain of its left neighbour")
                    ties.append((device.source, previous, column, row))
                previous = column
        return ties

    def routed_nets(self) -> set[str]:
        """Nets that need a track: any gate or port, and drains of more than one device."""
        drains: dict[str, int] = {}
        nets = set(net for net in self.ports if net not in SUPPLIES)
        for tier in self.tiers:
            for column in tier.columns:
                nets.add(column.column.gate)
                for device in (column.lower, column.upper):
                    if device is not None:
                        drains[device.drain] = drains.get(device.drain, 0) + 1
        return nets | {net for net, count in drains.items() if count > 1}

    def collect_pins(self, routed: set[str]) -> None:
        """Enter each tier's gate ties and risers as pins of its channel, and the riser order."""
        for tier in self.tiers:
            for column in tier.columns:
                tier.pins.setdefault(column.column.gate, []).append(("gate", middle(*column.strips), column))
                lower = column.lower.drain if column.lower and column.lower.drain in routed else None
                upper = column.upper.drain if column.upper and column.upper.drain in routed else None
                riser_x = column.riser_x + BAR // 2
                if lower and lower == upper:
                    tier.pins.setdefault(lower, []).append(("full", riser_x, column))
                    continue
                if lower:
                    tier.pins.setdefault(lower, []).append(("lower", riser_x, column))
                if upper:
                    tier.pins.setdefault(upper, []).append(("upper", riser_x, column))
                if lower and upper:
                    tier.above.append((lower, upper))

    # channel tracks
    def assign_tracks(self, tier: _Tier, spans: dict[str, tuple[int, int]], floors: dict[str, int]) -> None:
        """Left-edge track assignment with the risers' order kept and each net at or above its floor."""
        below: dict[str, set[str]] = {net: set() for net in spans}
        for lower, upper in tier.above + tier.order:
            below[upper].add(lower)
        track, waiting = 0, set(spans)
        while waiting:
            if track > 4 * len(spans) + 4:
                raise ValueError(f"{self.name}: the riser order of {sorted(waiting)} has a cycle")
            ready = sorted((net for net in waiting
                            if floors.get(net, 0) <= track
                            and all(other in tier.tracks and tier.tracks[other] + RISER_TRACKS <= track
                                    for other in below[net])), key=lambda net: spans[net])
            end = None
            for net in ready:
                if end is None or spans[net][0] >= end + M2_SPACE:
                    tier.tracks[net] = track
                    end = spans[net][1]
                    waiting.discard(net)
            track += 1

    # drawing
    def bar(self, supply: str, y: int, x_range: tuple[int, int], tap_range: tuple[int, int]) -> Rect:
        """A supply bar centred on y with its tap strip."""
        bar = self.layout.metal(supply, "metal1", Rect(x_range[0], y - BAR // 2, x_range[1], y + BAR // 2))
        self.layout.tap("p" if supply == "vss" else "n", tap_range[0], tap_range[1], y)
        return bar

    def build(self) -> PlacedCell:
        layout, cell = self.layout, self.cell

        # place columns and find the routed nets of each tier
        for tier in self.tiers:
            self.place_columns(tier)
            tier.ties = self.series_ties(tier)
        routed = self.routed_nets()
        self.collect_pins(routed)
        tiers_of: dict[str, list[int]] = {}
        for index, tier in enumerate(self.tiers):
            for net in tier.pins:
                tiers_of.setdefault(net, []).append(index)
        for net in routed:
            if net not in tiers_of:
                raise ValueError(f"{self.name}: the port {net} reaches no device")

        # east zone: the vdd spine, then a met1 vertical for each net in several tiers
        columns_end = max(self.right_edge(tier) for tier in self.tiers)
        vdd_spine_x = columns_end + M1_SPACE
        crossing = sorted((net for net, found in tiers_of.items() if len(found) > 1),
                          key=lambda net: (tiers_of[net][0], tiers_of[net][-1]))
        vertical_x, slots = {}, []
        for net in crossing:
            # share a slot with verticals of tiers wholly below this net's
            first = tiers_of[net][0]
            slot = next((index for index, (last, _) in enumerate(slots) if last < first), None)
            if slot is None and self.share_slots:
                # or end where this one starts, its track kept below this net's there
                slot = next((index for index, (last, _) in enumerate(slots) if last == first), None)
                if slot is not None:
                    self.tiers[first].order.append((slots[slot][1], net))
            if slot is None:
                slot = len(slots)
            slots[slot:slot + 1] = [(tiers_of[net][-1], net)]
            vertical_x[net] = vdd_spine_x + BAR + M1_SPACE + slot * SPINE_PITCH + BAR // 2
        east = max([vdd_spine_x + BAR] + [x + BAR // 2 for x in vertical_x.values()])

        # pfet wells reach to the last diffusion, and the n taps along them
        pfet_right = max(column.gate_x + self.local("pfet", device)["diffusion"].x2
                         - self.local("pfet", device)["centre"]
                         for tier in self.tiers for column in tier.columns
                         for device in [column.column.pfet] if device is not None)
        width = snap_up(max(east + MARGIN, pfet_right + WELL_ENCLOSURE + WELL_EDGE))
        if width > WIDTH_LIMIT:
            raise ValueError(f"{self.name}: {width} nm wide, over {WIDTH_LIMIT} nm, with the columns to "
                             f"{columns_end} nm and verticals for {', '.join(crossing)}")

        # assign tracks; port stubs reach the west edge in the first tier of their net
        for index, tier in enumerate(self.tiers):
            spans, floors = {}, {}
            for net, pins in tier.pins.items():
                xs = [x for _, x, _ in pins]
                low, high = min(xs) - VIA1_SIDE, max(xs) + VIA1_SIDE
                if net in self.ports and tiers_of[net][0] == index:
                    low = 0
                    floors[net] = self.port_floor.get(index, 0)
                if net in vertical_x:
                    high = max(high, vertical_x[net] + VIA1_SIDE)
                spans[net] = (low, high)
            self.assign_tracks(tier, spans, floors)
            tier.spans = spans

        # stack bars and tiers from the bottom edge up
        supply = supply_of(self.tiers[0].lower_kind)
        bars: list[tuple[str, int]] = [(supply, EDGE_BAR[supply])]
        for index, tier in enumerate(self.tiers):
            lower = [device for column in tier.columns for device in [column.lower] if device]
            upper = [device for column in tier.columns for device in [column.upper] if device]
            tier.low = bars[-1][1] + BAR_HALF + M1_SPACE + max(self.depth(tier.lower_kind, d) for d in lower)
            count = max(tier.tracks.values()) + 1
            tier.high = tier.low + 2 * VIA1_HALF + (count - 1) * TRACK_PITCH
            top = tier.high + max(self.depth(tier.upper_kind, d) for d in upper) + M1_SPACE + BAR_HALF
            supply = supply_of(tier.upper_kind)
            bars.append((supply, top))
            following = self.tiers[index + 1] if index + 1 < len(self.tiers) else None
            if following is not None and supply_of(following.lower_kind) != supply:
                bars.append((supply_of(following.lower_kind), top + DOUBLE_BAR))
        height = snap_up(bars[-1][1] + EDGE_BAR[bars[-1][0]])
        cell.outline = Rect(0, 0, width, height)

        # place the devices
        for tier in self.tiers:
            for column in tier.columns:
                for row, kind in (("lower", tier.lower_kind), ("upper", tier.upper_kind)):
                    device = getattr(column, row)
                    if device is None:
                        continue
                    shape = self.local(kind, device)
                    dx = column.gate_x - shape["centre"]
                    if row == "lower":
                        transform = Transform("R0", dx, tier.low - shape["strip"].y1)
                    else:
                        transform = Transform("MX", dx, tier.high + shape["strip"].y1)
                    nets = {"D": device.drain, "G": column.column.gate, "S": device.source}
                    self.layout.placement.add(device.name, self.stack(kind, device), nets, transform)

        # gate ties, risers and their vias, and the tracks
        for tier in self.tiers:
            for net, pins in tier.pins.items():
                y = tier.track_y(net)
                for kind, x, column in pins:
                    self.draw_pin(tier, net, kind, column, y)
                    layout.via(net, "metal1", "metal2", x, y)
                low, high = tier.spans[net]
                layout.metal(net, "metal2", Rect(low, y - TRACK // 2, high, y + TRACK // 2))
            for net, left, right, row in tier.ties:
                first = cell.instance(getattr(left, row).name).pin("D").rects[-1]
                second = cell.instance(getattr(right, row).name).pin("S").rects[1]
                layout.tie(net, first, second)

        # verticals between tiers
        for net, x in vertical_x.items():
            ys = [self.tiers[index].track_y(net) for index in tiers_of[net]]
            layout.metal(net, "metal1", Rect(x - BAR // 2, min(ys) - VIA1_HALF, x + BAR // 2, max(ys) + VIA1_HALF))
            for y in ys:
                layout.via(net, "metal1", "metal2", x, y)

        # supply bars with their taps; each supply's bars stop short of the other supply's spine
        ranges = {"vss": (VSS_SPINE[0], vdd_spine_x - M1_SPACE),
                  "vdd": (VSS_SPINE[1] + M1_SPACE, vdd_spine_x + BAR)}
        taps = {"vss": (VSS_SPINE[0] + VIA1_SIDE, vdd_spine_x - M1_SPACE - VIA1_SIDE),
                "vdd": (FIRST_DIFFUSION, pfet_right)}
        drawn = [(supply, self.bar(supply, y, ranges[supply], taps[supply])) for supply, y in bars]
        for supply, x1 in (("vss", VSS_SPINE[0]), ("vdd", vdd_spine_x)):
            mine = [rect for name, rect in drawn if name == supply]
            if len(mine) > 1:
                layout.metal(supply, "metal1", Rect(x1, mine[0].y1, x1 + BAR, mine[-1].y2))

        # join sources to the bars beside their rows
        for index, tier in enumerate(self.tiers):
            below = [rect for _, rect in drawn if rect.y2 < tier.low][-1]
            above = [rect for _, rect in drawn if rect.y1 > tier.high][0]
            for column in tier.columns:
                for device, bar in ((column.lower, below), (column.upper, above)):
                    if device is not None and device.source in SUPPLIES:
                        layout.join_source(device.source, device.name, bar)

        # one nwell over each vdd bar and the pfet rows beside it
        wells = [shape.rect for shape in cell.flat_shapes() if shape.layer == "nwell"]
        for supply, rect in drawn:
            if supply != "vdd":
                continue
            group = [well for well in wells if self.nearest_vdd(well, drawn) == rect]
            cell.add_rect("nwell", Rect(min(well.x1 for well in group), min(well.y1 for well in group),
                                        max(well.x2 for well in group), max(well.y2 for well in group)))

        # edge rails over the edge bars
        (bottom_supply, bottom_bar), (top_supply, top_bar) = drawn[0], drawn[-1]
        bottom_rail = layout.metal(bottom_supply, "metal2", Rect(0, 0, width, bottom_bar.y2 + RAIL_OVER))
        top_rail = layout.metal(top_supply, "metal2", Rect(0, top_bar.y1 - RAIL_OVER, width, height))
        for supply, bar in (drawn[0], drawn[-1]):
            low, high = bar.x1 + VIA1_HALF, bar.x2 - VIA1_HALF
            count = max(2, (high - low) // RAIL_VIA_PITCH + 1)
            for step in range(count):
                x = snap_down(low + (high - low) * step // (count - 1))
                layout.via(supply, "metal1", "metal2", x, middle(bar.y1, bar.y2), vertical=False)

        # label the ports in schematic order
        rails = {bottom_supply: bottom_rail, top_supply: top_rail}
        for net in self.ports:
            if net in SUPPLIES:
                port(cell, net, "metal2", rails[net])
                continue
            tier = self.tiers[tiers_of[net][0]]
            y = tier.track_y(net)
            port(cell, net, "metal2", Rect(0, y - TRACK // 2, tier.spans[net][1], y + TRACK // 2))
        return cell

    @staticmethod
    def nearest_vdd(well: Rect, drawn: list[tuple[str, Rect]]) -> Rect:
        centre = middle(well.y1, well.y2)
        return min((rect for supply, rect in drawn if supply == "vdd"),
                   key=lambda rect: abs(middle(rect.y1, rect.y2) - centre))

    def draw_pin(self, tier: _Tier, net: str, kind: str, column: _Placed, y: int) -> None:
        """The met1 that a pin's via lands on: a gate tie or stub, or a drain riser."""
        layout, cell = self.layout, self.cell
        top, bottom = y + VIA1_HALF, y - VIA1_HALF
        if kind == "gate":
            x1, x2 = column.strips
            lower = cell.instance(column.lower.name).pin("G").rects[0] if column.lower else None
            upper = cell.instance(column.upper.name).pin("G").rects[0] if column.upper else None
            y1 = lower.y1 if lower else bottom
            y2 = upper.y2 if upper else top
            layout.metal(net, "metal1", Rect(x1, min(y1, bottom), x2, max(y2, top)))
            return
        x1, x2 = column.riser_x, column.riser_x + BAR
        lower_bar = cell.instance(column.lower.name).pin("D").rects[0] if column.lower else None
        upper_bar = cell.instance(column.upper.name).pin("D").rects[0] if column.upper else None
        # An even finger count leaves the drain bar short of the riser, across the last
        # source column, so run it on to the riser at the bar's height.
        for bar, row in ((lower_bar, "lower"), (upper_bar, "upper")):
            if bar is not None and kind in (row, "full") and bar.x2 < x2:
                layout.metal(net, "metal1", Rect(bar.x1, bar.y1, x2, bar.y2))
        if kind == "full":
            layout.metal(net, "metal1", Rect(x1, lower_bar.y1, x2, upper_bar.y2))
        elif kind == "lower":
            layout.metal(net, "metal1", Rect(x1, lower_bar.y1, x2, top))
        else:
            layout.metal(net, "metal1", Rect(x1, bottom, x2, upper_bar.y2))
