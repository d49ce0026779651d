"""Bench wall-time report tests."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bench_times  # noqa: E402


def make_run(folder: Path, name: str, start: float, end: float, log: str = "run.log") -> Path:
    run = folder / name
    run.mkdir(parents=True)
    (run / "run.sp").write_text("* deck\n")
    os.utime(run / "run.sp", (start, start))
    if log:
        (run / log).write_text("done\n")
        os.utime(run / log, (end, end))
    return run


def test_wall_time_spans_all_runs(tmp_path):
    bench = tmp_path / "column"
    make_run(bench, "tt_sample_0", 1000.0, 1030.0)
    make_run(bench, "ss_sample_0", 1005.0, 1050.0)
    timed = bench_times.time_bench(bench)
    print("wall:", timed.wall)
    assert timed.wall == pytest.approx(50.0)


@pytest.mark.parametrize("durations", [(10.0, 40.0), (40.0, 10.0)])
def test_slowest_run_in_either_order(tmp_path, durations):
    bench = tmp_path / "column"
    make_run(bench, "a", 0.0, durations[0])
    make_run(bench, "b", 0.0, durations[1])
    slowest = bench_times.time_bench(bench).slowest
    assert slowest.seconds == max(durations)
    assert slowest.name == ("a" if durations[0] > durations[1] else "b")


def test_post_log_ends_the_run(tmp_path):
    run = make_run(tmp_path / "column", "a", 0.0, 10.0)
    (run / "post.log").write_text("figures\n")
    os.utime(run / "post.log", (12.0, 12.0))
    assert bench_times.time_run(run).seconds == pytest.approx(12.0)


def test_missing_bench_folder_fails(tmp_path):
    with pytest.raises(bench_times.BenchTimeError, match="does not exist"):
        bench_times.time_bench(tmp_path / "column")


def test_run_without_deck_fails(tmp_path):
    (tmp_path / "column" / "a").mkdir(parents=True)
    with pytest.raises(bench_times.BenchTimeError, match="no run.sp"):
        bench_times.time_bench(tmp_path / "column")


def test_run_without_log_fails(tmp_path):
    make_run(tmp_path / "column", "a", 0.0, 1.0, log="")
    with pytest.raises(bench_times.BenchTimeError, match="did not finish"):
        bench_times.time_bench(tmp_path / "column")


def test_log_older_than_deck_fails(tmp_path):
    make_run(tmp_path / "column", "a", 10.0, 5.0)
    with pytest.raises(bench_times.BenchTimeError, match="older"):
        bench_times.time_bench(tmp_path / "column")


def test_bench_that_did_not_run_fails(tmp_path, capsys):
    make_run(tmp_path / "bitcell", "a", 0.0, 1.0)
    assert bench_times.main([str(tmp_path), "--bench", "column"]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_report_lists_each_bench(tmp_path, capsys):
    make_run(tmp_path / "bitcell", "a", 0.0, 3.0)
    make_run(tmp_path / "offset", "a", 0.0, 1.0)
    assert bench_times.main([str(tmp_path), "--bench", "bitcell"]) == 0
    out = capsys.readouterr().out
    assert "bitcell" in out and "offset" in out


def test_missing_spec_folder_fails(tmp_path):
    assert bench_times.main([str(tmp_path / "none")]) == 1
