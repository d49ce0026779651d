"""Data-in latch layout tests."""

import pytest

from conftest import layer_rects, margin_problems, nwell_problems
from sram.data_latch import D_STRIP, build
from sram.latch_layout import WIDTH


@pytest.fixture(scope="module")
def cell():
    return build()


def test_d_is_a_met3_strip_from_the_south_edge(cell):
    pin = cell.pin("d")
    (strip,) = pin.rects
    assert pin.layer == "metal3" and (strip.x1, strip.x2) == D_STRIP and strip.y1 == 0


def test_q_pad_covers_its_met4_line(cell):
    pin = cell.pin("q")
    (pad,) = pin.rects
    assert pin.layer == "metal3" and pad.width >= 400 and pad.height >= 400
    assert pad.x1 <= 2000 and pad.x2 >= 2300


def test_met3_is_only_d_and_q_and_keeps_their_distance(cell):
    nets = {net for net, layer, _ in cell.routed if layer == "metal3"}
    assert nets == {"d", "q"}
    d_shapes = [rect for net, layer, rect in cell.routed if layer == "metal3" and net == "d"]
    pad = cell.pin("q").rects[0]
    assert min(max(pad.x1 - rect.x2, rect.x1 - pad.x2, pad.y1 - rect.y2, rect.y1 - pad.y2) for rect in d_shapes) >= 300


def test_no_met4_and_met3_inside_its_span(cell):
    assert not layer_rects(cell, "metal4") and not layer_rects(cell, "via3")
    assert all(600 <= rect.x1 and rect.x2 <= 4500 for rect in layer_rects(cell, "metal3"))


def test_shapes_keep_the_margin(cell):
    # rails reach the side edges and the d strip the south edge
    exempt = {("metal2", cell.pin(name).rects[0]) for name in ("latch_enable_b", "vdd", "vss")}
    exempt.add(("metal3", cell.pin("d").rects[0]))
    assert margin_problems(cell, exempt) == []


def test_nwell_spans_the_width_away_from_the_top_and_bottom(cell):
    assert any(rect.x1 == 0 and rect.x2 == WIDTH for rect in layer_rects(cell, "nwell"))
    assert nwell_problems(cell) == []
