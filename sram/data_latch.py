"""Data-in latch generator."""

from __future__ import annotations

from alkali_lattice.geometry import Rect, middle
from alkali_lattice.placement import PlacedCell
from alkali_lattice.tech import rule

from sram.latch_layout import (BAR, M1_SPACE, M2_SPACE, MARGIN, RAIL, TAP_INSET, VIA1_HALF, WIDTH, WIRE,
                               LatchLayout, port)

CELL_NAME = "data_latch"

# port order, the same as in xschem/data_latch.sch
PORTS = ["d", "latch_enable_b", "q", "vdd", "vss"]

# met3 of the column pair's floorplan: the d strip, and the q pad over x = 2000 to 2300
D_STRIP = (850, 1150)
Q_PAD = (1950, 2350)

# Diffusion left edges. The lower tier holds four gate columns: the keeper's inner pair
# (latch_enable_b), its outer pair (store_b), the enable inverter and the transmission
# gate's nfet with the keeper's inner pfet (latch_enable). The outer pair stands a met1
# track further right, so that store_b can rise between the rows of pfets.
LOWER_X = {"inner": 820, "outer": 1930, "enable": 2880, "gate": 3830}
UPPER_X = {"output": 820, "storage": 1865}

# devices of each column, the one below the channel first: name, type, W (nm),
# nets (drain, gate, source) and whether the source column is on the right
LOWER = {
    "inner": [("MNK2", "nfet", 420, ("store", "latch_enable_b", "keep_n"), True),
              ("MPT", "pfet", 420, ("store", "latch_enable_b", "d"), True)],
    "outer": [("MNK1", "nfet", 420, ("keep_n", "store_b", "vss"), True),
              ("MPK1", "pfet", 420, ("keep_p", "store_b", "vdd"), False)],
    "enable": [("MNE", "nfet", 420, ("latch_enable", "latch_enable_b", "vss"), False),
               ("MPE", "pfet", 840, ("latch_enable", "latch_enable_b", "vdd"), False)],
    "gate": [("MNT", "nfet", 420, ("store", "latch_enable", "d"), False),
             ("MPK2", "pfet", 420, ("store", "latch_enable", "keep_p"), False)],
}
UPPER = {
    "output": [("MPO", "pfet", 840, ("q", "store_b", "vdd"), True),
               ("MNO", "nfet", 420, ("q", "store_b", "vss"), True)],
    "storage": [("MPF", "pfet", 840, ("store_b", "store", "vdd"), True),
                ("MNF", "nfet", 420, ("store_b", "store", "vss"), True)],
}

BAR_X1 = 600
TAP_X = (600, 4500)

# Gate strips that face each other across a channel keep their mcons ct.2 apart.
GATE_GAP = rule("ct.2") - (BAR - rule("ct.1"))


def build() -> PlacedCell:
    """Place the latch in two tiers around the vdd rail and join it on met1 and met2."""
    layout = LatchLayout(CELL_NAME)
    cell = layout.cell
    nfet, pfet, wide_pfet = layout.stack("nfet", 420), layout.stack("pfet", 420), layout.stack("pfet", 840)
    source_depth = -nfet.pin("S").rects[1].y1

    # stack the rows from the vss rail up
    bottom_bar, vss_rail = layout.bottom_supply("vss")
    lower_n_y = bottom_bar.y2 + M1_SPACE + source_depth

    # The lower channel carries the latch_enable_b rail over its gates and the store strap
    # above it; the enable pfet's gate, the lowest of the upper row, must reach the rail's vias.
    enable_b_y = lower_n_y + nfet.pin("G").rects[0].y1 + VIA1_HALF
    store_y = enable_b_y + RAIL // 2 + M2_SPACE + VIA1_HALF
    lower_p_y = enable_b_y + VIA1_HALF + wide_pfet.pin("G").rects[0].y1

    # the vdd bar, and the upper tier on it with its gate strips facing across the channel
    vdd_y = lower_p_y - pfet.pin("S").rects[1].y1 + M1_SPACE
    upper_p_y = vdd_y + BAR - wide_pfet.pin("S").rects[1].y1
    upper_n_y = upper_p_y + wide_pfet.pin("G").rects[0].y2 + GATE_GAP + nfet.pin("G").rects[0].y2
    top_bar = Rect(MARGIN, upper_n_y + source_depth, WIDTH - MARGIN, upper_n_y + source_depth + BAR)
    cell.outline = Rect(0, 0, WIDTH, middle(top_bar.y1, top_bar.y2) + TAP_INSET)

    # place the tiers and tie each column's gates across its channel
    layout.place_columns(LOWER, LOWER_X, (lower_n_y, lower_p_y))
    layout.place_columns(UPPER, UPPER_X, (upper_p_y, upper_n_y))
    gates = {**layout.gate_ties(LOWER), **layout.gate_ties(UPPER)}

    # tie the keeper's lower series node in its row
    layout.tie("keep_n", layout.column("MNK2", "S"), layout.column("MNK1", "D"))

    # drain strips beside the gate ties
    lower_gate_level = layout.column("MNK1", "G")
    upper_gate_level = layout.column("MPO", "G")
    inner_strip = layout.drain_strip("store", "MNK2", "MPT", left=True)
    enable_strip = layout.drain_strip("latch_enable", "MNE", "MPE", left=False)
    gate_strip = layout.drain_strip("store", "MNT", "MPK2", left=False, y2=upper_gate_level.y2)
    output_strip = layout.drain_strip("q", "MPO", "MNO", left=True, y2=top_bar.y1 - M1_SPACE)
    storage_strip = layout.drain_strip("store_b", "MPF", "MNF", left=True, y1=vdd_y + BAR + M1_SPACE)

    # store_b rises on met1 between the lower pfets, from the outer keeper's gates to the storage drains
    riser = layout.metal("store_b", "metal1", Rect(storage_strip.x1, lower_gate_level.y1,
                                                   storage_strip.x1 + WIRE, storage_strip.y1 + WIRE))
    outer_gate = gates["outer"]
    layout.metal("store_b", "metal1", Rect(riser.x2, lower_gate_level.y1, outer_gate.x1, lower_gate_level.y2))

    # bridge latch_enable to the transmission gate's column in the lower channel, and in the
    # upper channel store_b to the output inverter's gates and store up the gate strip to the storage gates
    gate_gate, output_gate, storage_gate = gates["gate"], gates["output"], gates["storage"]
    layout.metal("latch_enable", "metal1",
                 Rect(enable_strip.x2, lower_gate_level.y1, gate_gate.x1, lower_gate_level.y2))
    layout.metal("store_b", "metal1",
                 Rect(output_gate.x2, upper_gate_level.y1, storage_strip.x1, upper_gate_level.y2))
    layout.metal("store", "metal1", Rect(storage_gate.x2, upper_gate_level.y1, gate_strip.x1, upper_gate_level.y2))

    # keep_p over the enable pfet on met2, from the outer keeper's drain to the gate column's source
    keeper_drain, gate_source = layout.column("MPK1", "D"), layout.column("MPK2", "S")
    vdd_rail_y = vdd_y - (RAIL - BAR) // 2
    drain_x, drain_y = middle(keeper_drain.x1, keeper_drain.x2), keeper_drain.y2 - VIA1_HALF
    source_x, source_y = middle(gate_source.x1, gate_source.x2), vdd_rail_y - M2_SPACE - VIA1_HALF
    layout.via("keep_p", "metal1", "metal2", drain_x, drain_y)
    layout.via("keep_p", "metal1", "metal2", source_x, source_y)
    layout.wire("keep_p", "metal2", drain_x, drain_y, source_x, drain_y)
    layout.wire("keep_p", "metal2", source_x, drain_y, source_x, source_y)

    # strap the latch_enable_b gates and lay the rail over the strap; strap store across the lower tier
    layout.anchored_strap("latch_enable_b", enable_b_y, gates["inner"], [gates["enable"]])
    enable_b_rail = layout.rail("latch_enable_b", enable_b_y - RAIL // 2)
    layout.anchored_strap("store", store_y, inner_strip, [gate_strip])

    # d: the met3 strip from the south edge, landing on met2 from the transmission gate's two sources
    d_x = middle(*D_STRIP)
    nfet_source, pfet_source = layout.column("MNT", "S"), layout.column("MPT", "S")
    landings = []
    for source, y in ((nfet_source, max(nfet_source.y1 + VIA1_HALF, vss_rail.y2 + M2_SPACE + VIA1_HALF)),
                      (pfet_source, min(pfet_source.y2 - VIA1_HALF, vdd_rail_y - M2_SPACE - VIA1_HALF))):
        x = middle(source.x1, source.x2)
        layout.via("d", "metal1", "metal2", x, y)
        landing = layout.via("d", "metal2", "metal3", d_x, y, vertical=False)
        layout.metal("d", "metal2", Rect(d_x, landing["metal2"].y1, x, landing["metal2"].y2))
        landings.append(landing["metal3"])
    d_strip = layout.metal("d", "metal3", Rect(D_STRIP[0], 0, D_STRIP[1], landings[-1].y2))

    # q: from the output drain strip on met2 to a met3 pad over x = 2000 to 2300
    q_y = output_strip.y2 - VIA1_HALF
    layout.via("q", "metal1", "metal2", middle(output_strip.x1, output_strip.x2), q_y)
    q_x = middle(*Q_PAD)
    q_landing = layout.via("q", "metal2", "metal3", q_x, q_y)
    layout.wire("q", "metal2", middle(output_strip.x1, output_strip.x2), q_y, q_x, q_y)
    q_pad = layout.metal("q", "metal3", Rect(Q_PAD[0], q_landing["metal3"].y1, Q_PAD[1], q_landing["metal3"].y2))

    # vdd bar in pieces either side of the two risers, each on the rail with its own n tap
    vdd_pieces = [Rect(BAR_X1, vdd_y, riser.x1 - M1_SPACE, vdd_y + BAR),
                  Rect(riser.x2 + M1_SPACE, vdd_y, gate_strip.x1 - M1_SPACE, vdd_y + BAR)]
    vdd_rail = layout.rail("vdd", vdd_rail_y)
    for piece in vdd_pieces:
        layout.metal("vdd", "metal1", piece)
        layout.tap("n", piece.x1, piece.x2, middle(piece.y1, piece.y2))
    layout.rail_vias("vdd", vdd_pieces[0], [middle(vdd_pieces[0].x1, vdd_pieces[0].x2)])
    split = middle(vdd_pieces[1].x1, vdd_pieces[1].x2)
    layout.rail_vias("vdd", vdd_pieces[1], [middle(vdd_pieces[1].x1, split), middle(split, vdd_pieces[1].x2)])

    # vss rail, bars, taps and the spine up the west edge
    for bar in (bottom_bar, top_bar):
        layout.metal("vss", "metal1", bar)
        layout.tap("p", TAP_X[0], TAP_X[1], middle(bar.y1, bar.y2))
    layout.metal("vss", "metal1", Rect(MARGIN, bottom_bar.y1, MARGIN + BAR, top_bar.y2))
    layout.rail_vias("vss", bottom_bar, [1000, 2000, 3000, 4000])

    # join the lower tier's sources to the bars
    for name in ("MNK1", "MNE"):
        layout.join_source("vss", name, bottom_bar)
    for name in ("MPK1", "MPE"):
        layout.join_source("vdd", name, vdd_pieces[1])

    # one nwell over both tiers' pfets, reaching both side edges
    layout.nwell(layout.wells(lower_n_y, upper_n_y))

    # label the ports in schematic order
    port(cell, "d", "metal3", d_strip)
    port(cell, "latch_enable_b", "metal2", enable_b_rail)
    port(cell, "q", "metal3", q_pad)
    port(cell, "vdd", "metal2", vdd_rail)
    port(cell, "vss", "metal2", vss_rail)
    return cell
