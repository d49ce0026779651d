"""Sense-amplifier offset from the bench's bisection."""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

# the range and number of halvings that benches/offset.sp searches
LOW_MV = -100.0
HIGH_MV = 100.0
HALVINGS = 11

# a held difference may stray from its target by this share plus this many mV
HELD_SHARE = 0.5
HELD_SLACK_MV = 2.0

_STEP = re.compile(r"^offset_step\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class OffsetError(ValueError):
    """A search that cannot give an offset."""


@dataclass(frozen=True)
class Step:
    index: int
    difference_mv: float
    held_mv: float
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
            index = int(match.group(1))
            difference, held, decision = (float(match.group(k)) for k in (2, 3, 4))
        except ValueError:
            raise OffsetError(f"line {number}: cannot read {line!r}") from None
        if decision not in (0.0, 1.0):
            raise OffsetError(f"line {number}: decision {match.group(4)} is neither 0 nor 1")
        steps.append(Step(index, difference * 1000, held * 1000, decision == 1.0))
    return steps


def check_held(steps: list[Step]) -> None:
    """Each held difference near its target, and the held differences in the targets' order."""
    for step in steps:
        allowed = HELD_SHARE * abs(step.difference_mv) + HELD_SLACK_MV
        if abs(step.held_mv - step.difference_mv) > allowed:
            raise OffsetError(f"step {step.index} held {step.held_mv:.3f} mV for a target of "
                              f"{step.difference_mv:.3f} mV, more than {allowed:.3f} mV away")
    ordered = sorted(steps, key=lambda step: step.difference_mv)
    for lower, upper in zip(ordered, ordered[1:]):
        if upper.held_mv < lower.held_mv:
            raise OffsetError(f"step {upper.index} held {upper.held_mv:.3f} mV, less than the "
                              f"{lower.held_mv:.3f} mV of step {lower.index} with a smaller target")


def offset_mv(steps: list[Step]) -> float:
    """The held bitline difference at which dout turns high, checked step by step against the search.

    The first two steps must find dout low at the bottom of the range and high at the top,
    otherwise the search is undecided. Every later step must try the middle of the range
    left by the steps before it. The offset is the middle of the differences that the
    bitlines held at the two steps that bound the last range.
    """
    expected = 2 + HALVINGS
    if len(steps) != expected:
        raise OffsetError(f"the search has {len(steps)} steps, not {expected}")
    if [step.index for step in steps] != list(range(expected)):
        raise OffsetError(f"the steps are numbered {[step.index for step in steps]}, not 0 to {expected - 1}")
    check_held(steps)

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
    bottom, top = low, high
    for step in steps[2:]:
        middle = (bottom.difference_mv + top.difference_mv) / 2
        if abs(step.difference_mv - middle) > 1e-3:
            raise OffsetError(f"step {step.index} tried {step.difference_mv} mV, not the middle {middle} mV")
        if step.decision:
            top = step
        else:
            bottom = step
    return (bottom.held_mv + top.held_mv) / 2


def run_figures(folder: Path) -> dict[str, float]:
    """The offset and its negation from one run's log."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise OffsetError(f"{log} is missing")
    offset = offset_mv(read_steps(log.read_text(errors="replace")))
    return {"offset_mv": offset, "negated_offset_mv": -offset}
