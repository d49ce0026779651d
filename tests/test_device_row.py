"""Device row geometry tests."""

import pytest

from alkali_lattice.geometry import Rect
from alkali_lattice.primitives.device_row import (ContactRows, check_count, check_flag, check_size, check_tap_kind,
                                                  min_area_strip, pfet_well, poly_contact_space, spread)


def test_spread_centres_the_cuts():
    # 720 nm holds (720 - 170) // 340 + 1 = 2 cuts spanning 510 nm, so 105 nm is left at each end
    assert spread(60, 780, 170, 340) == [250, 590]


def test_spread_keeps_one_cut_when_none_fits():
    # the one cut is centred on the span and overhangs both ends
    assert spread(0, 100, 170, 340) == [50]


@pytest.mark.parametrize("high, count", [(850, 3), (845, 2)])
def test_spread_adds_a_cut_exactly_at_its_pitch(high, count):
    # three cuts need 2 * 340 + 170 = 850 nm
    assert len(spread(0, high, 170, 340)) == count


def test_contact_rows_across_a_strip():
    # worked by hand for an 840 nm strip: licons 60 nm (licon.5c) inside its edges, li1 80 nm
    # (li.5) past them, mcons spread on that li1 and met1 60 nm (m1.5) past them
    rows = ContactRows.across(840)
    assert rows.licons == (250, 590)
    assert (rows.li_low, rows.li_high) == (85, 755)
    assert rows.mcons == (240, 600)
    assert (rows.metal_low, rows.metal_high) == (95, 745)


@pytest.mark.parametrize("width, licons", [(970, 3), (965, 2)])
def test_contact_rows_add_a_licon_at_the_width_that_holds_it(width, licons):
    assert len(ContactRows.across(width).licons) == licons


def test_min_area_strip_grows_on_the_grid_about_its_centre():
    # 83000 nm2 over a 260 nm height needs 320 nm of length
    assert min_area_strip(Rect(0, 0, 300, 260), 83000, horizontal=True) == Rect(-10, 0, 310, 260)
    assert min_area_strip(Rect(0, 0, 315, 260), 83000, horizontal=True) == Rect(-5, 0, 320, 260)
    assert min_area_strip(Rect(0, 0, 320, 260), 83000, horizontal=True) == Rect(0, 0, 320, 260)
    assert min_area_strip(Rect(0, 0, 260, 300), 83000, horizontal=False) == Rect(0, -10, 260, 310)


def test_pfet_well_encloses_and_reaches_the_nwell_width():
    # 180 nm all round gives 760 x 780 nm, then each side grows to at least 840 nm
    assert pfet_well(Rect(0, 0, 400, 420)) == Rect(-220, -210, 620, 630)
    assert pfet_well(Rect(0, 0, 1000, 1000)) == Rect(-180, -180, 1180, 1180)


def test_poly_contact_space_is_wider_to_p_diffusion():
    assert poly_contact_space("nfet") == 190
    assert poly_contact_space("pfet") == 235


@pytest.mark.parametrize("value, message", [
    (415, "below difftap.2"),
    (423, "grid"),
    (420.0, "integer"),
    (True, "integer"),
    (None, "integer"),
])
def test_check_size_refuses(value, message):
    with pytest.raises(ValueError, match=message):
        check_size(value, "channel width W", 420, "difftap.2")


def test_check_size_passes_the_floor():
    check_size(420, "channel width W", 420, "difftap.2")


@pytest.mark.parametrize("value", [0, -1, 1.0, True, "2"])
def test_check_count_refuses(value):
    with pytest.raises(ValueError, match="fingers must be a whole number of at least 1"):
        check_count(value, "fingers", 1)


def test_check_flag_and_kind_refuse():
    check_flag(False, "tap")
    with pytest.raises(ValueError, match="tap must be True or False"):
        check_flag(1, "tap")
    check_tap_kind("n", "tap")
    with pytest.raises(ValueError, match="unknown tap kind 'x'"):
        check_tap_kind("x", "tap")
