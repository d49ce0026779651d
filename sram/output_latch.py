"""Output latch generator."""

from __future__ import annotations

from alkali_lattice.geometry import Rect, middle
from alkali_lattice.placement import PlacedCell

from sram.latch_layout import (BAR, M1_SPACE, M2_SPACE, MARGIN, RAIL, VIA1_HALF, VIA1_SIDE, WIDTH, WIRE,
                               LatchLayout, port)

CELL_NAME = "output_latch"

# port order, the same as in xschem/output_latch.sch
PORTS = ["d", "db", "sense_enable", "q", "vdd", "vss"]

# the input bars, inside x = 1000 to 4100 where the sense_enable rail need not be the topmost met2
INPUT_BAR = (1050, 4050)

# the q pad, over x = 3150 to 3450
Q_PAD = (3045, 3455)

# d and db come down the cell's edges on met1 to their inverters' gates
DB_X = 480
D_X = 4525

# met2 lines down the edges: the lower vdd bar up to the vdd rail, the middle vss bar
# down to the vss rail, and held_b up from the latch to the output driver's gates
VDD_RISER_X = 200
VSS_RISER_X = 4760
HELD_B_X = 620

# Diffusion left edges of each tier's gate columns. The top tier holds the two input
# inverters and the output driver, the middle one the set and reset NANDs with their
# sense_enable inputs side by side, and the bottom one the latch's two NANDs.
TOP_X = {"db": 765, "out": 2440, "d": 3700}
MIDDLE_X = {"set_db": 765, "set_en": 1715, "reset_en": 2975, "reset_d": 3925}
BOTTOM_X = {"held_hb": 325, "held_set": 1275, "held_b_h": 2225, "held_b_reset": 3175}

# devices of each column, bottom row first: name, type, W (nm), nets (drain, gate, source),
# and whether the source column is on the right
TOP = {
    "db": [("MN2", "nfet", 420, ("db_n", "db", "vss"), False), ("MP2", "pfet", 840, ("db_n", "db", "vdd"), False)],
    "out": [("MNQ", "nfet", 1000, ("q", "held_b", "vss"), False),
            ("MPQ", "pfet", 2000, ("q", "held_b", "vdd"), False)],
    "d": [("MN1", "nfet", 420, ("d_n", "d", "vss"), True), ("MP1", "pfet", 840, ("d_n", "d", "vdd"), True)],
}
MIDDLE = {
    "set_db": [("MPS2", "pfet", 840, ("set_b", "db_n", "vdd"), False),
               ("MNS2", "nfet", 840, ("set_stack", "db_n", "vss"), False)],
    "set_en": [("MPS1", "pfet", 840, ("set_b", "sense_enable", "vdd"), False),
               ("MNS1", "nfet", 840, ("set_b", "sense_enable", "set_stack"), False)],
    "reset_en": [("MPR1", "pfet", 840, ("reset_b", "sense_enable", "vdd"), True),
                 ("MNR1", "nfet", 840, ("reset_b", "sense_enable", "reset_stack"), True)],
    "reset_d": [("MPR2", "pfet", 840, ("reset_b", "d_n", "vdd"), True),
                ("MNR2", "nfet", 840, ("reset_stack", "d_n", "vss"), True)],
}
BOTTOM = {
    "held_hb": [("MNL2", "nfet", 840, ("held_stack", "held_b", "vss"), False),
                ("MPL2", "pfet", 840, ("held", "held_b", "vdd"), False)],
    "held_set": [("MNL1", "nfet", 840, ("held", "set_b", "held_stack"), False),
                 ("MPL1", "pfet", 840, ("held", "set_b", "vdd"), False)],
    "held_b_h": [("MNM2", "nfet", 840, ("held_b_stack", "held", "vss"), False),
                 ("MPM2", "pfet", 840, ("held_b", "held", "vdd"), False)],
    "held_b_reset": [("MNM1", "nfet", 840, ("held_b", "reset_b", "held_b_stack"), False),
                     ("MPM1", "pfet", 840, ("held_b", "reset_b", "vdd"), False)],
}
SWAPPED = {name for columns in (TOP, MIDDLE, BOTTOM) for devices in columns.values()
           for name, *_, swapped in devices if swapped}

# the series nodes of the NANDs, each joined in its nfet row: left device, right device
SERIES = {"set_stack": ("MNS2", "MNS1"), "reset_stack": ("MNR1", "MNR2"),
          "held_stack": ("MNL2", "MNL1"), "held_b_stack": ("MNM2", "MNM1")}

# one met2 row pitch: a via pad's half length, the spacing and a wire's half width
ROW = VIA1_HALF + M2_SPACE + WIRE // 2

TAP_X = (600, 4500)
RAIL_VIA_X = [1000, 2000, 3000, 4000]


def build() -> PlacedCell:
    """Place the latch in three tiers under its input bars and join it on met1 and met2."""
    layout = LatchLayout(CELL_NAME)
    cell = layout.cell
    n420, n840, n1000 = layout.stack("nfet", 420), layout.stack("nfet", 840), layout.stack("nfet", 1000)
    p840, p2000 = layout.stack("pfet", 840), layout.stack("pfet", 2000)
    half = WIRE // 2

    def gate(stack) -> Rect:
        return stack.pin("G").rects[0]

    def source(stack) -> Rect:
        return stack.pin("S").rects[1]

    def drain_bar(stack) -> Rect:
        return stack.pin("D").rects[0]

    # bottom tier: vss rail and bar, nfets, three met2 rows, then pfets under the lower vdd bar
    bottom_bar, vss_rail = layout.bottom_supply("vss")
    bottom_n_y = bottom_bar.y2 + M1_SPACE - source(n840).y1
    held_y = bottom_n_y + drain_bar(n840).y2 + M1_SPACE + VIA1_HALF
    held_b_y = held_y + ROW
    bottom_land_y = held_b_y + ROW
    bottom_p_y = bottom_land_y + VIA1_HALF + gate(p840).y1
    lower_vdd_y = bottom_p_y - source(p840).y1
    lower_vdd = Rect(MARGIN, lower_vdd_y, WIDTH - MARGIN, lower_vdd_y + BAR)

    # middle tier: pfets on the lower vdd bar, the NANDs' local straps and the landing row, nfets
    middle_p_y = lower_vdd.y2 - source(p840).y1
    local_y = middle_p_y + drain_bar(p840).y1 + VIA1_HALF
    middle_land_y = max(local_y + ROW, middle_p_y + gate(p840).y1 + VIA1_HALF)
    middle_n_y = middle_land_y + VIA1_HALF + gate(n840).y1
    middle_vss_y = middle_n_y - source(n840).y1 + M1_SPACE
    middle_vss = Rect(MARGIN, middle_vss_y, WIDTH - MARGIN, middle_vss_y + BAR)

    # Top tier: nfets on the middle vss bar. The driver's pfet is twice as wide, so its gate
    # strip comes down onto its nfet's gate strip, and the risers' vias sit a row below it.
    top_n_y = middle_vss.y2 - source(n420).y1
    top_p_y = top_n_y + drain_bar(n1000).y2 + M1_SPACE + gate(p2000).y2
    driver_gate_y = top_n_y + middle(gate(n1000).y1, gate(n1000).y2)
    vias_y = driver_gate_y - ROW
    top_vdd_y = top_p_y - source(p2000).y1

    # rails and input bars at the top
    vdd_rail_y = top_vdd_y - (RAIL - BAR) // 2
    enable_rail_y = vdd_rail_y + RAIL + M2_SPACE
    d_bar_y = enable_rail_y + RAIL + M2_SPACE
    db_bar_y = d_bar_y + RAIL + M2_SPACE
    cell.outline = Rect(0, 0, WIDTH, db_bar_y + RAIL + MARGIN)

    # place the tiers and tie each column's gates across its channel
    layout.place_columns(BOTTOM, BOTTOM_X, (bottom_n_y, bottom_p_y))
    layout.place_columns(MIDDLE, MIDDLE_X, (middle_p_y, middle_n_y))
    layout.place_columns(TOP, TOP_X, (top_n_y, top_p_y))
    gates = {**layout.gate_ties(BOTTOM), **layout.gate_ties(MIDDLE), **layout.gate_ties(TOP)}

    # join the NANDs' series nodes in their nfet rows
    def facing(name: str, right: bool) -> Rect:
        return layout.column(name, "S" if (name in SWAPPED) == right else "D")

    for net, (left, right) in SERIES.items():
        layout.tie(net, facing(left, right=True), facing(right, right=False))

    # drain strips of the single-output columns, and stubs of the NANDs' second pfets
    db_strip = layout.drain_strip("db_n", "MN2", "MP2", left=False)
    d_strip = layout.drain_strip("d_n", "MN1", "MP1", left=True)
    q_strip = layout.drain_strip("q", "MNQ", "MPQ", left=False, y1=middle_vss.y2 + M1_SPACE)
    set_strip = layout.drain_strip("set_b", "MPS1", "MNS1", left=False)
    reset_strip = layout.drain_strip("reset_b", "MPR1", "MNR1", left=True)
    held_strip = layout.drain_strip("held", "MNL1", "MPL1", left=False)
    held_b_strip = layout.drain_strip("held_b", "MNM1", "MPM1", left=False)
    set_stub = layout.drain_stub("set_b", "MPS2", "MNS2", left=False)
    reset_stub = layout.drain_stub("reset_b", "MPR2", "MNR2", left=True)
    held_stub = layout.drain_stub("held", "MPL2", "MNL2", left=False)
    held_b_stub = layout.drain_stub("held_b", "MPM2", "MNM2", left=False)

    # the first latch NAND's output into the second one's gates
    level = layout.column("MNM2", "G")
    layout.metal("held", "metal1", Rect(held_strip.x2, level.y1, gates["held_b_h"].x1, level.y2))

    # straps: in the middle channel each NAND's output and sense_enable, in the bottom one
    # held_b from the second latch NAND to the first one's gates, and held
    layout.anchored_strap("set_b", local_y, set_stub, [set_strip])
    layout.anchored_strap("reset_b", local_y, reset_strip, [reset_stub])
    layout.anchored_strap("sense_enable", middle_land_y, gates["set_en"], [gates["reset_en"]])
    layout.anchored_strap("held_b", held_b_y, gates["held_hb"], [held_b_stub, held_b_strip])
    layout.anchored_strap("held", held_y, held_stub, [held_strip])

    # The inverters' outputs go down to the middle tier's outer NAND gates; d_n keeps a
    # space from sense_enable's via on the reset NAND's gates, which it passes.
    enable_via_x2 = middle(gates["reset_en"].x1, gates["reset_en"].x2) + VIA1_SIDE
    for net, source_strip, target in (("db_n", db_strip, gates["set_db"]), ("d_n", d_strip, gates["reset_d"])):
        x = middle(source_strip.x1, source_strip.x2)
        layout.via(net, "metal1", "metal2", x, vias_y)
        if net == "d_n":
            x = max(x, enable_via_x2 + M2_SPACE + half)
        layout.wire(net, "metal2", x, vias_y, x, middle_land_y)
        target_x = middle(target.x1, target.x2)
        layout.wire(net, "metal2", x, middle_land_y, target_x, middle_land_y)
        layout.via(net, "metal1", "metal2", target_x, middle_land_y)

    # the NANDs' outputs down to the latch NANDs' enable-side gates
    for net, x, target in (("set_b", middle(set_strip.x1, set_strip.x2), gates["held_set"]),
                           ("reset_b", middle(reset_strip.x1, reset_strip.x2), gates["held_b_reset"])):
        layout.wire(net, "metal2", x, local_y, x, bottom_land_y)
        target_x = middle(target.x1, target.x2)
        layout.wire(net, "metal2", x, bottom_land_y, target_x, bottom_land_y)
        layout.via(net, "metal1", "metal2", target_x, bottom_land_y)

    # held_b up the west side to the driver's gates, landing on a widened gate tie
    driver_tie = gates["out"]
    widened = layout.metal("held_b", "metal1", Rect(driver_tie.x2 - 2 * VIA1_HALF, driver_tie.y1, driver_tie.x2,
                                                     driver_tie.y2))
    layout.wire("held_b", "metal2", HELD_B_X + half, held_b_y, HELD_B_X + half, driver_gate_y)
    landing_x = middle(widened.x1, widened.x2)
    layout.wire("held_b", "metal2", HELD_B_X + half, driver_gate_y, landing_x, driver_gate_y)
    layout.via("held_b", "metal1", "metal2", landing_x, driver_gate_y, vertical=False)

    # sense_enable from its rail down on met1 between the db inverter and the driver, then on met2
    enable_x = middle(db_strip.x2 + M1_SPACE, widened.x1 - M1_SPACE)
    enable_centre = enable_rail_y + RAIL // 2
    layout.via("sense_enable", "metal1", "metal2", enable_x, enable_centre, vertical=False)
    layout.metal("sense_enable", "metal1", Rect(enable_x - half, vias_y, enable_x + half, enable_centre))
    layout.via("sense_enable", "metal1", "metal2", enable_x, vias_y)
    layout.wire("sense_enable", "metal2", enable_x, vias_y, enable_x, middle_land_y)
    layout.wire("sense_enable", "metal2", enable_x, middle_land_y, middle(gates["set_en"].x1, gates["set_en"].x2),
                middle_land_y)

    # d and db: from a via at the bar's end along met1 to the edge, down and into the inverter's gates
    for net, bar_y, bar_x, edge_x, target, level in (
            ("db", db_bar_y, INPUT_BAR[0] + VIA1_HALF, DB_X, gates["db"], layout.column("MN2", "G")),
            ("d", d_bar_y, INPUT_BAR[1] - VIA1_HALF, D_X, gates["d"], layout.column("MN1", "G"))):
        bar_centre = bar_y + RAIL // 2
        layout.via(net, "metal1", "metal2", bar_x, bar_centre, vertical=False)
        layout.metal(net, "metal1", Rect(min(bar_x, edge_x), bar_centre - half, max(bar_x, edge_x + WIRE),
                                         bar_centre + half))
        layout.metal(net, "metal1", Rect(edge_x, level.y1, edge_x + WIRE, bar_centre + half))
        if edge_x < target.x1:
            layout.metal(net, "metal1", Rect(edge_x + WIRE, level.y1, target.x1, level.y2))
        else:
            layout.metal(net, "metal1", Rect(target.x2, level.y1, edge_x, level.y2))

    # q: from the driver's drain strip below its nfet up to the met3 pad
    q_y = q_strip.y1 + VIA1_HALF
    q_pads = layout.via("q", "metal1", "metal3", middle(q_strip.x1, q_strip.x2), q_y)
    q_pad = layout.metal("q", "metal3", Rect(Q_PAD[0], q_pads["metal3"].y1, Q_PAD[1], q_pads["metal3"].y2))

    # supply rails and bars with their taps
    vdd_rail = layout.rail("vdd", vdd_rail_y)
    enable_rail = layout.rail("sense_enable", enable_rail_y)
    for net, bar, kind in (("vss", bottom_bar, "p"), ("vdd", lower_vdd, "n"), ("vss", middle_vss, "p")):
        layout.metal(net, "metal1", bar)
        layout.tap(kind, TAP_X[0], TAP_X[1], middle(bar.y1, bar.y2))
    layout.rail_vias("vss", bottom_bar, RAIL_VIA_X)

    # the top vdd bar in two pieces either side of sense_enable's met1, each under the rail
    top_pieces = [Rect(DB_X + WIRE + M1_SPACE, top_vdd_y, enable_x - half - M1_SPACE, top_vdd_y + BAR),
                  Rect(enable_x + half + M1_SPACE, top_vdd_y, D_X - M1_SPACE, top_vdd_y + BAR)]
    for piece in top_pieces:
        layout.metal("vdd", "metal1", piece)
        layout.tap("n", piece.x1, piece.x2, middle(piece.y1, piece.y2))
        layout.rail_vias("vdd", piece, [middle(piece.x1, piece.x2)])

    # the lower vdd bar up the west edge to the rail, the middle vss bar down the east edge
    tab = layout.metal("vdd", "metal1", Rect(VDD_RISER_X, lower_vdd.y1, VDD_RISER_X + BAR,
                                              lower_vdd.y1 + 2 * VIA1_HALF))
    layout.via("vdd", "metal1", "metal2", middle(tab.x1, tab.x2), middle(tab.y1, tab.y2))
    layout.metal("vdd", "metal2", Rect(VDD_RISER_X, tab.y1, VDD_RISER_X + WIRE, vdd_rail_y))
    vss_via_x = WIDTH - MARGIN - VIA1_HALF
    layout.via("vss", "metal1", "metal2", vss_via_x, middle(middle_vss.y1, middle_vss.y2), vertical=False)
    layout.metal("vss", "metal2", Rect(VSS_RISER_X, vss_rail.y1, VSS_RISER_X + WIRE, middle_vss.y2))

    # join the rows' sources to their bars
    for name in ("MNL2", "MNM2"):
        layout.join_source("vss", name, bottom_bar)
    for name in ("MNS2", "MNR2"):
        layout.join_source("vss", name, middle_vss)
    for name in ("MP2", "MP1"):
        layout.join_source("vdd", name, top_pieces[0])

    # an nwell over each band of pfets, reaching both side edges
    layout.nwell(layout.wells(bottom_n_y, middle_n_y))
    layout.nwell(layout.wells(top_n_y, cell.outline.y2))

    # label the ports in schematic order
    port(cell, "d", "metal2", layout.metal("d", "metal2", Rect(INPUT_BAR[0], d_bar_y, INPUT_BAR[1], d_bar_y + RAIL)))
    port(cell, "db", "metal2",
         layout.metal("db", "metal2", Rect(INPUT_BAR[0], db_bar_y, INPUT_BAR[1], db_bar_y + RAIL)))
    port(cell, "sense_enable", "metal2", enable_rail)
    port(cell, "q", "metal3", q_pad)
    port(cell, "vdd", "metal2", vdd_rail)
    port(cell, "vss", "metal2", vss_rail)
    return cell
