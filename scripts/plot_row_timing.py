#!/usr/bin/env python3
"""Draw the row periphery's timing diagram."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sram.row_bench import TIMING_SIGNALS  # noqa: E402

# drawing scale
LEFT = 130
TRACE_HEIGHT = 36
TRACE_GAP = 14
WIDTH = 760


def read_table(path: Path) -> tuple[list[float], list[list[float]]]:
    """Times in ns and each signal's samples from a wrdata table with one time column."""
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or len(lines[0]) != 1 + len(TIMING_SIGNALS):
        raise ValueError(f"{path}: expected a header of {1 + len(TIMING_SIGNALS)} columns")
    rows = [[float(field) for field in line] for line in lines[1:]]
    if len(rows) < 2:
        raise ValueError(f"{path}: no samples")
    return [row[0] * 1e9 for row in rows], [[row[1 + index] for row in rows] for index in range(len(TIMING_SIGNALS))]


def svg(times: list[float], traces: list[list[float]], supply: float, title: str) -> str:
    """One trace a signal, stacked, with a time axis in ns."""
    start, stop = times[0], times[-1]
    height = 40 + len(traces) * (TRACE_HEIGHT + TRACE_GAP) + 30
    scale = (WIDTH - LEFT - 20) / (stop - start)
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{height}" font-family="sans-serif" '
             'font-size="12">', '<rect width="100%" height="100%" fill="white"/>',
             f'<text x="{LEFT}" y="20" font-size="13">{title}</text>']
    for index, ((_, label), values) in enumerate(zip(TIMING_SIGNALS, traces)):
        base = 40 + index * (TRACE_HEIGHT + TRACE_GAP) + TRACE_HEIGHT
        points = " ".join(f"{LEFT + (time - start) * scale:.1f},{base - value / supply * TRACE_HEIGHT:.1f}"
                          for time, value in zip(times, values))
        parts += [f'<text x="8" y="{base - 10}">{label}</text>',
                  f'<line x1="{LEFT}" y1="{base}" x2="{WIDTH - 20}" y2="{base}" stroke="#ccc"/>',
                  f'<polyline fill="none" stroke="#1f4e9a" stroke-width="1.3" points="{points}"/>']

    # time axis, a tick each nanosecond
    axis = 40 + len(traces) * (TRACE_HEIGHT + TRACE_GAP) + 5
    for tick in range(int(start) + 1, int(stop) + 1):
        x = LEFT + (tick - start) * scale
        parts += [f'<line x1="{x:.1f}" y1="40" x2="{x:.1f}" y2="{axis}" stroke="#eee"/>',
                  f'<text x="{x - 4:.1f}" y="{axis + 14}">{tick}</text>']
    parts += [f'<text x="{WIDTH - 60}" y="{axis + 14}">ns</text>', "</svg>"]
    return "\n".join(parts) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Draw the timing diagram from the row_timing run's table.")
    parser.add_argument("table", type=Path)
    parser.add_argument("out", type=Path)
    parser.add_argument("--supply", type=float, default=1.62)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    # read, draw and write
    times, traces = read_table(args.table)
    args.out.write_text(svg(times, traces, args.supply, args.title))
    print(f"plot_row_timing: wrote {args.out} from {len(times)} samples")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
