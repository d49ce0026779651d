"""Write driver generator."""

from __future__ import annotations

from alkali_lattice.geometry import Rect, Transform, middle, snap_up
from alkali_lattice.layout import Pin
from alkali_lattice.placement import PlacedCell, Placement
from alkali_lattice.primitives.device_row import BAR_WIDTH
from alkali_lattice.primitives.mos import MosStack
from alkali_lattice.route import VIA_LEVELS
from alkali_lattice.tech import rule
from sram.periphery import BITLINE_X, EDGE, PITCH, RAIL_HEIGHT, VIA_PAIR, WELL_EDGE, label, metal, rail, strip, via

CELL_NAME = "write_driver"

# port order, the same as in xschem/write_driver.sch
PORTS = ["bl", "blb", "din", "write_pulse", "vdd", "vss"]

PULL_DOWN = MosStack("nfet", 3000, 150)
INVERTER_N = MosStack("nfet", 420, 150, tap=True)
INVERTER_P = MosStack("pfet", 840, 150, tap=True)

# The din pad covers the x span where the column pair lands its met4 line, with room on
# each side for the met3 enclosure of that line's via3.
PAD_X = (2000, 2300)
PAD_MARGIN = 50
PAD_SIZE = 400


def _gate_landing(gate: Rect, low: int, high: int) -> Rect:
    """A gate strip lengthened along x, between low and high, to hold a horizontal two-cut via1."""
    x1 = max(low, min(gate.x1, high - VIA_PAIR))
    return Rect(x1, gate.y1, max(gate.x2, x1 + VIA_PAIR), gate.y2)


def _band(rect: Rect) -> Rect:
    """A bar-wide band across the middle of a column."""
    centre = middle(rect.y1, rect.y2)
    return Rect(rect.x1, centre - BAR_WIDTH // 2, rect.x2, centre + BAR_WIDTH // 2)


def build() -> PlacedCell:
    """Place the inverter at the bottom and the four pull-downs above it, and join them across a vss spine.

    The data pull-downs are turned over, so that their gates face the inverter's across a met1
    space, while the write_pulse pull-downs keep their gates at the top under their rail. A met1
    spine up the middle carries vss from the inverter's nfet to the data pull-downs, and din and
    din_b cross it on met2.
    """
    placement = Placement(CELL_NAME)
    cell = placement.cell
    spacing = rule("m1.2")
    pull_down = PULL_DOWN.build()
    inverter_n = INVERTER_N.build()
    inverter_p = INVERTER_P.build()

    def pin(instance: str, name: str, index: int = 0) -> Rect:
        return cell.terminal(instance, name).rects[index]

    # Place the inverter's nfet 10 nm further right than the pfet's well margin from the left
    # edge and its n+ space to the well need, and the pfet mirrored, its tap on the left.
    well = next(shape.rect for shape in inverter_p.shapes if shape.layer == "nwell")
    inverter_n_x = WELL_EDGE + well.width + rule("difftap.9") + 10
    placement.add("inverter_p", inverter_p, {"S": "vdd", "D": "din_b", "G": "din", "B": "vdd"},
                  Transform("MY", inverter_n_x - rule("difftap.9") + well.x1, WELL_EDGE - well.y1))

    # Drop the nfet's gate below the pfet's, so that its tie up to the data gate holds a
    # vertical via pair level with the pfet's gate.
    p_gate = pin("inverter_p", "G")
    drop = snap_up(VIA_PAIR // 2 - p_gate.height // 2)
    placement.add("inverter_n", inverter_n, {"S": "vss", "D": "din_b", "G": "din", "B": "vss"},
                  Transform("R0", inverter_n_x, p_gate.y1 - drop - inverter_n.pin("G").rects[0].y1))

    # place the pull-downs a met1 space above the pfet's gate: data stacks turned over, write stacks upright
    width = PULL_DOWN.width
    column = pull_down.pin("D").rects[1]
    diffusion = next(shape.rect for shape in pull_down.shapes if shape.layer == "ndiff")
    bl_x = BITLINE_X["bl"][1] + spacing + column.x2
    blb_x = BITLINE_X["blb"][0] - spacing - column.x2
    flip = p_gate.y2 + spacing + pull_down.pin("G").rects[0].y2
    placement.add("write_bl", pull_down, {"D": "bl", "S": "bl_stack", "G": "write_pulse"},
                  Transform("MY", bl_x, flip - width))
    placement.add("data_bl", pull_down, {"D": "bl_stack", "S": "vss", "G": "din_b"},
                  Transform("R180", bl_x + rule("difftap.3") + diffusion.x2, flip))
    placement.add("data_blb", pull_down, {"D": "blb_stack", "S": "vss", "G": "din"},
                  Transform("MX", blb_x - rule("difftap.3") - diffusion.x2, flip))
    placement.add("write_blb", pull_down, {"D": "blb", "S": "blb_stack", "G": "write_pulse"},
                  Transform("R0", blb_x, flip - width))

    # set the outline an edge margin above the write_pulse rail, which lies over the write gates
    write_gate = pin("write_bl", "G")
    write_rail_y = write_gate.y1 - (RAIL_HEIGHT - write_gate.height) // 2
    height = snap_up(write_rail_y + RAIL_HEIGHT + EDGE)
    cell.outline = Rect(0, 0, PITCH, height)

    # tie the drains to the bitline strips, and each write stack to its data stack, on met1
    strips = {net: strip(placement, net, BITLINE_X[net], 0, height) for net in ("bl", "blb")}
    placement.tie("bl", strips["bl"], _band(pin("write_bl", "D", 1)))
    placement.tie("bl_stack", _band(pin("write_bl", "S", 1)), pin("data_bl", "D", 1))
    placement.tie("blb_stack", pin("data_blb", "D", 1), _band(pin("write_blb", "S", 1)))
    placement.tie("blb", _band(pin("write_blb", "D", 1)), strips["blb"])

    # run the vss spine from the inverter's nfet up between the data sources, and tie both taps
    n_source = pin("inverter_n", "S", 1)
    data_source = pin("data_bl", "S", 1)
    spine = metal(placement, "vss", "metal1", Rect(data_source.x2, n_source.y1, n_source.x1, data_source.y2))
    placement.tie("vss", pin("inverter_n", "S"), pin("inverter_n", "B"))
    placement.tie("vdd", pin("inverter_p", "S"), pin("inverter_p", "B"))
    cell.joined.update({("inverter_n", "B"), ("inverter_p", "B")})

    # tie the nfet's gate up to the blb data gate, and lengthen the pfet's gate for a via
    data_blb_gate = pin("data_blb", "G")
    n_gate = pin("inverter_n", "G")
    gate_tie = metal(placement, "din", "metal1", Rect(max(n_gate.x1, data_blb_gate.x1), n_gate.y1,
                                                      min(n_gate.x2, data_blb_gate.x2), data_blb_gate.y2))
    placement.enter("gate_tie", "bar", Pin("metal1", (gate_tie,)), "din")
    p_landing = metal(placement, "din", "metal1", _gate_landing(p_gate, 0, spine.x1 - spacing))
    placement.enter("inverter_p", "G_landing", Pin("metal1", (p_landing,)), "din")
    cell.joined.update({("inverter_n", "G"), ("data_blb", "G"), ("inverter_p", "G")})

    # raise the pfet's drain between its tap and its gate to the bl data gate, lengthened over the riser
    p_drain = pin("inverter_p", "D")
    p_tap = pin("inverter_p", "B")
    data_bl_gate = pin("data_bl", "G")
    riser = metal(placement, "din_b", "metal1", Rect(p_tap.x2 + spacing, p_drain.y1, p_landing.x1 - spacing,
                                                     data_bl_gate.y2))
    metal(placement, "din_b", "metal1", Rect(riser.x2 - 5, p_drain.y1, p_drain.x1 + 5, p_drain.y2))
    metal(placement, "din_b", "metal1", Rect(riser.x1, data_bl_gate.y1, data_bl_gate.x2, data_bl_gate.y2))
    cell.joined.add(("data_bl", "G"))

    # route din and din_b across the spine on met2
    cell.add_connectivity_route("met2", r"^din_b$", "-")
    din = cell.add_connectivity_route("met2", r"^din$", "-", "nolabel")

    # lift din to its met3 pad, the via2 abutting the pfet's gate via on met2
    wire = din[0].wires[0][1]
    level = VIA_LEVELS["metal2"]
    pad_x = p_landing.x2 + level.across // 2
    pad_y = middle(wire.y1, wire.y2)
    via(placement, "din", "metal2", pad_x, pad_y, vertical=True)
    reach_x = level.across // 2 + level.upper_all
    reach_y = max(level.along // 2 + level.upper_all, PAD_SIZE // 2)
    pad = metal(placement, "din", "metal3", Rect(min(PAD_X[0] - PAD_MARGIN, pad_x - reach_x), pad_y - reach_y,
                                                 max(PAD_X[1] + PAD_MARGIN, pad_x + reach_x), pad_y + reach_y))

    # draw the rails: vdd under the pfet's source, vss over the data sources, write_pulse over the write gates
    p_source = pin("inverter_p", "S")
    vdd_rail = rail(placement, "vdd", p_source.y1 - (RAIL_HEIGHT - p_source.height) // 2)
    via(placement, "vdd", "metal1", middle(p_tap.x1, p_source.x2), middle(p_source.y1, p_source.y2), vertical=False)
    write_rail = rail(placement, "write_pulse", write_rail_y)
    vss_rail = rail(placement, "vss", write_rail.y1 - spacing - RAIL_HEIGHT)
    via(placement, "vss", "metal1", middle(data_source.x1, pin("data_blb", "S", 1).x2),
        middle(vss_rail.y1, vss_rail.y2), vertical=False)
    for name, low, high in (("write_bl", BITLINE_X["bl"][1] + spacing, PITCH),
                            ("write_blb", 0, BITLINE_X["blb"][0] - spacing)):
        landing = metal(placement, "write_pulse", "metal1", _gate_landing(pin(name, "G"), low, high))
        via(placement, "write_pulse", "metal1", middle(landing.x1, landing.x2), middle(landing.y1, landing.y2),
            vertical=False)

    # label the ports in schematic order
    label(placement, "bl", "metal1", strips["bl"])
    label(placement, "blb", "metal1", strips["blb"])
    label(placement, "din", "metal3", pad)
    label(placement, "write_pulse", "metal2", write_rail)
    label(placement, "vdd", "metal2", vdd_rail)
    label(placement, "vss", "metal2", vss_rail)
    return cell
