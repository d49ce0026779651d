"""Row bench figures."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

from sram.row_bench import FIRST_EDGE, PERIOD, RESET_DELAY, ROWS, Cycle, edge_time, schedule

TABLE = "row_waves.txt"
SIGNALS = ["clk", "cs", "reset", "write_pulse"]

# a word line or the write pulse counts as high above half the supply
HIGH_FRACTION = 0.5

# glitches are looked for from this long before the first edge (ns), after the power-up reset
SETTLE = 1.0


class RowError(ValueError):
    """A bench output that cannot give a figure."""


@dataclass
class Waves:
    """The written table: times in ns, each signal and each word line's far end in volts."""

    time: list[float]
    signals: dict[str, list[float]]
    word_lines: list[list[float]]

    def index(self, time: float) -> int:
        """The first sample at or after time."""
        low, high = 0, len(self.time)
        while low < high:
            middle = (low + high) // 2
            if self.time[middle] < time:
                low = middle + 1
            else:
                high = middle
        return low


def _number(text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise RowError(f"cannot read {text!r} as a number") from None
    if not math.isfinite(value):
        raise RowError(f"the table holds {text}")
    return value


def read_table(text: str) -> Waves:
    """Read the table that wrdata wrote with one time column and vector names."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise RowError("the table is empty")
    header = lines[0].split()
    expected = 1 + len(SIGNALS) + ROWS
    if len(header) != expected:
        raise RowError(f"the table's header has {len(header)} columns, not {expected}")
    columns: list[list[float]] = [[] for _ in range(expected)]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != expected:
            raise RowError(f"line {number} of the table has {len(fields)} columns, not {expected}")
        for column, field in zip(columns, fields):
            column.append(_number(field))
    time = [value * 1e9 for value in columns[0]]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise RowError("the table's times do not run forward")
    signals = dict(zip(SIGNALS, columns[1:1 + len(SIGNALS)]))
    return Waves(time, signals, columns[1 + len(SIGNALS):])


_PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def read_log(text: str) -> dict[str, float]:
    """The name = value lines of the run log."""
    values: dict[str, float] = {}
    for line in text.splitlines():
        match = _PRINTED.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return values


def pulses(values: list[float], start: int, stop: int, level: float) -> int:
    """Rising crossings of level between two sample indices, counting a window that opens high as one."""
    count = 1 if start < stop and values[start] > level else 0
    for index in range(start + 1, stop):
        if values[index - 1] <= level < values[index]:
            count += 1
    return count


def high_throughout(values: list[float], start: int, stop: int, level: float) -> bool:
    return all(value > level for value in values[start:stop])


def window(waves: Waves, index: int, cycles: list[Cycle]) -> tuple[int, int]:
    """Sample indices of a cycle, from its rising edge to the next."""
    stop = edge_time(index + 1) if index + 1 < len(cycles) else waves.time[-1] + 1
    return waves.index(edge_time(index)), waves.index(stop)


def supply(log: dict[str, float]) -> float:
    if "row_supply" not in log:
        raise RowError("the log has no row_supply line")
    value = log["row_supply"]
    if not 1.0 < value < 2.5:
        raise RowError(f"the supply {value} V is out of range")
    return value


def accesses_per_edge(waves: Waves, vdd: float, cycles: list[Cycle] | None = None) -> int:
    """Word-line pulses after each rising edge with cs high; the count farthest from one, the higher on a tie."""
    cycles = cycles or schedule()
    counts = []
    for index, cycle in enumerate(cycles):
        if not cycle.access:
            continue
        start, stop = window(waves, index, cycles)
        counts.append(sum(pulses(line, start, stop, HIGH_FRACTION * vdd) for line in waves.word_lines))
    if not counts:
        raise RowError("the schedule has no access")
    return max(counts, key=lambda count: (abs(count - 1), count))


def _selected(waves: Waves, index: int, cycle: Cycle, vdd: float, cycles: list[Cycle]) -> bool:
    """Whether exactly the expected word line pulsed once in the cycle and no other crossed half the supply."""
    start, stop = window(waves, index, cycles)
    level = HIGH_FRACTION * vdd
    for row, line in enumerate(waves.word_lines):
        count = pulses(line, start, stop, level)
        if count != (1 if row == cycle.address else 0):
            return False
    return True


def hold_errors(waves: Waves, vdd: float, cycles: list[Cycle] | None = None) -> int:
    """Accesses that moved or took inputs that changed after their edge.

    The next cycle's inputs change 50 ps after a normal cycle's edge, and during a short
    cycle's access after clk has fallen. In every access the word line of the address
    latched at the edge must pulse once, no other may cross half the supply, and the write
    pulse must follow the latched we: high without a break from its rise until the reset,
    or not at all.
    """
    cycles = cycles or schedule()
    errors = 0
    level = HIGH_FRACTION * vdd
    pulse = waves.signals["write_pulse"]
    for index, cycle in enumerate(cycles):
        if not cycle.access:
            continue
        if not _selected(waves, index, cycle, vdd, cycles):
            errors += 1
            continue
        start, stop = window(waves, index, cycles)
        reset = waves.index(edge_time(index) + RESET_DELAY)
        if cycle.we:
            rises = pulses(pulse, start, stop, level)
            first = next((sample for sample in range(start, reset) if pulse[sample] > level), None)
            if rises != 1 or first is None or not high_throughout(pulse, first, reset, level):
                errors += 1
        elif pulses(pulse, start, stop, level):
            errors += 1
    return errors


def standby_word_lines(waves: Waves, vdd: float, cycles: list[Cycle] | None = None) -> int:
    """Word lines that cross half the supply in a cycle with cs low."""
    cycles = cycles or schedule()
    count = 0
    for index, cycle in enumerate(cycles):
        if cycle.access:
            continue
        start, stop = window(waves, index, cycles)
        count += sum(1 for line in waves.word_lines if max(line[start:stop]) > HIGH_FRACTION * vdd)
    return count


def glitch_mv(waves: Waves, cycles: list[Cycle] | None = None) -> float:
    """The largest excursion from vss of a word line outside the cycles that select it (mV)."""
    cycles = cycles or schedule()
    selected: dict[int, list[tuple[int, int]]] = {row: [] for row in range(ROWS)}
    for index, cycle in enumerate(cycles):
        if cycle.access:
            selected[cycle.address].append(window(waves, index, cycles))
    first = waves.index(FIRST_EDGE - SETTLE)
    worst = 0.0
    for row, line in enumerate(waves.word_lines):
        masked = [False] * len(line)
        for start, stop in selected[row]:
            masked[start:stop] = [True] * (stop - start)
        for sample in range(first, len(line)):
            if not masked[sample]:
                worst = max(worst, abs(line[sample]))
    return worst * 1000


def slowest(log: dict[str, float], prefix: str) -> float:
    """The largest of the printed per-address figures PREFIX<row>_ps."""
    values = []
    for row in range(ROWS):
        name = f"{prefix}{row}_ps"
        if name not in log:
            raise RowError(f"the log has no {name} line")
        value = log[name]
        if not value > 0:
            raise RowError(f"{name} = {value} is not a positive delay")
        values.append(value)
    return max(values)


FORMATS = {"clk_to_wl_ps": "{:.1f}", "wl_rise_ps": "{:.1f}", "wl_glitch_mv": "{:.1f}",
           "accesses_per_edge": "{:.0f}", "hold_errors": "{:.0f}", "standby_wl": "{:.0f}"}


def run_figures(folder: Path) -> dict[str, float]:
    """Every figure of one run folder."""
    log_path, table_path = folder / "run.log", folder / TABLE
    for path in (log_path, table_path):
        if not path.is_file():
            raise RowError(f"{path} is missing")
    log = read_log(log_path.read_text(errors="replace"))
    vdd = supply(log)
    waves = read_table(table_path.read_text())
    cycles = schedule()
    if waves.time[-1] < edge_time(len(cycles)) - PERIOD / 2:
        raise RowError(f"the table ends at {waves.time[-1]:.2f} ns, before the last cycle")
    return {
        "clk_to_wl_ps": slowest(log, "clk_to_wl"),
        "wl_rise_ps": slowest(log, "wl_rise"),
        "wl_glitch_mv": glitch_mv(waves, cycles),
        "accesses_per_edge": accesses_per_edge(waves, vdd, cycles),
        "hold_errors": hold_errors(waves, vdd, cycles),
        "standby_wl": standby_word_lines(waves, vdd, cycles),
    }

