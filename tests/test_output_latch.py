"""Output latch layout tests."""

import pytest

from conftest import layer_rects, margin_problems, nwell_problems
from sram.latch_layout import WIDTH
from sram.output_latch import build


@pytest.fixture(scope="module")
def cell():
    return build()


@pytest.fixture(scope="module")
def bars(cell):
    return [cell.pin(name).rects[0] for name in ("d", "db")]


@pytest.mark.parametrize("span", [(0, 1000), (4100, WIDTH)])
def test_sense_enable_rail_is_the_topmost_met2_at_the_sides(cell, span):
    rail = cell.pin("sense_enable").rects[0]
    above = [rect for rect in layer_rects(cell, "metal2")
             if rect.x1 < span[1] and rect.x2 > span[0] and rect.y2 > rail.y2]
    assert above == []


def test_inputs_are_met2_bars_above_the_rail(cell, bars):
    rail = cell.pin("sense_enable").rects[0]
    for name, bar in zip(("d", "db"), bars):
        assert cell.pin(name).layer == "metal2" and bar.height >= 260
        assert bar.x1 <= 1100 and bar.x2 >= 4000 and bar.y1 > rail.y2


def test_nothing_else_on_met2_above_or_between_the_bars(cell, bars):
    lowest = min(bar.y1 for bar in bars)
    others = [rect for rect in layer_rects(cell, "metal2")
              if rect.x1 < 4000 and rect.x2 > 1100 and rect.y2 > lowest and not any(bar.contains(rect) for bar in bars)]
    assert others == []


def test_q_pad_covers_its_line_below_the_bars(cell, bars):
    pin = cell.pin("q")
    (pad,) = pin.rects
    assert pin.layer == "metal3" and pad.width >= 400 and pad.height >= 400
    assert pad.x1 <= 3150 and pad.x2 >= 3450 and pad.y2 < min(bar.y1 for bar in bars)


def test_met3_is_only_the_q_pad(cell):
    assert {net for net, layer, _ in cell.routed if layer == "metal3"} == {"q"}
    pad = cell.pin("q").rects[0]
    assert all(pad.contains(rect) for rect in layer_rects(cell, "metal3"))


def test_no_met4_and_met3_inside_its_span(cell):
    assert not layer_rects(cell, "metal4") and not layer_rects(cell, "via3")
    assert all(600 <= rect.x1 and rect.x2 <= 4500 for rect in layer_rects(cell, "metal3"))


def test_shapes_keep_the_margin(cell):
    # the rails reach the side edges
    exempt = {("metal2", cell.pin(name).rects[0]) for name in ("sense_enable", "vdd", "vss")}
    assert margin_problems(cell, exempt) == []


def test_nwell_bands_span_the_width_away_from_the_top_and_bottom(cell):
    assert nwell_problems(cell) == []
