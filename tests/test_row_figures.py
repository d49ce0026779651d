"""Row bench figures."""

from __future__ import annotations

import pytest

from sram import row_bench
from sram.row_bench import Cycle, edge_time
from sram.row_figures import (RowError, Waves, accesses_per_edge, glitch_mv, hold_errors, read_log, read_table,
                              run_figures, slowest, standby_word_lines, supply)

VDD = 1.62
STEP = 0.01


def blank(cycles: list[Cycle]) -> Waves:
    """A table of the schedule's length with every line at 0 V."""
    count = int(edge_time(len(cycles)) / STEP) + 1
    time = [index * STEP for index in range(count)]
    signals = {name: [0.0] * count for name in ("clk", "cs", "reset", "write_pulse")}
    return Waves(time, signals, [[0.0] * count for _ in range(row_bench.ROWS)])


def pulse(waves: Waves, line: list[float], start: float, stop: float, level: float = VDD) -> None:
    """Raise a line from start to stop (ns)."""
    for index in range(waves.index(start), waves.index(stop)):
        line[index] = level


def healthy(cycles: list[Cycle]) -> Waves:
    """The waves that a correct periphery gives: one pulse a cycle on its address, the write pulse with we."""
    waves = blank(cycles)
    for index, cycle in enumerate(cycles):
        if not cycle.access:
            continue
        edge = edge_time(index)
        pulse(waves, waves.word_lines[cycle.address], edge + 0.7, edge + 1.7)
        if cycle.we:
            pulse(waves, waves.signals["write_pulse"], edge + 0.5, edge + 1.7)
    return waves


@pytest.fixture
def cycles():
    return row_bench.schedule()


def test_a_healthy_run_gives_clean_figures(cycles):
    waves = healthy(cycles)
    print("checking a healthy run's counts")
    assert accesses_per_edge(waves, VDD, cycles) == 1
    assert hold_errors(waves, VDD, cycles) == 0
    assert standby_word_lines(waves, VDD, cycles) == 0
    assert glitch_mv(waves, cycles) == 0


def test_a_second_access_in_one_cycle_is_counted(cycles):
    waves = healthy(cycles)
    edge = edge_time(3)
    pulse(waves, waves.word_lines[3], edge + 2.5, edge + 3.0)
    assert accesses_per_edge(waves, VDD, cycles) == 2


def test_a_missing_access_is_counted(cycles):
    waves = healthy(cycles)
    waves.word_lines[4] = [0.0] * len(waves.time)
    assert accesses_per_edge(waves, VDD, cycles) == 0


def test_the_count_farthest_from_one_is_reported_in_both_orders(cycles):
    # a missing access early and a double one late, then the other way round
    for empty, double in ((2, 9), (9, 2)):
        waves = healthy(cycles)
        waves.word_lines[cycles[empty].address] = [0.0] * len(waves.time)
        edge = edge_time(double)
        pulse(waves, waves.word_lines[cycles[double].address], edge + 2.5, edge + 3.0)
        edge = edge_time(double)
        pulse(waves, waves.word_lines[(cycles[double].address + 1) % 16], edge + 2.5, edge + 3.0)
        assert accesses_per_edge(waves, VDD, cycles) == 3


def test_a_tie_reports_the_higher_count(cycles):
    waves = healthy(cycles)
    waves.word_lines[cycles[1].address] = [0.0] * len(waves.time)
    edge = edge_time(5)
    pulse(waves, waves.word_lines[cycles[5].address], edge + 2.5, edge + 3.0)
    assert accesses_per_edge(waves, VDD, cycles) == 2


def test_an_access_that_takes_the_next_address_is_an_error(cycles):
    index = 5
    waves = healthy(cycles)
    edge = edge_time(index)
    pulse(waves, waves.word_lines[cycles[index].address], edge, edge + 2.0, level=0.0)
    pulse(waves, waves.word_lines[cycles[index + 1].address], edge + 0.7, edge + 1.7)
    assert hold_errors(waves, VDD, cycles) == 1


def test_a_second_line_just_above_half_the_supply_is_an_error_and_just_below_is_not(cycles):
    index = 8
    edge = edge_time(index)
    other = cycles[index + 1].address
    waves = healthy(cycles)
    pulse(waves, waves.word_lines[other], edge + 0.7, edge + 0.8, level=0.5 * VDD + 0.01)
    assert hold_errors(waves, VDD, cycles) == 1
    waves = healthy(cycles)
    pulse(waves, waves.word_lines[other], edge + 0.7, edge + 0.8, level=0.5 * VDD - 0.01)
    assert hold_errors(waves, VDD, cycles) == 0


def test_a_write_pulse_that_follows_a_late_we_is_an_error(cycles):
    short = [i for i, cycle in enumerate(cycles) if cycle.kind == "short"]
    writing = next(i for i in short if cycles[i].we)
    reading = next(i for i in short if not cycles[i].we)

    # the write ends when we changes, before the reset
    waves = healthy(cycles)
    edge = edge_time(writing)
    pulse(waves, waves.signals["write_pulse"], edge + 0.8, edge + 1.7, level=0.0)
    assert hold_errors(waves, VDD, cycles) == 1

    # a read turns into a write when we changes
    waves = healthy(cycles)
    edge = edge_time(reading)
    pulse(waves, waves.signals["write_pulse"], edge + 0.9, edge + 1.4)
    assert hold_errors(waves, VDD, cycles) == 1


def test_a_word_line_in_standby_is_counted(cycles):
    index = next(i for i, cycle in enumerate(cycles) if not cycle.access)
    waves = healthy(cycles)
    edge = edge_time(index)
    pulse(waves, waves.word_lines[7], edge + 0.7, edge + 1.0)
    assert standby_word_lines(waves, VDD, cycles) == 1
    assert glitch_mv(waves, cycles) == pytest.approx(VDD * 1000)


def test_the_glitch_is_the_largest_excursion_in_both_orders(cycles):
    for first, second in ((0.12, 0.05), (0.05, 0.12)):
        waves = healthy(cycles)
        pulse(waves, waves.word_lines[0], edge_time(3) + 0.7, edge_time(3) + 0.9, level=first)
        pulse(waves, waves.word_lines[9], edge_time(5) + 0.7, edge_time(5) + 0.9, level=second)
        assert glitch_mv(waves, cycles) == pytest.approx(120)


def test_an_undershoot_counts_as_an_excursion(cycles):
    waves = healthy(cycles)
    pulse(waves, waves.word_lines[6], edge_time(2) + 0.7, edge_time(2) + 0.9, level=-0.09)
    assert glitch_mv(waves, cycles) == pytest.approx(90)


def test_the_selected_line_is_not_a_glitch(cycles):
    assert glitch_mv(healthy(cycles), cycles) == 0


def test_the_slowest_address_is_reported_in_both_orders():
    base = {f"clk_to_wl{row}_ps": 500.0 for row in range(16)}
    for slow in (0, 15):
        log = dict(base, **{f"clk_to_wl{slow}_ps": 612.5})
        assert slowest(log, "clk_to_wl") == 612.5


def test_a_missing_or_non_positive_delay_fails():
    log = {f"clk_to_wl{row}_ps": 500.0 for row in range(16)}
    del log["clk_to_wl7_ps"]
    with pytest.raises(RowError, match="clk_to_wl7_ps"):
        slowest(log, "clk_to_wl")
    log["clk_to_wl7_ps"] = -3.0
    with pytest.raises(RowError, match="not a positive"):
        slowest(log, "clk_to_wl")


def test_the_log_lines_and_the_supply_are_read():
    log = read_log("row_supply = 1.62\nclk_to_wl3_ps = 5.1e+02\nnoise\n")
    assert log == {"row_supply": 1.62, "clk_to_wl3_ps": 510.0}
    assert supply(log) == 1.62
    with pytest.raises(RowError, match="no row_supply"):
        supply({})
    with pytest.raises(RowError, match="out of range"):
        supply({"row_supply": 0.0})


def test_a_garbled_or_short_table_fails():
    header = "time " + " ".join(f"v{index}" for index in range(20)) + "\n"
    row = " ".join(["0"] * 21) + "\n"
    with pytest.raises(RowError, match="empty"):
        read_table("")
    with pytest.raises(RowError, match="columns"):
        read_table("time v(clk)\n0 0\n")
    with pytest.raises(RowError, match="line 3"):
        read_table(header + row + "1e-12 0 0\n")
    with pytest.raises(RowError, match="as a number"):
        read_table(header + row + row.replace("0", "x", 1))
    with pytest.raises(RowError, match="forward"):
        read_table(header + row + row)
    assert len(read_table(header + row + row.replace("0", "1e-12", 1)).time) == 2


def test_a_missing_folder_or_table_fails(tmp_path):
    with pytest.raises(RowError, match="missing"):
        run_figures(tmp_path)
    (tmp_path / "run.log").write_text("row_supply = 1.62\n")
    with pytest.raises(RowError, match="row_waves.txt is missing"):
        run_figures(tmp_path)
