"""Bitcell figure computation tests."""

import numpy as np
import pytest

from sram.bitcell_figures import (FigureError, butterfly_lobes, falling_ramp, ncurve_figures, read_blocks,
                                  retention_voltage, write_trip)

SUPPLY = 1.0


def inverter(trip_low, trip_high):
    """A piecewise-linear inverter on a 1 V supply that falls from 1 to 0 between two inputs."""
    def transfer(x):
        return np.interp(x, [trip_low, trip_high], [SUPPLY, 0.0])
    return transfer


def curves(first, second, points=1201):
    """Both butterfly sweeps, each node forced 10% past both rails."""
    forced = np.linspace(-0.1, 1.1, points)
    return forced, first(forced), forced, second(forced)


# butterfly

def test_symmetric_butterfly_matches_hand_calculation():
    # With both inverters falling linearly from 0.4 V to 0.6 V, the largest square
    # in each lobe has its corner at the top of the fall: side 0.4 V.
    lobes = butterfly_lobes(*curves(inverter(0.4, 0.6), inverter(0.4, 0.6)))
    assert lobes.q_low == pytest.approx(0.4, abs=1e-3)
    assert lobes.q_high == pytest.approx(0.4, abs=1e-3)
    assert lobes.snm == pytest.approx(0.4, abs=1e-3)


@pytest.mark.parametrize("first, second, q_low, q_high", [
    # near-step inverters switching at 0.3 V and 0.5 V leave squares of 0.3 V and 0.5 V
    ((0.2995, 0.3005), (0.4995, 0.5005), 0.3, 0.5),
    ((0.4995, 0.5005), (0.2995, 0.3005), 0.5, 0.3),
])
def test_unequal_lobes_report_the_smaller(first, second, q_low, q_high):
    lobes = butterfly_lobes(*curves(inverter(*first), inverter(*second)))
    assert lobes.q_low == pytest.approx(q_low, abs=2e-3)
    assert lobes.q_high == pytest.approx(q_high, abs=2e-3)
    assert lobes.snm == pytest.approx(0.3, abs=2e-3)


def test_third_state_in_the_middle_leaves_the_outer_eyes():
    # Steps from 1 V to a 0.5 V shelf at 0.3 V and down to 0 at 0.7 V cross their
    # mirror five times; the data states' eyes are the outer squares of side 0.3 V,
    # and the 0.2 V squares around the middle state do not count.
    def shelf(x):
        return np.interp(x, [0.2995, 0.3005, 0.6995, 0.7005], [1.0, 0.5, 0.5, 0.0])
    lobes = butterfly_lobes(*curves(shelf, shelf))
    assert lobes.q_low == pytest.approx(0.3, abs=2e-3)
    assert lobes.q_high == pytest.approx(0.3, abs=2e-3)


def test_monostable_cell_has_no_margin():
    # a transfer gain below 1 leaves one crossing, so neither lobe closes
    def weak(x):
        return 0.8 - 0.6 * np.clip(x, 0.0, 1.0)
    lobes = butterfly_lobes(*curves(weak, weak))
    assert lobes.snm == 0.0


def test_butterfly_refuses_a_rising_curve():
    forced = np.linspace(-0.1, 1.1, 101)
    with pytest.raises(FigureError, match="does not fall"):
        butterfly_lobes(forced, forced, forced, 1.0 - forced)
    with pytest.raises(FigureError, match="does not fall"):
        butterfly_lobes(forced, forced, forced, 1.0 - forced, (0.0, 1.0))


def test_butterfly_drops_a_turn_beyond_the_rails():
    # a curve that turns back below 0 V is cut there, and the lobes stay as they were
    forced, first, qb_forced, second = curves(inverter(0.4, 0.6), inverter(0.4, 0.6))
    turned = first.copy()
    turned[forced < -0.05] = 1.0 + 2.0 * (forced[forced < -0.05] + 0.05)
    with pytest.raises(FigureError, match="does not fall"):
        butterfly_lobes(forced, turned, qb_forced, second)
    lobes = butterfly_lobes(forced, turned, qb_forced, second, (0.0, 1.0))
    assert lobes.snm == pytest.approx(0.4, abs=1e-3)


def test_butterfly_refuses_curves_that_never_cross():
    forced = np.linspace(-0.1, 1.1, 1201)
    transfer = inverter(0.4, 0.6)
    with pytest.raises(FigureError, match="cross 0 times"):
        butterfly_lobes(forced, transfer(forced) + 3.0, forced, transfer(forced))


def test_butterfly_drops_a_few_strays_and_refuses_many():
    # points that land off the curve, one above the supply, are dropped up to a tenth
    forced, first, qb_forced, second = curves(inverter(0.4, 0.6), inverter(0.4, 0.6), points=121)
    stray = first.copy()
    stray[[30, 55, 70]] = [1.2, 0.9, 0.05]
    lobes = butterfly_lobes(forced, stray, qb_forced, second, (0.0, 1.0))
    assert lobes.snm == pytest.approx(0.4, abs=0.01)
    stray[10:90:5] = 1.3
    with pytest.raises(FigureError, match="break the fall"):
        butterfly_lobes(forced, stray, qb_forced, second, (0.0, 1.0))


# N-curve

def ncurve_points():
    """A cubic N-curve with zeros at 0.2 V, 0.7 V and 1.0 V."""
    v = np.linspace(-0.1, 1.1, 2401)
    return v, 1e-3 * (v - 0.2) * (v - 0.7) * (v - 1.0)


def test_ncurve_matches_hand_calculation():
    v, i = ncurve_points()
    figures = ncurve_figures(v, i)
    assert figures.svnm == pytest.approx(0.5, abs=1e-4)
    assert figures.wtv == pytest.approx(0.3, abs=1e-4)
    # the trough and the hump, where the cubic's slope is zero
    cubic = np.poly([0.2, 0.7, 1.0])
    values = sorted(1e-3 * np.polyval(cubic, np.roots(np.polyder(cubic))))
    assert figures.sinm == pytest.approx(values[1], rel=1e-3)
    assert figures.wtc == pytest.approx(-values[0], rel=1e-3)


def test_ncurve_with_a_middle_state_takes_the_outer_saddles():
    v = np.linspace(-0.1, 1.1, 2401)
    roots = [0.1, 0.4, 0.5, 0.6, 1.0]
    quintic = np.poly(roots)
    figures = ncurve_figures(v, np.polyval(quintic, v))
    assert figures.svnm == pytest.approx(0.3, abs=1e-4)
    assert figures.wtv == pytest.approx(0.4, abs=1e-4)
    turns = np.sort(np.real(np.roots(np.polyder(quintic))))
    assert figures.sinm == pytest.approx(np.polyval(quintic, turns[0]), rel=1e-3)
    assert figures.wtc == pytest.approx(-np.polyval(quintic, turns[-1]), rel=1e-3)


def test_ncurve_refuses_wrong_sense():
    v, i = ncurve_points()
    with pytest.raises(FigureError, match="starts positive"):
        ncurve_figures(v, -i)


def test_ncurve_refuses_a_single_crossing():
    v = np.linspace(0.0, 1.0, 101)
    with pytest.raises(FigureError, match="crosses zero 1 times"):
        ncurve_figures(v, v - 0.5)


# write trip

def ramp(trip, points=1001):
    """A bitline falling from 1 V to 0, with the cell flipping once it passes trip."""
    bl = np.linspace(1.0, 0.0, points)
    written = np.where(bl > trip, 0.9, 0.1)
    return bl, written, 1.0 - written


def test_write_trip_is_the_bitline_at_the_flip():
    assert write_trip(*ramp(0.42)) == pytest.approx(0.42, abs=1e-3)


def test_write_that_never_flips_fails():
    bl = np.linspace(1.0, 0.0, 101)
    with pytest.raises(FigureError, match="never flips"):
        write_trip(bl, np.full(101, 0.9), np.full(101, 0.1))


def test_write_from_the_wrong_state_fails():
    bl, written, other = ramp(0.42)
    with pytest.raises(FigureError, match="does not hold 1"):
        write_trip(bl, other, written)


def test_falling_ramp_finds_the_first_fall():
    time = np.arange(400)
    wave = np.concatenate([np.linspace(0, 1, 50), np.ones(50), np.linspace(1, 0, 200), np.zeros(100)])
    start, end = falling_ramp(wave)
    assert (start, end) == (100, 299)
    assert time[start] < time[end]


def test_falling_ramp_refuses_a_flat_line():
    with pytest.raises(FigureError, match="never falls"):
        falling_ramp(np.ones(10))


# retention

def test_retention_extrapolates_between_grid_supplies():
    supplies = [0.10, 0.12, 0.14, 0.16, 0.18]
    snms = [0.0, 0.0, 0.004, 0.012, 0.020]
    # 4 mV at 0.14 V rising 8 mV per 20 mV puts the zero at 0.13 V
    assert retention_voltage(supplies, snms) == pytest.approx(0.13, abs=1e-6)


def test_retention_never_goes_below_the_failing_supply():
    supplies = [0.10, 0.12, 0.14, 0.16]
    snms = [0.0, 0.010, 0.011, 0.012]
    assert retention_voltage(supplies, snms) == pytest.approx(0.10)


def test_retention_takes_the_highest_failure():
    # a failure above a passing supply sets the figure, whichever order the grid comes in
    supplies = [0.30, 0.28, 0.26, 0.24, 0.22, 0.20]
    snms = [0.030, 0.020, 0.0, 0.015, 0.010, 0.0]
    # the extrapolation from 0.28 V and 0.30 V reaches 0.24 V, so the failure at 0.26 V holds it
    assert retention_voltage(supplies, snms) == pytest.approx(0.26, abs=1e-6)
    assert retention_voltage(supplies[::-1], snms[::-1]) == pytest.approx(0.26, abs=1e-6)


def test_retention_fails_when_the_grid_starts_too_high():
    with pytest.raises(FigureError, match="lowest supply run"):
        retention_voltage([0.1, 0.2], [0.001, 0.002])


def test_retention_fails_when_the_cell_never_holds():
    with pytest.raises(FigureError, match="not positive"):
        retention_voltage([0.1, 0.2], [0.0, 0.0])


# curve files

def test_read_blocks_splits_on_headers(tmp_path):
    path = tmp_path / "hold.txt"
    path.write_text(" v-sweep v(q) v(vdd)\n0 1 1\n0.5 0.5 1\n1 0 1\n v-sweep v(q) v(vdd)\n0 0.5 0.5\n0.2 0.3 0.5\n0.5 0 0.5\n")
    blocks = read_blocks(path, 3)
    assert [block.shape for block in blocks] == [(3, 3), (3, 3)]
    assert blocks[1][0, 2] == 0.5


def test_read_blocks_fails_on_a_missing_file(tmp_path):
    with pytest.raises(FigureError, match="missing"):
        read_blocks(tmp_path / "absent.txt", 2)


@pytest.mark.parametrize("text, message", [
    ("", "no curve"),
    ("0 1\n1 0\n", "before any header"),
    (" v-sweep v(q)\n0 1\n0.5 nan\n1 0\n", "finite numbers"),
    (" v-sweep v(q)\n0 1\n0.5\n1 0\n", "expected 2"),
    (" v-sweep v(q) v(x)\n0 1\n", "header has 3"),
    (" v-sweep v(q)\n0 1\n1 0\n", "2 rows"),
])
def test_read_blocks_fails_on_garbled_files(tmp_path, text, message):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(FigureError, match=message):
        read_blocks(path, 2)
