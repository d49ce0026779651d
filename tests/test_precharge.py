"""Precharge layout tests."""

import pytest
from conftest import crowding_strips, margin_problems, nwell_problems

from sram.precharge import PORTS, build
from sram.periphery import VDD_STRIP_X


@pytest.fixture(scope="module")
def cell():
    return build()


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
