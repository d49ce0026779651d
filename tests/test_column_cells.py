"""Floorplan rules shared by the column cells."""

import importlib

import pytest
from conftest import typed_pins

from alkali_lattice.geometry import Rect
from sram.periphery import BITLINE_X, EDGE, PITCH

# each cell with the rails that cross it and whether it carries the bitlines
CELLS = {
    "precharge": (["precharge_b", "vdd"], True),
    "write_driver": (["write_pulse", "vdd", "vss"], True),
    "data_latch": (["latch_enable_b", "vdd", "vss"], False),
    "output_latch": (["sense_enable", "vdd", "vss"], False),
}


@pytest.fixture(scope="module", params=list(CELLS))
def column_cell(request):
    module = importlib.import_module(f"sram.{request.param}")
    return request.param, module.build()


def test_ports_follow_the_schematic(column_cell):
    name, cell = column_cell
    assert cell.ports == typed_pins(name)
    assert set(cell.ports) <= set(cell.pins)


def test_outline_is_one_column_pitch(column_cell):
    _, cell = column_cell
    outline = cell.outline
    assert (outline.x1, outline.y1, outline.x2) == (0, 0, PITCH)
    assert outline.height % 5 == 0 and outline.contains(cell.bbox())


def test_rails_run_the_full_width_on_met2(column_cell):
    name, cell = column_cell
    for net in CELLS[name][0]:
        pin = cell.pin(net)
        (rail,) = pin.rects
        print(name, net, rail)
        assert pin.layer == "metal2" and (rail.x1, rail.x2) == (0, PITCH) and rail.height >= 300, net
        assert any(label.text == net and label.rect == rail for label in cell.labels), net
        assert EDGE <= rail.y1 and rail.y2 <= cell.outline.y2 - EDGE, net


@pytest.mark.parametrize("name", [name for name, (_, bitlines) in CELLS.items() if bitlines])
def test_bitline_strips_run_the_full_height(name):
    cell = importlib.import_module(f"sram.{name}").build()
    for net in ("bl", "blb"):
        pin = cell.pin(net)
        assert pin.layer == "metal1" and pin.rects == (Rect(BITLINE_X[net][0], 0, BITLINE_X[net][1], cell.outline.y2),)


def test_no_metal_above_met3(column_cell):
    _, cell = column_cell
    assert {shape.layer for shape in cell.flat_shapes()}.isdisjoint({"via3", "metal4", "via4", "metal5"})
