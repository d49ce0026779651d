"""Write driver layout tests."""

import pytest
from conftest import crowding_strips, margin_problems, nwell_problems

from alkali_lattice.geometry import rect_distance
from sram.write_driver import PULL_DOWN, build


@pytest.fixture(scope="module")
def cell():
    return build()


def test_din_pad_takes_a_via3_from_below(cell):
    pin = cell.pin("din")
    (pad,) = pin.rects
    assert pin.layer == "metal3"
    assert pad.x1 <= 2000 and pad.x2 >= 2300 and pad.width >= 400 and pad.height >= 400
    assert pad.y2 <= cell.outline.height // 2
    others = [shape.rect for shape in cell.flat_shapes() if shape.layer == "metal3" and not pad.contains(shape.rect)]
    assert all(rect_distance(rect, pad) >= 300 for rect in others)


def test_met3_stays_in_its_x_range_and_nothing_is_above_it(cell):
    layers = {shape.layer for shape in cell.flat_shapes()}
    assert layers.isdisjoint({"via3", "metal4"})
    met3 = [shape.rect for shape in cell.flat_shapes() if shape.layer == "metal3"]
    assert met3 and all(600 <= rect.x1 and rect.x2 <= 4500 for rect in met3)


def test_shapes_keep_their_margins(cell):
    exempt = {(cell.pin(net).layer, cell.pin(net).rects[0]) for net in ("bl", "blb", "write_pulse", "vdd", "vss")}
    assert margin_problems(cell, exempt) == []
    assert nwell_problems(cell) == []
    assert crowding_strips(cell, {net: cell.pin(net).rects[0] for net in ("bl", "blb")}) == []


def test_stacks_keep_their_three_micron_width():
    # The write must pull the bitline below 100 mV within 150 ps at ss, 1.62 V, 125 C, and the
    # sense amplifier's latch node loads it through the isolation devices during a write.
    assert PULL_DOWN.width == 3000 and PULL_DOWN.fingers == 1
