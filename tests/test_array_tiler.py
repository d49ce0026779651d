"""Array tiler tests."""

import pytest

from alkali_lattice.geometry import Rect, Transform
from alkali_lattice.layout import LayoutCell
from alkali_lattice.primitives.array_tiler import ArrayTiler


def _cell(name="unit", width=1000, height=500):
    cell = LayoutCell(name)
    cell.add_rect("metal1", Rect(0, 0, width, height))
    return cell


def _tiler(**options):
    settings = dict(cell=_cell(), rows=3, columns=3, pitch_x=1000, pitch_y=500)
    settings.update(options)
    return ArrayTiler(**settings)


def test_positions_equal_a_hand_computed_grid():
    # a strip of 300 nm after column 1 moves columns 2 on by 300 nm; a mirrored
    # copy is placed one pitch further on, so that it lands back on its own slot
    tiler = _tiler(strip=_cell("strip", 300, 500), strip_width=300, strip_after=(2,))
    expected = {
        (0, 0): Transform("R0", 0, 0), (0, 1): Transform("MY", 2000, 0), (0, 2): Transform("R0", 2300, 0),
        (1, 0): Transform("MX", 0, 1000), (1, 1): Transform("R180", 2000, 1000), (1, 2): Transform("MX", 2300, 1000),
        (2, 0): Transform("R0", 0, 1000), (2, 1): Transform("MY", 2000, 1000), (2, 2): Transform("R0", 2300, 1000),
    }
    for (row, column), transform in expected.items():
        assert tiler.transform(row, column) == transform
    assert [tiler.strip_transform(row, 2) for row in range(3)] == [
        Transform("R0", 2000, 0), Transform("MX", 2000, 1000), Transform("R0", 2000, 1000)]
    assert (tiler.width, tiler.height) == (3300, 1500)


def test_every_copy_lands_on_its_own_slot():
    tiler = _tiler(rows=4, columns=5)
    for row in range(4):
        for column in range(5):
            slot = tiler.transform(row, column).rect(Rect(0, 0, 1000, 500))
            assert slot == Rect(column * 1000, row * 500, (column + 1) * 1000, (row + 1) * 500)


def test_unmirrored_tiling_keeps_r0():
    tiler = _tiler(mirror_rows=False, mirror_columns=False)
    assert tiler.transform(1, 1) == Transform("R0", 1000, 500)


def test_build_places_each_copy_and_strip_once():
    array = _tiler(strip=_cell("strip", 300, 500), strip_width=300, strip_after=(0, 3)).build("block")
    names = [instance.name for instance in array.instances]
    assert len(names) == 9 + 6 and len(set(names)) == len(names)
    assert array.bbox() == Rect(0, 0, 3600, 1500)


@pytest.mark.parametrize("options, message", [
    (dict(rows=0), "rows"),
    (dict(columns=-2), "columns"),
    (dict(pitch_x=1002), "grid"),
    (dict(strip_after=(1,)), "strip cell"),
    (dict(strip=_cell("strip"), strip_width=300, strip_after=(4,)), "outside"),
    (dict(strip=_cell("strip"), strip_width=300, strip_after=(2, 2)), "no repeat"),
    (dict(strip=_cell("strip"), strip_width=300, strip_after=(2, 1)), "rise"),
    (dict(strip=_cell("strip"), strip_width=300), "at least one boundary"),
])
def test_bad_tiling_raises(options, message):
    with pytest.raises(ValueError, match=message):
        _tiler(**options)
