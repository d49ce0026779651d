#!/usr/bin/env python3
"""Bench wall times.

Usage: python3 scripts/bench_times.py [SPEC_FOLDER] [--bench NAME ...]
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

SPEC_FOLDER = Path("build/signoff/sram16x16/spec")


class BenchTimeError(RuntimeError):
    """A bench's run folders are missing or cannot be timed."""


@dataclass(frozen=True)
class RunTime:
    name: str
    start: float
    end: float

    @property
    def seconds(self) -> float:
        return self.end - self.start


@dataclass(frozen=True)
class BenchTime:
    bench: str
    runs: list[RunTime]

    @property
    def wall(self) -> float:
        """From the first run's deck to the last run's final output."""
        return max(run.end for run in self.runs) - min(run.start for run in self.runs)

    @property
    def slowest(self) -> RunTime:
        return max(self.runs, key=lambda run: run.seconds)


def time_run(folder: Path) -> RunTime:
    """A run starts when signoff writes its deck and ends with its last log."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise BenchTimeError(f"{folder} has no run.sp, so its start is unknown")
    logs = [path for path in (folder / "run.log", folder / "post.log") if path.is_file()]
    if not logs:
        raise BenchTimeError(f"{folder} has no run.log, so the run did not finish")
    start = deck.stat().st_mtime
    end = max(path.stat().st_mtime for path in logs)
    if end < start:
        raise BenchTimeError(f"{folder}: its log is older than its deck")
    return RunTime(folder.name, start, end)


def time_bench(folder: Path) -> BenchTime:
    if not folder.is_dir():
        raise BenchTimeError(f"{folder} does not exist, so the bench did not run")
    runs = [time_run(run) for run in sorted(folder.iterdir()) if run.is_dir()]
    if not runs:
        raise BenchTimeError(f"{folder} holds no run folder")
    return BenchTime(folder.name, runs)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Print the wall time of every bench that signoff ran.")
    parser.add_argument("spec_folder", nargs="?", type=Path, default=SPEC_FOLDER)
    parser.add_argument("--bench", action="append", default=[], help="a bench that must have run")
    args = parser.parse_args(argv)

    # find the benches
    if not args.spec_folder.is_dir():
        print(f"bench_times: {args.spec_folder} does not exist", file=sys.stderr)
        return 1
    names = sorted({path.name for path in args.spec_folder.iterdir() if path.is_dir()} | set(args.bench))
    if not names:
        print(f"bench_times: {args.spec_folder} holds no bench", file=sys.stderr)
        return 1

    # time each one
    print(f"{'bench':<16} {'runs':>5} {'wall s':>8} {'run s, mean':>12} {'slowest run':>32}")
    for name in names:
        try:
            bench = time_bench(args.spec_folder / name)
        except BenchTimeError as error:
            print(f"bench_times: {error}", file=sys.stderr)
            return 1
        mean = sum(run.seconds for run in bench.runs) / len(bench.runs)
        slowest = bench.slowest
        print(f"{name:<16} {len(bench.runs):>5} {bench.wall:>8.1f} {mean:>12.1f} "
              f"{slowest.name + f' {slowest.seconds:.1f} s':>32}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
