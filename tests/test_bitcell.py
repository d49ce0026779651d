"""Bitcell generator tests."""

import dataclasses

import pytest

from alkali_lattice.geometry import GeometryError, Rect
from sram.bitcell import CELL_NAME, build_bitcell
from sram.sizing import STARTING_SIZES, chosen_sizes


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
    # merge the pieces of one gate, which touch or overlap, into one rectangle
    merged = []
    for rect in crossings:
        for index, other in enumerate(merged):
            if rect.x1 <= other.x2 and other.x1 <= rect.x2 and rect.y1 <= other.y2 and other.y1 <= rect.y2:
                merged[index] = other.union(rect)
                break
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


@pytest.mark.parametrize("sizes", [STARTING_SIZES, chosen_sizes(), dataclasses.replace(STARTING_SIZES, pullup_l=250)])
def test_drawn_gates_match_sizes(sizes):
    cell, _ = build_bitcell(sizes)
    assert _gates(cell, "ndiff") == sorted([(sizes.access_w, sizes.access_l)] * 2
                                            + [(sizes.pulldown_w, sizes.pulldown_l)] * 2)
    assert _gates(cell, "pdiff") == [(sizes.pullup_w, sizes.pullup_l)] * 2


def test_wider_pulldown_is_drawn():
    sizes = dataclasses.replace(STARTING_SIZES, pulldown_w=1000)
    cell, _ = build_bitcell(sizes)
    assert (1000, 150) in _gates(cell, "ndiff")


def test_longer_pullup_keeps_the_pitch():
    _, short = build_bitcell(STARTING_SIZES)
    _, long = build_bitcell(dataclasses.replace(STARTING_SIZES, pullup_l=275))
    assert (long.width, long.height) == (short.width, short.height)


@pytest.mark.parametrize("length", [145, 280])
def test_pullup_length_out_of_room_is_refused(length):
    with pytest.raises(GeometryError, match="pull-up length"):
        build_bitcell(dataclasses.replace(STARTING_SIZES, pullup_l=length))


def test_default_cell_takes_the_chosen_sizes():
    sizes = chosen_sizes()
    cell, _ = build_bitcell()
    assert _gates(cell, "pdiff") == [(sizes.pullup_w, sizes.pullup_l)] * 2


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


def test_pins_hold_the_port_labels():
    cell, _ = build_bitcell()
    assert list(cell.pins) == cell.ports
    layers = {"bl": "metal1", "blb": "metal1", "vdd": "metal1", "wl": "metal2", "vss": "metal2"}
    drawn = {(shape.layer, shape.rect) for shape in cell.shapes}
    for name, layer in layers.items():
        pin = cell.pin(name)
        (rect,) = pin.rects
        assert pin.layer == layer and (layer, rect) in drawn
        labels = [label for label in cell.labels if label.text == name]
        assert labels and all(label.layer == layer and rect.contains(label.rect) for label in labels)
