#!/usr/bin/env python3
"""Check the router's via cuts.

Usage: python3 scripts/check_cuts.py GDS [--cell NAME] [--min-vias N]
"""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db


class CutCheckError(RuntimeError):
    """The GDS or the cell to check cannot be read."""


@dataclass(frozen=True)
class CutLayer:
    name: str
    layer: int
    datatype: int
    size: int
    spacing: int

    @property
    def label(self) -> str:
        return f"{self.name} {self.layer}/{self.datatype}"


# Take the GDS numbers and the squares-grid cut size and spacing, in nm, from the
# "style gdsii" cifoutput section of $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech.
CUT_LAYERS = [
    CutLayer("via1", 68, 44, size=150, spacing=170),
    CutLayer("via2", 69, 44, size=200, spacing=200),
    CutLayer("via3", 70, 44, size=200, spacing=200),
    CutLayer("via4", 71, 44, size=800, spacing=800),
]


@dataclass
class Via:
    layer: CutLayer
    centre: tuple[float, float]
    shape: str
    problems: list[str] = field(default_factory=list)

    @property
    def place(self) -> str:
        return f"{self.layer.label} at ({self.centre[0]:.3f}, {self.centre[1]:.3f}) um"


@dataclass
class Report:
    cell: str
    vias: list[Via]
    problems: list[str]


def check(gds_path, cell=None, min_vias=1) -> list[str]:
    """Return the problems in the router's via cuts of a GDS cell; an empty list is a pass.

    Every via1, via2, via3 and via4 cut (GDS 68/44, 69/44, 70/44, 71/44) among the
    routed cell's own shapes is a router cut; cuts inside instances belong to the
    devices and are skipped, and licon (66/44) and mcon (67/44) are never router cuts.
    Cuts of one layer whose gaps in x and in y are both no more than the layer's cut
    spacing form one via, and each via must be two cuts of the layer's cut size side
    by side, 2x1 or 1x2. Raise CutCheckError for an input that cannot be read.
    """
    return survey(gds_path, cell, min_vias).problems


def survey(gds_path, cell_name=None, min_vias=1) -> Report:
    # read the routed cell
    if min_vias < 0:
        raise CutCheckError(f"--min-vias must be 0 or more, not {min_vias}")
    layout, cell = load_cell(Path(gds_path), cell_name)

    # group each layer's cuts into vias
    vias: list[Via] = []
    problems: list[str] = []
    for cut_layer in CUT_LAYERS:
        cuts, shape_problems = read_cuts(layout, cell, cut_layer)
        problems.extend(shape_problems)
        size = database_units(layout, cut_layer.size)
        spacing = database_units(layout, cut_layer.spacing)
        layer_vias = [describe(layout, cut_layer, group, size) for group in group_cuts(cuts, spacing)]
        vias.extend(sorted(layer_vias, key=lambda via: via.centre))

    # collect the problems found
    for via in vias:
        problems.extend(f"{via.place}: {problem}" for problem in via.problems)
    if len(vias) < min_vias:
        problems.append(f"{counted(len(vias), 'router via')} in cell {cell.name}, expected at least {min_vias}; "
                        f"pass --min-vias 0 for a cell routed on one layer")
    return Report(cell.name, vias, problems)


def load_cell(path: Path, cell_name: str | None) -> tuple[db.Layout, db.Cell]:
    # read the GDS file
    if not path.is_file():
        raise CutCheckError(f"{path} does not exist or is not a file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CutCheckError(f"KLayout cannot read {path}: {error}") from error

    # find the routed cell
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CutCheckError(f"{path} has no cell named {cell_name}")
        return layout, cell
    top_cells = layout.top_cells()
    if not top_cells:
        raise CutCheckError(f"{path} has no top cell")
    if len(top_cells) > 1:
        names = ", ".join(sorted(top.name for top in top_cells))
        raise CutCheckError(f"{path} has {len(top_cells)} top cells ({names}); name one with --cell")
    return layout, top_cells[0]


def database_units(layout: db.Layout, nanometres: int) -> int:
    value = nanometres / (layout.dbu * 1000)
    if abs(value - round(value)) > 1e-6:
        raise CutCheckError(f"the GDS database unit {layout.dbu} um cannot hold {nanometres} nm")
    return round(value)


def read_cuts(layout: db.Layout, cell: db.Cell, cut_layer: CutLayer) -> tuple[list[db.Box], list[str]]:
    # skip a layer the GDS lacks
    index = layout.find_layer(cut_layer.layer, cut_layer.datatype)
    if index is None:
        return [], []

    # keep the cell's own rectangles
    cuts: list[db.Box] = []
    problems: list[str] = []
    for shape in cell.shapes(index).each():
        if shape.is_text():
            continue
        polygon = shape.polygon
        if polygon is None or not polygon.is_box():
            where = shape.bbox().center().to_dtype(layout.dbu)
            problems.append(f"{cut_layer.label} at ({where.x:.3f}, {where.y:.3f}) um: cut is not a rectangle")
            continue
        cuts.append(polygon.bbox())
    return cuts, problems


def axis_gaps(first: db.Box, second: db.Box) -> tuple[int, int]:
    x_gap = max(second.left - first.right, first.left - second.right)
    y_gap = max(second.bottom - first.top, first.bottom - second.top)
    return x_gap, y_gap


def group_cuts(cuts: list[db.Box], spacing: int) -> list[list[db.Box]]:
    if not cuts:
        return []

    # Bucket the cuts by lower left corner in squares as wide as the largest cut plus
    # the spacing, so that two cuts within the spacing share or neighbour a bucket.
    reach = max(max(cut.width(), cut.height()) for cut in cuts) + spacing
    buckets: dict[tuple[int, int], list[int]] = {}
    for number, cut in enumerate(cuts):
        buckets.setdefault((cut.left // reach, cut.bottom // reach), []).append(number)

    # join neighbours within the spacing
    parents = list(range(len(cuts)))

    def root(number: int) -> int:
        while parents[number] != number:
            parents[number] = parents[parents[number]]
            number = parents[number]
        return number

    for (column, row), members in buckets.items():
        for number in members:
            for step_x in (-1, 0, 1):
                for step_y in (-1, 0, 1):
                    for other in buckets.get((column + step_x, row + step_y), []):
                        if other > number and max(axis_gaps(cuts[number], cuts[other])) <= spacing:
                            parents[root(other)] = root(number)

    # gather each group
    groups: dict[int, list[db.Box]] = {}
    for number, cut in enumerate(cuts):
        groups.setdefault(root(number), []).append(cut)
    return list(groups.values())


def describe(layout: db.Layout, cut_layer: CutLayer, group: list[db.Box], size: int) -> Via:
    # name the arrangement of cuts
    columns = len({(cut.left, cut.right) for cut in group})
    rows = len({(cut.bottom, cut.top) for cut in group})
    shape = f"{columns}x{rows}" if columns * rows == len(group) else f"{len(group)} cuts off a grid"
    bounds = db.Box()
    for cut in group:
        bounds += cut
    centre = bounds.center().to_dtype(layout.dbu)
    via = Via(cut_layer, (centre.x, centre.y), shape)

    # test the count and the pairing
    if len(group) == 1:
        via.problems.append("lone cut, a via needs two")
    elif len(group) > 2:
        via.problems.append(f"{len(group)} cuts in one via, a via needs two")
    else:
        first, second = group
        x_gap, y_gap = axis_gaps(first, second)
        in_a_row = first.bottom == second.bottom and first.top == second.top and x_gap > 0
        in_a_column = first.left == second.left and first.right == second.right and y_gap > 0
        if not (in_a_row or in_a_column):
            via.problems.append("two cuts not side by side along x or y")

    # test each cut's size
    for cut in group:
        if cut.width() != size or cut.height() != size:
            width = cut.width() * layout.dbu
            height = cut.height() * layout.dbu
            via.problems.append(f"cut {width:.3f} x {height:.3f} um, the {cut_layer.name} cut is "
                                f"{size * layout.dbu:.3f} um square")
    return via


def counted(number: int, noun: str) -> str:
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Fail when a via the router placed is not a pair of cuts.")
    parser.add_argument("gds", type=Path, help="routed GDS file")
    parser.add_argument("--cell", help="routed cell, by default the GDS file's only top cell")
    parser.add_argument("--min-vias", type=int, default=1, help="fewest router vias the cell must hold")
    args = parser.parse_args(argv)

    # read the routed cell
    print(f"check_cuts: reading {args.gds}", flush=True)
    try:
        report = survey(args.gds, args.cell, args.min_vias)
    except CutCheckError as error:
        print(f"check_cuts: error: {error}", file=sys.stderr)
        print("check_cuts: FAIL, the check could not run")
        return 2

    # list the vias and problems
    print(f"check_cuts: cell {report.cell}")
    for via in report.vias:
        print(f"via {via.place}: {via.shape}")
    for problem in report.problems:
        print(f"problem: {problem}")

    # give the verdict
    if report.problems:
        print(f"check_cuts: FAIL, {counted(len(report.problems), 'problem')} in "
              f"{counted(len(report.vias), 'router via')}")
        return 1
    print(f"check_cuts: PASS, {counted(len(report.vias), 'router via')}, each a pair of cuts")
    return 0


if __name__ == "__main__":
    sys.exit(main())
