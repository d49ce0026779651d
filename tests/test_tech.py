"""Tech table tests."""

import pytest

from alkali_lattice.geometry import Rect
from alkali_lattice.layout import LayoutCell
from alkali_lattice.tech import TechError, magic_layer, rule


def test_known_rules():
    assert rule("poly.1a") == 150
    assert rule("licon.1") == 170
    assert rule("m1.2") == 140


def test_missing_rule_raises():
    with pytest.raises(TechError, match="poly.99"):
        rule("poly.99")


def test_unknown_layer_raises():
    with pytest.raises(TechError, match="metal9"):
        magic_layer("metal9")


def test_cell_refuses_unknown_layer():
    cell = LayoutCell("nokit_layer")
    with pytest.raises(TechError):
        cell.add_rect("nokit", Rect(0, 0, 200, 200))
