"""Bitcell generator tests."""

from alkali_lattice.geometry import Rect
from sram.bitcell import CELL_NAME, BitcellSizes, build_bitcell


def _gates(cell, diff_layer):
    """Return (width, length) of each place where poly crosses the given diffusion."""
    polys = [s.rect for s in cell.shapes if s.layer == "poly"]
    diffs = [s.rect for s in cell.shapes if s.layer == diff_layer]
    crossings = set()
    for poly in polys:
        for diff in diffs:
            if poly.overlaps(diff):
                crossings.add(Rect(max(poly.x1, diff.x1), max(poly.y1, diff.y1),
                                   min(poly.x2, diff.x2), min(poly.y2, diff.y2)))
    # merge pieces of one gate that lie on two diff rectangles of one strip
    merged = []
    for rect in sorted(crossings, key=lambda r: (r.y1, r.x1)):
        if merged and merged[-1].y1 == rect.y1 and merged[-1].y2 == rect.y2 and merged[-1].x2 >= rect.x1:
            merged[-1] = merged[-1].union(rect)
        else:
            merged.append(rect)
    # every gate here runs in x over a vertical strip
    return sorted((r.width, r.height) for r in merged)


def test_ports_in_schematic_order():
    cell, _ = build_bitcell()
    assert cell.name == CELL_NAME
    assert cell.ports == ["bl", "blb", "wl", "vdd", "vss"]


def test_every_port_is_labelled_on_metal():
    cell, _ = build_bitcell()
    labelled = {label.text for label in cell.labels if label.layer.startswith("metal")}
    assert labelled == set(cell.ports)


def test_drawn_gates_match_sizes():
    sizes = BitcellSizes()
    cell, _ = build_bitcell(sizes)
    assert _gates(cell, "ndiff") == sorted([(sizes.access_w, sizes.access_l)] * 2
                                            + [(sizes.pulldown_w, sizes.pulldown_l)] * 2)
    assert _gates(cell, "pdiff") == [(sizes.pullup_w, sizes.pullup_l)] * 2


def test_wider_pulldown_is_drawn():
    sizes = BitcellSizes(pulldown_w=1000)
    cell, _ = build_bitcell(sizes)
    assert (1000, 150) in _gates(cell, "ndiff")


def test_taps_sit_on_the_top_edge():
    cell, frame = build_bitcell()
    taps = [s.rect for s in cell.shapes if s.layer in ("psubdiff", "nsubdiff")]
    assert len(taps) == 3
    for tap in taps:
        assert tap.y1 < frame.height < tap.y2


def test_bitline_contacts_sit_on_the_bottom_edge():
    cell, _ = build_bitcell()
    contacts = [s.rect for s in cell.shapes if s.layer == "ndiffc" and s.rect.y1 < 0 < s.rect.y2]
    assert len(contacts) == 2
