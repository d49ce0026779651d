#!/usr/bin/env python3
"""Cycle deck costs."""

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# cycles that each deck runs: a write and a read
CYCLES = 2

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)", re.M)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)
TRANSIENT = re.compile(r"^Transient analysis time = ([0-9.eE+-]+)", re.M)
EQUATIONS = re.compile(r"^Circuit Equations = (\d+)", re.M)
READ_ERRORS = re.compile(r"^read_errors = ([0-9.eE+-]+)", re.M)
WALL = re.compile(r"Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): ([0-9:.]+)")
MOSFET = re.compile(r"\bsky130_fd_pr__[np]fet_01v8\b")


class CycleTimeError(RuntimeError):
    """A run that is missing, failed or cannot be read."""


@dataclass(frozen=True)
class Devices:
    mosfets: int
    resistors: int
    capacitors: int


@dataclass(frozen=True)
class CycleCost:
    name: str
    devices: Devices
    nodes: int
    equations: int
    reading: float
    operating_point: float
    transient: float
    simulator: float
    wall: float
    read_errors: int

    @property
    def setup(self) -> float:
        return self.reading + self.operating_point

    @property
    def per_cycle(self) -> float:
        return self.transient / CYCLES


def last_float(pattern: re.Pattern, text: str, what: str, source: Path) -> float:
    values = pattern.findall(text)
    if not values:
        raise CycleTimeError(f"{source}: no {what}")
    return float(values[-1])


def logical_lines(text: str) -> list[str]:
    """SPICE lines with their continuations joined and comments dropped."""
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def count_devices(cells: str, deck: str) -> Devices:
    """Devices of the deck, each subcircuit instance expanded."""
    subcircuits: dict[str, list[str]] = {}
    top: list[str] = []
    current = None
    for line in logical_lines(cells) + logical_lines(deck):
        word = line.split()[0].lower()
        if word == ".subckt":
            current = line.split()[1]
            subcircuits[current] = []
        elif word == ".ends":
            current = None
        elif word == ".control":
            current = "control"
        elif word == ".endc":
            current = None
        elif current == "control":
            continue
        else:
            (subcircuits[current] if current else top).append(line)

    def count(lines: list[str]) -> list[int]:
        totals = [0, 0, 0]
        for line in lines:
            first = line[0].lower()
            if first == "x" and MOSFET.search(line):
                totals[0] += 1
            elif first == "x":
                name = [word for word in line.split() if "=" not in word][-1]
                if name not in subcircuits:
                    raise CycleTimeError(f"instance of unknown subcircuit {name}: {line[:60]}")
                totals = [a + b for a, b in zip(totals, count(subcircuits[name]))]
            elif first == "r":
                totals[1] += 1
            elif first == "c":
                totals[2] += 1
        return totals

    return Devices(*count(top))


def count_nodes(log: str, source: Path) -> int:
    """Nodes in the initial transient solution, branch currents left out."""
    match = re.search(r"^Initial Transient Solution\n-+\n\s*\nNode\s+Voltage\n-+\s+-+\n(.*?)\n\s*\n", log,
                      re.M | re.S)
    if not match:
        raise CycleTimeError(f"{source}: no initial transient solution")
    rows = [line.split()[0] for line in match.group(1).splitlines() if line.strip()]
    return sum(1 for name in rows if not name.endswith("#branch"))


def wall_seconds(text: str, source: Path) -> float:
    match = WALL.search(text)
    if not match:
        raise CycleTimeError(f"{source}: no wall clock time")
    seconds = 0.0
    for part in match.group(1).split(":"):
        seconds = seconds * 60 + float(part)
    return seconds


def read_cost(folder: Path, timing: Path) -> CycleCost:
    """The cost of one signoff sim run, from its only run folder and its /usr/bin/time -v report."""
    runs = sorted(path.parent for path in folder.glob("spec/*/*/run.log"))
    if len(runs) != 1:
        raise CycleTimeError(f"{folder}: expected one run folder, found {len(runs)}")
    run = runs[0]
    log_path = run / "run.log"
    log = log_path.read_text(errors="replace")
    try:
        cells = (run / "cells.spice").read_text()
        deck = (run / "run.sp").read_text()
        timing_text = timing.read_text()
    except OSError as error:
        raise CycleTimeError(f"{run}: {error}") from None

    # split the simulator's time at the start of the transient
    elapsed = [float(value) for value in ELAPSED.findall(log)]
    if len(elapsed) < 2:
        raise CycleTimeError(f"{log_path}: expected the elapsed time before and after the transient")
    analysis = last_float(ANALYSIS, log, "total analysis time", log_path)
    transient = last_float(TRANSIENT, log, "transient analysis time", log_path)
    if not 0 < transient <= analysis:
        raise CycleTimeError(f"{log_path}: transient time {transient} s outside the analysis time {analysis} s")

    return CycleCost(
        name=run.parent.name, devices=count_devices(cells, deck), nodes=count_nodes(log, log_path),
        equations=int(last_float(EQUATIONS, log, "circuit equations", log_path)),
        reading=elapsed[0], operating_point=analysis - transient, transient=transient,
        simulator=elapsed[-1], wall=wall_seconds(timing_text, timing),
        read_errors=int(last_float(READ_ERRORS, log, "read_errors", log_path)))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path, help="signoff sim --out folders, each with FOLDER.time beside it")
    args = parser.parse_args(argv)

    # read every run, then print the table
    costs = []
    for folder in args.folders:
        try:
            costs.append(read_cost(folder, folder.with_name(folder.name + ".time")))
        except CycleTimeError as error:
            print(f"cycle_times: {error}", file=sys.stderr)
            return 1
    print(f"{'deck':<14} {'MOSFETs':>7} {'R':>6} {'C':>6} {'nodes':>6} {'equations':>9} {'read s':>7} "
          f"{'op s':>6} {'tran s':>7} {'s/cycle':>7} {'ngspice s':>9} {'wall s':>7} {'read errors':>11}")
    for cost in costs:
        print(f"{cost.name:<14} {cost.devices.mosfets:>7} {cost.devices.resistors:>6} {cost.devices.capacitors:>6} "
              f"{cost.nodes:>6} {cost.equations:>9} {cost.reading:>7.2f} {cost.operating_point:>6.2f} "
              f"{cost.transient:>7.2f} {cost.per_cycle:>7.2f} {cost.simulator:>9.2f} {cost.wall:>7.2f} "
              f"{cost.read_errors:>11}")

    # a deck that reads back wrong times a broken circuit
    broken = [cost.name for cost in costs if cost.read_errors]
    if broken:
        print(f"cycle_times: read errors in {', '.join(broken)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
