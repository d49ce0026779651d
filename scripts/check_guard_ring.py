#!/usr/bin/env python3
"""Check a guard ring.

Usage: python3 scripts/check_guard_ring.py GDS --cell NAME --expected FILE.toml
"""

from __future__ import annotations

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db


class GuardRingCheckError(RuntimeError):
    """The GDS, the cell or the expected file cannot be read."""


@dataclass(frozen=True)
class GdsLayer:
    name: str
    layer: int
    datatype: int

    @property
    def label(self) -> str:
        return f"{self.name} {self.layer}/{self.datatype}"


# Take the GDS numbers from the "style gdsii" cifoutput section of
# $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech; the KLayout layer properties
# in libs.tech/klayout/tech/sky130A.lyp give the same.
TAP = GdsLayer("tap", 65, 44)
PSDM = GdsLayer("psdm", 94, 20)
NSDM = GdsLayer("nsdm", 93, 44)
NWELL = GdsLayer("nwell", 64, 20)
LI1 = GdsLayer("li1", 67, 20)
MET1 = GdsLayer("met1", 68, 20)
LICON = GdsLayer("licon", 66, 44)
MCON = GdsLayer("mcon", 67, 44)

# layers that must cover every side of each kind of ring
# Require nwell under an n ring too, because an n tap outside nwell ties no well.
COVER_LAYERS = {
    "p": (TAP, PSDM, LI1, MET1),
    "n": (TAP, NSDM, NWELL, LI1, MET1),
}

# cut layers counted on each side, by their name in the expected file
CUT_LAYERS = (LICON, MCON)

SIDES = ("bottom", "top", "left", "right")


@dataclass(frozen=True)
class Expected:
    kind: str
    outer: tuple[float, float, float, float]
    width: float
    cuts: dict[str, dict[str, int]]


@dataclass
class Side:
    name: str
    box: db.Box
    where: str
    uncovered: list[str] = field(default_factory=list)
    cuts: dict[str, int] = field(default_factory=dict)


@dataclass
class Report:
    cell: str
    expected: Expected
    sides: list[Side]
    problems: list[str]


def check(gds_path, cell, expected) -> list[str]:
    """Return the problems of the guard ring in a GDS cell; an empty list is a pass.

    The expected file gives, in um in the cell's coordinates, the ring's outer
    rectangle and side width, its kind (p or n), and the licon and mcon count of
    each side. The bottom and top sides run the full outer width and the left and
    right sides run between them, as the ring generator draws them. Every side must
    be covered entirely by tap, by the kind's implant (psdm or nsdm), by nwell for an
    n ring, by li1 and by met1 in the cell flattened, and hold the expected number of
    cuts wholly inside it. Raise GuardRingCheckError for an input that cannot be read.
    """
    return survey(gds_path, cell, expected).problems


def survey(gds_path, cell_name, expected_path) -> Report:
    # read the inputs
    expected = read_expected(Path(expected_path))
    layout, cell = load_cell(Path(gds_path), cell_name)

    # lay out the four sides
    sides = [Side(name, box, span(layout, box)) for name, box in side_boxes(layout, expected).items()]

    # test each side's cover
    problems: list[str] = []
    for gds_layer in COVER_LAYERS[expected.kind]:
        shapes = flat_region(layout, cell, gds_layer)
        for side in sides:
            gap = db.Region(side.box) - shapes
            if gap.is_empty():
                continue
            side.uncovered.append(gds_layer.name)
            area = gap.area() * layout.dbu ** 2
            problems.append(f"{side.name} side: {gds_layer.label} leaves {area:.4f} um2 uncovered "
                            f"within {span(layout, gap.bbox())}")

    # count each side's cuts
    ring = db.Region()
    for side in sides:
        ring.insert(side.box)
    for gds_layer in CUT_LAYERS:
        # Merge the cut shapes first, so that shapes drawn over one another count as one cut.
        cuts = flat_region(layout, cell, gds_layer)
        cuts.merge()
        strays = cuts.overlapping(ring)
        for side in sides:
            side.cuts[gds_layer.name] = cuts.inside(db.Region(side.box)).count()
            strays = strays.not_inside(db.Region(side.box))
            wanted = expected.cuts[side.name][gds_layer.name]
            if side.cuts[gds_layer.name] != wanted:
                problems.append(f"{side.name} side: found {side.cuts[gds_layer.name]} {gds_layer.label} cuts, "
                                f"expected {wanted}")
        for stray in sorted(strays.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
            problems.append(f"{gds_layer.label} cut at {span(layout, stray.bbox())} crosses the edge of a side")
    return Report(cell.name, expected, sides, problems)


def read_expected(path: Path) -> Expected:
    # parse the TOML
    if not path.is_file():
        raise GuardRingCheckError(f"expected file {path} does not exist or is not a file")
    try:
        with path.open("rb") as stream:
            data = tomllib.load(stream)
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise GuardRingCheckError(f"cannot read expected file {path}: {error}") from error

    # refuse missing or unknown keys
    keys = {"kind", "outer", "width", *SIDES}
    missing = sorted(keys - data.keys())
    unknown = sorted(data.keys() - keys)
    if missing or unknown:
        raise GuardRingCheckError(f"expected file {path}: " + describe_keys(missing, unknown))

    # read the ring's kind and size
    kind = data["kind"]
    if not isinstance(kind, str) or kind not in COVER_LAYERS:
        raise GuardRingCheckError(f"expected file {path}: kind {kind!r} is not \"p\" or \"n\"")
    outer = data["outer"]
    if not isinstance(outer, list) or len(outer) != 4 or not all(is_number(value) for value in outer):
        raise GuardRingCheckError(f"expected file {path}: outer {outer!r} is not four numbers "
                                  f"[x1, y1, x2, y2] in um")
    width = data["width"]
    if not is_number(width) or width <= 0:
        raise GuardRingCheckError(f"expected file {path}: width {width!r} is not a positive number of um")
    x1, y1, x2, y2 = outer
    if x2 - x1 <= 2 * width or y2 - y1 <= 2 * width:
        raise GuardRingCheckError(f"expected file {path}: outer {outer} leaves no room inside two sides "
                                  f"{width} um wide")

    # read each side's cut counts
    cuts: dict[str, dict[str, int]] = {}
    for name in SIDES:
        table = data[name]
        if not isinstance(table, dict):
            raise GuardRingCheckError(f"expected file {path}: [{name}] is not a table")
        wanted = {gds_layer.name for gds_layer in CUT_LAYERS}
        missing = sorted(wanted - table.keys())
        unknown = sorted(table.keys() - wanted)
        if missing or unknown:
            raise GuardRingCheckError(f"expected file {path}: [{name}] " + describe_keys(missing, unknown))
        for layer_name, count in table.items():
            # Refuse a zero count, because a side without cuts ties nothing.
            if not isinstance(count, int) or isinstance(count, bool) or count < 1:
                raise GuardRingCheckError(f"expected file {path}: [{name}] {layer_name} = {count!r} "
                                          f"is not a whole number of cuts of 1 or more")
        cuts[name] = dict(table)
    return Expected(kind, (x1, y1, x2, y2), width, cuts)


def describe_keys(missing: list[str], unknown: list[str]) -> str:
    parts = []
    if missing:
        parts.append(f"missing {', '.join(missing)}")
    if unknown:
        parts.append(f"unknown {', '.join(unknown)}")
    return "; ".join(parts)


def is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def load_cell(path: Path, cell_name: str) -> tuple[db.Layout, db.Cell]:
    # read the GDS file
    if not path.is_file():
        raise GuardRingCheckError(f"{path} does not exist or is not a file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GuardRingCheckError(f"KLayout cannot read {path}: {error}") from error

    # find the named cell
    cell = layout.cell(cell_name)
    if cell is None:
        raise GuardRingCheckError(f"{path} has no cell named {cell_name}")
    return layout, cell


def side_boxes(layout: db.Layout, expected: Expected) -> dict[str, db.Box]:
    # convert to database units
    x1, y1, x2, y2 = (database_units(layout, value) for value in expected.outer)
    width = database_units(layout, expected.width)

    # Run left and right between bottom and top, so that each shares an edge with
    # both; four covered sides therefore close the ring.
    return {
        "bottom": db.Box(x1, y1, x2, y1 + width),
        "top": db.Box(x1, y2 - width, x2, y2),
        "left": db.Box(x1, y1 + width, x1 + width, y2 - width),
        "right": db.Box(x2 - width, y1 + width, x2, y2 - width),
    }


def database_units(layout: db.Layout, microns: float) -> int:
    value = microns / layout.dbu
    if abs(value - round(value)) > 1e-6:
        raise GuardRingCheckError(f"{microns} um is off the GDS database grid of {layout.dbu} um")
    return round(value)


def flat_region(layout: db.Layout, cell: db.Cell, gds_layer: GdsLayer) -> db.Region:
    # Return an empty region for a layer the GDS lacks, so that every side fails on it.
    index = layout.find_layer(gds_layer.layer, gds_layer.datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def span(layout: db.Layout, box: db.Box) -> str:
    low = box.p1.to_dtype(layout.dbu)
    high = box.p2.to_dtype(layout.dbu)
    return f"({low.x:.3f}, {low.y:.3f})-({high.x:.3f}, {high.y:.3f}) um"


def counted(number: int, noun: str) -> str:
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Fail unless a guard ring is closed and carries its contacts.")
    parser.add_argument("gds", type=Path, help="GDS file holding the ring")
    parser.add_argument("--cell", required=True, help="cell whose flattened shapes hold the ring")
    parser.add_argument("--expected", type=Path, required=True, help="TOML file of the ring's size and cut counts")
    args = parser.parse_args(argv)

    # check the ring
    print(f"check_guard_ring: reading {args.gds}, cell {args.cell}, expected {args.expected}", flush=True)
    try:
        report = survey(args.gds, args.cell, args.expected)
    except GuardRingCheckError as error:
        print(f"check_guard_ring: error: {error}", file=sys.stderr)
        print("check_guard_ring: FAIL, the check could not run")
        return 2

    # list what each side holds
    expected = report.expected
    layers = ", ".join(gds_layer.name for gds_layer in COVER_LAYERS[expected.kind])
    print(f"check_guard_ring: {expected.kind} ring, outer {expected.outer} um, sides {expected.width} um wide, "
          f"on {layers}")
    for side in report.sides:
        cover = f"uncovered by {', '.join(side.uncovered)}" if side.uncovered else "covered"
        cuts = ", ".join(f"{name} {found} (expected {expected.cuts[side.name][name]})"
                         for name, found in side.cuts.items())
        print(f"{side.name} {side.where}: {cover}; {cuts}")
    for problem in report.problems:
        print(f"problem: {problem}")

    # give the verdict
    if report.problems:
        print(f"check_guard_ring: FAIL, {counted(len(report.problems), 'problem')} "
              f"in the ring of cell {report.cell}")
        return 1
    print(f"check_guard_ring: PASS, the ring of cell {report.cell} is closed on {layers} "
          f"and every side holds its expected cuts")
    return 0


if __name__ == "__main__":
    sys.exit(main())
