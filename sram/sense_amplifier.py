"""Sense amplifier generator."""

from __future__ import annotations

from alkali_lattice.contacts import VIA1_DRAWN
from alkali_lattice.geometry import Rect, Transform
from alkali_lattice.layout import LayoutCell
from alkali_lattice.netgraph import PlacedCell, Terminal
from alkali_lattice.primitives.guard_ring import surround
from alkali_lattice.primitives.matched_pair import MatchedPair
from alkali_lattice.primitives.mos import TERMINAL_LAYER, MosStack

CELL_NAME = "sense_amplifier"

# port order, the same as in xschem/sense_amplifier.sch
PORTS = ["bl", "blb", "en", "dout", "doutb", "vdd", "vss"]

# the input pair: one A B half on each side of the centre, mirrored, so that the
# pair reads A B B A and each drain carries the same regions and dummies
INPUT_HALF = MatchedPair("nfet", 1000, 300, 1, dummies=1)
LOAD_HALF = MatchedPair("pfet", 420, 150, 1, dummies=1, tap=True)
FOOTER = MosStack("nfet", 1000, 150, 2, tap=True)
ISOLATION = MosStack("pfet", 840, 150, 2, tap=True)

# where each port is labelled, in port order
PORT_TERMINALS = {
    "bl": ("isolation_left", "S"), "blb": ("isolation_right", "S"), "en": ("footer", "G"),
    "dout": ("isolation_left", "D"), "doutb": ("isolation_right", "D"), "vdd": ("load_left", "B"),
    "vss": ("input", "ring"),
}

# nets of each half's pins; A drives dout, the latch node that a higher bl sends high
HALF_NETS = {"D_A": "dout", "G_A": "doutb", "D_B": "doutb", "G_B": "dout"}

# guard ring sides wide enough for a router via1 on them
RING_WIDTH = VIA1_DRAWN

# space between placed rows, and the cell's width: two bitcell columns
GAP = 1000
WIDTH = 2 * 5100


class Placement:
    """Instances placed into a cell, with their terminals entered into its net graph."""

    def __init__(self, name: str):
        self.cell = PlacedCell(name)

    def add(self, name: str, cell: LayoutCell, pins: dict[str, list[Rect]], nets: dict[str, str],
            transform: Transform, bars: bool = False) -> Rect:
        """Place a cell and enter each pin's rectangles under its net; return its outline.

        With bars, routes land on each pin's joining bar (its first rectangle) rather than its largest.
        """
        self.cell.place(cell, transform, name)
        for pin, net in nets.items():
            self.enter(name, pin, net, [transform.rect(rect) for rect in pins[pin]], bars)
        return transform.rect(cell.bbox())

    def enter(self, name: str, pin: str, net: str, rects: list[Rect], bars: bool = False) -> None:
        terminal = Terminal(name, pin, TERMINAL_LAYER, tuple(rects), 0 if bars else None)
        self.cell.nets.setdefault(net, []).append(terminal)


def _at(cell: LayoutCell, x: int, y: int, orientation: str = "R0") -> Transform:
    """The transform that puts a cell's outline, turned, with its lower left corner on (x, y)."""
    box = Transform(orientation).rect(cell.bbox())
    return Transform(orientation, x - box.x1, y - box.y1)


def input_pair() -> tuple[LayoutCell, dict]:
    """The two halves of the input pair side by side inside a p tap guard ring.

    Return the ringed cell, and each half's pins with its placement and the ring's terminals.
    """
    half, pins = INPUT_HALF.build("input_half")
    core = LayoutCell("input_pair")
    left = _at(half, 0, 0)
    width = half.bbox().width
    right = _at(half, width + GAP // 2, 0, "MY")
    core.place(half, left, "left")
    core.place(half, right, "right")
    ringed, ring = surround(core, "p", width=RING_WIDTH, name="input_pair_ring")
    return ringed, {"left": (pins, left), "right": (pins, right), "ring": ring}


def build() -> PlacedCell:
    """Place the devices in four rows across two bitcell columns, tie them locally and route them."""
    placement = Placement(CELL_NAME)
    centre = WIDTH // 2

    # size the rows
    footer, footer_pins = FOOTER.build()
    ringed, parts = input_pair()
    load, load_pins = LOAD_HALF.build("load_half")
    isolation, isolation_pins = ISOLATION.build()
    ring_box, load_box, isolation_box, footer_box = ringed.bbox(), load.bbox(), isolation.bbox(), footer.bbox()
    ring_y = footer_box.height + GAP
    load_y = ring_y + ring_box.height + GAP
    top_y = load_y + load_box.height + GAP

    # top row: the isolation devices, bitlines outside
    isolation_x = centre - GAP // 4 - isolation_box.width
    isolation_x -= isolation_x % 5
    placement.add("isolation_left", isolation, isolation_pins, {"D": "dout", "G": "en", "S": "bl", "B": "vdd"},
                  _at(isolation, isolation_x, top_y))
    placement.add("isolation_right", isolation, isolation_pins, {"D": "doutb", "G": "en", "S": "blb", "B": "vdd"},
                  _at(isolation, WIDTH - isolation_x - isolation_box.width, top_y, "MY"))

    # footer in the bottom row, its gate strip centred
    strip = footer_pins["G"][0]
    footer_x = centre - (strip.x1 + strip.x2) // 2
    footer_x -= footer_x % 5
    placement.add("footer", footer, footer_pins, {"D": "tail", "G": "en", "S": "vss", "B": "vss"},
                  Transform("R0", footer_x, -footer_box.y1))

    # input pair in its ring, centred
    ring_x = centre - ring_box.width // 2
    ring_transform = _at(ringed, ring_x - ring_x % 5, ring_y)
    placement.cell.place(ringed, ring_transform, "input")
    enclosed = ringed.instances[0].transform
    for side in ("left", "right"):
        pins, transform = parts[side]
        nets = dict(HALF_NETS, S="tail", DUMMY="vss")
        for pin, net in nets.items():
            rects = [ring_transform.rect(enclosed.rect(transform.rect(rect))) for rect in pins[pin]]
            placement.enter(f"input_{side}", pin, net, rects, bars=True)
    placement.enter("input", "ring", "vss", [ring_transform.rect(rect) for rect in parts["ring"]["ring"]])

    # latch loads above the ring, mirrored the same way
    load_x = centre - GAP // 4 - load_box.width
    load_x -= load_x % 5
    nets = dict(HALF_NETS, S="vdd", DUMMY="vdd", B="vdd")
    placement.add("load_left", load, load_pins, nets, _at(load, load_x, load_y), bars=True)
    placement.add("load_right", load, load_pins, nets, _at(load, WIDTH - load_x - load_box.width, load_y, "MY"),
                  bars=True)
    cell = placement.cell
    cell.outline = Rect(0, 0, WIDTH, cell.bbox().y2)

    # join the wells of the loads and the top row
    wells = [shape.rect for shape in cell.flat_shapes() if shape.layer == "nwell"]
    cell.add_rect("nwell", Rect(min(r.x1 for r in wells), min(r.y1 for r in wells),
                                max(r.x2 for r in wells), max(r.y2 for r in wells)))

    # tie sources to their own taps, and the pair's dummies to the guard ring, on met1
    _tie(cell, "vss", _terminal(cell, "footer", "S").rects[0], _terminal(cell, "footer", "B").rects[0])
    cell.joined.add(("footer", "S"))
    for name in ("load_left", "load_right"):
        source = _terminal(cell, name, "S").rects[0]
        ring = next(rect for rect in _terminal(cell, name, "B").rects if rect.y1 > source.y2 and rect.width > rect.height)
        _tie(cell, "vdd", source, ring)
        cell.joined.add((name, "S"))
    # the isolation devices' taps lie in the loads' well, which joins them to vdd
    cell.joined.update({("isolation_left", "B"), ("isolation_right", "B")})
    ring_sides = [rect for rect in _terminal(cell, "input", "ring").rects if rect.height > rect.width]
    for name in ("input_left", "input_right"):
        # tie the outer dummy column of each half to the ring side that it faces
        columns = [rect for rect in _terminal(cell, name, "DUMMY").rects if rect.height > rect.width]
        column, side = min(((column, side) for column in columns for side in ring_sides),
                           key=lambda pair: abs(pair[0].x1 - pair[1].x1))
        _tie(cell, "vss", column, side)
        cell.joined.add((name, "DUMMY"))

    # Route the latch nodes on met2 branches to met3 trunks on opposite sides, the tail on
    # met4 over the pair, and then the supplies. The enable rises up the middle to a bar over
    # the isolation devices, so that it couples to the two latch nodes alike.
    cell.add_orthogonal_connectivity_route("met3", "met2", r"^dout$", access_layer="met1", side="left")
    cell.add_orthogonal_connectivity_route("met3", "met2", r"^doutb$", access_layer="met1", side="right")
    cell.add_connectivity_route("met4", r"^tail$", "--|")
    cell.add_connectivity_route("met3", r"^en$", "--|")
    cell.add_connectivity_route("met4", r"^vdd$", "--|")
    cell.add_connectivity_route("met4", r"^vss$", "|--")

    # label the ports on met1 copies of their terminals in the top cell
    for port, (instance, pin) in PORT_TERMINALS.items():
        rect = _terminal(cell, instance, pin).access
        cell.add_rect(TERMINAL_LAYER, rect)
        cell.add_port(port, TERMINAL_LAYER, rect)
    return cell


def _terminal(cell: PlacedCell, instance: str, pin: str) -> Terminal:
    return next(terminal for terminals in cell.nets.values() for terminal in terminals
                if terminal.instance == instance and terminal.pin == pin)


def _tie(cell: PlacedCell, net: str, first: Rect, second: Rect) -> Rect:
    """Bridge two met1 rectangles of one net across the gap between them, and enter the bridge under it."""
    if first.x2 < second.x1 or second.x2 < first.x1:
        low, high = max(first.y1, second.y1), min(first.y2, second.y2)
        left, right = sorted((first, second), key=lambda rect: rect.x1)
        bridge = Rect(left.x2 - 5, low, right.x1 + 5, high)
    else:
        low, high = max(first.x1, second.x1), min(first.x2, second.x2)
        below, above = sorted((first, second), key=lambda rect: rect.y1)
        bridge = Rect(low, below.y2 - 5, high, above.y1 + 5)
    cell.add_rect(TERMINAL_LAYER, bridge)
    cell.routed.append((net, TERMINAL_LAYER, bridge))
    return bridge

