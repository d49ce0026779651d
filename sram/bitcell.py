"""6T bitcell generator."""

from __future__ import annotations

from dataclasses import dataclass

from alkali_lattice.contacts import VIA1_DRAWN, li_to_met2, licon, mcon
from alkali_lattice.geometry import GeometryError, Rect, middle, snap_up
from alkali_lattice.layout import LayoutCell
from alkali_lattice.tech import rule
from sram.sizing import BitcellSizes, chosen_sizes

CELL_NAME = "bitcell_6t"
RAIL_WIDTH = 340
LABEL_SIZE = 140


@dataclass(frozen=True)
class BitcellFrame:
    """The abutment pitch of the cell; shapes may reach past it where a mirrored neighbour shares them."""

    width: int
    height: int


def build_bitcell(sizes: BitcellSizes | None = None) -> tuple[LayoutCell, BitcellFrame]:
    if sizes is None:
        sizes = chosen_sizes()
    cell = LayoutCell(CELL_NAME)
    cut = rule("licon.1")
    half_cut = cut // 2
    li_overhang = rule("li.5")

    # place the columns, left to right
    # Keep the diffusion this far inside each side, so that the word-line contact shared
    # on the side stays licon.14 and li.3 clear of it.
    edge = 300
    left_diffusion_x1 = edge
    access_left_x2 = left_diffusion_x1 + sizes.access_w
    pulldown_left_x2 = left_diffusion_x1 + sizes.pulldown_w
    gate_left_pad_x = pulldown_left_x2 + rule("licon.14") + half_cut
    # Keep each p tap's implant a full implant width clear of the pull-up's, or Magic
    # bridges the two with a sliver narrower than psdm.2.
    tap_half_width = half_cut + rule("licon.7")
    tap_clear = rule("psdm.2") + 2 * rule("psdm.5a")
    strip_half_width = half_cut + rule("m1.4")
    via_pad_half_width = VIA1_DRAWN // 2
    contact_room = rule("licon.5c") + rule("licon.5a") + half_cut
    # The left vss tap and its via sit between bl and the pull-up. A narrow pull-down
    # cannot reach far enough from bl, so its source contact stays on the diffusion, li
    # runs along the tap row to the via, and the pull-up moves right to make room.
    access_left_x = middle(left_diffusion_x1, access_left_x2)
    pullup_left_x1 = gate_left_pad_x + half_cut + rule("licon.9+psdm.5a")
    vss_left_contact_x = pulldown_left_x2 - contact_room
    vss_left_x = max(access_left_x + strip_half_width + rule("m1.2") + via_pad_half_width,
                     min(vss_left_contact_x, pullup_left_x1 - tap_clear - tap_half_width))
    vss_left_contact_x = min(vss_left_contact_x, vss_left_x)
    pullup_left_x1 = max(pullup_left_x1, vss_left_x + tap_clear + tap_half_width)
    pullup_left_x2 = pullup_left_x1 + sizes.pullup_w
    gate_left_end = pullup_left_x2 + rule("poly.8")
    gate_right_pad_x1 = gate_left_end + rule("poly.2")
    gate_right_pad_x = gate_right_pad_x1 + rule("licon.8") + half_cut
    pullup_right_x1 = gate_right_pad_x + half_cut + rule("licon.9+psdm.5a")
    pullup_right_x2 = pullup_right_x1 + sizes.pullup_w
    nwell_x1 = pullup_left_x1 - rule("difftap.8")
    nwell_x2 = pullup_right_x2 + rule("difftap.8")
    vss_right_x = pullup_right_x2 + tap_clear + tap_half_width
    blb_min_x = vss_right_x + via_pad_half_width + rule("m1.2") + strip_half_width
    pulldown_right_x1 = max(nwell_x2 + rule("difftap.9"), blb_min_x + sizes.access_w // 2 - sizes.pulldown_w)
    pulldown_right_x2 = pulldown_right_x1 + sizes.pulldown_w
    access_right_x1 = pulldown_right_x2 - sizes.access_w
    # Move the right source contact onto a narrow pull-down in the same way.
    vss_right_contact_x = max(vss_right_x, pulldown_right_x1 + contact_room)
    width = pulldown_right_x2 + edge

    # place the rows, bottom to top
    # The bitline contacts sit on y = 0 and the taps on y = height.
    bitline_y = 0
    diffusion_bottom = bitline_y - half_cut - rule("licon.5a")
    word_line_y1 = bitline_y + half_cut + rule("licon.11")
    word_line_y2 = word_line_y1 + sizes.access_l
    pullup_y1 = word_line_y2 + rule("poly.4")
    storage_node_y = pullup_y1 + rule("licon.5a") + half_cut
    # Keep the gate contacts' li clear of the storage-node li below them.
    gate_y1 = snap_up(storage_node_y + half_cut + rule("li.3") + half_cut - sizes.pulldown_l // 2)
    gate_y2 = gate_y1 + sizes.pulldown_l
    gate_y = middle(gate_y1, gate_y2)
    supply_y = gate_y2 + rule("licon.11") + half_cut
    diffusion_top = supply_y + half_cut + rule("licon.5a")
    # Step the pull-down's width poly.7 below its gate, so the full width overhangs it.
    jog_y = gate_y1 - rule("poly.7")
    tap_y1 = diffusion_top + rule("difftap.3")
    tap_y = tap_y1 + rule("licon.5a") + half_cut
    height = tap_y

    # draw the left access and pull-down on one strip, stepped between the gates
    cell.add_rect("ndiff", Rect(left_diffusion_x1, diffusion_bottom, access_left_x2, jog_y))
    cell.add_rect("ndiff", Rect(left_diffusion_x1, jog_y, pulldown_left_x2, diffusion_top))

    # draw the right pull-down and access
    cell.add_rect("ndiff", Rect(access_right_x1, diffusion_bottom, pulldown_right_x2, jog_y))
    cell.add_rect("ndiff", Rect(pulldown_right_x1, jog_y, pulldown_right_x2, diffusion_top))

    # draw the pull-ups
    cell.add_rect("pdiff", Rect(pullup_left_x1, pullup_y1, pullup_left_x2, diffusion_top))
    cell.add_rect("pdiff", Rect(pullup_right_x1, pullup_y1, pullup_right_x2, diffusion_top))
    # Start the nwell on the bottom edge, so that it merges with the mirrored row's well
    # instead of sitting closer than nwell.2a to it.
    cell.add_rect("nwell", Rect(nwell_x1, 0, nwell_x2, tap_y + half_cut + rule("licon.5a") + rule("difftap.10")))

    # draw the word line poly
    # Run it to both edges so that the row joins up. Its contact pad keeps half the poly
    # spacing to the edge, where the mirrored row's pad lies.
    word_line_pad_x = width
    word_line_pad_y1 = bitline_y + rule("poly.2") // 2
    word_line_contact_y = word_line_pad_y1 + rule("licon.8") + half_cut
    word_line_pad_half = half_cut + rule("licon.8a")
    word_line_pad = Rect(word_line_pad_x - word_line_pad_half, word_line_pad_y1,
                         word_line_pad_x + word_line_pad_half, word_line_contact_y + half_cut + rule("licon.8"))
    cell.add_rect("poly", Rect(0, word_line_y1, width, word_line_y2))
    cell.add_rect("poly", word_line_pad)

    # draw the inverter gates, the left one on qb and the right one on q
    end_cap = rule("poly.8")
    gate_left = Rect(left_diffusion_x1 - end_cap, gate_y1, gate_left_end, gate_y2)
    cell.add_rect("poly", gate_left)
    pad_half_height = half_cut + rule("licon.8a")
    pad_half_width = half_cut + rule("licon.8")
    cell.add_rect("poly", Rect(gate_left_pad_x - pad_half_width, gate_y - pad_half_height,
                               gate_left_pad_x + pad_half_width, gate_y + pad_half_height))
    gate_right = Rect(gate_right_pad_x1, gate_y1, pulldown_right_x2 + end_cap, gate_y2)
    cell.add_rect("poly", gate_right)
    cell.add_rect("poly", Rect(gate_right_pad_x - pad_half_width, gate_y - pad_half_height,
                               gate_right_pad_x + pad_half_width, gate_y + pad_half_height))

    # A pull-up longer than the pull-down grows its gate down toward the storage-node
    # contact, so the pitch holds up to the licon.11 clearance of that contact.
    pullup_room = gate_y2 - (storage_node_y + half_cut + rule("licon.11"))
    if not sizes.pulldown_l <= sizes.pullup_l <= pullup_room:
        raise GeometryError(f"{CELL_NAME}: a pull-up length of {sizes.pullup_l} nm is not drawn; it must lie "
                            f"from the pull-down length {sizes.pulldown_l} nm to {pullup_room} nm")
    if sizes.pullup_l > sizes.pulldown_l:
        pullup_gate_y1 = gate_y2 - sizes.pullup_l
        cell.add_rect("poly", Rect(gate_left_pad_x, pullup_gate_y1, gate_left_end, gate_y2))
        cell.add_rect("poly", Rect(gate_right_pad_x, pullup_gate_y1, pullup_right_x2 + end_cap, gate_y2))

    # contact the diffusion and the gates
    access_right_x = middle(access_right_x1, pulldown_right_x2)
    pullup_left_x = middle(pullup_left_x1, pullup_left_x2)
    pullup_right_x = middle(pullup_right_x1, pullup_right_x2)
    licon(cell, "ndiffc", access_left_x, bitline_y)
    licon(cell, "ndiffc", access_right_x, bitline_y)
    licon(cell, "ndiffc", access_left_x, storage_node_y)
    licon(cell, "ndiffc", access_right_x, storage_node_y)
    licon(cell, "pdiffc", pullup_left_x, storage_node_y)
    licon(cell, "pdiffc", pullup_right_x, storage_node_y)
    licon(cell, "ndiffc", vss_left_contact_x, supply_y)
    licon(cell, "ndiffc", vss_right_contact_x, supply_y)
    licon(cell, "pdiffc", pullup_left_x, supply_y)
    licon(cell, "pdiffc", pullup_right_x, supply_y)
    licon(cell, "polycont", gate_left_pad_x, gate_y)
    licon(cell, "polycont", gate_right_pad_x, gate_y)
    licon(cell, "polycont", word_line_pad_x, word_line_contact_y)

    # draw the taps on the top edge, shared with the mirrored row above
    tap_y2 = tap_y + half_cut + rule("licon.5a")
    well_tap_x = gate_right_pad_x
    for x in (vss_left_x, vss_right_x):
        cell.add_rect("psubdiff", Rect(x - tap_half_width, tap_y1, x + tap_half_width, tap_y2))
        licon(cell, "psubdiffcont", x, tap_y)
    cell.add_rect("nsubdiff", Rect(well_tap_x - tap_half_width, tap_y1, well_tap_x + tap_half_width, tap_y2))
    licon(cell, "nsubdiffcont", well_tap_x, tap_y)

    # cover the bitline contacts in li
    li_half = half_cut + li_overhang
    for x in (access_left_x, access_right_x):
        cell.add_rect("locali", Rect(x - li_half, bitline_y - half_cut, x + li_half, bitline_y + half_cut))

    # join q, the left drains, to the right gates' contact
    node_y1, node_y2 = storage_node_y - half_cut, storage_node_y + half_cut
    cell.add_rect("locali", Rect(access_left_x - li_half, node_y1, gate_right_pad_x + half_cut, node_y2))
    cell.add_rect("locali", Rect(gate_right_pad_x - half_cut, node_y1, gate_right_pad_x + half_cut, gate_y + li_half))

    # join qb, the right drains, and raise it to the cross-couple via
    qb_riser_x = pullup_right_x + cut + rule("li.3")
    cell.add_rect("locali", Rect(pullup_right_x - li_half, node_y1, access_right_x + li_half, node_y2))
    cell.add_rect("locali", Rect(qb_riser_x - half_cut, node_y1, qb_riser_x + half_cut, gate_y + li_half))
    cell.add_rect("locali", Rect(gate_left_pad_x - li_half, gate_y - half_cut,
                                 gate_left_pad_x + li_half, gate_y + half_cut))

    # join the vss source contacts to the taps
    for contact_x, x in ((vss_left_contact_x, vss_left_x), (vss_right_contact_x, vss_right_x)):
        if contact_x == x:
            cell.add_rect("locali", Rect(x - half_cut, supply_y - li_half, x + half_cut, tap_y + li_half))
        else:
            cell.add_rect("locali", Rect(contact_x - half_cut, supply_y - li_half,
                                         contact_x + half_cut, tap_y + half_cut))
            cell.add_rect("locali", Rect(min(contact_x, x) - li_half, tap_y - half_cut,
                                         max(contact_x, x) + li_half, tap_y + half_cut))

    # join the vdd pull-up sources to the n tap
    for x in (pullup_left_x, pullup_right_x):
        cell.add_rect("locali", Rect(x - half_cut, supply_y - li_half, x + half_cut, tap_y + half_cut))
    cell.add_rect("locali", Rect(pullup_left_x - half_cut, tap_y - half_cut,
                                 pullup_right_x + half_cut, tap_y + half_cut))

    # cover the word-line contact in li
    cell.add_rect("locali", Rect(word_line_pad_x - li_half, word_line_contact_y - half_cut,
                                 word_line_pad_x + li_half, word_line_contact_y + half_cut))

    # run the bitlines and vdd up on met1
    label_y = middle(0, height)
    label_half = LABEL_SIZE // 2
    bitline_strip_y1 = bitline_y - half_cut - rule("m1.5")
    for name, x in (("bl", access_left_x), ("blb", access_right_x)):
        mcon(cell, x, bitline_y)
        strip = Rect(x - strip_half_width, bitline_strip_y1, x + strip_half_width, height)
        cell.add_rect("metal1", strip)
        cell.add_port(name, "metal1", Rect(strip.x1, label_y - label_half, strip.x2, label_y + label_half))
        cell.add_pin(name, "metal1", [strip])
    mcon(cell, well_tap_x, tap_y)
    vdd_strip = Rect(well_tap_x - strip_half_width, 0, well_tap_x + strip_half_width, tap_y + half_cut + rule("m1.5"))
    cell.add_rect("metal1", vdd_strip)

    # cross-couple qb on met2
    left_pad = li_to_met2(cell, gate_left_pad_x, gate_y)[0]
    right_pad = li_to_met2(cell, qb_riser_x, gate_y)[0]
    qb_bar = Rect(left_pad.x1, left_pad.y1, right_pad.x2, right_pad.y2)
    cell.add_rect("metal2", qb_bar)

    # draw the word-line rail and its contact
    word_line_metal1_pad = li_to_met2(cell, word_line_pad_x, word_line_contact_y)[0]
    word_line_rail = Rect(0, word_line_metal1_pad.y1, word_line_metal1_pad.x2, word_line_metal1_pad.y2)
    cell.add_rect("metal2", word_line_rail)

    # draw the vss rail, centred on the shared top edge
    for x in (vss_left_x, vss_right_x):
        li_to_met2(cell, x, tap_y, horizontal=False)
    vss_rail = Rect(0, tap_y - RAIL_WIDTH // 2, width, tap_y + RAIL_WIDTH // 2)
    cell.add_rect("metal2", vss_rail)

    # label the ports and record their pins
    label_x = middle(0, width)
    cell.add_port("wl", "metal2", Rect(label_x - label_half, word_line_rail.y1,
                                       label_x + label_half, word_line_rail.y2))
    cell.add_pin("wl", "metal2", [word_line_rail])
    cell.add_port("vdd", "metal1", Rect(vdd_strip.x1, label_y - label_half, vdd_strip.x2, label_y + label_half))
    cell.add_pin("vdd", "metal1", [vdd_strip])
    cell.add_port("vss", "metal2", Rect(label_x - label_half, vss_rail.y1, label_x + label_half, vss_rail.y2))
    cell.add_pin("vss", "metal2", [vss_rail])
    return cell, BitcellFrame(width, height)
