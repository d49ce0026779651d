"""Sense amplifier generator."""

from __future__ import annotations

from alkali_lattice.contacts import VIA1_DRAWN
from alkali_lattice.geometry import Rect, Transform, snap_down
from alkali_lattice.layout import LayoutCell
from alkali_lattice.placement import PlacedCell, Placement, lower_left
from alkali_lattice.primitives.guard_ring import surround
from alkali_lattice.primitives.matched_pair import MatchedPair
from alkali_lattice.primitives.mos import MosStack

CELL_NAME = "sense_amplifier"

# port order, the same as in xschem/sense_amplifier.sch
PORTS = ["bl", "blb", "en", "dout", "doutb", "vdd", "vss"]

# the input pair: one A B half on each side of the centre, mirrored, so that the
# pair reads A B B A and each drain carries the same regions and dummies
INPUT_HALF = MatchedPair("nfet", 3000, 300, 1, dummies=1)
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


def input_pair() -> LayoutCell:
    """The two halves of the input pair side by side inside a p tap guard ring.

    The ringed cell carries each half's pins as left.PIN and right.PIN, and the ring's pin ring.
    """
    half = INPUT_HALF.build("input_half")
    core = LayoutCell("input_pair")
    width = half.bbox().width
    core.add_pins_of(core.place(half, lower_left(half, 0, 0), "left"), "left.")
    core.add_pins_of(core.place(half, lower_left(half, width + GAP // 2, 0, "MY"), "right"), "right.")
    return surround(core, "p", width=RING_WIDTH, name="input_pair_ring")


def build() -> PlacedCell:
    """Place the devices in four rows across two bitcell columns, tie them locally and route them."""
    placement = Placement(CELL_NAME)
    centre = WIDTH // 2

    # size the rows
    footer = FOOTER.build()
    ringed = input_pair()
    load = LOAD_HALF.build("load_half")
    isolation = ISOLATION.build()
    ring_box, load_box, isolation_box, footer_box = ringed.bbox(), load.bbox(), isolation.bbox(), footer.bbox()
    ring_y = footer_box.height + GAP
    load_y = ring_y + ring_box.height + GAP
    top_y = load_y + load_box.height + GAP

    # top row: the isolation devices, bitlines outside
    isolation_x = snap_down(centre - GAP // 4 - isolation_box.width)
    placement.add("isolation_left", isolation, {"D": "dout", "G": "en", "S": "bl", "B": "vdd"},
                  lower_left(isolation, isolation_x, top_y))
    placement.add("isolation_right", isolation, {"D": "doutb", "G": "en", "S": "blb", "B": "vdd"},
                  lower_left(isolation, WIDTH - isolation_x - isolation_box.width, top_y, "MY"))

    # footer in the bottom row, its gate strip centred
    strip = footer.pin("G").rects[0]
    footer_x = snap_down(centre - (strip.x1 + strip.x2) // 2)
    placement.add("footer", footer, {"D": "tail", "G": "en", "S": "vss", "B": "vss"},
                  Transform("R0", footer_x, -footer_box.y1))

    # input pair in its ring, centred
    ring = placement.cell.place(ringed, lower_left(ringed, snap_down(centre - ring_box.width // 2), ring_y), "input")
    for side in ("left", "right"):
        for pin, net in dict(HALF_NETS, S="tail", DUMMY="vss").items():
            placement.enter(f"input_{side}", pin, ring.pin(f"{side}.{pin}"), net, bars=True)
    placement.enter("input", "ring", ring.pin("ring"), "vss")

    # latch loads above the ring, mirrored the same way
    load_x = snap_down(centre - GAP // 4 - load_box.width)
    nets = dict(HALF_NETS, S="vdd", DUMMY="vdd", B="vdd")
    placement.add("load_left", load, nets, lower_left(load, load_x, load_y), bars=True)
    placement.add("load_right", load, nets, lower_left(load, WIDTH - load_x - load_box.width, load_y, "MY"),
                  bars=True)
    cell = placement.cell
    cell.outline = Rect(0, 0, WIDTH, cell.bbox().y2)

    # join the wells of the loads and the top row
    wells = [shape.rect for shape in cell.flat_shapes() if shape.layer == "nwell"]
    cell.add_rect("nwell", Rect(min(r.x1 for r in wells), min(r.y1 for r in wells),
                                max(r.x2 for r in wells), max(r.y2 for r in wells)))

    # tie sources to their own taps, and the pair's dummies to the guard ring, on met1
    placement.tie("vss", cell.terminal("footer", "S").rects[0], cell.terminal("footer", "B").rects[0])
    cell.joined.add(("footer", "S"))
    for name in ("load_left", "load_right"):
        source = cell.terminal(name, "S").rects[0]
        ring_bar = next(rect for rect in cell.terminal(name, "B").rects
                        if rect.y1 > source.y2 and rect.width > rect.height)
        placement.tie("vdd", source, ring_bar)
        cell.joined.add((name, "S"))
    # the isolation devices' taps lie in the loads' well, which joins them to vdd
    cell.joined.update({("isolation_left", "B"), ("isolation_right", "B")})
    ring_sides = [rect for rect in cell.terminal("input", "ring").rects if rect.height > rect.width]
    for name in ("input_left", "input_right"):
        # tie the outer dummy column of each half to the ring side that it faces
        columns = [rect for rect in cell.terminal(name, "DUMMY").rects if rect.height > rect.width]
        column, side = min(((column, side) for column in columns for side in ring_sides),
                           key=lambda pair: abs(pair[0].x1 - pair[1].x1))
        placement.tie("vss", column, side)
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

    # label the ports where routes land on their terminals
    for port, (instance, pin) in PORT_TERMINALS.items():
        placement.export(port, instance, pin)
    return cell
