"""Rectangles, points and orientations on the 5 nm grid."""

from __future__ import annotations

from dataclasses import dataclass

GRID_NM = 5


class GeometryError(ValueError):
    """A shape that cannot be drawn."""


def check_grid(value: int, what: str = "coordinate") -> int:
    if not isinstance(value, int) or isinstance(value, bool):
        raise GeometryError(f"{what} {value!r} is not an integer number of nanometres")
    if value % GRID_NM:
        raise GeometryError(f"{what} {value} nm is off the {GRID_NM} nm grid")
    return value


def snap_down(value: int) -> int:
    """Round down onto the grid."""
    return value - value % GRID_NM


def snap_up(value: int) -> int:
    """Round up onto the grid."""
    return value + -value % GRID_NM


def middle(low: int, high: int) -> int:
    """Centre of a span, rounded down onto the grid."""
    return snap_down((low + high) // 2)


def half_growth(total: int) -> int:
    """Growth on each side, on the grid, that adds at least total in all."""
    return -(-total // (2 * GRID_NM)) * GRID_NM


def nm(microns: float) -> int:
    """Convert microns to nanometres, refusing values off the grid."""
    value = round(microns * 1000)
    if abs(value - microns * 1000) > 1e-6:
        raise GeometryError(f"{microns} um is not a whole number of nanometres")
    return check_grid(value, f"{microns} um")


@dataclass(frozen=True)
class Point:
    x: int
    y: int

    def __post_init__(self):
        check_grid(self.x, "x")
        check_grid(self.y, "y")


@dataclass(frozen=True)
class Rect:
    x1: int
    y1: int
    x2: int
    y2: int

    def __post_init__(self):
        for name in ("x1", "y1", "x2", "y2"):
            check_grid(getattr(self, name), name)
        if self.x2 <= self.x1 or self.y2 <= self.y1:
            raise GeometryError(
                f"rectangle ({self.x1}, {self.y1}) to ({self.x2}, {self.y2}) has no area"
            )

    @classmethod
    def from_corners(cls, xa: int, ya: int, xb: int, yb: int) -> "Rect":
        return cls(min(xa, xb), min(ya, yb), max(xa, xb), max(ya, yb))

    @classmethod
    def centred(cls, x: int, y: int, width: int, height: int) -> "Rect":
        if width % (2 * GRID_NM) or height % (2 * GRID_NM):
            raise GeometryError(f"a {width} x {height} nm rectangle cannot be centred on the grid")
        return cls(x - width // 2, y - height // 2, x + width // 2, y + height // 2)

    @property
    def width(self) -> int:
        return self.x2 - self.x1

    @property
    def height(self) -> int:
        return self.y2 - self.y1

    @property
    def area(self) -> int:
        return self.width * self.height

    def moved(self, dx: int, dy: int) -> "Rect":
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, dx: int, dy: int | None = None) -> "Rect":
        dy = dx if dy is None else dy
        return Rect(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def union(self, other: "Rect") -> "Rect":
        return Rect(min(self.x1, other.x1), min(self.y1, other.y1),
                    max(self.x2, other.x2), max(self.y2, other.y2))

    def overlaps(self, other: "Rect") -> bool:
        return (self.x1 < other.x2 and other.x1 < self.x2
                and self.y1 < other.y2 and other.y1 < self.y2)

    def contains(self, other: "Rect") -> bool:
        return (self.x1 <= other.x1 and self.y1 <= other.y1
                and other.x2 <= self.x2 and other.y2 <= self.y2)


def rect_distance(first: Rect, second: Rect) -> float:
    """Edge-to-edge distance of two rectangles; zero where they touch or overlap."""
    dx = max(0, second.x1 - first.x2, first.x1 - second.x2)
    dy = max(0, second.y1 - first.y2, first.y1 - second.y2)
    return (dx * dx + dy * dy) ** 0.5


# Each orientation maps (x, y) to a new point before the offset is added.
# R90 turns counter-clockwise, MX mirrors about the x axis (y -> -y), MY about the y axis,
# and MXR90 and MYR90 mirror first and then turn by 90 degrees.
_ORIENTATION_MAPS = {
    "R0": lambda x, y: (x, y),
    "R90": lambda x, y: (-y, x),
    "R180": lambda x, y: (-x, -y),
    "R270": lambda x, y: (y, -x),
    "MX": lambda x, y: (x, -y),
    "MY": lambda x, y: (-x, y),
    "MXR90": lambda x, y: (y, x),
    "MYR90": lambda x, y: (-y, -x),
}

ORIENTATIONS = tuple(_ORIENTATION_MAPS)


@dataclass(frozen=True)
class Transform:
    orientation: str = "R0"
    dx: int = 0
    dy: int = 0

    def __post_init__(self):
        if self.orientation not in _ORIENTATION_MAPS:
            raise GeometryError(f"unknown orientation {self.orientation!r}")
        check_grid(self.dx, "dx")
        check_grid(self.dy, "dy")

    def point(self, p: Point) -> Point:
        x, y = _ORIENTATION_MAPS[self.orientation](p.x, p.y)
        return Point(x + self.dx, y + self.dy)

    def rect(self, r: Rect) -> Rect:
        a = self.point(Point(r.x1, r.y1))
        b = self.point(Point(r.x2, r.y2))
        return Rect.from_corners(a.x, a.y, b.x, b.y)
