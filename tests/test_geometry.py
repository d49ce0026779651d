"""Geometry tests."""

import pytest

from alkali_lattice.geometry import (ORIENTATIONS, GeometryError, Point, Rect, Transform, half_growth, middle, nm,
                                     rect_distance, snap_down, snap_up)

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


@pytest.mark.parametrize("first, second, expected", [
    (Rect(0, 0, 100, 100), Rect(250, 0, 300, 100), 150),
    (Rect(250, 0, 300, 100), Rect(0, 0, 100, 100), 150),
    (Rect(0, 0, 100, 100), Rect(130, 140, 200, 200), 50),
    (Rect(0, 0, 100, 100), Rect(100, 0, 200, 100), 0),
    (Rect(0, 0, 100, 100), Rect(50, 50, 200, 200), 0),
])
def test_rect_distance_is_edge_to_edge(first, second, expected):
    assert rect_distance(first, second) == expected


@pytest.mark.parametrize("value, down, up", [(12, 10, 15), (-12, -15, -10), (15, 15, 15), (0, 0, 0), (11, 10, 15), (-1, -5, 0)])
def test_snap_rounds_onto_the_grid(value, down, up):
    assert (snap_down(value), snap_up(value)) == (down, up)


@pytest.mark.parametrize("low, high, expected", [(0, 20, 10), (0, 25, 10), (-25, 0, -15), (10, 30, 20)])
def test_middle_rounds_down(low, high, expected):
    assert middle(low, high) == expected


@pytest.mark.parametrize("total, each", [(0, 0), (1, 5), (10, 5), (11, 10), (20, 10), (-20, -10)])
def test_half_growth_adds_at_least_the_total(total, each):
    assert half_growth(total) == each
