"""Bitcell sizing from the cell ratio and the pull-up ratio."""

from __future__ import annotations

import argparse
import csv
import json
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from datetime import date
from pathlib import Path

from alkali_lattice.tech import rule

ROOT = Path(__file__).resolve().parent.parent
CHOICE_FILE = Path(__file__).with_name("bitcell_choice.json")
SCHEMATIC = ROOT / "xschem" / "bitcell_6t.sch"
SIGNOFF_CONFIG = "signoff/sram16x16.toml"
GRID = 5

# nfet_01v8 and pfet_01v8 have no model below these sizes, which are also the
# drawn floors of diffusion (difftap.2) and gate length (poly.1a)
MODEL_MIN_WIDTH = 420
MODEL_MIN_LENGTH = 150

# The access device is the smallest valid one, so the ratios set the others.
ACCESS_WIDTH = max(MODEL_MIN_WIDTH, rule("difftap.2"))
ACCESS_LENGTH = max(MODEL_MIN_LENGTH, rule("poly.1a"))

# the sweep
CELL_RATIOS = (1.0, 1.25, 1.5, 1.75, 2.0, 2.25, 2.5)
PULLUP_RATIOS = (1.25, 1.0, 0.8, 0.6)
SWEEP_SAMPLES = 40
SWEPT_ROWS = ("read_snm", "write_trip")
SWEPT_CORNERS = ("tt_025C_1v62", "ss_125C_1v62", "ff_n40C_1v62")
LIMITS_FILE = ROOT / "signoff" / "sram16x16.limits.toml"


class SizingError(ValueError):
    """Ratios that give no valid device, or a sweep that could not be judged."""


def spec_limit(row: str, path: Path = LIMITS_FILE) -> float:
    """The lower limit of a row of the specification, in its unit."""
    try:
        rows = {spec["name"]: spec for spec in tomllib.loads(path.read_text())["spec"]}
        return float(rows[row]["min"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{path}: no lower limit for the row {row} ({error!r})") from None


@dataclass(frozen=True)
class BitcellSizes:
    """Device sizes in nm."""

    access_w: int
    access_l: int
    pulldown_w: int
    pulldown_l: int
    pullup_w: int
    pullup_l: int

    @property
    def cell_ratio(self) -> float:
        return (self.pulldown_w / self.pulldown_l) / (self.access_w / self.access_l)

    @property
    def pullup_ratio(self) -> float:
        return (self.pullup_w / self.pullup_l) / (self.access_w / self.access_l)


# The architecture's starting cell, whose pitch area is the sweep's budget
STARTING_SIZES = BitcellSizes(420, 150, 840, 150, 420, 150)


def _snap(value: float) -> int:
    return int(round(value / GRID)) * GRID


def derive_sizes(cell_ratio: float, pullup_ratio: float) -> BitcellSizes:
    """Sizes from the two ratios, with the access device at the smallest valid size.

    The pull-down keeps the access length, so its width alone sets the cell
    ratio. A pull-up ratio of 1 or more widens the pull-up; below 1 it keeps
    the smallest width and grows longer."""
    if cell_ratio <= 0 or pullup_ratio <= 0:
        raise SizingError(f"ratios must be positive, got cell {cell_ratio} and pull-up {pullup_ratio}")
    access = ACCESS_WIDTH / ACCESS_LENGTH
    pulldown_l = ACCESS_LENGTH
    pulldown_w = _snap(cell_ratio * access * pulldown_l)
    if pullup_ratio >= 1:
        pullup_l = MODEL_MIN_LENGTH
        pullup_w = _snap(pullup_ratio * access * pullup_l)
    else:
        pullup_w = MODEL_MIN_WIDTH
        pullup_l = _snap(pullup_w / (pullup_ratio * access))
    sizes = BitcellSizes(ACCESS_WIDTH, ACCESS_LENGTH, pulldown_w, pulldown_l, pullup_w, pullup_l)
    for name, value in asdict(sizes).items():
        floor = MODEL_MIN_WIDTH if name.endswith("_w") else MODEL_MIN_LENGTH
        if value < floor:
            raise SizingError(f"{name} = {value} nm is below the models' smallest valid size of {floor} nm")
    return sizes


def chosen_ratios() -> tuple[float, float]:
    """The cell ratio and pull-up ratio that the last sweep chose."""
    try:
        choice = json.loads(CHOICE_FILE.read_text())
        return float(choice["cell_ratio"]), float(choice["pullup_ratio"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SizingError(f"{CHOICE_FILE}: the sweep's choice cannot be read ({error})") from None


def chosen_sizes() -> BitcellSizes:
    """The sizes that the layout generator and the schematic use."""
    return derive_sizes(*chosen_ratios())


# schematic

SCHEMATIC_DEVICES = {
    "Mpgl": ("access_w", "access_l"), "Mpgr": ("access_w", "access_l"),
    "Mpdl": ("pulldown_w", "pulldown_l"), "Mpdr": ("pulldown_w", "pulldown_l"),
    "Mpul": ("pullup_w", "pullup_l"), "Mpur": ("pullup_w", "pullup_l"),
}
_DEVICE = re.compile(r"^C \{sky130_fd_pr/[np]fet_01v8\.sym\} .*?\{name=(\w+)\n(.*?)\n\}", re.M | re.S)


def schematic_sizes(text: str) -> dict[str, tuple[int, int]]:
    """W and L in nm of every transistor in an xschem schematic, by instance name."""
    sizes = {}
    for match in _DEVICE.finditer(text):
        fields = dict(re.findall(r"^(W|L)=([0-9.]+)$", match.group(2), re.M))
        if set(fields) != {"W", "L"}:
            raise SizingError(f"schematic device {match.group(1)} has no plain W and L")
        sizes[match.group(1)] = (round(float(fields["W"]) * 1000), round(float(fields["L"]) * 1000))
    return sizes


def write_schematic(sizes: BitcellSizes, path: Path = SCHEMATIC) -> None:
    """Set the W and L of each bitcell transistor in the schematic."""
    text = path.read_text()
    for name, (width, length) in SCHEMATIC_DEVICES.items():
        pattern = re.compile(r"(\{name=" + name + r"\n)W=[0-9.]+\nL=[0-9.]+\n")
        text, count = pattern.subn(lambda m: f"{m.group(1)}W={getattr(sizes, width) / 1000:g}\n"
                                             f"L={getattr(sizes, length) / 1000:g}\n", text)
        if count != 1:
            raise SizingError(f"{path}: device {name} found {count} times")
    path.write_text(text)


def candidate_netlist(sizes: BitcellSizes) -> str:
    """The bitcell's SPICE subcircuit as xschem writes it for LVS, less the multiplier, at the given sizes."""
    def device(name, drain, gate, source, body, model, width, length):
        return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} "
                f"L={length / 1000:g} W={width / 1000:g} nf=1")
    lines = [
        f"* bitcell_6t candidate, written by sram/sizing.py (cell ratio {sizes.cell_ratio:.3f}, "
        f"pull-up ratio {sizes.pullup_ratio:.3f})",
        ".subckt bitcell_6t bl blb wl vdd vss",
        device("Mpgl", "bl", "wl", "q", "vss", "nfet_01v8", sizes.access_w, sizes.access_l),
        device("Mpgr", "blb", "wl", "qb", "vss", "nfet_01v8", sizes.access_w, sizes.access_l),
        device("Mpul", "q", "qb", "vdd", "vdd", "pfet_01v8", sizes.pullup_w, sizes.pullup_l),
        device("Mpdl", "q", "qb", "vss", "vss", "nfet_01v8", sizes.pulldown_w, sizes.pulldown_l),
        device("Mpur", "qb", "q", "vdd", "vdd", "pfet_01v8", sizes.pullup_w, sizes.pullup_l),
        device("Mpdr", "qb", "q", "vss", "vss", "nfet_01v8", sizes.pulldown_w, sizes.pulldown_l),
        ".ends",
    ]
    return "\n".join(lines) + "\n"


# sweep

@dataclass(frozen=True)
class Candidate:
    cell_ratio: float
    pullup_ratio: float
    sizes: BitcellSizes
    area_um2: float
    fits: bool
    read_snm_mv: float | None = None     # worst corner, mean minus 3 sigma
    write_trip_mv: float | None = None   # worst corner, mean minus 3 sigma
    corners: dict | None = None
    failure: str | None = None           # why the bench gave no figures

    @property
    def margin_mv(self) -> float:
        """The smaller of the two rows' margins over their limits."""
        return min(self.read_snm_mv - spec_limit("read_snm"), self.write_trip_mv - spec_limit("write_trip"))


def pitch_area_um2(sizes: BitcellSizes) -> float:
    from sram.bitcell import build_bitcell
    _, frame = build_bitcell(sizes)
    return frame.width * frame.height / 1e6


def row_values(values_csv: Path) -> dict[str, dict[str, tuple[float, float]]]:
    """Mean minus and plus 3 sigma of each row at each corner, from a signoff values.csv."""
    if not values_csv.is_file():
        raise SizingError(f"{values_csv}: signoff wrote no values")
    pairs: dict[str, dict[str, list[float]]] = {}
    with values_csv.open() as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split(",")[0].strip()
            pairs.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    rows = {}
    for row, corners in pairs.items():
        for corner, values in corners.items():
            if len(values) != 2:
                raise SizingError(f"{values_csv}: row {row} at {corner} has {len(values)} values, expected 2")
        rows[row] = {corner: (min(values), max(values)) for corner, values in corners.items()}
    return rows


def run_candidate(sizes: BitcellSizes, folder: Path, samples: int, jobs: int, reuse: bool = False) -> dict:
    """Run the bitcell bench on a candidate's schematic and return its row values.

    With reuse, a candidate whose earlier run in the same folder finished with
    the same netlist and sample count is read back instead of run again."""
    record = folder / "rows.json"
    netlist = candidate_netlist(sizes)
    if reuse and record.is_file():
        saved = json.loads(record.read_text())
        if saved.get("netlist") == netlist and saved.get("samples") == samples:
            return {row: {corner: tuple(pair) for corner, pair in corners.items()}
                    for row, corners in saved["rows"].items()}
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bitcell_6t.spice").write_text(netlist)
    command = ["signoff", "sim", SIGNOFF_CONFIG, "bitcell", "--schematic", "--samples", str(samples),
               "-j", str(jobs), "-D", f"netlists={os.path.relpath(folder, ROOT)}",
               "--out", os.path.relpath(folder / "run", ROOT)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "signoff.log").write_text(log)
    # A row that misses its limit makes signoff exit 1, which is a figure here; a
    # row that was not measured is a failure of the candidate.
    if result.returncode not in (0, 1) or "Not a sign-off" not in log:
        raise SizingError(f"{' '.join(command)} exited with {result.returncode}; see {folder / 'signoff.log'}")
    rows = row_values(folder / "run" / "spec" / "values.csv")
    for row in SWEPT_ROWS:
        measured = re.search(rf"^row {row}, (met|missed)", log, re.M)
        if measured is None or len(rows.get(row, {})) != len(SWEPT_CORNERS):
            raise SizingError(f"{folder.name}: the bench gave no {row} figure at every corner; see {folder / 'signoff.log'}")
    record.write_text(json.dumps({"netlist": netlist, "samples": samples, "rows": rows}, indent=1) + "\n")
    return rows


def sweep(folder: Path, samples: int = SWEEP_SAMPLES, jobs: int = 2, budget_um2: float | None = None,
          workers: int = 1, reuse: bool = False) -> list[Candidate]:
    """Run every candidate that fits the area budget through the bench."""
    if budget_um2 is None:
        budget_um2 = pitch_area_um2(STARTING_SIZES)
    plans = []
    for cell_ratio in CELL_RATIOS:
        for pullup_ratio in PULLUP_RATIOS:
            sizes = derive_sizes(cell_ratio, pullup_ratio)
            area = pitch_area_um2(sizes)
            plans.append((cell_ratio, pullup_ratio, sizes, area, area <= budget_um2 + 1e-6))

    def measure(plan):
        cell_ratio, pullup_ratio, sizes, area, fits = plan
        if not fits:
            print(f"sizing: cell ratio {cell_ratio}, pull-up ratio {pullup_ratio}: {area:.3f} um2, over the budget")
            return Candidate(cell_ratio, pullup_ratio, sizes, area, False)
        name = f"cr{cell_ratio:g}_pr{pullup_ratio:g}"
        try:
            rows = run_candidate(sizes, folder / name, samples, jobs, reuse)
        except SizingError as error:
            print(f"sizing: {name}: {error}")
            return Candidate(cell_ratio, pullup_ratio, sizes, area, True, failure=str(error))
        read = {corner: low for corner, (low, _) in rows["read_snm"].items()}
        write = {corner: low for corner, (low, _) in rows["write_trip"].items()}
        retention = {corner: high for corner, (_, high) in rows.get("retention_voltage", {}).items()}
        candidate = Candidate(cell_ratio, pullup_ratio, sizes, area, True, min(read.values()), min(write.values()),
                              {"read_snm": read, "write_trip": write, "retention_voltage": retention})
        print(f"sizing: {name}: {area:.3f} um2, read SNM {candidate.read_snm_mv:.1f} mV, "
              f"write trip {candidate.write_trip_mv:.1f} mV, margin {candidate.margin_mv:.1f} mV")
        return candidate

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(measure, plans))


def select(candidates: list[Candidate]) -> Candidate:
    """The candidate within the budget whose smaller margin is largest."""
    fitting = [c for c in candidates if c.fits and c.failure is None]
    if not fitting:
        raise SizingError("no candidate fits the area budget with figures from the bench")
    return max(fitting, key=lambda c: (c.margin_mv, -c.area_um2))


def check_complete(candidates: list[Candidate]) -> None:
    """Refuse a sweep in which the bench gave no figures for a candidate within the budget."""
    failed = [f"cell ratio {c.cell_ratio:g}, pull-up ratio {c.pullup_ratio:g}" for c in candidates
              if c.fits and c.failure]
    if failed:
        raise SizingError(f"the sweep is incomplete, so no choice is written: {'; '.join(failed)} gave no figures")


def write_choice(choice: Candidate, run: str) -> None:
    CHOICE_FILE.write_text(json.dumps({
        "generated_by": "sram/sizing.py --sweep --write",
        "run": run,
        "cell_ratio": choice.cell_ratio,
        "pullup_ratio": choice.pullup_ratio,
    }, indent=2) + "\n")


def sweep_table(candidates: list[Candidate], choice: Candidate, run: str) -> str:
    """The sweep as a Markdown table."""
    corners = SWEPT_CORNERS
    lines = [
        "<!-- generated by sram/sizing.py --sweep; do not edit -->",
        f"Run: {run}. Figures are the mean minus 3 sigma (retention: plus 3 sigma) of {SWEEP_SAMPLES} "
        "samples on the schematic, in mV, at tt, ss and ff.",
        "",
        "| Cell ratio | Pull-up ratio | Pull-down W/L (nm) | Pull-up W/L (nm) | Pitch area (um2) "
        "| read SNM | write trip | retention (tt) | Margin | |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for c in candidates:
        sizes = f"{c.sizes.pulldown_w}/{c.sizes.pulldown_l} | {c.sizes.pullup_w}/{c.sizes.pullup_l}"
        if not c.fits:
            lines.append(f"| {c.cell_ratio:g} | {c.pullup_ratio:g} | {sizes} | {c.area_um2:.3f} "
                         "| | | | | over the budget |")
            continue
        if c.failure:
            lines.append(f"| {c.cell_ratio:g} | {c.pullup_ratio:g} | {sizes} | {c.area_um2:.3f} "
                         "| | | | | the bench failed |")
            continue
        read = " / ".join(f"{c.corners['read_snm'][corner]:.0f}" for corner in corners)
        write = " / ".join(f"{c.corners['write_trip'][corner]:.0f}" for corner in corners)
        tail = c.corners["retention_voltage"].get("tt_025C_1v62")
        retention = "not measured" if tail is None else f"{tail:.0f}"
        mark = "chosen" if c is choice else ""
        lines.append(f"| {c.cell_ratio:g} | {c.pullup_ratio:g} | {sizes} | {c.area_um2:.3f} | {read} | {write} "
                     f"| {retention} | {c.margin_mv:.0f} | {mark} |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Derive the bitcell sizes, or sweep them through the bitcell bench.")
    parser.add_argument("--sweep", action="store_true", help="run every candidate through the bench and choose")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sizing", help="folder for the sweep's runs")
    parser.add_argument("--samples", type=int, default=SWEEP_SAMPLES)
    parser.add_argument("--jobs", type=int, default=2, help="cores for each candidate's runs")
    parser.add_argument("--workers", type=int, default=1, help="candidates run side by side")
    parser.add_argument("--table", type=Path, help="write the sweep's table as Markdown here")
    parser.add_argument("--write", action="store_true", help="write the choice and the schematic's sizes")
    parser.add_argument("--reuse", action="store_true", help="read back candidates that an earlier sweep finished")
    args = parser.parse_args(argv)

    if args.sweep:
        candidates = sweep(args.out.resolve(), args.samples, args.jobs, workers=args.workers, reuse=args.reuse)
        choice = select(candidates)
        print(f"sizing: chose cell ratio {choice.cell_ratio}, pull-up ratio {choice.pullup_ratio}: {choice.sizes}")
        run = f"make sizing on {date.today().isoformat()}, {args.samples} samples a corner"
        if args.table:
            args.table.write_text(sweep_table(candidates, choice, run))
            print(f"sizing: wrote {args.table}")
        if args.write:
            check_complete(candidates)
            write_choice(choice, run)
    sizes = chosen_sizes()
    if args.write:
        write_schematic(sizes)
        print(f"sizing: wrote {SCHEMATIC.relative_to(ROOT)}")
    print(f"sizing: cell ratio {sizes.cell_ratio:.3f}, pull-up ratio {sizes.pullup_ratio:.3f}, "
          f"access {sizes.access_w}/{sizes.access_l}, pull-down {sizes.pulldown_w}/{sizes.pulldown_l}, "
          f"pull-up {sizes.pullup_w}/{sizes.pullup_l} nm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
