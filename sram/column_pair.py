"""Column pair: two bitcell columns with their periphery."""

from __future__ import annotations

from dataclasses import dataclass

from alkali_lattice.geometry import Rect, Transform
from alkali_lattice.layout import Instance, LayoutCell
from alkali_lattice.placement import PlacedCell
from alkali_lattice.primitives.array_tiler import ArrayTiler
from alkali_lattice.route.vias import Trial, via_stack
from sram.periphery import BITLINE_X, PITCH, VDD_STRIP_X

CELL_NAME = "column_pair"
ROWS = 16
COLUMNS = 2
WIDTH = COLUMNS * PITCH
METAL_ORDER = ["metal1", "metal2", "metal3", "metal4"]

# control lines shared by every pair of the macro
CONTROLS = ["precharge_b", "write_pulse", "sense_enable", "latch_enable_b"]

# Gaps between the bands, bottom up. The channel under the lower amplifier turns the
# amplifiers' outputs onto the output latches' inputs; the gap over the upper tier
# turns the bitlines onto their tracks.
GAP_LATCHES = 400
GAP_CHANNEL = 2400
GAP_TIERS = 1500
GAP_BITLINES = 2600
GAP_DRIVERS = 400
GAP_ARRAY = 1000

# Vertical tracks in the left half of the pair, mirrored about the centre for the right
# half. The even column's bitlines pass over the upper tier on the outer met3 tracks;
# the inner ones carry the odd column's bitlines into the upper tier and the upper
# amplifier's outputs down over the lower tier. Both lines of a pair sit at mirror
# images of each other.
TRACK_WIDTH = 330
OUTER_TRACK = (700, 1030)
INNER_TRACK = (1350, 1680)
DATA_TRACK = (1985, 2315)
DOUT_TRACK = (3135, 3465)


@dataclass(frozen=True)
class AmplifierShapes:
    """The amplifier's shapes that the pair lands on, in the amplifier's coordinates."""

    # bitline bars on met1, entered from the side on met2 at entry_y
    entry_y: int
    bars: dict[str, tuple[int, int]]
    # output trunks on met3: x span and bottom end
    trunks: dict[str, tuple[tuple[int, int], int]]
    # enable bar on met3 above the outline
    enable: tuple[int, int]
    # guard ring's bottom side (x and y spans) and the load rings' top bars, on met1
    vss: tuple[tuple[int, int], tuple[int, int]]
    vdd_y: tuple[int, int]


def amplifier_shapes(amplifier: PlacedCell) -> AmplifierShapes:
    """Read the shapes that the pair lands on from the built amplifier, so that they follow its rows."""
    from sram.sense_amplifier import PORT_TERMINALS

    def terminal(port: str) -> tuple[Rect, ...]:
        return amplifier.terminal(*PORT_TERMINALS[port]).rects

    def routed(net: str, layer: str) -> list[Rect]:
        found = [rect for routed_net, routed_layer, rect in amplifier.routed
                 if routed_net == net and routed_layer == layer]
        if not found:
            raise ValueError(f"{amplifier.name}: no {layer} route of {net}")
        return found

    # take each bitline bar, the joining rectangle of its isolation source
    bars = {line: terminal(line)[0] for line in ("bl", "blb")}
    if len({(bar.y1, bar.y2) for bar in bars.values()}) != 1:
        raise ValueError(f"{amplifier.name}: the bitline bars are not level: {bars}")

    # take the tallest met3 of each latch node as its trunk
    trunks = {}
    for net in ("dout", "doutb"):
        trunk = max(routed(net, "metal3"), key=lambda rect: rect.height)
        trunks[net] = ((trunk.x1, trunk.x2), trunk.y1)

    # take the widest met3 of en as its bar
    enable = max(routed("en", "metal3"), key=lambda rect: rect.width)

    # take the guard ring's bottom side and the loads' top bars
    ring = min((rect for rect in terminal("vss") if rect.width > rect.height), key=lambda rect: rect.y1)
    tops = {instance: max((rect for rect in amplifier.terminal(instance, "B").rects if rect.width > rect.height),
                          key=lambda rect: rect.y2)
            for instance in ("load_left", "load_right")}
    if len({(rect.y1, rect.y2) for rect in tops.values()}) != 1:
        raise ValueError(f"{amplifier.name}: the load rings' top bars are not level: {tops}")
    top = tops["load_left"]

    bar = bars["bl"]
    return AmplifierShapes(
        entry_y=(bar.y1 + bar.y2) // 2,
        bars={line: (rect.x1, rect.x2) for line, rect in bars.items()},
        trunks=trunks,
        enable=(enable.y1, enable.y2),
        vss=((ring.x1, ring.x2), (ring.y1, ring.y2)),
        vdd_y=(top.y1, top.y2),
    )


def port_names() -> list[str]:
    return ([f"wl{row}" for row in range(ROWS)] + ["bl0", "blb0", "bl1", "blb1", "din0", "din1", "dout0", "dout1"]
            + CONTROLS + ["vdd", "vss"])


def mirrored(span: tuple[int, int]) -> tuple[int, int]:
    """The span's mirror image about the pair's centre."""
    return WIDTH - span[1], WIDTH - span[0]


def centre(span: tuple[int, int]) -> int:
    return (span[0] + span[1]) // 2


def column_span(column: int, span: tuple[int, int]) -> tuple[int, int]:
    """A span of a column cell in pair coordinates; the odd column is mirrored."""
    return span if column == 0 else mirrored(span)


@dataclass
class Leaves:
    """The periphery cells that the pair places."""

    precharge: LayoutCell
    write_driver: LayoutCell
    data_latch: LayoutCell
    output_latch: LayoutCell
    sense_amplifier: PlacedCell
    array: LayoutCell


def leaves() -> Leaves:
    from sram import data_latch, output_latch, precharge, sense_amplifier, write_driver
    from sram.bitcell_array import build_array
    return Leaves(precharge.build(), write_driver.build(), data_latch.build(), output_latch.build(),
                  sense_amplifier.build(), build_array("column_pair_array"))


class PairBuilder:
    """Place the bands, bottom up, and wire them."""

    def __init__(self, parts: Leaves):
        self.parts = parts
        self.cell = LayoutCell(CELL_NAME)
        self.placed: dict[str, Instance] = {}
        self.vias = 0
        self.amplifier = amplifier_shapes(parts.sense_amplifier)

    # drawing helpers
    def rect(self, layer: str, x: tuple[int, int], y: tuple[int, int]) -> Rect:
        rect = Rect(x[0], min(y), x[1], max(y))
        self.cell.add_rect(layer, rect)
        return rect

    def via(self, lower: str, upper: str, x: int, y: int, vertical: bool = True) -> dict[str, Rect]:
        """A stack of two-cut vias, as the router draws them."""
        drawn = Trial()
        pads = via_stack(drawn, lower, upper, x, y, vertical)
        for layer, rect in drawn.shapes:
            self.cell.add_rect(layer, rect)
        self.vias += len(range(METAL_ORDER.index(lower), METAL_ORDER.index(upper)))
        return pads

    def wire(self, layer: str, x: int, y: int, x_to: int | None = None, y_to: int | None = None,
             width: int = 280) -> Rect:
        """A straight wire centred on a line, horizontal to x_to or vertical to y_to."""
        half = width // 2
        if x_to is not None:
            return self.rect(layer, (min(x, x_to) - half, max(x, x_to) + half), (y - half, y + half))
        return self.rect(layer, (x - half, x + half), (min(y, y_to) - half, max(y, y_to) + half))

    def place_column(self, name: str, cell: LayoutCell, y: int) -> None:
        """Place a column cell twice, the odd copy mirrored."""
        self.placed[f"{name}0"] = self.cell.place(cell, Transform("R0", 0, y), f"{name}0")
        self.placed[f"{name}1"] = self.cell.place(cell, Transform("MY", WIDTH, y), f"{name}1")

    def pin(self, instance: str, name: str) -> Rect:
        return self.placed[instance].pin(name).largest()

    def build(self) -> LayoutCell:
        parts = self.parts
        heights = {name: getattr(parts, name).outline.height
                   for name in ("precharge", "write_driver", "data_latch", "output_latch")}
        amplifier_height = parts.sense_amplifier.outline.height

        # stack the bands
        self.y_data = 0
        self.y_output = self.y_data + heights["data_latch"] + GAP_LATCHES
        self.y_lower = self.y_output + heights["output_latch"] + GAP_CHANNEL
        self.y_upper = self.y_lower + amplifier_height + GAP_TIERS
        self.y_write = self.y_upper + amplifier_height + GAP_BITLINES
        self.y_precharge = self.y_write + heights["write_driver"] + GAP_DRIVERS
        self.y_array = self.y_precharge + heights["precharge"] + GAP_ARRAY
        self.place_column("data", parts.data_latch, self.y_data)
        self.place_column("output", parts.output_latch, self.y_output)
        self.placed["sense0"] = self.cell.place(parts.sense_amplifier, Transform("R0", 0, self.y_lower), "sense0")
        self.placed["sense1"] = self.cell.place(parts.sense_amplifier, Transform("MY", WIDTH, self.y_upper), "sense1")
        self.place_column("write", parts.write_driver, self.y_write)
        self.place_column("precharge", parts.precharge, self.y_precharge)
        self.placed["array"] = self.cell.place(parts.array, Transform("R0", 0, self.y_array), "array")

        self.bridge_bitlines()
        self.turn_bitlines()
        self.enter_amplifiers()
        self.route_outputs()
        self.route_data()
        self.strap_tiers()
        self.label_ports()
        box = self.cell.bbox()
        self.cell.outline = Rect(0, 0, WIDTH, box.y2)
        return self.cell

    # bitlines
    def bridge_bitlines(self) -> None:
        """Join the bitline and column vdd strips across the gaps from the write drivers to the array."""
        for column in range(COLUMNS):
            for span in BITLINE_X.values():
                self.rect("metal1", column_span(column, span), (self.y_write, self.y_array))
            self.rect("metal1", column_span(column, VDD_STRIP_X),
                      (self.y_precharge + self.parts.precharge.outline.height, self.y_array + 200))

    def turn_bitlines(self) -> None:
        """Bring the four bitlines down from the write drivers and onto their tracks over the upper tier.

        The even column's lines go to the outer tracks, which pass over the upper tier; the odd
        column's go to the inner tracks, which end at the upper amplifier's inputs.
        """
        high = self.y_write - 500
        low = self.y_write - 1300
        left_outer, left_inner = centre(OUTER_TRACK), centre(INNER_TRACK)
        right_outer, right_inner = WIDTH - left_outer, WIDTH - left_inner
        self.bitline_tracks = {
            # line: (x of its strip, x of its track, y of its turn)
            "bl0": (centre(BITLINE_X["bl"]), left_outer, high),
            "blb1": (WIDTH - centre(BITLINE_X["blb"]), left_inner, high),
            "bl1": (WIDTH - centre(BITLINE_X["bl"]), right_inner, high),
            "blb0": (centre(BITLINE_X["blb"]), right_outer, low),
        }
        for line, (strip_x, track_x, turn_y) in self.bitline_tracks.items():
            span = (strip_x - 115, strip_x + 115)
            self.rect("metal1", span, (turn_y - 200, self.y_write))
            self.via("metal1", "metal2", strip_x, turn_y, vertical=False)
            self.wire("metal2", strip_x, turn_y, x_to=track_x)
            self.via("metal2", "metal3", track_x, turn_y)

    def enter_amplifiers(self) -> None:
        """Run each bitline down its track and into its amplifier's bar from the side."""
        entries = {
            "bl0": (self.y_lower, "left"), "blb0": (self.y_lower, "right"),
            "blb1": (self.y_upper, "left"), "bl1": (self.y_upper, "right"),
        }
        amplifier = self.amplifier
        for line, (tier_y, side) in entries.items():
            _, track_x, turn_y = self.bitline_tracks[line]
            entry_y = tier_y + amplifier.entry_y
            self.wire("metal3", track_x, turn_y, y_to=entry_y, width=TRACK_WIDTH)
            self.via("metal2", "metal3", track_x, entry_y)
            bar = amplifier.bars["bl"] if side == "left" else amplifier.bars["blb"]
            bar_x = bar[0] + 320 if side == "left" else bar[1] - 320
            self.wire("metal2", track_x, entry_y, x_to=bar_x, width=260)
            self.via("metal1", "metal2", bar_x, entry_y, vertical=False)

    # amplifier outputs
    def route_outputs(self) -> None:
        """Run the amplifiers' outputs down to the output latches' input bars.

        The lower amplifier's trunks drop straight into the channel. The upper one's leave
        its bottom, turn outwards onto the inner tracks and pass over the lower tier.
        """
        trunks = self.amplifier.trunks
        lower_dout = trunks["dout"][0]
        lower_doutb = trunks["doutb"][0]
        upper_doutb = mirrored(trunks["doutb"][0])
        upper_dout = mirrored(trunks["dout"][0])
        turn_y = self.y_upper - 700
        channel_top = self.y_lower - 800
        channel_low = self.y_lower - 1500
        d0, db0 = self.pin("output0", "d"), self.pin("output0", "db")
        d1, db1 = self.pin("output1", "d"), self.pin("output1", "db")

        # lower amplifier: dout straight down onto its latch's d bar
        x = centre(lower_dout)
        self.wire("metal3", x, self.y_lower + trunks["dout"][1] + 300, y_to=centre_y(d0), width=300)
        self.via("metal2", "metal3", x, centre_y(d0), vertical=False)

        # lower amplifier: doutb down, across the channel and onto its latch's db bar
        x = centre(lower_doutb)
        drop_x = 3700
        self.wire("metal3", x, self.y_lower + trunks["doutb"][1] + 300, y_to=channel_top, width=300)
        self.via("metal2", "metal3", x, channel_top, vertical=False)
        self.wire("metal2", x, channel_top, x_to=drop_x)
        self.via("metal2", "metal3", drop_x, channel_top, vertical=False)
        self.wire("metal3", drop_x, channel_top, y_to=centre_y(db0), width=TRACK_WIDTH)
        self.via("metal2", "metal3", drop_x, centre_y(db0), vertical=False)

        # upper amplifier: both trunks out of its bottom and onto the inner tracks
        for trunk, bottom, track_x in ((upper_doutb, trunks["doutb"][1], centre(INNER_TRACK)),
                                       (upper_dout, trunks["dout"][1], WIDTH - centre(INNER_TRACK))):
            x = centre(trunk)
            self.wire("metal3", x, self.y_upper + bottom + 300, y_to=turn_y, width=300)
            self.wire("metal3", x, turn_y, x_to=track_x, width=TRACK_WIDTH)

        # upper amplifier: dout down the right track onto the odd latch's d bar
        x = WIDTH - centre(INNER_TRACK)
        self.wire("metal3", x, turn_y, y_to=centre_y(d1), width=TRACK_WIDTH)
        self.via("metal2", "metal3", x, centre_y(d1), vertical=False)

        # upper amplifier: doutb down the left track, across the channel and onto the db bar
        x = centre(INNER_TRACK)
        drop_x = WIDTH - 3700
        self.wire("metal3", x, turn_y, y_to=channel_low, width=TRACK_WIDTH)
        self.via("metal2", "metal3", x, channel_low, vertical=False)
        self.wire("metal2", x, channel_low, x_to=drop_x)
        self.via("metal2", "metal3", drop_x, channel_low, vertical=False)
        self.wire("metal3", drop_x, channel_low, y_to=centre_y(db1), width=TRACK_WIDTH)
        self.via("metal2", "metal3", drop_x, centre_y(db1), vertical=False)

    # data in and out
    def route_data(self) -> None:
        """Carry each data latch's output up to its write driver and each dout down to the south edge."""
        for column in range(COLUMNS):
            track = column_span(column, DATA_TRACK)
            source = self.pin(f"data{column}", "q")
            sink = self.pin(f"write{column}", "din")
            x = centre(track)
            self.via("metal3", "metal4", x, centre_y(source))
            self.via("metal3", "metal4", x, centre_y(sink))
            self.wire("metal4", x, centre_y(source), y_to=centre_y(sink), width=TRACK_WIDTH)

            track = column_span(column, DOUT_TRACK)
            x = centre(track)
            source = self.pin(f"output{column}", "q")
            self.via("metal3", "metal4", x, centre_y(source))
            self.wire("metal4", x, centre_y(source), y_to=500, width=TRACK_WIDTH)
            self.via("metal3", "metal4", x, 500)
            self.rect("metal3", track, (0, 500))

    # tier supplies and enables
    def strap_tiers(self) -> None:
        """Strap each amplifier's supplies and enable to both side edges."""
        amplifier = self.amplifier
        for tier_y in (self.y_lower, self.y_upper):
            (x1, x2), (y1, y2) = amplifier.vss
            self.rect("metal1", (0, x1), (tier_y + y1, tier_y + y2))
            self.rect("metal1", (x2, WIDTH), (tier_y + y1, tier_y + y2))
            # the load rings' top bars, bridged across the centre where the amplifier leaves met1 free
            y1, y2 = amplifier.vdd_y
            self.rect("metal1", (0, WIDTH), (tier_y + y1, tier_y + y2))
            y1, y2 = amplifier.enable
            self.rect("metal2", (0, WIDTH), (tier_y + y1, tier_y + y2))
            self.via("metal2", "metal3", 4400, tier_y + (y1 + y2) // 2)

    def label_ports(self) -> None:
        cell = self.cell
        array = self.placed["array"]
        labels = {label.text: label for label in array.cell.labels}
        for row in range(ROWS):
            label = labels[f"wl{row}"]
            cell.add_port_on_copy(f"wl{row}", "metal2", array.transform.rect(label.rect))
        for column in range(COLUMNS):
            for line, span in BITLINE_X.items():
                x = column_span(column, span)
                cell.add_port_on_copy(f"{line}{column}", "metal1",
                                      Rect(x[0], self.y_array - 600, x[1], self.y_array - 400))
        for column in range(COLUMNS):
            cell.export_pin(self.placed[f"data{column}"], "d", f"din{column}")
        for column in range(COLUMNS):
            x = column_span(column, DOUT_TRACK)
            cell.add_port_on_copy(f"dout{column}", "metal3", Rect(x[0], 0, x[1], 300))
        for port, instance in (("precharge_b", "precharge0"), ("write_pulse", "write0"),
                               ("sense_enable", "output0"), ("latch_enable_b", "data0")):
            cell.export_pin(self.placed[instance], port)

        # label each piece of the supplies and the enable that the level above joins
        for instance in ("data0", "output0", "write0"):
            cell.export_pin(self.placed[instance], "vdd")
            cell.export_pin(self.placed[instance], "vss")
        cell.export_pin(self.placed["precharge0"], "vdd")
        amplifier = self.amplifier
        for tier_y in (self.y_lower, self.y_upper):
            y1, y2 = amplifier.vdd_y
            cell.add_port("vdd", "metal1", Rect(0, tier_y + y1, 140, tier_y + y2))
            _, (y1, y2) = amplifier.vss
            cell.add_port("vss", "metal1", Rect(0, tier_y + y1, 140, tier_y + y2))
            y1, y2 = amplifier.enable
            cell.add_port("sense_enable", "metal2", Rect(0, tier_y + y1, 140, tier_y + y2))
        for port in ("vdd", "vss"):
            label = labels[port]
            cell.add_port_on_copy(port, label.layer, array.transform.rect(label.rect))
        if cell.ports != port_names():
            raise RuntimeError(f"{CELL_NAME}: ports {cell.ports} are not in the schematic's order")


def centre_y(rect: Rect) -> int:
    return (rect.y1 + rect.y2) // 2


def build(parts: Leaves | None = None) -> LayoutCell:
    return PairBuilder(parts or leaves()).build()


def netlist() -> str:
    """Type out the pair's schematic: the cells of both columns, then each column's periphery.

    The lower amplifier tier serves the even column and the upper tier the odd one.
    """
    ports = port_names()
    lines = [f"* {CELL_NAME}: {ROWS} rows by {COLUMNS} columns of bitcell_6t with their column periphery",
             "* generated by sram/column_pair.py (make schematics); do not edit",
             f".subckt {CELL_NAME}"]
    for start in range(0, len(ports), 12):
        lines.append("+ " + " ".join(ports[start:start + 12]))

    # cells
    for row in range(ROWS):
        for column in range(COLUMNS):
            lines.append(f"x{ArrayTiler.instance_name(row, column)} bl{column} blb{column} wl{row} vdd vss bitcell_6t")

    # periphery of each column
    for column in range(COLUMNS):
        bl, blb = f"bl{column}", f"blb{column}"
        lines += [
            f"xprecharge{column} {bl} {blb} precharge_b vdd precharge",
            f"xwrite{column} {bl} {blb} data{column} write_pulse vdd vss write_driver",
            f"xdata{column} din{column} latch_enable_b data{column} vdd vss data_latch",
            f"xsense{column} {bl} {blb} sense_enable amp{column} amp{column}_b vdd vss sense_amplifier",
            f"xoutput{column} amp{column} amp{column}_b sense_enable dout{column} vdd vss output_latch",
        ]
    lines.append(f".ends {CELL_NAME}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    print(netlist(), end="")
