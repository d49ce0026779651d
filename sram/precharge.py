"""Bitline precharge generator."""

from __future__ import annotations

from alkali_lattice.geometry import Rect, Transform, middle, snap_up
from alkali_lattice.placement import PlacedCell, Placement
from alkali_lattice.primitives.device_row import BAR_WIDTH, TAP_GAP
from alkali_lattice.primitives.mos import MosStack
from alkali_lattice.primitives.tap_strip import TapStrip
from alkali_lattice.tech import rule
from sram.periphery import (BITLINE_X, EDGE, PITCH, RAIL_HEIGHT, VDD_STRIP_X, VIA_PAIR, WELL_EDGE, label, metal,
                            rail, strip, via)

CELL_NAME = "precharge"

# port order, the same as in xschem/precharge.sch
PORTS = ["bl", "blb", "precharge_b", "vdd"]

PULL_UP = MosStack("pfet", 1000, 150)


def build() -> PlacedCell:
    """Place the three pfets in one row, turned over, and tie them on met1 under the two rails.

    Turned over (MX), each device has its gate strip at the bottom and its drain bar a met1 space
    below the end of its source column, so the gates join on one bar and the bitline ties run
    under the sources.
    """
    placement = Placement(CELL_NAME)
    cell = placement.cell
    device = PULL_UP.build()
    width = PULL_UP.width
    spacing = rule("m1.2")

    # raise the row until the gate rail and the well keep their margins from the bottom edge
    gate = device.pin("G").rects[0]
    well = next(shape.rect for shape in device.shapes if shape.layer == "nwell")
    rail_low = width - middle(gate.y1, gate.y2) - RAIL_HEIGHT // 2
    row_y = max(EDGE - rail_low, WELL_EDGE - (width - well.y2))
    flip = row_y + width
    height = snap_up(flip - well.y1 + WELL_EDGE)
    cell.outline = Rect(0, 0, PITCH, height)

    # place the pull-up of bl with its source by the strip, then the equaliser beside its drain
    source_column = device.pin("S").rects[1]
    diffusion = next(shape.rect for shape in device.shapes if shape.layer == "pdiff")
    left_x = BITLINE_X["bl"][1] + spacing - source_column.x1
    equaliser_x = left_x + diffusion.x2 + rule("difftap.3")
    placement.add("pull_up_bl", device, {"S": "vdd", "D": "bl", "G": "precharge_b"}, Transform("MX", left_x, flip))
    placement.add("equaliser", device, {"S": "bl", "D": "blb", "G": "precharge_b"},
                  Transform("MX", equaliser_x, flip))

    # place the pull-up of blb mirrored, its source by the strip
    right_x = BITLINE_X["blb"][0] - spacing + source_column.x1
    placement.add("pull_up_blb", device, {"S": "vdd", "D": "blb", "G": "precharge_b"},
                  Transform("R180", right_x, flip))

    # place the n tap between the equaliser and the pull-up of blb
    tap_strip = TapStrip("n", width, vertical=True)
    tap_x = equaliser_x + diffusion.x2 + TAP_GAP + tap_strip.tap_width() // 2
    placement.add("tap", tap_strip.build(), {"tap": "vdd"}, Transform("R0", tap_x, row_y))

    def pin(instance: str, name: str, index: int = 0) -> Rect:
        return cell.terminal(instance, name).rects[index]

    # tie the drains to the bitline strips and the equaliser on met1
    strips = {net: strip(placement, net, BITLINE_X[net], 0, height) for net in ("bl", "blb")}
    placement.tie("bl", strips["bl"], pin("pull_up_bl", "D"))
    left_drain = pin("pull_up_bl", "D", 1)
    centre = middle(left_drain.y1, left_drain.y2)
    band = Rect(left_drain.x1, centre - BAR_WIDTH // 2, left_drain.x2, centre + BAR_WIDTH // 2)
    placement.tie("bl", band, pin("equaliser", "S", 1))
    placement.tie("blb", pin("equaliser", "D"), pin("pull_up_blb", "D"))
    placement.tie("blb", pin("pull_up_blb", "D"), strips["blb"])

    # join the gates on one bar
    placement.tie("precharge_b", pin("pull_up_bl", "G"), pin("equaliser", "G"))
    placement.tie("precharge_b", pin("equaliser", "G"), pin("pull_up_blb", "G"))

    # raise the tap to a vdd bar over the source of blb, and run the column's vdd strip up from it
    tap_metal = pin("tap", "tap")
    right_source = pin("pull_up_blb", "S")
    metal(placement, "vdd", "metal1", Rect(tap_metal.x1, tap_metal.y1, tap_metal.x2, right_source.y2))
    vdd_bar = metal(placement, "vdd", "metal1", Rect(tap_metal.x1, right_source.y1, right_source.x2,
                                                     right_source.y2))
    strip(placement, "vdd", VDD_STRIP_X, vdd_bar.y1, height)

    # cover the row with one well out to both side edges, where it merges with the neighbours'
    cell.add_rect("nwell", Rect(0, flip - well.y2, PITCH, flip - well.y1))

    # draw the rails: precharge_b over the gate bar, vdd over the sources
    gate_rail = rail(placement, "precharge_b", row_y + rail_low)
    gate_bar = Rect(pin("pull_up_bl", "G").x1, gate_rail.y1, pin("pull_up_blb", "G").x2, gate_rail.y2)
    via(placement, "precharge_b", "metal1", middle(gate_bar.x1, gate_bar.x2), middle(gate_rail.y1, gate_rail.y2),
        vertical=False)
    vdd_rail = rail(placement, "vdd", vdd_bar.y1 - (RAIL_HEIGHT - vdd_bar.height) // 2)
    via(placement, "vdd", "metal1", middle(vdd_bar.x1, vdd_bar.x2), middle(vdd_bar.y1, vdd_bar.y2), vertical=False)
    left_source = pin("pull_up_bl", "S", 1)
    via(placement, "vdd", "metal1", middle(left_source.x1, left_source.x2), left_source.y2 - VIA_PAIR // 2,
        vertical=True)

    # label the ports in schematic order
    label(placement, "bl", "metal1", strips["bl"])
    label(placement, "blb", "metal1", strips["blb"])
    label(placement, "precharge_b", "metal2", gate_rail)
    label(placement, "vdd", "metal2", vdd_rail)
    return cell
