"""Column-pair bench figures."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

ROWS = 16
COLUMNS = 2
FAR_ROW = 15

# a level counts as a rail within this fraction of the supply
RAIL_FRACTION = 0.1


@dataclass(frozen=True)
class Cycle:
    """One bench cycle: a write of data (column 0, column 1) into row, or a read of row."""

    row: int
    data: tuple[int, int] | None = None

    @property
    def write(self) -> bool:
        return self.data is not None


# the schedule of benches/column.sp, each write the opposite of the dout before it
CYCLES = (
    Cycle(15, (0, 1)), Cycle(15),
    Cycle(0, (1, 0)), Cycle(0),
    Cycle(0, (0, 1)), Cycle(0),
    Cycle(15, (1, 0)), Cycle(15),
)
INITIAL_DOUT = (1, 0)


def initial_data(row: int, column: int) -> int:
    """The value that the deck's .ic puts into a cell: a checkerboard with q = 1 where row + column is odd."""
    return (row + column) % 2


def latches() -> list[tuple[str, str]]:
    """The two nodes of every cell and output latch, as flat names."""
    pairs = [(f"xr{row}_c{column}_q", f"xr{row}_c{column}_qb") for row in range(ROWS) for column in range(COLUMNS)]
    pairs += [(f"xoutput{column}_held", f"xoutput{column}_held_b") for column in range(COLUMNS)]
    return pairs


def state_nodes() -> list[str]:
    """The latch nodes that the standby check must find."""
    return [node for pair in latches() for node in pair]


class ColumnError(ValueError):
    """A bench log that cannot give a figure."""


class StandbyStateError(ColumnError):
    """A latch node that was not within a rail's band through the standby window, or a state that cannot be read."""


# reading the log

_MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _number(text: str) -> float | None:
    """A finite float from ngspice's output, or None."""
    if not _NUMBER.match(text):
        return None
    value = float(text)
    return value if math.isfinite(value) else None


def _seconds(text: str) -> float | None:
    """A time as the deck writes it (46n) or as a plain number."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)", text)
    if match is None:
        return None
    value = float(match.group(1)) * _SCALE.get(match.group(2), 1.0)
    return value if math.isfinite(value) else None


@dataclass
class BenchLog:
    """The lines of one run that the figures read."""

    measures: dict[str, str]
    supply: float | None
    windows: list[str]
    states: list[str]

    def measure(self, name: str) -> float:
        """A measure's value; a measure that is missing or failed raises."""
        if name not in self.measures:
            raise ColumnError(f"the measure {name} is missing")
        value = _number(self.measures[name])
        if value is None:
            raise ColumnError(f"the measure {name} gave {self.measures[name]!r}, not a number")
        return value

    def vdd(self) -> float:
        if self.supply is None:
            raise ColumnError("the column_supply line is missing")
        return self.supply


def read_log(text: str) -> BenchLog:
    """Sort an ngspice log of benches/column.sp into measures, the supply, the window and the state lines."""
    measures: dict[str, str] = {}
    supply = None
    windows, states = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "column_supply":
            value = _number(fields[1]) if len(fields) == 2 else None
            if value is None or value <= 0:
                raise ColumnError(f"line {number}: cannot read the supply from {line.strip()!r}")
            supply = value
        elif fields[0] == "column_window":
            windows.append(line.strip())
        elif fields[0] == "column_state":
            states.append(line.strip())
        elif match := _MEASURE.match(line):
            measures[match.group(1).lower()] = match.group(2)
    return BenchLog(measures, supply, windows, states)


# levels

def level(volts: float, supply: float) -> int | None:
    """1 above 90% of the supply, 0 below 10%, None between."""
    if volts > (1 - RAIL_FRACTION) * supply:
        return 1
    if volts < RAIL_FRACTION * supply:
        return 0
    return None


def dout_samples(log: BenchLog) -> list[tuple[int | None, int | None]]:
    """dout of both columns before the first cycle and at the end of each cycle."""
    supply = log.vdd()
    return [tuple(level(log.measure(f"dout{column}_s{sample}"), supply) for column in range(COLUMNS))
            for sample in range(len(CYCLES) + 1)]


def read_errors(log: BenchLog) -> int:
    """Reads whose dout differs in either column from the data last written to the row."""
    stored = {row: tuple(initial_data(row, column) for column in range(COLUMNS)) for row in range(ROWS)}
    samples = dout_samples(log)
    errors = 0
    for index, cycle in enumerate(CYCLES):
        if cycle.write:
            stored[cycle.row] = cycle.data
        elif samples[index + 1] != stored[cycle.row]:
            errors += 1
    return errors


def dout_write_disturb(log: BenchLog) -> int:
    """Writes after which dout differs in either column from dout before the write.

    An undecided dout before or after counts as a change.
    """
    samples = dout_samples(log)
    if samples[0] != INITIAL_DOUT:
        raise ColumnError(f"dout starts at {samples[0]}, not the {INITIAL_DOUT} that the deck sets")
    disturbed = 0
    for index, cycle in enumerate(CYCLES):
        before, after = samples[index], samples[index + 1]
        if cycle.write and (None in before or after != before):
            disturbed += 1
    return disturbed


def far_row_cycles(write: bool) -> list[int]:
    """The schedule's cycles that write, or that read, the far row."""
    return [index for index, cycle in enumerate(CYCLES) if cycle.write == write and cycle.row == FAR_ROW]


def split_mv(log: BenchLog) -> float:
    """The least bitline split at the sense enable's midpoint over the reads of the far row and both columns."""
    splits = []
    for index in far_row_cycles(write=False):
        for column in range(COLUMNS):
            bl = log.measure(f"bl{column}_r{index}")
            blb = log.measure(f"blb{column}_r{index}")
            splits.append(abs(bl - blb) * 1000)
    if not splits:
        raise ColumnError("the schedule holds no read of the far row")
    return min(splits)


def write_flip_ps(log: BenchLog) -> float:
    """The slowest time from the word line's midpoint to q crossing qb over the writes of the far row."""
    times = []
    for index in far_row_cycles(write=True):
        wordline = log.measure(f"wordline_w{index}")
        for column in range(COLUMNS):
            flip = (log.measure(f"flip_w{index}_c{column}") - wordline) * 1e12
            # the word line is high for 1 ns, and a crossing after it is no write
            if flip > 1000:
                raise ColumnError(f"the cell of column {column} flipped {flip:.0f} ps after the word line "
                                  f"in cycle {index}, after the word line fell")
            times.append(flip)
    if not times:
        raise ColumnError("the schedule holds no write of the far row")
    return max(times)


def sense_to_dout_ps(log: BenchLog) -> float:
    """The slowest time from the sense enable's midpoint to dout crossing half the supply in the far row's reads."""
    times = []
    for index in far_row_cycles(write=False):
        sense = log.measure(f"sense_r{index}")
        for column in range(COLUMNS):
            delay = (log.measure(f"dout{column}_r{index}") - sense) * 1e12
            # the sense enable is high for under 1 ns, and a later crossing is not this read's
            if not 0 < delay < 1000:
                raise ColumnError(f"dout{column} crossed half the supply {delay:.0f} ps after the sense enable "
                                  f"in cycle {index}")
            times.append(delay)
    if not times:
        raise ColumnError("the schedule holds no read of the far row")
    return max(times)


def written_bitline_mv(log: BenchLog) -> float:
    """The highest level of the bitline being written, 150 ps after the word line, over the far row's writes."""
    levels = [log.measure(f"written_w{index}_c{column}") * 1000
              for index in far_row_cycles(write=True) for column in range(COLUMNS)]
    if not levels:
        raise ColumnError("the schedule holds no write of the far row")
    return max(levels)


def precharge_mv(log: BenchLog) -> float:
    """The largest split left between a column's bitlines when the word line of the read after a write rises."""
    splits = []
    for index, cycle in enumerate(CYCLES[1:], start=1):
        if cycle.write or not CYCLES[index - 1].write:
            continue
        for column in range(COLUMNS):
            splits.append(abs(log.measure(f"bl{column}_p{index}") - log.measure(f"blb{column}_p{index}")) * 1000)
    if not splits:
        raise ColumnError("the schedule holds no read after a write")
    return max(splits)


# standby state

def _flat(name: str) -> str:
    """xdut.xr0_c0.q and xdut.xr0_c0_q, the schematic's and the extracted netlist's names, as xr0_c0_q."""
    if name.lower().startswith("xdut."):
        name = name[5:]
    return name.lower().replace(".", "_")


def standby_window(log: BenchLog) -> tuple[float, float]:
    """The standby window that the state lines cover, in seconds."""
    if len(log.windows) != 1:
        raise StandbyStateError(f"expected one column_window line, found {len(log.windows)}")
    fields = log.windows[0].split()
    times = [_seconds(field) for field in fields[1:]]
    if len(fields) != 3 or None in times:
        raise StandbyStateError(f"cannot read the window from {log.windows[0]!r}")
    start, stop = times
    if not stop > start:
        raise StandbyStateError(f"the window {log.windows[0]!r} does not run forward")
    return start, stop


def node_levels(log: BenchLog) -> dict[str, tuple[float, float]]:
    """The lowest and highest level of every expected node over the window."""
    found: dict[str, tuple[float, float]] = {}
    for line in log.states:
        fields = line.split()
        values = [_number(field) for field in fields[2:]]
        if len(fields) != 4 or None in values:
            raise StandbyStateError(f"cannot read the state line {line!r}")
        low, high = values
        if low > high:
            raise StandbyStateError(f"the state line {line!r} gives a lowest level above the highest")
        name = _flat(fields[1])
        if name in found:
            raise StandbyStateError(f"the node {name} has two state lines")
        found[name] = (low, high)
    missing = [node for node in state_nodes() if node not in found]
    if missing:
        raise StandbyStateError(f"no state line for {len(missing)} nodes: {', '.join(missing[:4])}"
                                + (" ..." if len(missing) > 4 else ""))
    return found


def check_standby_state(log: BenchLog) -> tuple[str, float]:
    """Check that every latch node stays in one rail's band through the window.

    A node passes when its highest level is below 10% of the supply or its lowest
    level above 90%, and the two nodes of each latch must sit at opposite rails.
    Returns the node nearest to leaving its band and its distance from the band's
    edge in V; a failing node raises, naming the worst one.
    """
    supply = log.vdd()
    standby_window(log)
    levels = node_levels(log)
    bottom, top = RAIL_FRACTION * supply, (1 - RAIL_FRACTION) * supply

    # distance of each node inside its band, negative outside either
    margins = {}
    rails = {}
    for node in state_nodes():
        low, high = levels[node]
        if bottom - high >= low - top:
            margins[node], rails[node] = bottom - high, 0
        else:
            margins[node], rails[node] = low - top, 1
    worst = min(margins, key=margins.get)
    if margins[worst] <= 0:
        low, high = levels[worst]
        raise StandbyStateError(f"{worst} ran from {low:.4g} V to {high:.4g} V in the standby window, "
                                f"not below {bottom:.4g} V or above {top:.4g} V throughout")

    # check that each latch holds a state
    for node, partner in latches():
        if rails[node] == rails[partner]:
            raise StandbyStateError(f"{node} and {partner} are both at the {'high' if rails[node] else 'low'} rail")
    return worst, margins[worst]


def standby_na(log: BenchLog) -> float:
    """The mean supply current over the window in nA, given only when every latch node held its rail."""
    check_standby_state(log)
    return -log.measure("standby_supply_a") * 1e9


# figures

FIGURES = {
    "read_errors": read_errors,
    "dout_write_disturb": dout_write_disturb,
    "split_mv": split_mv,
    "write_flip_ps": write_flip_ps,
    "sense_to_dout_ps": sense_to_dout_ps,
    "written_bitline_mv": written_bitline_mv,
    "precharge_mv": precharge_mv,
    "standby_na": standby_na,
}


def run_figures(folder: Path) -> tuple[dict[str, float], dict[str, str]]:
    """Every figure that one run's log gives, and the reason for each one that it does not."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise ColumnError(f"{path} is missing")
    log = read_log(path.read_text(errors="replace"))
    values, failures = {}, {}
    for name, figure in FIGURES.items():
        try:
            values[name] = figure(log)
        except ColumnError as error:
            failures[name] = str(error)
    return values, failures
