"""Row periphery: decoder rows, predecoders, access control and input latches."""

from __future__ import annotations

from dataclasses import dataclass

from alkali_lattice.geometry import Rect, Transform
from alkali_lattice.layout import Instance, LayoutCell
from alkali_lattice.route.vias import Trial, via_stack

CELL_NAME = "row_periphery"
ROWS = 16
PAIRS = ROWS // 2
METAL_ORDER = ["metal1", "metal2", "metal3", "metal4"]

# Heights that the column pair fixes, in its coordinates: the bottom of the array
# (row 0's cell edge), its height and the control rails that run across every pair.
ARRAY_Y = 80570
ROW_PAIR = 3130
HEIGHT = 105980
CONTROL_RAILS = {"latch_enable_b": (2120, 2420), "write_pulse": (75815, 76115), "precharge_b": (76915, 77215)}

# The west column holds the input latches and both predecoders, turned so that their
# pins face east onto the channel; the east column holds the access control with the
# decoder rows above it, pins facing west.
WEST_EDGE = 9960
CHANNEL_MARGIN = 700
TRACK_PITCH = 1040
TRACK_WIDTH = 300
Y_LATCHES = 0
Y_PREDECODER = 52400
Y_CONTROL = 2600
Y_GATED = 72400

# a channel stub reaches this far into the cell whose pin it lands on
STUB_OVERLAP = 300
M2_SPACE = 140
VIA_HALF = 385

# supply straps on met3 over each column (x spans from the column's pin edge) and the
# met4 bars that join the columns over the channel
STRAP_WIDTH = 600
WEST_STRAPS = {"vss": 7650, "vdd": 6350}
EAST_STRAPS = {"vss": 1000, "vdd": 2400}
SUPPLY_BARS = {"vss": (78000, 78600), "vdd": (79100, 79700)}

INPUTS = ["clk", "cs", "we", "addr0", "addr1", "addr2", "addr3", "reset"]


def port_names() -> list[str]:
    return INPUTS + [f"wl{row}" for row in range(ROWS)] + ["precharge_b", "write_pulse", "latch_enable_b", "vdd", "vss"]


def pair_nets(pair: int) -> dict[str, str]:
    """The predecoded lines of a decoder pair: rows 2k and 2k+1 differ in addr0 only."""
    select = 2 * (pair % 2)
    return {"select0": f"select{select}", "select1": f"select{select + 1}", "group": f"group{pair // 2}"}


@dataclass(frozen=True)
class Landing:
    """Where a channel net meets a cell: west column (A), east column (B), south edge (S) or east edge (E)."""

    side: str
    y1: int
    y2: int

    @property
    def y(self) -> int:
        return (self.y1 + self.y2) // 10 * 5


@dataclass
class Leaves:
    input_latches: LayoutCell
    predecoder: LayoutCell
    predecoder_gated: LayoutCell
    access_control: LayoutCell
    row_driver_pair: LayoutCell


def leaves() -> Leaves:
    from sram import access_control, input_latches, predecoder, predecoder_gated, row_driver_pair
    return Leaves(input_latches.build(), predecoder.build(), predecoder_gated.build(), access_control.build(),
                  row_driver_pair.build())


def assign_tracks(nets: dict[str, list[Landing]]) -> dict[str, int]:
    """Give each net a channel track: interval partitioning, west nets to the lowest free track.

    A net whose landings are mostly on the west column takes the lowest free track, one
    mostly on the east column or the east edge the highest, so that stubs at one height
    from either side do not cross.
    """
    if not nets:
        return {}
    spans = {net: (min(landing.y1 for landing in landings), max(landing.y2 for landing in landings))
             for net, landings in nets.items()}
    for count in range(1, len(nets) + 1):
        busy: list[list[tuple[int, int]]] = [[] for _ in range(count)]
        tracks: dict[str, int] = {}
        for net in sorted(nets, key=lambda name: spans[name]):
            low, high = spans[net]
            east = sum(1 if landing.side in "BE" else -1 if landing.side == "A" else 0 for landing in nets[net])
            order = range(count) if east <= 0 else range(count - 1, -1, -1)
            for track in order:
                if all(high + TRACK_PITCH < start or low > stop + TRACK_PITCH for start, stop in busy[track]):
                    busy[track].append((low, high))
                    tracks[net] = track
                    break
            else:
                break
        if len(tracks) == len(nets) and not crossings(nets, tracks):
            return tracks
    raise ValueError("no track order lets the channel's stubs pass each other")


def stub_span(landing: Landing, track: int, channel_end: int, east_edge: int) -> tuple[int, int]:
    """The x span of the met2 that joins a landing to its track."""
    x = WEST_EDGE + CHANNEL_MARGIN + track * TRACK_PITCH
    if landing.side == "A":
        return WEST_EDGE - STUB_OVERLAP, x + VIA_HALF
    if landing.side == "B":
        return x - VIA_HALF, channel_end + STUB_OVERLAP
    if landing.side == "E":
        return x - VIA_HALF, east_edge
    return x, x


def crossings(nets: dict[str, list[Landing]], tracks: dict[str, int]) -> list[str]:
    """Pairs of stubs of different nets that would touch on met2."""
    channel_end = channel_east(tracks)
    stubs = [(net, landing, stub_span(landing, tracks[net], channel_end, channel_end + 1))
             for net, landings in nets.items() for landing in landings if landing.side != "S"]
    found = []
    for index, (net, landing, (x1, x2)) in enumerate(stubs):
        for other, other_landing, (u1, u2) in stubs[index + 1:]:
            if net == other:
                continue
            apart_y = landing.y2 + M2_SPACE <= other_landing.y1 or other_landing.y2 + M2_SPACE <= landing.y1
            apart_x = x2 + M2_SPACE <= u1 or u2 + M2_SPACE <= x1
            if not (apart_y or apart_x):
                found.append(f"{net} at {landing.y} and {other} at {other_landing.y}")
    return found


def channel_east(tracks: dict[str, int]) -> int:
    """The east column's pin edge, a margin past the last track."""
    return WEST_EDGE + 2 * CHANNEL_MARGIN + (max(tracks.values()) if tracks else 0) * TRACK_PITCH


class PeripheryBuilder:
    """Place the columns and the decoder rows, then wire the channel and the supplies."""

    def __init__(self, parts: Leaves):
        self.parts = parts
        self.cell = LayoutCell(CELL_NAME)
        self.placed: dict[str, Instance] = {}
        self.vias = 0
        self.drawn_vias: dict[tuple, dict[str, Rect]] = {}

    # drawing helpers
    def rect(self, layer: str, x: tuple[int, int], y: tuple[int, int]) -> Rect:
        rect = Rect(min(x), min(y), max(x), max(y))
        self.cell.add_rect(layer, rect)
        return rect

    def via(self, lower: str, upper: str, x: int, y: int, vertical: bool = False) -> dict[str, Rect]:
        """A stack of two-cut vias, as the router draws them, once at each place."""
        key = (lower, upper, x, y, vertical)
        if key in self.drawn_vias:
            return self.drawn_vias[key]
        drawn = Trial()
        pads = via_stack(drawn, lower, upper, x, y, vertical)
        for layer, rect in drawn.shapes:
            self.cell.add_rect(layer, rect)
        self.vias += METAL_ORDER.index(upper) - METAL_ORDER.index(lower)
        self.drawn_vias[key] = pads
        return pads

    def pin(self, instance: str, name: str, index: int = 0) -> Rect:
        return self.placed[instance].pin(name).rects[index]

    # placement
    def place(self) -> None:
        parts = self.parts
        west = Transform("MY", WEST_EDGE, Y_LATCHES)
        self.placed["latches"] = self.cell.place(parts.input_latches, west, "latches")
        self.placed["predecoder"] = self.cell.place(parts.predecoder, Transform("MY", WEST_EDGE, Y_PREDECODER),
                                                    "predecoder")
        self.placed["control"] = self.cell.place(parts.access_control, Transform("R0", self.east, Y_CONTROL),
                                                 "control")
        self.placed["gated"] = self.cell.place(parts.predecoder_gated, Transform("MY", WEST_EDGE, Y_GATED), "gated")
        for pair in range(PAIRS):
            self.placed[f"pair{pair}"] = self.cell.place(
                parts.row_driver_pair, Transform("R0", self.east, ARRAY_Y + pair * ROW_PAIR), f"pair{pair}")

    def landings(self) -> dict[str, list[Landing]]:
        """Every channel net with the pins that it joins."""
        def at(side: str, instance: str, pin: str) -> Landing:
            rect = self.pin(instance, pin)
            return Landing(side, rect.y1, rect.y2)

        nets: dict[str, list[Landing]] = {}
        for name in ("cs", "we", "addr0", "addr1", "addr2", "addr3"):
            nets[name] = [Landing("S", 0, 0), at("A", "latches", name)]
        for name in ("clk", "reset"):
            nets[name] = [Landing("S", 0, 0), at("B", "control", name)]
        nets["cs_l"] = [at("A", "latches", "cs_l"), at("B", "control", "cs_l")]
        nets["we_l"] = [at("A", "latches", "we_l"), at("B", "control", "we_l")]
        nets["latch_enable_b"] = [at("A", "latches", "latch_enable_b"), Landing("E", *CONTROL_RAILS["latch_enable_b"]),
                                  at("B", "control", "latch_enable_b")]
        nets["addr0_l"] = [at("A", "latches", "addr0_l"), at("A", "gated", "a0")]
        nets["addr1_l"] = [at("A", "latches", "addr1_l"), at("A", "gated", "a1")]
        nets["addr2_l"] = [at("A", "latches", "addr2_l"), at("A", "predecoder", "a0")]
        nets["addr3_l"] = [at("A", "latches", "addr3_l"), at("A", "predecoder", "a1")]
        nets["access"] = [at("B", "control", "access"), at("A", "gated", "access")]
        for name in ("precharge_b", "write_pulse"):
            nets[name] = [at("B", "control", name), Landing("E", *CONTROL_RAILS[name])]
        for line in range(4):
            nets[f"select{line}"] = [at("A", "gated", f"out{line}")]
            nets[f"group{line}"] = [at("A", "predecoder", f"out{line}")]
        for pair in range(PAIRS):
            for pin, net in pair_nets(pair).items():
                nets[net].append(at("B", f"pair{pair}", pin))
        return nets

    def build(self) -> LayoutCell:
        # find the channel's width from the nets, then place
        parts = self.parts
        for cell in (parts.input_latches, parts.predecoder, parts.predecoder_gated):
            if cell.outline.width > WEST_EDGE:
                raise ValueError(f"{cell.name} is {cell.outline.width} nm wide, wider than the west column")
        probe = PeripheryBuilder(parts)
        probe.east = WEST_EDGE + 2 * CHANNEL_MARGIN
        probe.place()
        nets = probe.landings()
        self.tracks = assign_tracks(nets)
        self.east = channel_east(self.tracks)
        self.place()
        self.width = self.east + parts.row_driver_pair.outline.width
        self.cell.outline = Rect(0, 0, self.width, HEIGHT)
        self.nets = self.landings()

        self.wire_channel()
        self.strap_supplies()
        self.label_ports()
        return self.cell

    def track_x(self, net: str) -> int:
        return WEST_EDGE + CHANNEL_MARGIN + self.tracks[net] * TRACK_PITCH

    def wire_channel(self) -> None:
        """Run each net's met3 track past its landings and join each landing on met2."""
        for net, landings in self.nets.items():
            x = self.track_x(net)
            ys = [landing.y for landing in landings if landing.side != "S"]
            bottom = 0 if any(landing.side == "S" for landing in landings) else min(ys) - 165
            self.rect("metal3", (x - TRACK_WIDTH // 2, x + TRACK_WIDTH // 2), (bottom, max(ys) + 165))
            for landing in landings:
                if landing.side == "S":
                    continue
                x1, x2 = stub_span(landing, self.tracks[net], self.east, self.width)
                self.rect("metal2", (x1, x2), (landing.y1, landing.y2))
                self.via("metal2", "metal3", x, landing.y)

    def strap_supplies(self) -> None:
        """Strap every rail of each column on met3 and join the columns by met4 bars over the channel."""
        tops = {}
        for side, straps, instances in (("A", WEST_STRAPS, ("latches", "predecoder", "gated")),
                                        ("B", EAST_STRAPS, ("control",) + tuple(
                                            f"pair{pair}" for pair in range(PAIRS)))):
            for net, offset in straps.items():
                x1 = WEST_EDGE - offset - STRAP_WIDTH if side == "A" else self.east + offset
                x = x1 + STRAP_WIDTH // 2
                ys = []
                for instance in instances:
                    for rail in self.placed[instance].pin(net).rects:
                        if not rail.x1 < x < rail.x2:
                            continue
                        y = (rail.y1 + rail.y2) // 2
                        if rail.height < 280:
                            # widen a thin rail under the via, away from the pins beside it
                            low = rail.y1 - 20 if (rail.y1 - self.placed[instance].transform.dy) % ROW_PAIR < 1565 \
                                else rail.y1
                            self.rect("metal2", (x - VIA_HALF, x + VIA_HALF), (low, low + 280))
                            y = low + 140
                        self.via("metal2", "metal3", x, y)
                        ys.append(y)
                bar = SUPPLY_BARS[net]
                ys.append((bar[0] + bar[1]) // 2)
                self.rect("metal3", (x1, x1 + STRAP_WIDTH), (min(ys) - 165, max(ys) + 165))
                self.via("metal3", "metal4", x, (bar[0] + bar[1]) // 2)
                tops[(side, net)] = x
        for net, (y1, y2) in SUPPLY_BARS.items():
            self.rect("metal4", (tops[("A", net)] - VIA_HALF, tops[("B", net)] + VIA_HALF), (y1, y2))

    def label_ports(self) -> None:
        cell = self.cell
        for name in INPUTS:
            x = self.track_x(name)
            cell.add_port(name, "metal3", Rect(x - TRACK_WIDTH // 2, 0, x + TRACK_WIDTH // 2, 300))
        for pair in range(PAIRS):
            for half in range(2):
                rect = self.pin(f"pair{pair}", f"wl{half}")
                cell.add_port_on_copy(f"wl{2 * pair + half}", "metal2",
                                      Rect(self.width - 140, rect.y1, self.width, rect.y2))
        for name in ("precharge_b", "write_pulse", "latch_enable_b"):
            y1, y2 = CONTROL_RAILS[name]
            cell.add_port(name, "metal2", Rect(self.width - 140, y1, self.width, y2))
        for net in ("vdd", "vss"):
            y1, y2 = SUPPLY_BARS[net]
            x = self.east + EAST_STRAPS[net]
            cell.add_port(net, "metal3", Rect(x, y1, x + STRAP_WIDTH, y2))
        if cell.ports != port_names():
            raise RuntimeError(f"{CELL_NAME}: ports {cell.ports} are not in the schematic's order")


def build(parts: Leaves | None = None) -> LayoutCell:
    return PeripheryBuilder(parts or leaves()).build()


def netlist() -> str:
    """Type out the row periphery's schematic."""
    ports = port_names()
    lines = [f"* {CELL_NAME}: input latches, access control, predecoders and {PAIRS} decoder pairs",
             "* generated by sram/row_periphery.py (make schematics); do not edit",
             f".subckt {CELL_NAME}"]
    for start in range(0, len(ports), 12):
        lines.append("+ " + " ".join(ports[start:start + 12]))
    lines += [
        "xlatches cs we addr0 addr1 addr2 addr3 latch_enable_b cs_l we_l addr0_l addr1_l addr2_l addr3_l vdd vss "
        "input_latches",
        "xcontrol clk cs_l we_l reset access precharge_b write_pulse latch_enable_b vdd vss access_control",
        "xgated addr0_l addr1_l access select0 select1 select2 select3 vdd vss predecoder_gated",
        "xpredecoder addr2_l addr3_l group0 group1 group2 group3 vdd vss predecoder",
    ]
    for pair in range(PAIRS):
        nets = pair_nets(pair)
        lines.append(f"xpair{pair} {nets['select0']} {nets['select1']} {nets['group']} wl{2 * pair} wl{2 * pair + 1} "
                     "vdd vss row_driver_pair")
    lines.append(f".ends {CELL_NAME}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    print(netlist(), end="")
