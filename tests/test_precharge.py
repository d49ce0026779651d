"""Precharge layout tests."""

import pytest
from conftest import crowding_strips, margin_problems, nwell_problems, typed_pins

from alkali_lattice.geometry import Rect
from sram.precharge import CELL_NAME, PORTS, build
from sram.periphery import BITLINE_X, PITCH, VDD_STRIP_X


@pytest.fixture(scope="module")
def cell():
    return build()


def test_ports_follow_the_schematic(cell):
    assert cell.ports == PORTS == typed_pins(CELL_NAME) == list(cell.pins)


def test_outline_is_one_column_pitch(cell):
    assert cell.outline.x1 == 0 and cell.outline.y1 == 0 and cell.outline.width == PITCH
    assert cell.outline.height % 5 == 0
    assert cell.outline.contains(cell.bbox())


@pytest.mark.parametrize("net", ["precharge_b", "vdd"])
def test_rails_run_the_full_width_on_met2(cell, net):
    pin = cell.pin(net)
    (rail,) = pin.rects
    assert pin.layer == "metal2" and (rail.x1, rail.x2) == (0, PITCH) and rail.height >= 300
    assert any(label.text == net and label.rect == rail for label in cell.labels)


@pytest.mark.parametrize("net", ["bl", "blb"])
def test_bitline_strips_run_the_full_height(cell, net):
    pin = cell.pin(net)
    strip = Rect(BITLINE_X[net][0], 0, BITLINE_X[net][1], cell.outline.y2)
    assert pin.layer == "metal1" and pin.rects == (strip,)


def test_vdd_strip_rises_from_vdd_to_the_top_edge(cell):
    strips = [rect for net, rect in cell.net_shapes("metal1")
              if net == "vdd" and (rect.x1, rect.x2) == VDD_STRIP_X and rect.y2 == cell.outline.y2]
    assert len(strips) == 1
    others = [rect for net, rect in cell.net_shapes("metal1") if net == "vdd" and rect != strips[0]]
    assert any(rect.overlaps(strips[0]) for rect in others), "the strip joins no other vdd met1"


def test_shapes_keep_their_margins(cell):
    exempt = {(cell.pin(net).layer, cell.pin(net).rects[0]) for net in PORTS}
    exempt |= {("metal1", rect) for net, rect in cell.net_shapes("metal1") if (rect.x1, rect.x2) == VDD_STRIP_X}
    assert margin_problems(cell, exempt) == []
    assert nwell_problems(cell) == []
    assert crowding_strips(cell, {net: cell.pin(net).rects[0] for net in ("bl", "blb")}) == []


def test_no_metal_above_met2(cell):
    assert {shape.layer for shape in cell.flat_shapes()}.isdisjoint({"via2", "metal3", "via3", "metal4"})
