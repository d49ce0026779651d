"""Bitcell bench post-processing tests on written curve files."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sram.bitcell_figures import FigureError, bench_figures

ROOT = Path(__file__).resolve().parent.parent
SUPPLY = 1.0


def transfer(x, low, high, supply=SUPPLY):
    return np.interp(x, [low * supply, high * supply], [supply, 0.0])


def write_file(path, columns, blocks):
    lines = []
    for block in blocks:
        lines.append(" ".join(columns))
        lines += [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(block)]
    path.write_text("\n".join(lines) + "\n")


def write_bench(folder, trip_bl=0.45, trip_blb=0.40, holds=(1.0, 0.3, 0.2, 0.1)):
    """Curve files as the bench writes them, for a cell on a 1 V supply."""
    forced = np.linspace(-0.1, 1.1, 481)
    current = 1e-4 * (forced - 0.2) * (forced - 0.7) * (forced - 1.0)
    write_file(folder / "read_q.txt", ["v-sweep", "v(xdut.qb)", "current_q"],
               [(forced, transfer(forced, 0.3, 0.5), current)])
    write_file(folder / "read_qb.txt", ["v-sweep", "v(xdut.q)"], [(forced, transfer(forced, 0.3, 0.5))])

    # the transient: blb rises, bl falls, bl rises, blb falls
    time = np.linspace(0.0, 1035e-9, 4141)
    bl = np.interp(time, [0, 10e-9, 510e-9, 515e-9, 520e-9], [1, 1, 0, 0, 1])
    blb = np.interp(time, [0, 1e-9, 5e-9, 530e-9, 1030e-9], [0, 0, 1, 1, 0])
    q = np.where((time > 10e-9) & (bl < trip_bl) | (time > 520e-9), 0.1, 0.9)
    q = np.where((time > 530e-9) & (blb < trip_blb), 0.9, q)
    write_file(folder / "write.txt", ["time", "v(bl)", "v(blb)", "v(xdut.q)", "v(xdut.qb)"],
               [(time, bl, blb, q, 1.0 - q)])

    # hold curves: the lobes shrink with the supply and close below 0.15 V
    blocks_q, blocks_qb = [], []
    for supply in holds:
        sweep = np.linspace(-0.1 * supply, 1.1 * supply, 121)
        if supply > 0.15:
            shape = transfer(sweep, 0.45, 0.55, supply)
        else:
            shape = 0.6 * supply - 0.2 * np.clip(sweep, 0, supply)
        blocks_q.append((sweep, shape, np.full_like(sweep, supply)))
        blocks_qb.append((sweep, shape, np.full_like(sweep, supply)))
    write_file(folder / "hold_q.txt", ["v-sweep", "v(xdut.qb)", "v(vdd)"], blocks_q)
    write_file(folder / "hold_qb.txt", ["v-sweep", "v(xdut.q)", "v(vdd)"], blocks_qb)


def test_bench_figures_from_curve_files(tmp_path):
    write_bench(tmp_path)
    values, omitted = bench_figures(tmp_path)
    assert omitted == {}
    # An inverter falling from 0.3 V to 0.5 V leaves a square of side s with its lower
    # corner at qb = 0.5 V and its upper corner on the fall: 0.5 + s = 2.5 - 5 s, s = 1/3 V.
    assert values["read_snm_mv"] == pytest.approx(333.3, abs=1)
    assert values["hold_snm_mv"] == pytest.approx(450, abs=2)
    assert values["svnm_mv"] == pytest.approx(500, abs=1)
    assert values["wtv_mv"] == pytest.approx(300, abs=1)
    assert values["sinm_ua"] > 0 and values["wtc_ua"] > 0
    assert values["drv_mv"] == pytest.approx(150, abs=50)


@pytest.mark.parametrize("trip_bl, trip_blb", [(0.45, 0.40), (0.40, 0.45)])
def test_bench_reports_the_weaker_write_side(tmp_path, trip_bl, trip_blb):
    write_bench(tmp_path, trip_bl, trip_blb)
    assert bench_figures(tmp_path)[0]["write_trip_mv"] == pytest.approx(400, abs=1)


def test_bench_fails_on_a_missing_file(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "write.txt").unlink()
    with pytest.raises(FigureError, match="missing"):
        bench_figures(tmp_path)


def test_bench_fails_on_hold_curves_out_of_step(tmp_path):
    write_bench(tmp_path)
    lines = (tmp_path / "hold_qb.txt").read_text().splitlines()
    (tmp_path / "hold_qb.txt").write_text("\n".join(lines[:122]) + "\n")
    with pytest.raises(FigureError, match="hold curves"):
        bench_figures(tmp_path)


def test_post_script_prints_figures_and_fails_on_garbage(tmp_path):
    write_bench(tmp_path)
    script = ROOT / "benches" / "bitcell_post.py"
    good = subprocess.run([sys.executable, str(script), str(tmp_path)], capture_output=True, text=True)
    assert good.returncode == 0
    assert "read_snm_mv = " in good.stdout and "drv_mv = " in good.stdout
    (tmp_path / "read_q.txt").write_text(" v-sweep v(xdut.qb) current_q\n0 1 x\n")
    bad = subprocess.run([sys.executable, str(script), str(tmp_path)], capture_output=True, text=True)
    assert bad.returncode != 0
    assert bad.stdout == ""


def test_hold_scan_stops_at_the_first_single_state(tmp_path):
    # a turned curve below the first supply that holds one state does not decide anything
    write_bench(tmp_path, holds=(1.0, 0.3, 0.2, 0.1, 0.05))
    lines = (tmp_path / "hold_q.txt").read_text().splitlines()
    block = 4 * 122
    row = lines[block + 60].split()
    lines[block + 60] = " ".join([row[0], "0.9", row[2]])
    (tmp_path / "hold_q.txt").write_text("\n".join(lines) + "\n")
    assert bench_figures(tmp_path)[0]["drv_mv"] == pytest.approx(150, abs=50)


def test_bench_fails_on_rising_hold_supplies(tmp_path):
    write_bench(tmp_path, holds=(1.0, 0.2, 0.3, 0.1))
    with pytest.raises(FigureError, match="must fall"):
        bench_figures(tmp_path)


def test_a_retention_grid_that_cannot_be_judged_leaves_out_only_that_figure(tmp_path):
    # strays above the supply across a bistable grid supply spoil the retention voltage alone
    write_bench(tmp_path)
    lines = (tmp_path / "hold_q.txt").read_text().splitlines()
    for row in range(1 * 122 + 20, 1 * 122 + 60):
        fields = lines[row].split()
        lines[row] = " ".join([fields[0], "0.5", fields[2]])
    (tmp_path / "hold_q.txt").write_text("\n".join(lines) + "\n")
    values, omitted = bench_figures(tmp_path)
    assert "drv_mv" not in values and "break the fall" in omitted["drv_mv"]
    assert values["read_snm_mv"] == pytest.approx(333.3, abs=1)
    script = ROOT / "benches" / "bitcell_post.py"
    result = subprocess.run([sys.executable, str(script), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0
    assert "drv_mv" not in result.stdout and "drv_mv is not given" in result.stderr
