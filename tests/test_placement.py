"""Placement tests."""

import pytest

from alkali_lattice.geometry import Rect, Transform
from alkali_lattice.layout import LayoutCell
from alkali_lattice.placement import Placement, PlacementError, lower_left


def _device():
    cell = LayoutCell("device")
    cell.add_rect("metal1", Rect(0, 0, 1000, 260))
    cell.add_rect("metal1", Rect(0, 0, 260, 800))
    cell.add_pin("D", "metal1", [Rect(0, 0, 1000, 260), Rect(0, 0, 260, 800)])
    cell.add_pin("G", "metal1", [Rect(0, 600, 260, 800)])
    return cell


def test_added_cell_enters_its_pins_under_their_nets():
    placement = Placement("top")
    placement.add("x1", _device(), {"D": "out", "G": "in"}, Transform("R0", 2000, 0))
    placement.add("x2", _device(), {"D": "out"}, Transform("MX", 0, 800))
    cell = placement.cell
    assert [str(terminal) for terminal in cell.nets["out"]] == ["x1:D", "x2:D"]
    assert cell.terminal("x1", "G").rects == (Rect(2000, 600, 2260, 800),)
    assert cell.terminal("x2", "D").rects[0] == Rect(0, 540, 1000, 800)


def test_bars_make_routes_land_on_the_first_rectangle():
    placement = Placement("top")
    placement.add("largest", _device(), {"D": "a"}, Transform())
    placement.add("bar", _device(), {"D": "b"}, Transform("R0", 3000, 0), bars=True)
    assert placement.cell.terminal("largest", "D").access == Rect(0, 0, 1000, 260)
    assert placement.cell.terminal("bar", "D").access == Rect(3000, 0, 4000, 260)


def test_missing_terminal_is_named():
    placement = Placement("top")
    placement.add("x1", _device(), {"D": "out"}, Transform())
    with pytest.raises(PlacementError, match="no terminal x1:G"):
        placement.cell.terminal("x1", "G")


@pytest.mark.parametrize("first, second, bridge", [
    (Rect(0, 0, 260, 1000), Rect(1000, 200, 1260, 600), Rect(255, 200, 1005, 600)),
    (Rect(1000, 200, 1260, 600), Rect(0, 0, 260, 1000), Rect(255, 200, 1005, 600)),
    (Rect(0, 0, 1000, 260), Rect(400, 900, 700, 1200), Rect(400, 255, 700, 905)),
    (Rect(400, 900, 700, 1200), Rect(0, 0, 1000, 260), Rect(400, 255, 700, 905)),
])
def test_tie_bridges_the_gap_in_either_order(first, second, bridge):
    placement = Placement("top")
    assert placement.tie("vss", first, second) == bridge
    assert placement.cell.routed == [("vss", "metal1", bridge)]
    assert placement.cell.shapes[-1].rect == bridge


def test_export_labels_where_routes_land():
    placement = Placement("top")
    placement.add("x1", _device(), {"D": "out"}, Transform("R0", 500, 0))
    label = placement.export("out", "x1", "D")
    assert label.rect == Rect(500, 0, 1500, 260)
    assert placement.cell.ports == ["out"]


@pytest.mark.parametrize("orientation, expected", [("R0", Transform("R0", 100, 200)), ("MY", Transform("MY", 1100, 200))])
def test_lower_left_puts_the_turned_outline_on_the_point(orientation, expected):
    transform = lower_left(_device(), 100, 200, orientation)
    assert transform == expected
    assert transform.rect(_device().bbox()) == Rect(100, 200, 1100, 1000)
