"""Cycle deck cost report."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import cycle_times  # noqa: E402

CELLS = """\
* The cells of bench cycle_pair
.subckt pair a b vdd vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 a b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
R0 a a__1 10
C0 a 0 1f
C1 b 0 1f
.ends pair
"""

DECK = """\
two pairs
.include cells.spice
xpair0 a0 b0 vdd vss pair
xpair1 a1 b1
+ vdd vss pair
xload0 vdd vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cdout0 a0 0 20f
.control
let c1 = 1
.endc
.end
"""

LOG = """\
Total analysis time (seconds) = 0
Total elapsed time (seconds) = 1.250
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
a0                                        1.62
b0                                           0
vdd#branch                         -1.2e-06


No. of Data Rows : 349
Total elapsed time (seconds) = 6.500
Circuit Equations = 2975
Total analysis time (seconds) = 4.75
Transient analysis time = 4.5
read_errors = 0
"""

TIMING = """\
\tCommand being timed: "taskset -c 0,1 signoff sim build/cycle.toml cycle_pair"
\tElapsed (wall clock) time (h:mm:ss or m:ss): 1:09.25
\tExit status: 0
"""


def make_run(tmp_path: Path, log: str = LOG, timing: str | None = TIMING) -> Path:
    folder = tmp_path / "cycle_pair"
    run = folder / "spec" / "cycle_pair" / "ss_125C_1v62"
    run.mkdir(parents=True)
    (run / "run.log").write_text(log)
    (run / "run.sp").write_text(DECK)
    (run / "cells.spice").write_text(CELLS)
    if timing is not None:
        (tmp_path / "cycle_pair.time").write_text(timing)
    return folder


def test_cost_of_a_run(tmp_path):
    folder = make_run(tmp_path)
    cost = cycle_times.read_cost(folder, tmp_path / "cycle_pair.time")
    print(cost)
    assert cost.devices == cycle_times.Devices(mosfets=5, resistors=2, capacitors=5)
    assert cost.nodes == 2
    assert cost.equations == 2975
    assert cost.reading == pytest.approx(1.25)
    assert cost.operating_point == pytest.approx(0.25)
    assert cost.setup == pytest.approx(1.5)
    assert cost.per_cycle == pytest.approx(2.25)
    assert cost.wall == pytest.approx(69.25)
    assert cycle_times.main([str(folder)]) == 0


def test_hours_in_the_wall_time(tmp_path):
    assert cycle_times.wall_seconds("Elapsed (wall clock) time (h:mm:ss or m:ss): 1:02:03", tmp_path) == 3723


def test_read_errors_fail_the_report(tmp_path):
    folder = make_run(tmp_path, LOG.replace("read_errors = 0", "read_errors = 1"))
    assert cycle_times.main([str(folder)]) == 1


@pytest.mark.parametrize("missing", ["Transient analysis time", "Circuit Equations", "read_errors",
                                     "Initial Transient Solution"])
def test_garbled_log_fails(tmp_path, missing):
    log = "\n".join(line for line in LOG.splitlines() if not line.startswith(missing))
    folder = make_run(tmp_path, log)
    with pytest.raises(cycle_times.CycleTimeError):
        cycle_times.read_cost(folder, tmp_path / "cycle_pair.time")
    assert cycle_times.main([str(folder)]) == 1


def test_one_elapsed_time_fails(tmp_path):
    log = LOG.replace("Total elapsed time (seconds) = 1.250\n", "")
    with pytest.raises(cycle_times.CycleTimeError, match="before and after"):
        cycle_times.read_cost(make_run(tmp_path, log), tmp_path / "cycle_pair.time")


def test_transient_longer_than_the_analysis_fails(tmp_path):
    log = LOG.replace("Transient analysis time = 4.5", "Transient analysis time = 4.8")
    with pytest.raises(cycle_times.CycleTimeError, match="outside"):
        cycle_times.read_cost(make_run(tmp_path, log), tmp_path / "cycle_pair.time")


def test_missing_timing_fails(tmp_path):
    folder = make_run(tmp_path, timing=None)
    assert cycle_times.main([str(folder)]) == 1


def test_garbled_timing_fails(tmp_path):
    folder = make_run(tmp_path, timing="Command terminated by signal 9\n")
    with pytest.raises(cycle_times.CycleTimeError, match="wall clock"):
        cycle_times.read_cost(folder, tmp_path / "cycle_pair.time")


def test_missing_run_fails(tmp_path):
    assert cycle_times.main([str(tmp_path / "cycle_array8")]) == 1


def test_unknown_subcircuit_fails():
    with pytest.raises(cycle_times.CycleTimeError, match="unknown subcircuit"):
        cycle_times.count_devices(CELLS, "deck\nxpair0 a b vdd vss column_pair\n.end\n")
