"""Bitcell bench figures against second methods, at tt, 1.62 V, 25 C without mismatch."""

from pathlib import Path

import numpy as np
import pytest

from sram.bitcell_figures import bench_figures, ncurve_figures, read_curve
from sram.simulate import assemble, model_header, printed, run_ngspice
from sram.sizing import candidate_netlist, chosen_sizes

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "benches" / "bitcell.sp"
PROCESS, TEMP, SUPPLY = "tt", 25, 1.62


def header():
    return model_header(PROCESS, TEMP, SUPPLY)


def size_params(sizes):
    values = " ".join(f"{name}={value / 1000:g}" for name, value in vars(sizes).items())
    return f".param {values}\n"


def skewed_netlist(sizes):
    """The cell with its left pull-down at the access width, so that one state is weaker."""
    netlist = candidate_netlist(sizes)
    left = f"XMpdl q qb vss vss sky130_fd_pr__nfet_01v8 L={sizes.pulldown_l / 1000:g} W={sizes.pulldown_w / 1000:g}"
    assert left in netlist
    return netlist.replace(left, f"XMpdl q qb vss vss sky130_fd_pr__nfet_01v8 L={sizes.pulldown_l / 1000:g} "
                                 f"W={sizes.access_w / 1000:g}")


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The bitcell bench on the chosen sizes: its figures and its run folder."""
    folder = tmp_path_factory.mktemp("bench")
    print(f"bitcell methods: running the bench in {folder}")
    run_ngspice(assemble(BENCH, header(), candidate_netlist(chosen_sizes())), folder)
    values, omitted = bench_figures(folder)
    assert omitted == {}
    return values, folder


def flip_at(drive, holding, other):
    """Drive value at which the node that started high first drops below the other."""
    difference = holding - other
    if difference[0] <= 0:
        raise AssertionError("the noise sweep did not start in the expected state")
    flipped = np.flatnonzero(difference < 0)
    if flipped.size == 0:
        raise AssertionError("the noise sweep never flipped the cell")
    k = int(flipped[0])
    return float(drive[k - 1] + drive[k]) / 2


def test_read_snm_matches_noise_sources(bench, tmp_path):
    figures, _ = bench
    run_ngspice(assemble(CASES / "bitcell_noise.sp", header(), size_params(chosen_sizes())), tmp_path)
    up = read_curve(tmp_path / "noise_up.txt", 3)
    down = read_curve(tmp_path / "noise_down.txt", 3)
    # rising noise flips the state q = 0 (qb high), falling noise the state q = 1
    q_low = flip_at(up[:, 0], up[:, 2], up[:, 1])
    q_high = -flip_at(down[:, 0], down[:, 1], down[:, 2])
    noise_snm_mv = 1e3 * min(q_low, q_high)
    print(f"bitcell methods: butterfly {figures['read_snm_mv']:.1f} mV, noise sources {noise_snm_mv:.1f} mV")
    assert figures["read_snm_mv"] == pytest.approx(noise_snm_mv, abs=5.0)


@pytest.mark.parametrize("offset_mv, flips", [(15, False), (-15, True)])
def test_write_trip_matches_transient_writes(bench, tmp_path, offset_mv, flips):
    figures, _ = bench
    level = (figures["write_trip_mv"] + offset_mv) / 1e3
    netlist = candidate_netlist(chosen_sizes())
    output = run_ngspice(assemble(CASES / "bitcell_write_step.sp", header(), netlist, f".param level={level:.4f}\n"),
                         tmp_path)
    q, qb = printed(output, "q_end"), printed(output, "qb_end")
    print(f"bitcell methods: bl held at {level:.4f} V for 20 ns leaves q = {q:.3f} V, qb = {qb:.3f} V")
    assert (q < qb) == flips


def equilibria(folder):
    """The q of each crossing of the two read butterfly curves."""
    read_q = read_curve(folder / "read_q.txt", 3)
    read_qb = read_curve(folder / "read_qb.txt", 2)
    q, qb_seen = read_q[:, 0], read_q[:, 1]
    # q that the left inverter gives back for the qb of the right one
    returned = np.interp(qb_seen, read_qb[:, 0], read_qb[:, 1])
    gap = q - returned
    points = []
    for k in np.flatnonzero(np.sign(gap[:-1]) != np.sign(gap[1:])):
        points.append(float(q[k] - gap[k] * (q[k + 1] - q[k]) / (gap[k + 1] - gap[k])))
    return points


def test_ncurve_crossings_match_butterfly_intersections(bench):
    figures, folder = bench
    points = equilibria(folder)
    assert len(points) == 3
    low, middle, high = points
    assert figures["svnm_mv"] == pytest.approx(1e3 * (middle - low), abs=2.0)
    assert figures["wtv_mv"] == pytest.approx(1e3 * (high - middle), abs=2.0)


def test_ncurve_current_matches_supply_currents(bench, tmp_path):
    figures, _ = bench
    run_ngspice(assemble(CASES / "bitcell_ncurve_kcl.sp", header(), candidate_netlist(chosen_sizes())), tmp_path)
    data = read_curve(tmp_path / "kcl.txt", 3)
    forced = ncurve_figures(data[:, 0], data[:, 1])
    summed = ncurve_figures(data[:, 0], data[:, 2])
    assert summed.sinm == pytest.approx(forced.sinm, rel=1e-3)
    assert summed.wtc == pytest.approx(forced.wtc, rel=1e-3)
    assert figures["sinm_ua"] == pytest.approx(1e6 * summed.sinm, rel=0.01)
    assert figures["wtc_ua"] == pytest.approx(1e6 * summed.wtc, rel=0.01)


def test_retention_matches_hold_ncurve_states(tmp_path):
    # The hold N-curve of the intact cell crosses zero three times while the cell
    # holds two states and once below the retention voltage.
    netlist = skewed_netlist(chosen_sizes())
    run_ngspice(assemble(BENCH, header(), netlist), tmp_path / "bench")
    values, omitted = bench_figures(tmp_path / "bench")
    assert omitted == {}
    drv = values["drv_mv"] / 1e3
    print(f"bitcell methods: skewed cell retention voltage {1e3 * drv:.1f} mV")
    crossings = {}
    for level in (drv + 0.005, drv - 0.005):
        folder = tmp_path / f"hold_{round(1e3 * level)}"
        run_ngspice(assemble(CASES / "bitcell_hold_ncurve.sp", header(), netlist, f".param level={level:.4f}\n"),
                    folder)
        current = read_curve(folder / "hold_ncurve.txt", 2)[:, 1]
        crossings[level] = int(np.count_nonzero(np.diff(np.sign(current[current != 0])) != 0))
        print(f"bitcell methods: hold N-curve at {1e3 * level:.1f} mV crosses zero {crossings[level]} times")
    assert crossings[drv + 0.005] == 3
    assert crossings[drv - 0.005] == 1
