"""Geometry tests."""

import pytest

from alkali_lattice.geometry import (ORIENTATIONS, GeometryError, Point, Rect, Transform, half_growth, middle, nm,
                                     snap_down, snap_up)

# Rect(100, 200, 300, 250) under each orientation, worked by hand
HAND_MAPPED = {
    "R0": Rect(100, 200, 300, 250),
    "R90": Rect(-250, 100, -200, 300),
    "R180": Rect(-300, -250, -100, -200),
    "R270": Rect(200, -300, 250, -100),
    "MX": Rect(100, -250, 300, -200),
    "MY": Rect(-300, 200, -100, 250),
    "MXR90": Rect(200, 100, 250, 300),
    "MYR90": Rect(-250, -300, -200, -100),
}


def test_off_grid_shape_raises():
    with pytest.raises(GeometryError, match="off the 5 nm grid"):
        Rect(0, 0, 152, 200)


def test_off_grid_micron_value_raises():
    with pytest.raises(GeometryError):
        nm(0.1234)


def test_just_on_grid_passes():
    assert Rect(0, 0, 155, 200).width == 155
    assert nm(0.155) == 155


def test_zero_width_shape_raises():
    with pytest.raises(GeometryError, match="no area"):
        Rect(100, 0, 100, 200)


def test_zero_height_shape_raises():
    with pytest.raises(GeometryError, match="no area"):
        Rect(0, 50, 200, 50)


def test_non_integer_coordinate_raises():
    with pytest.raises(GeometryError):
        Rect(0, 0, 150.0, 200)


def test_hand_table_covers_every_orientation():
    assert set(HAND_MAPPED) == set(ORIENTATIONS)


@pytest.mark.parametrize("orientation", ORIENTATIONS)
def test_orientation_maps_known_rectangle(orientation):
    rect = Rect(100, 200, 300, 250)
    assert Transform(orientation).rect(rect) == HAND_MAPPED[orientation]


@pytest.mark.parametrize("orientation", ORIENTATIONS)
def test_orientation_with_offset(orientation):
    moved = Transform(orientation, 1000, -500).rect(Rect(100, 200, 300, 250))
    assert moved == HAND_MAPPED[orientation].moved(1000, -500)


def test_point_transform():
    assert Transform("R90", 10, 20).point(Point(100, 0)) == Point(10, 120)


def test_unknown_orientation_raises():
    with pytest.raises(GeometryError, match="unknown orientation"):
        Transform("R45")


@pytest.mark.parametrize("value, down, up", [(10, 10, 10), (11, 10, 15), (14, 10, 15), (-1, -5, 0), (-5, -5, -5)])
def test_snap_rounds_onto_the_grid(value, down, up):
    assert (snap_down(value), snap_up(value)) == (down, up)


def test_middle_rounds_down():
    assert middle(0, 20) == 10
    assert middle(0, 25) == 10
    assert middle(-25, 0) == -15


@pytest.mark.parametrize("total, each_side", [(0, 0), (1, 5), (10, 5), (11, 10), (20, 10)])
def test_half_growth_adds_at_least_the_total(total, each_side):
    assert half_growth(total) == each_side
