"""6T bitcell generator."""

from __future__ import annotations

import argparse
from dataclasses import dataclass
from pathlib import Path

from alkali_lattice.contacts import VIA1_DRAWN, li_to_met2, licon, mcon
from alkali_lattice.geometry import GeometryError, Rect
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


def _middle(low: int, high: int) -> int:
    """Centre of a span, rounded down onto the 5 nm grid."""
    middle = (low + high) // 2
    return middle - middle % 5


def build_bitcell(sizes: BitcellSizes | None = None) -> tuple[LayoutCell, BitcellFrame]:
    if sizes is None:
        sizes = chosen_sizes()
    cell = LayoutCell(CELL_NAME)
    cut = rule("licon.1")
    half_cut = cut // 2
    li_end = rule("li.5")

    # columns, left to right; the diff stays this far inside each side so that the
    # word-line contact shared on the side keeps licon.14 and li.3 clear of it
    edge = 300
    left_n = edge                                           # left diff, outer edge
    pg_l_x2 = left_n + sizes.access_w
    pd_l_x2 = left_n + sizes.pulldown_w
    gate_l_pad_x = pd_l_x2 + rule("licon.14") + half_cut    # cross-couple contact of the left gates
    # Keep each p tap's implant a full implant width clear of the pull-up's, or Magic
    # bridges the two with a sliver narrower than psdm.2.
    tap_half_w = half_cut + rule("licon.7")
    tap_clear = rule("psdm.2") + 2 * rule("psdm.5a")
    m1_half = half_cut + rule("m1.4")
    via_pad_half = VIA1_DRAWN // 2
    contact_room = rule("licon.5c") + rule("licon.5a") + half_cut
    # The left vss tap and its via sit between bl and the pull-up. A narrow pull-down
    # cannot reach far enough from bl, so its source contact stays on the diff and li
    # runs along the tap row to the via, and the pull-up moves right to make room.
    pg_l_x = _middle(left_n, pg_l_x2)
    pu_l_x1 = gate_l_pad_x + half_cut + rule("licon.9+psdm.5a")
    vss_l_contact_x = pd_l_x2 - contact_room
    vss_l_x = max(pg_l_x + m1_half + rule("m1.2") + via_pad_half,
                  min(vss_l_contact_x, pu_l_x1 - tap_clear - tap_half_w))
    vss_l_contact_x = min(vss_l_contact_x, vss_l_x)
    pu_l_x1 = max(pu_l_x1, vss_l_x + tap_clear + tap_half_w)
    pu_l_x2 = pu_l_x1 + sizes.pullup_w
    gate_l_end = pu_l_x2 + rule("poly.8")
    gate_r_pad_x1 = gate_l_end + rule("poly.2")
    gate_r_pad_x = gate_r_pad_x1 + rule("licon.8") + half_cut
    pu_r_x1 = gate_r_pad_x + half_cut + rule("licon.9+psdm.5a")
    pu_r_x2 = pu_r_x1 + sizes.pullup_w
    nwell_x1 = pu_l_x1 - rule("difftap.8")
    nwell_x2 = pu_r_x2 + rule("difftap.8")
    vss_r_x = pu_r_x2 + tap_clear + tap_half_w
    blb_x_min = vss_r_x + via_pad_half + rule("m1.2") + m1_half
    pd_r_x1 = max(nwell_x2 + rule("difftap.9"), blb_x_min + sizes.access_w // 2 - sizes.pulldown_w)
    pd_r_x2 = pd_r_x1 + sizes.pulldown_w
    pg_r_x1 = pd_r_x2 - sizes.access_w
    # the right source contact moves onto a narrow pull-down in the same way
    vss_r_contact_x = max(vss_r_x, pd_r_x1 + contact_room)
    width = pd_r_x2 + edge

    # rows, bottom to top; the bitline contacts sit on y = 0 and the taps on y = height
    bl_y = 0
    diff_bottom = bl_y - half_cut - rule("licon.5a")
    wl_y1 = bl_y + half_cut + rule("licon.11")
    wl_y2 = wl_y1 + sizes.access_l
    pdiff_y1 = wl_y2 + rule("poly.4")
    node_y = pdiff_y1 + rule("licon.5a") + half_cut          # storage-node contacts
    # the gate contacts' li must clear the storage-node li below them
    gate_y1 = node_y + half_cut + rule("li.3") + half_cut - sizes.pulldown_l // 2
    gate_y1 += -gate_y1 % 5
    gate_y2 = gate_y1 + sizes.pulldown_l
    gate_y = _middle(gate_y1, gate_y2)
    supply_y = gate_y2 + rule("licon.11") + half_cut        # vdd and vss contacts on diff
    diff_top = supply_y + half_cut + rule("licon.5a")
    # the pull-down's full width must overhang its gate by poly.7
    jog_y = gate_y1 - rule("poly.7")
    tap_y1 = diff_top + rule("difftap.3")
    tap_y = tap_y1 + rule("licon.5a") + half_cut
    height = tap_y

    # left access and pull-down on one diff strip, with the width step between the gates
    cell.add_rect("ndiff", Rect(left_n, diff_bottom, pg_l_x2, jog_y))
    cell.add_rect("ndiff", Rect(left_n, jog_y, pd_l_x2, diff_top))
    # right pull-down and access
    cell.add_rect("ndiff", Rect(pg_r_x1, diff_bottom, pd_r_x2, jog_y))
    cell.add_rect("ndiff", Rect(pd_r_x1, jog_y, pd_r_x2, diff_top))
    # pull-ups
    cell.add_rect("pdiff", Rect(pu_l_x1, pdiff_y1, pu_l_x2, diff_top))
    cell.add_rect("pdiff", Rect(pu_r_x1, pdiff_y1, pu_r_x2, diff_top))
    # Start the nwell on the bottom edge, so that it merges with the mirrored row's well
    # instead of sitting closer than nwell.2a to it.
    cell.add_rect("nwell", Rect(nwell_x1, 0, nwell_x2, tap_y + half_cut + rule("licon.5a") + rule("difftap.10")))

    # word line poly, run to both edges so that the row joins up; its contact pad keeps
    # half the poly spacing to the edge, where the mirrored row's pad lies
    wl_pad_x = width
    wl_pad_y1 = bl_y + rule("poly.2") // 2
    wl_contact_y = wl_pad_y1 + rule("licon.8") + half_cut
    wl_pad = Rect(wl_pad_x - half_cut - rule("licon.8a"), wl_pad_y1,
                  wl_pad_x + half_cut + rule("licon.8a"), wl_contact_y + half_cut + rule("licon.8"))
    cell.add_rect("poly", Rect(0, wl_y1, width, wl_y2))
    cell.add_rect("poly", wl_pad)

    # inverter gates: left one takes qb, right one takes q
    endcap = rule("poly.8")
    gate_l = Rect(left_n - endcap, gate_y1, gate_l_end, gate_y2)
    cell.add_rect("poly", gate_l)
    pad_half_h = half_cut + rule("licon.8a")
    pad_half_w = half_cut + rule("licon.8")
    cell.add_rect("poly", Rect(gate_l_pad_x - pad_half_w, gate_y - pad_half_h,
                               gate_l_pad_x + pad_half_w, gate_y + pad_half_h))
    gate_r = Rect(gate_r_pad_x1, gate_y1, pd_r_x2 + endcap, gate_y2)
    cell.add_rect("poly", gate_r)
    cell.add_rect("poly", Rect(gate_r_pad_x - pad_half_w, gate_y - pad_half_h,
                               gate_r_pad_x + pad_half_w, gate_y + pad_half_h))

    # A pull-up longer than the pull-down grows its gate down toward the storage-node
    # contact, so the pitch holds up to the licon.11 clearance of that contact.
    pullup_room = gate_y2 - (node_y + half_cut + rule("licon.11"))
    if not sizes.pulldown_l <= sizes.pullup_l <= pullup_room:
        raise GeometryError(f"{CELL_NAME}: a pull-up length of {sizes.pullup_l} nm is not drawn; it must lie "
                            f"from the pull-down length {sizes.pulldown_l} nm to {pullup_room} nm")
    if sizes.pullup_l > sizes.pulldown_l:
        pullup_gate_y1 = gate_y2 - sizes.pullup_l
        cell.add_rect("poly", Rect(gate_l_pad_x, pullup_gate_y1, gate_l_end, gate_y2))
        cell.add_rect("poly", Rect(gate_r_pad_x, pullup_gate_y1, pu_r_x2 + endcap, gate_y2))

    # diffusion contacts
    pg_r_x = _middle(pg_r_x1, pd_r_x2)
    pu_l_x = _middle(pu_l_x1, pu_l_x2)
    pu_r_x = _middle(pu_r_x1, pu_r_x2)
    licon(cell, "ndiffc", pg_l_x, bl_y)
    licon(cell, "ndiffc", pg_r_x, bl_y)
    licon(cell, "ndiffc", pg_l_x, node_y)
    licon(cell, "ndiffc", pg_r_x, node_y)
    licon(cell, "pdiffc", pu_l_x, node_y)
    licon(cell, "pdiffc", pu_r_x, node_y)
    licon(cell, "ndiffc", vss_l_contact_x, supply_y)
    licon(cell, "ndiffc", vss_r_contact_x, supply_y)
    licon(cell, "pdiffc", pu_l_x, supply_y)
    licon(cell, "pdiffc", pu_r_x, supply_y)
    licon(cell, "polycont", gate_l_pad_x, gate_y)
    licon(cell, "polycont", gate_r_pad_x, gate_y)
    licon(cell, "polycont", wl_pad_x, wl_contact_y)

    # taps on the top edge, shared with the mirrored row above
    tap_y2 = tap_y + half_cut + rule("licon.5a")
    ntap_x = gate_r_pad_x
    for x in (vss_l_x, vss_r_x):
        cell.add_rect("psubdiff", Rect(x - tap_half_w, tap_y1, x + tap_half_w, tap_y2))
        licon(cell, "psubdiffcont", x, tap_y)
    cell.add_rect("nsubdiff", Rect(ntap_x - tap_half_w, tap_y1, ntap_x + tap_half_w, tap_y2))
    licon(cell, "nsubdiffcont", ntap_x, tap_y)

    # local interconnect
    # bitline contacts
    for x in (pg_l_x, pg_r_x):
        cell.add_rect("locali", Rect(x - half_cut - li_end, bl_y - half_cut, x + half_cut + li_end, bl_y + half_cut))
    # q: left drains, on to the right gates' contact
    node_y1, node_y2 = node_y - half_cut, node_y + half_cut
    cell.add_rect("locali", Rect(pg_l_x - half_cut - li_end, node_y1, gate_r_pad_x + half_cut, node_y2))
    cell.add_rect("locali", Rect(gate_r_pad_x - half_cut, node_y1, gate_r_pad_x + half_cut, gate_y + half_cut + li_end))
    # qb: right drains, with a riser to the cross-couple via
    qb_riser_x = pu_r_x + cut + rule("li.3")
    cell.add_rect("locali", Rect(pu_r_x - half_cut - li_end, node_y1, pg_r_x + half_cut + li_end, node_y2))
    cell.add_rect("locali", Rect(qb_riser_x - half_cut, node_y1, qb_riser_x + half_cut, gate_y + half_cut + li_end))
    cell.add_rect("locali", Rect(gate_l_pad_x - half_cut - li_end, gate_y - half_cut,
                                 gate_l_pad_x + half_cut + li_end, gate_y + half_cut))
    # vss: source contacts to the taps
    for contact_x, x in ((vss_l_contact_x, vss_l_x), (vss_r_contact_x, vss_r_x)):
        if contact_x == x:
            cell.add_rect("locali", Rect(x - half_cut, supply_y - half_cut - li_end, x + half_cut, tap_y + half_cut + li_end))
        else:
            cell.add_rect("locali", Rect(contact_x - half_cut, supply_y - half_cut - li_end,
                                         contact_x + half_cut, tap_y + half_cut))
            cell.add_rect("locali", Rect(min(contact_x, x) - half_cut - li_end, tap_y - half_cut,
                                         max(contact_x, x) + half_cut + li_end, tap_y + half_cut))
    # vdd: pull-up sources to the n tap
    for x in (pu_l_x, pu_r_x):
        cell.add_rect("locali", Rect(x - half_cut, supply_y - half_cut - li_end, x + half_cut, tap_y + half_cut))
    cell.add_rect("locali", Rect(pu_l_x - half_cut, tap_y - half_cut, pu_r_x + half_cut, tap_y + half_cut))
    # word line contact
    cell.add_rect("locali", Rect(wl_pad_x - half_cut - li_end, wl_contact_y - half_cut,
                                 wl_pad_x + half_cut + li_end, wl_contact_y + half_cut))

    # metal: bitlines and vdd run up on met1, the word line, qb and vss run across on met2
    label_y = _middle(0, height)
    bl_strip_y1 = bl_y - half_cut - rule("m1.5")
    for name, x in (("bl", pg_l_x), ("blb", pg_r_x)):
        mcon(cell, x, bl_y)
        strip = Rect(x - m1_half, bl_strip_y1, x + m1_half, height)
        cell.add_rect("metal1", strip)
        cell.add_port(name, "metal1", Rect(x - m1_half, label_y - LABEL_SIZE // 2, x + m1_half, label_y + LABEL_SIZE // 2))
    mcon(cell, ntap_x, tap_y)
    vdd_strip = Rect(ntap_x - m1_half, 0, ntap_x + m1_half, tap_y + half_cut + rule("m1.5"))
    cell.add_rect("metal1", vdd_strip)

    # qb cross-couple on met2
    left_pad = li_to_met2(cell, gate_l_pad_x, gate_y)[0]
    right_pad = li_to_met2(cell, qb_riser_x, gate_y)[0]
    qb_bar = Rect(left_pad.x1, left_pad.y1, right_pad.x2, right_pad.y2)
    cell.add_rect("metal2", qb_bar)

    # word line rail and contact
    wl_pad_m1 = li_to_met2(cell, wl_pad_x, wl_contact_y)[0]
    wl_rail = Rect(0, wl_pad_m1.y1, wl_pad_m1.x2, wl_pad_m1.y2)
    cell.add_rect("metal2", wl_rail)

    # vss rail, centred on the shared top edge
    for x in (vss_l_x, vss_r_x):
        li_to_met2(cell, x, tap_y, horizontal=False)
    vss_rail = Rect(0, tap_y - RAIL_WIDTH // 2, width, tap_y + RAIL_WIDTH // 2)
    cell.add_rect("metal2", vss_rail)

    # ports
    label_x = _middle(0, width)
    cell.add_port("wl", "metal2", Rect(label_x - LABEL_SIZE // 2, wl_rail.y1, label_x + LABEL_SIZE // 2, wl_rail.y2))
    cell.add_port("vdd", "metal1", Rect(vdd_strip.x1, label_y - LABEL_SIZE // 2, vdd_strip.x2, label_y + LABEL_SIZE // 2))
    cell.add_port("vss", "metal2", Rect(label_x - LABEL_SIZE // 2, vss_rail.y1, label_x + LABEL_SIZE // 2, vss_rail.y2))
    return cell, BitcellFrame(width, height)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Write the bitcell's Magic Tcl.")
    parser.add_argument("--tcl", required=True, type=Path)
    parser.add_argument("--gds", required=True, type=Path)
    parser.add_argument("--mag-dir", type=Path)
    args = parser.parse_args(argv)
    cell, frame = build_bitcell()
    args.tcl.parent.mkdir(parents=True, exist_ok=True)
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    args.tcl.write_text(cell.magic_tcl(gds_path=str(args.gds.resolve()),
                                       mag_dir=str(args.mag_dir.resolve()) if args.mag_dir else None))
    print(f"bitcell_6t: pitch {frame.width / 1000:.3f} x {frame.height / 1000:.3f} um, Tcl in {args.tcl}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
