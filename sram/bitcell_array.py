"""Bitcell array generator."""

from __future__ import annotations

from dataclasses import dataclass

from alkali_lattice.contacts import VIA1_DRAWN, via1
from alkali_lattice.geometry import Rect, middle
from alkali_lattice.layout import LayoutCell
from alkali_lattice.primitives.array_tiler import ArrayTiler
from alkali_lattice.primitives.tap_strip import TapStrip
from alkali_lattice.route.vias import Trial, via_stack
from alkali_lattice.tech import rule
from sram.bitcell import RAIL_WIDTH, build_bitcell

STRIP_NAME = "bitcell_tap_strip"
# centre of the west-edge vss strap of an array without strips
VSS_STRAP_X = 330
LABEL_SIZE = 140
BITCELL_PORTS = ["bl", "blb", "wl", "vdd", "vss"]


@dataclass(frozen=True)
class ArrayPlan:
    """Size of an array and the column boundaries that carry a tap strip."""

    rows: int
    columns: int
    strip_after: tuple[int, ...]


# The bitcells tap their own wells on every shared tap row, so no device is near the
# kit's 15 um tap distance and the 16x16 array needs no strip for it. Its one strip, on
# the east edge, ties the vss rails together; the demo adds one between column groups.
# The column pair's two columns have none, because pairs abut at the bitcell pitch and
# their vss rails run to both side edges.
ARRAYS = {
    "bitcell_array_16x16": ArrayPlan(16, 16, (16,)),
    "demo_array_tiler": ArrayPlan(2, 4, (2,)),
    "column_pair_array": ArrayPlan(16, 2, ()),
}


def strip_width() -> int:
    """Tap diffusion with the poly-to-tap space on each side, for the word-line poly ends on the cell edge."""
    width = TapStrip.tap_width() + 2 * rule("poly.5")
    return width + width % 10


def build_strip(bitcell: LayoutCell, height: int) -> LayoutCell:
    """One row's piece of a p tap column that ties the vss rail and carries the word line across."""
    width = strip_width()
    centre = width // 2
    strip = LayoutCell(STRIP_NAME)

    # place the taps along the full row pitch
    taps = TapStrip("p", height, vertical=True).build(f"tap_p_{height}_v")
    for shape in taps.shapes:
        strip.add_rect(shape.layer, shape.rect.moved(centre, 0))

    # join the met1 across the row and to the vss rail on the tap edge
    strip.add_rect("metal1", Rect(centre - VIA1_DRAWN // 2, 0, centre + VIA1_DRAWN // 2, height))
    via1(strip, centre, height, horizontal=False)

    # carry the vss rail and the word line across on met2
    strip.add_rect("metal2", Rect(0, height - RAIL_WIDTH // 2, width, height + RAIL_WIDTH // 2))
    word_line = bitcell.pin("wl").rects[0]
    strip.add_rect("metal2", Rect(0, word_line.y1, width, word_line.y2))
    return strip


def port_names(rows: int, columns: int) -> list[str]:
    return ([f"bl{column}" for column in range(columns)] + [f"blb{column}" for column in range(columns)]
            + [f"wl{row}" for row in range(rows)] + ["vdd", "vss"])


def build_array(name: str) -> LayoutCell:
    """Tile the bitcell, tie vdd along the top edge and vss through any strips, and label the edges."""
    plan = ARRAYS[name]
    bitcell, frame = build_bitcell()
    strips = dict(strip=build_strip(bitcell, frame.height), strip_width=strip_width(),
                  strip_after=plan.strip_after) if plan.strip_after else {}
    tiler = ArrayTiler(bitcell, plan.rows, plan.columns, frame.width, frame.height, **strips)
    array = tiler.build(name)

    # rise each column's vdd to a met2 strap above the top row
    top = tiler.height
    top_metal2 = max(shape.rect.y2 for shape in array.flat_shapes() if shape.layer == "metal2")
    strap = Rect(0, top_metal2 + rule("m2.2"), tiler.width, top_metal2 + rule("m2.2") + RAIL_WIDTH)
    strap_y = (strap.y1 + strap.y2) // 2
    vdd = bitcell.pin("vdd").rects[0]
    for column in range(plan.columns):
        column_vdd = tiler.transform(plan.rows - 1, column).rect(vdd)
        array.add_rect("metal1", Rect(column_vdd.x1, top - rule("m1.1"), column_vdd.x2, strap_y))
        via1(array, (column_vdd.x1 + column_vdd.x2) // 2, strap_y, horizontal=False)
    array.add_rect("metal2", strap)

    # Without strips, tie the rows' vss rails on a met3 strap down the west edge, because
    # a rail that reached the others only through the substrate would fail LVS.
    if not plan.strip_after:
        rail = bitcell.pin("vss").rects[0]
        centres = sorted({(tiler.transform(row, 0).rect(rail).y1 + tiler.transform(row, 0).rect(rail).y2) // 2
                          for row in range(plan.rows)})
        x = VSS_STRAP_X
        for y in centres:
            drawn = Trial()
            via_stack(drawn, "metal2", "metal3", x, y, True)
            for layer, rect in drawn.shapes:
                array.add_rect(layer, rect)
        array.add_rect("metal3", Rect(x - 165, centres[0] - 365, x + 165, centres[-1] + 365))

    # label the bitlines on the bottom edge
    for port in ("bl", "blb"):
        line = bitcell.pin(port).rects[0]
        for column in range(plan.columns):
            edge = tiler.transform(0, column).rect(Rect(line.x1, -LABEL_SIZE, line.x2, 0))
            array.add_rect("metal1", edge)
            array.add_port(f"{port}{column}", "metal1", edge)

    # label the word lines on the west edge
    word_line = bitcell.pin("wl").rects[0]
    for row in range(plan.rows):
        edge = tiler.transform(row, 0).rect(Rect(0, word_line.y1, LABEL_SIZE, word_line.y2))
        array.add_rect("metal2", edge)
        array.add_port(f"wl{row}", "metal2", edge)

    # label the supplies on the strap and on the first strip, or on the first row's rail
    vdd_label = Rect(strap.x1, strap.y1, strap.x1 + LABEL_SIZE, strap.y2)
    array.add_port("vdd", "metal2", vdd_label)
    if plan.strip_after:
        strip_centre = tiler.strip_x(plan.strip_after[0]) + strip_width() // 2
        label_y = middle(0, frame.height)
        vss_label = Rect.centred(strip_centre, label_y, LABEL_SIZE, LABEL_SIZE)
        array.add_rect("metal1", vss_label)
        array.add_port("vss", "metal1", vss_label)
    else:
        rail = tiler.transform(0, 0).rect(bitcell.pin("vss").rects[0])
        array.add_port("vss", "metal2", Rect(0, rail.y1, LABEL_SIZE, rail.y2))

    # keep the port order of the schematic
    if array.ports != port_names(plan.rows, plan.columns):
        raise RuntimeError(f"{name}: ports {array.ports} are not in the schematic's order")
    return array


def netlist(name: str) -> str:
    """Type out the array's schematic, one bitcell_6t instance for each cell."""
    plan = ARRAYS[name]
    ports = port_names(plan.rows, plan.columns)
    lines = [f"* {name}: {plan.rows} rows by {plan.columns} columns of bitcell_6t",
             "* generated by sram/bitcell_array.py (make schematics); do not edit",
             f".subckt {name}"]
    for start in range(0, len(ports), 12):
        lines.append("+ " + " ".join(ports[start:start + 12]))
    for row in range(plan.rows):
        for column in range(plan.columns):
            nets = [f"bl{column}", f"blb{column}", f"wl{row}", "vdd", "vss"]
            lines.append(f"x{ArrayTiler.instance_name(row, column)} {' '.join(nets)} bitcell_6t")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
