"""Sense-amplifier offset from the bench's bisection."""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

# the range and number of halvings that benches/offset.sp searches
LOW_MV = -100.0
HIGH_MV = 100.0
HALVINGS = 11

_STEP = re.compile(r"^offset_step\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class OffsetError(ValueError):
    """A search that cannot give an offset."""


@dataclass(frozen=True)
class Step:
    index: int
    difference_mv: float
    decision: bool


def read_steps(text: str) -> list[Step]:
    """The offset_step lines of an ngspice log, in order."""
    steps = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("offset_step"):
            continue
        match = _STEP.match(line)
        if match is None:
            raise OffsetError(f"line {number}: cannot read {line!r}")
        try:
            index, difference, decision = int(match.group(1)), float(match.group(2)), float(match.group(3))
        except ValueError:
            raise OffsetError(f"line {number}: cannot read {line!r}") from None
        if decision not in (0.0, 1.0):
            raise OffsetError(f"line {number}: decision {match.group(3)} is neither 0 nor 1")
        steps.append(Step(index, difference * 1000, decision == 1.0))
    return steps


def offset_mv(steps: list[Step]) -> float:
    """The input difference at which dout turns high, checked step by step against the search.

    The first two steps must find dout low at the bottom of the range and high at the top,
    otherwise the search is undecided. Every later step must try the middle of the range
    left by the steps before it. The offset is the middle of the last range.
    """
    expected = 2 + HALVINGS
    if len(steps) != expected:
        raise OffsetError(f"the search has {len(steps)} steps, not {expected}")
    if [step.index for step in steps] != list(range(expected)):
        raise OffsetError(f"the steps are numbered {[step.index for step in steps]}, not 0 to {expected - 1}")

    # check the two ends
    low, high = steps[0], steps[1]
    if abs(low.difference_mv - LOW_MV) > 1e-6 or abs(high.difference_mv - HIGH_MV) > 1e-6:
        raise OffsetError(f"the ends were tried at {low.difference_mv} and {high.difference_mv} mV, "
                          f"not {LOW_MV} and {HIGH_MV} mV")
    if low.decision == high.decision:
        state = "high" if low.decision else "low"
        raise OffsetError(f"undecided: dout is {state} at both {LOW_MV} and {HIGH_MV} mV")
    if low.decision:
        raise OffsetError("dout is high at the bottom of the range and low at its top, the wrong sense")

    # follow the halvings
    bottom, top = LOW_MV, HIGH_MV
    for step in steps[2:]:
        middle = (bottom + top) / 2
        if abs(step.difference_mv - middle) > 1e-3:
            raise OffsetError(f"step {step.index} tried {step.difference_mv} mV, not the middle {middle} mV")
        if step.decision:
            top = middle
        else:
            bottom = middle
    return (bottom + top) / 2


def run_figures(folder: Path) -> dict[str, float]:
    """The offset and its negation from one run's log."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise OffsetError(f"{log} is missing")
    offset = offset_mv(read_steps(log.read_text(errors="replace")))
    return {"offset_mv": offset, "negated_offset_mv": -offset}
