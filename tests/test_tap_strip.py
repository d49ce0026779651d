"""Tap strip tests."""

import pytest

from alkali_lattice.geometry import Rect
from alkali_lattice.primitives.tap_strip import TapStrip
from conftest import pin_rects


def _layer(cell, layer):
    return [shape.rect for shape in cell.shapes if shape.layer == layer]


def test_contacts_fill_the_strip_at_their_pitch():
    # 2000 nm less 120 nm of licon.7 at each end leaves 1760 nm; cuts of 170 nm at a
    # 340 nm pitch fit (1760 - 170) // 340 + 1 = 5 times
    cell = TapStrip("p", 2000).build()
    contacts = sorted(_layer(cell, "psubdiffcont"), key=lambda rect: rect.x1)
    assert len(contacts) == 5
    assert [b.x1 - a.x1 for a, b in zip(contacts, contacts[1:])] == [340] * 4
    assert contacts[0].x1 >= 120 and contacts[-1].x2 <= 2000 - 120


def test_mcons_sit_on_li_and_met1_covers_them():
    cell = TapStrip("p", 2000).build()
    terminals = pin_rects(cell)
    (li,) = _layer(cell, "locali")
    (metal,) = terminals["tap"]
    for cut in _layer(cell, "viali"):
        assert li.contains(cut) and metal.contains(cut)


def test_n_strip_sits_in_a_wide_enough_well():
    cell = TapStrip("n", 1000).build()
    (tap,) = _layer(cell, "nsubdiff")
    (well,) = _layer(cell, "nwell")
    assert well.contains(tap.grown(180))
    assert min(well.width, well.height) >= 840
    assert not _layer(TapStrip("p", 1000).build(), "nwell")


def test_vertical_strip_is_the_horizontal_one_turned():
    flat = TapStrip("n", 1500).build()
    turned = TapStrip("n", 1500, vertical=True).build()
    terminals = pin_rects(turned)
    swapped = {(s.layer, Rect(s.rect.y1, s.rect.x1, s.rect.y2, s.rect.x2)) for s in flat.shapes}
    assert {(s.layer, s.rect) for s in turned.shapes} == swapped
    assert terminals["tap"][0].height > terminals["tap"][0].width


@pytest.mark.parametrize("arguments, message", [
    (("x", 1000), "unknown tap kind"),
    (("p", 405), "below"),
    (("p", 1003), "grid"),
    (("p", -1000), "below"),
    (("p", 1000.0), "integer"),
])
def test_bad_strip_raises(arguments, message):
    with pytest.raises(ValueError, match=message):
        TapStrip(*arguments)


def test_shortest_strip_holds_one_contact():
    cell = TapStrip("p", 410).build()
    assert len(_layer(cell, "psubdiffcont")) == 1


@pytest.mark.parametrize("vertical", [False, True])
def test_pin_is_the_strip_metal(vertical):
    cell = TapStrip("n", 1500, vertical=vertical).build()
    assert list(cell.pins) == ["tap"]
    assert cell.pin("tap").layer == "metal1"
    assert list(cell.pin("tap").rects) == [shape.rect for shape in cell.shapes if shape.layer == "metal1"]


@pytest.mark.parametrize("length", [410, 475, 480, 1500])
def test_n_strip_well_is_at_least_the_well_width_both_ways(length):
    # a strip shorter than 480 nm has a well shorter than nwell.1 unless it is widened along the strip
    well = _layer(TapStrip("n", length).build(), "nwell")[0]
    assert well.width >= 840 and well.height >= 840
