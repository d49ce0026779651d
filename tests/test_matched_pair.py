"""Matched pair generator tests."""

import pytest

from alkali_lattice.primitives.matched_pair import MatchedPair
from conftest import pin_rects

# Magic layers of via1 and above, which only the router may draw
ROUTER_LAYERS = {"via1", "metal2", "via2", "metal3", "via3", "metal4"}


@pytest.mark.parametrize("fingers", [2, 4])
@pytest.mark.parametrize("dummies", [0, 1, 2])
def test_common_centroid_order(fingers, dummies):
    order = MatchedPair("nfet", 1000, 300, fingers, common_centroid=True, dummies=dummies).order()
    assert order == ["dummy"] * dummies + ["A", "B", "B", "A"] * (fingers // 2) + ["dummy"] * dummies


def test_interleaved_order():
    assert MatchedPair("nfet", 1000, 300, 2).order() == ["dummy", "A", "B", "A", "B", "dummy"]


@pytest.mark.parametrize("arguments, options, message", [
    (("nfet", 1000, 300, 3), {"common_centroid": True}, "even"),
    (("nfet", 415, 300, 2), {}, "difftap.2"),
    (("nfet", 1000, 145, 2), {}, "poly.1a"),
    (("nfet", 1003, 300, 2), {}, "grid"),
    (("nfet", 1000, 302, 2), {}, "grid"),
    (("nfet", 1000, 300, -1), {}, "fingers"),
    (("nfet", 1000, 300, 0), {}, "fingers"),
    (("nfet", 1000, 300, 2), {"dummies": -1}, "dummies"),
    (("nokit_fet", 1000, 300, 2), {}, "device type"),
], ids=["odd-common-centroid", "width-415", "length-145", "width-off-grid", "length-off-grid",
        "fingers-minus-1", "fingers-0", "dummies-minus-1", "unknown-device"])
def test_invalid_input_raises(arguments, options, message):
    with pytest.raises(ValueError, match=message):
        MatchedPair(*arguments, **options)


def test_common_centroid_is_one_strip():
    pair = MatchedPair("nfet", 1000, 300, 2, common_centroid=True, tap=True)
    assert pair.diffusion_nets() == [["D_A", "D_A", "S", "D_B", "S", "D_A", "D_A"]]
    cell = pair.build()
    assert sum(shape.layer == "ndiff" for shape in cell.shapes) == 1


def test_interleaved_breaks_between_b_and_a():
    pair = MatchedPair("nfet", 1000, 300, 2)
    assert pair.diffusion_nets() == [["D_A", "D_A", "S", "D_B"], ["D_A", "S", "D_B", "D_B"]]


@pytest.mark.parametrize("device", ["nfet", "pfet"])
@pytest.mark.parametrize("common_centroid", [False, True])
def test_terminals_lie_inside_the_cell(device, common_centroid):
    cell = MatchedPair(device, 1000, 300, 2, common_centroid=common_centroid, tap=True).build()
    terminals = pin_rects(cell)
    box = cell.bbox()
    assert set(terminals) == {"D_A", "D_B", "S", "G_A", "G_B", "DUMMY", "B"}
    for rects in terminals.values():
        assert rects and all(box.contains(rect) for rect in rects)


@pytest.mark.parametrize("common_centroid", [False, True])
def test_no_via1_or_higher_is_drawn(common_centroid):
    cell = MatchedPair("nfet", 1000, 300, 2, common_centroid=common_centroid, dummies=2, tap=True).build()
    assert not {shape.layer for shape in cell.flat_shapes()} & ROUTER_LAYERS


@pytest.mark.parametrize("common_centroid", [False, True])
def test_pins_are_named_by_net_on_met1(common_centroid):
    cell = MatchedPair("pfet", 420, 150, 2, common_centroid=common_centroid, tap=True).build()
    assert sorted(cell.pins) == ["B", "DUMMY", "D_A", "D_B", "G_A", "G_B", "S"]
    assert {pin.layer for pin in cell.pins.values()} == {"metal1"}
