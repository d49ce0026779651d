"""Array tiler."""

from __future__ import annotations

from dataclasses import dataclass

from ..geometry import GRID_NM, Transform
from ..layout import LayoutCell
from .device_row import check_count, check_flag


def _check_pitch(value, name: str) -> None:
    check_count(value, name, 1)
    if value % GRID_NM:
        raise ValueError(f"{name} {value} nm is off the {GRID_NM} nm grid")


@dataclass(frozen=True)
class ArrayTiler:
    """Rows by columns of one cell abutted at its pitch, with optional strip columns.

    Alternate rows are mirrored about x (MX) and alternate columns about y (MY) so
    that each pair of neighbours shares the edge between them. strip_after lists the
    column boundaries (0 is the left edge, columns the right one) where a strip cell of
    strip_width is placed in every row, mirrored with its row.
    """

    cell: LayoutCell
    rows: int
    columns: int
    pitch_x: int
    pitch_y: int
    mirror_rows: bool = True
    mirror_columns: bool = True
    strip: LayoutCell | None = None
    strip_width: int = 0
    strip_after: tuple[int, ...] = ()

    def __post_init__(self):
        check_count(self.rows, "rows", 1)
        check_count(self.columns, "columns", 1)
        _check_pitch(self.pitch_x, "pitch_x")
        _check_pitch(self.pitch_y, "pitch_y")
        check_flag(self.mirror_rows, "mirror_rows")
        check_flag(self.mirror_columns, "mirror_columns")
        boundaries = tuple(self.strip_after)
        if self.strip is None:
            if boundaries or self.strip_width:
                raise ValueError("strip_after and strip_width need a strip cell")
            return
        _check_pitch(self.strip_width, "strip_width")
        if not boundaries:
            raise ValueError("a strip cell needs at least one boundary in strip_after")
        for boundary in boundaries:
            if not isinstance(boundary, int) or isinstance(boundary, bool) or not 0 <= boundary <= self.columns:
                raise ValueError(f"strip boundary {boundary!r} lies outside columns 0 to {self.columns}")
        if list(boundaries) != sorted(set(boundaries)):
            raise ValueError(f"strip boundaries {list(boundaries)} must rise with no repeat")

    def column_x(self, column: int) -> int:
        """Left edge of a column, after the strips before it."""
        strips = sum(1 for boundary in self.strip_after if boundary <= column)
        return column * self.pitch_x + strips * self.strip_width

    def strip_x(self, boundary: int) -> int:
        strips = sum(1 for other in self.strip_after if other < boundary)
        return boundary * self.pitch_x + strips * self.strip_width

    def _row(self, row: int) -> tuple[bool, int]:
        flipped = self.mirror_rows and row % 2 == 1
        return flipped, (row + 1) * self.pitch_y if flipped else row * self.pitch_y

    def transform(self, row: int, column: int) -> Transform:
        """Placement of one copy; a mirrored copy is shifted back onto its own pitch."""
        flip_x, dy = self._row(row)
        flip_y = self.mirror_columns and column % 2 == 1
        dx = self.column_x(column) + (self.pitch_x if flip_y else 0)
        orientation = {(False, False): "R0", (True, False): "MX",
                       (False, True): "MY", (True, True): "R180"}[(flip_x, flip_y)]
        return Transform(orientation, dx, dy)

    def strip_transform(self, row: int, boundary: int) -> Transform:
        flipped, dy = self._row(row)
        return Transform("MX" if flipped else "R0", self.strip_x(boundary), dy)

    @staticmethod
    def instance_name(row: int, column: int) -> str:
        return f"r{row}_c{column}"

    @property
    def width(self) -> int:
        return self.columns * self.pitch_x + len(self.strip_after) * self.strip_width

    @property
    def height(self) -> int:
        return self.rows * self.pitch_y

    def build(self, name: str) -> LayoutCell:
        """Place every copy and strip as an instance of a new cell."""
        array = LayoutCell(name)
        for row in range(self.rows):
            for column in range(self.columns):
                array.place(self.cell, self.transform(row, column), self.instance_name(row, column))
            for boundary in self.strip_after:
                array.place(self.strip, self.strip_transform(row, boundary), f"strip_r{row}_b{boundary}")
        return array
