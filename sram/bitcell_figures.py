"""Bitcell figures from the bench's curves."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT2 = math.sqrt(2.0)


class FigureError(ValueError):
    """A curve file is missing or garbled, or a figure cannot be decided from it."""


# curve files

def read_blocks(path: Path, columns: int) -> list[np.ndarray]:
    """Return the blocks of an ngspice wrdata file, each an array of rows.

    Every block starts with a header line of vector names, and every other line
    must hold exactly `columns` numbers."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: the curve file is missing")
    blocks: list[list[list[float]]] = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if len(fields) != columns:
                raise FigureError(f"{path}:{number}: header has {len(fields)} names, expected {columns}") from None
            blocks.append([])
            continue
        if not blocks:
            raise FigureError(f"{path}:{number}: numbers before any header line")
        if len(values) != columns or not all(math.isfinite(value) for value in values):
            raise FigureError(f"{path}:{number}: expected {columns} finite numbers, got {line.strip()!r}")
        blocks[-1].append(values)
    if not blocks:
        raise FigureError(f"{path}: no curve in the file")
    arrays = []
    for index, rows in enumerate(blocks):
        if len(rows) < 3:
            raise FigureError(f"{path}: block {index + 1} has {len(rows)} rows")
        arrays.append(np.array(rows))
    return arrays


def read_curve(path: Path, columns: int) -> np.ndarray:
    """The one block of a curve file that holds a single sweep."""
    blocks = read_blocks(path, columns)
    if len(blocks) != 1:
        raise FigureError(f"{path}: {len(blocks)} curves, expected one")
    return blocks[0]


# butterfly curves

@dataclass(frozen=True)
class Lobes:
    """Sides of the largest squares in the two lobes of a butterfly plot, in V."""

    q_low: float    # the lobe of the state q = 0
    q_high: float   # the lobe of the state q = 1

    @property
    def snm(self) -> float:
        return min(self.q_low, self.q_high)


def _sign_changes(values: np.ndarray) -> list[int]:
    """Indices k where the sign flips between k and the next nonzero value after it."""
    nonzero = np.flatnonzero(values)
    signs = np.sign(values[nonzero])
    return [int(nonzero[i]) for i in np.flatnonzero(signs[:-1] != signs[1:])]


# Share of the points between the rails that may be dropped as strays. The
# kit's HSPICE mode solves every point of a DC sweep from scratch, and at high
# gain or on femtoamperes an odd point lands off the curve, even off the rails.
STRAY_SHARE = 0.10


def _rising_subsequence(values: np.ndarray) -> np.ndarray:
    """Indices of a longest strictly rising subsequence."""
    tails: list[int] = []
    previous = np.full(values.size, -1)
    for index, value in enumerate(values):
        low, high = 0, len(tails)
        while low < high:
            middle = (low + high) // 2
            if values[tails[middle]] < value:
                low = middle + 1
            else:
                high = middle
        if low > 0:
            previous[index] = tails[low - 1]
        if low == len(tails):
            tails.append(index)
        else:
            tails[low] = index
    chain = []
    index = tails[-1] if tails else -1
    while index >= 0:
        chain.append(index)
        index = previous[index]
    return np.array(chain[::-1], dtype=int)


def _steady_points(forced: np.ndarray, seen: np.ndarray, u: np.ndarray,
                   rails: tuple[float, float] | None) -> np.ndarray:
    """Indices of the points of a turned curve that run steadily up in u.

    Without rails every point must rise. With rails, stray points between them
    are dropped: those whose seen node lies more than a tenth of the supply past
    a rail, where no solution exists, and those that break the fall. Beyond the
    rails, where the forced node's junctions conduct and the lowest supplies can
    turn the curve back, the curve stops at the first turn."""
    if rails is None:
        if not np.all(np.diff(u) > 0):
            raise FigureError("butterfly: the seen node does not fall as the other is forced up")
        return np.arange(u.size)
    inside = np.flatnonzero((forced >= rails[0]) & (forced <= rails[1]))
    if inside.size < 3 or np.any(np.diff(inside) != 1):
        raise FigureError("butterfly: the forced node must sweep up through the rails")
    band = 0.1 * (rails[1] - rails[0])
    possible = inside[(seen[inside] >= rails[0] - band) & (seen[inside] <= rails[1] + band)]
    kept = possible[_rising_subsequence(u[possible])] if possible.size else possible
    strays = inside.size - kept.size
    if kept.size < 3 or strays > STRAY_SHARE * inside.size:
        raise FigureError(f"butterfly: the seen node does not fall as the other is forced up "
                          f"({strays} of {inside.size} points between the rails break the fall)")
    below = []
    for index in range(int(inside[0]) - 1, -1, -1):
        if u[index] >= u[below[-1] if below else kept[0]]:
            break
        below.append(index)
    above = []
    for index in range(int(inside[-1]) + 1, u.size):
        if u[index] <= u[above[-1] if above else kept[-1]]:
            break
        above.append(index)
    return np.concatenate([np.array(below[::-1], dtype=int), kept, np.array(above, dtype=int)])


def butterfly_lobes(q_forced, qb_seen, qb_forced, q_seen, rails: tuple[float, float] | None = None) -> Lobes:
    """Largest squares between the two transfer curves of a cell.

    The first curve is qb against a forced q and the second q against a forced
    qb. Both are turned by 45 degrees, where the diagonal of a square is the
    distance between the curves at one abscissa. Curves that cross once leave
    the cell a single state, so no lobe closes and both are given as zero.
    With rails given, a few stray points are dropped (see _steady_points)."""
    q_forced, qb_seen, qb_forced, q_seen = (np.asarray(a, dtype=float) for a in (q_forced, qb_seen, qb_forced, q_seen))
    if q_forced.shape != qb_seen.shape or qb_forced.shape != q_seen.shape or q_forced.size < 3 or qb_forced.size < 3:
        raise FigureError("butterfly: each curve needs matching columns of at least three points")

    # turn both curves into the (u, w) frame, u along the anti-diagonal, rising
    u1 = (q_forced - qb_seen) / ROOT2
    w1 = (q_forced + qb_seen) / ROOT2
    u2 = (qb_forced - q_seen) / ROOT2
    w2 = (q_seen + qb_forced) / ROOT2
    span1 = _steady_points(q_forced, qb_seen, u1, rails)
    span2 = _steady_points(qb_forced, q_seen, u2, rails)
    u1, w1 = u1[span1], w1[span1]
    u2, w2 = -u2[span2][::-1], w2[span2][::-1]

    # The gap of two piecewise-linear curves peaks at a breakpoint of one of them.
    low, high = max(u1[0], u2[0]), min(u1[-1], u2[-1])
    grid = np.union1d(u1, u2)
    grid = grid[(grid >= low) & (grid <= high)]
    gap = np.interp(grid, u1, w1) - np.interp(grid, u2, w2)

    # A weak cell in read can hold a third state between the two, which adds two
    # crossings in the middle; the eyes of the data states are then the outer ones.
    crossings = _sign_changes(gap)
    if len(crossings) == 1:
        return Lobes(0.0, 0.0)
    if len(crossings) < 3 or len(crossings) % 2 == 0:
        raise FigureError(f"butterfly: the curves cross {len(crossings)} times, expected an odd number")
    q_low = float(np.max(np.abs(gap[crossings[0] + 1:crossings[1] + 1]))) / ROOT2
    q_high = float(np.max(np.abs(gap[crossings[-2] + 1:crossings[-1] + 1]))) / ROOT2
    return Lobes(q_low, q_high)


# N-curve

@dataclass(frozen=True)
class NCurve:
    """N-curve figures in V and A."""

    svnm: float   # static voltage noise margin, from the read-0 point to the metastable point
    sinm: float   # peak current between those points
    wtv: float    # write-trip voltage, from the metastable point to the high stable point
    wtc: float    # magnitude of the peak negative current between those points


def _crossing(v: np.ndarray, i: np.ndarray, k: int) -> float:
    """Voltage at which the current crosses zero between points k and k + 1."""
    j = k + 1
    while i[j] == 0 and j < len(i) - 1:
        j += 1
    if i[j] == 0 or i[k] == 0:
        return float(v[k] if i[k] == 0 else v[j])
    return float(v[k] - i[k] * (v[j] - v[k]) / (i[j] - i[k]))


def ncurve_figures(voltage, current) -> NCurve:
    """Figures of the current into a storage node as its voltage is swept up.

    The current must start negative and cross zero an odd number of times,
    rising at the read-0 point and last at the high stable point. Between them
    it falls through the metastable point, or, in a cell that holds a third
    state in the middle, through one saddle on each side of it; the read
    figures then take the lower saddle and the write figures the upper one."""
    v = np.asarray(voltage, dtype=float)
    i = np.asarray(current, dtype=float)
    if v.shape != i.shape or v.size < 3:
        raise FigureError("N-curve: voltage and current need matching columns of at least three points")
    if np.any(np.diff(v) <= 0):
        raise FigureError("N-curve: the node voltage must rise through the sweep")
    nonzero = i[np.flatnonzero(i)]
    if nonzero.size == 0 or nonzero[0] > 0:
        raise FigureError("N-curve: the current starts positive, so the node is not being pulled up at the low end")
    crossings = _sign_changes(i)
    if len(crossings) < 3 or len(crossings) % 2 == 0:
        raise FigureError(f"N-curve: the current crosses zero {len(crossings)} times, expected 3 or 5")
    a, lower, upper, c = (_crossing(v, i, k) for k in (crossings[0], crossings[1], crossings[-2], crossings[-1]))
    between_ab = i[crossings[0] + 1:crossings[1] + 1]
    between_bc = i[crossings[-2] + 1:crossings[-1] + 1]
    return NCurve(svnm=lower - a, sinm=float(between_ab.max()), wtv=c - upper, wtc=float(-between_bc.min()))


# write trip

def falling_ramp(values, tolerance: float = 1e-3) -> tuple[int, int]:
    """First and last index of the first fall of a waveform from its top to its bottom."""
    values = np.asarray(values, dtype=float)
    top, bottom = float(values.max()), float(values.min())
    if top - bottom <= 2 * tolerance:
        raise FigureError("write trip: the bitline never falls")
    at_top = np.flatnonzero(values >= top - tolerance)
    below = np.flatnonzero((values < top - tolerance) & (np.arange(values.size) > at_top[0]))
    if below.size == 0:
        raise FigureError("write trip: the bitline never falls")
    start = int(below[0]) - 1
    at_bottom = np.flatnonzero((values <= bottom + tolerance) & (np.arange(values.size) > start))
    if at_bottom.size == 0:
        raise FigureError("write trip: the bitline never reaches its lowest level")
    return start, int(at_bottom[0])


def write_trip(bitline, written, other) -> float:
    """Bitline voltage at which the node being written drops below the other node.

    The three columns run in time through one slow fall of the bitline, from
    before it starts to fall to when it reaches the bottom."""
    bl, node, other = (np.asarray(a, dtype=float) for a in (bitline, written, other))
    if not (bl.shape == node.shape == other.shape) or bl.size < 3:
        raise FigureError("write trip: the columns must match and hold at least three points")
    if node[0] <= other[0]:
        raise FigureError("write trip: the cell does not hold 1 on the written node before the bitline falls")
    if np.any(np.diff(bl) > 0):
        raise FigureError("write trip: the bitline must fall through the ramp")
    difference = node - other
    flipped = np.flatnonzero(difference < 0)
    if flipped.size == 0:
        raise FigureError("write trip: the cell never flips, even with the bitline at its lowest")
    k = int(flipped[0])
    share = difference[k - 1] / (difference[k - 1] - difference[k])
    return float(bl[k - 1] + share * (bl[k] - bl[k - 1]))


# retention

def retention_voltage(supplies, snms) -> float:
    """Lowest supply at which the hold SNM stays above zero, in V.

    The lowest grid supply above which every hold SNM is positive is refined
    by extrapolating the SNM linearly to zero from it and the next supply up,
    never below the failing grid supply beneath it."""
    pairs = sorted(zip((float(s) for s in supplies), (float(m) for m in snms)))
    if len(pairs) < 2:
        raise FigureError("retention: at least two supplies are needed")
    if len({s for s, _ in pairs}) != len(pairs):
        raise FigureError("retention: a supply appears twice")
    if pairs[-1][1] <= 0:
        raise FigureError(f"retention: the hold SNM is not positive even at {pairs[-1][0]:.3f} V")
    lowest = len(pairs) - 1
    while lowest > 0 and pairs[lowest - 1][1] > 0:
        lowest -= 1
    if lowest == 0:
        raise FigureError(f"retention: the cell still holds at {pairs[0][0]:.3f} V, the lowest supply run")
    below, (supply, snm) = pairs[lowest - 1][0], pairs[lowest]
    if lowest + 1 < len(pairs):
        upper, upper_snm = pairs[lowest + 1]
        slope = (upper_snm - snm) / (upper - supply)
        if slope > 0:
            return max(below, supply - snm / slope)
    return supply


# the bench

def hold_supplies(hold_q: list[np.ndarray], hold_qb: list[np.ndarray]) -> list[float]:
    """Supplies of the hold curves, which must come in pairs and fall from block to block."""
    if len(hold_q) != len(hold_qb):
        raise FigureError(f"{len(hold_q)} hold curves forcing q but {len(hold_qb)} forcing qb")
    supplies: list[float] = []
    for forced_q, forced_qb in zip(hold_q, hold_qb):
        supply = round(float(forced_q[0, 2]), 4)
        if np.any(np.round(forced_q[:, 2], 4) != supply) or np.any(np.round(forced_qb[:, 2], 4) != supply):
            raise FigureError(f"hold curves out of step at {supply} V")
        if supplies and supply >= supplies[-1]:
            raise FigureError(f"the hold supplies must fall, but {supply} V follows {supplies[-1]} V")
        supplies.append(supply)
    return supplies


def hold_scan(hold_q: list[np.ndarray], hold_qb: list[np.ndarray]) -> tuple[list[float], list[float]]:
    """Supplies and hold SNMs from the bench supply down the grid, in V.

    The scan stops at the first supply that holds one state, so the supplies
    below it, where the solver's currents are down at its tolerance, are not read."""
    supplies, snms = [], []
    for supply, forced_q, forced_qb in zip(hold_supplies(hold_q, hold_qb), hold_q, hold_qb):
        supplies.append(supply)
        snms.append(butterfly_lobes(forced_q[:, 0], forced_q[:, 1], forced_qb[:, 0], forced_qb[:, 1],
                                    (0.0, supply)).snm)
        if snms[-1] <= 0:
            break
    return supplies, snms


def bench_figures(folder: Path) -> tuple[dict[str, float], dict[str, str]]:
    """Every figure of one bench run from the curve files in its folder, and the
    figures left out with the reason.

    Only the retention voltage can be left out: where the retention grid cannot
    be judged, the other figures of the run still stand, and a row that reads
    the retention voltage sees no value from this run."""
    # read butterfly and N-curve
    folder = Path(folder)
    read_q = read_curve(folder / "read_q.txt", 3)
    read_qb = read_curve(folder / "read_qb.txt", 2)
    hold_q = read_blocks(folder / "hold_q.txt", 3)
    hold_qb = read_blocks(folder / "hold_qb.txt", 3)
    bench_supply = float(hold_q[0][0, 2])
    read = butterfly_lobes(read_q[:, 0], read_q[:, 1], read_qb[:, 0], read_qb[:, 1], (0.0, bench_supply))
    ncurve = ncurve_figures(read_q[:, 0], read_q[:, 2])

    # write trip, the weaker side
    write = read_curve(folder / "write.txt", 5)
    trips = []
    for bitline, written, other in ((1, 3, 4), (2, 4, 3)):
        start, end = falling_ramp(write[:, bitline])
        ramp = write[start:end + 1]
        trips.append(write_trip(ramp[:, bitline], ramp[:, written], ramp[:, other]))

    # hold at the bench supply, then the retention grid below it
    try:
        hold_supplies(hold_q, hold_qb)
    except FigureError as error:
        raise FigureError(f"{folder}: {error}") from None
    hold = butterfly_lobes(hold_q[0][:, 0], hold_q[0][:, 1], hold_qb[0][:, 0], hold_qb[0][:, 1], (0.0, bench_supply))
    values = {
        "read_snm_mv": 1e3 * read.snm,
        "hold_snm_mv": 1e3 * hold.snm,
        "svnm_mv": 1e3 * ncurve.svnm,
        "sinm_ua": 1e6 * ncurve.sinm,
        "wtv_mv": 1e3 * ncurve.wtv,
        "wtc_ua": 1e6 * ncurve.wtc,
        "write_trip_mv": 1e3 * min(trips),
    }
    omitted = {}
    try:
        values["drv_mv"] = 1e3 * retention_voltage(*hold_scan(hold_q, hold_qb))
    except FigureError as error:
        omitted["drv_mv"] = str(error)
    return values, omitted
