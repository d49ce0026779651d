"""Placed cells, their terminals and their nets."""

from __future__ import annotations

import re
from dataclasses import dataclass, field

from .geometry import Rect, Transform
from .layout import Instance, Label, LayoutCell, Pin


class PlacementError(ValueError):
    """A subcircuit that cannot be placed."""


@dataclass(frozen=True)
class Terminal:
    """One pin of a placed instance with its met1 rectangles."""

    instance: str
    pin: str
    layer: str
    rects: tuple[Rect, ...]
    access_index: int | None = None

    @property
    def access(self) -> Rect:
        """Where routes land: the rectangle at access_index, or else the largest, the first of equal ones."""
        if self.access_index is not None:
            return self.rects[self.access_index]
        return max(self.rects, key=lambda rect: rect.area)

    def __str__(self):
        return f"{self.instance}:{self.pin}"


@dataclass
class PlacedCell(LayoutCell):
    """A cell built from a subcircuit, with each net mapped to the terminals of its placed instances."""

    nets: dict[str, list[Terminal]] = field(default_factory=dict)
    routed: list[tuple[str, str, Rect]] = field(default_factory=list)
    outline: Rect | None = None
    # terminals already joined to another of their net, which routes leave out
    joined: set[tuple[str, str]] = field(default_factory=set)

    def net_shapes(self, layer: str):
        """Yield (net, rect) for every terminal rectangle and routed shape on a layer."""
        for net, terminals in self.nets.items():
            for terminal in terminals:
                if terminal.layer == layer:
                    for rect in terminal.rects:
                        yield net, rect
        for net, routed_layer, rect in self.routed:
            if routed_layer == layer:
                yield net, rect

    def match(self, regex: str, exclude_instances: str = "", include_instances: str = "") -> dict[str, list[Terminal]]:
        """The nets whose names the regex finds, with their terminals after the instance filters."""
        try:
            pattern = re.compile(regex)
            exclude = re.compile(exclude_instances) if exclude_instances else None
            include = re.compile(include_instances) if include_instances else None
        except re.error as error:
            raise PlacementError(f"{self.name}: bad regular expression: {error}") from None
        found = {}
        for net, terminals in self.nets.items():
            if not pattern.search(net):
                continue
            kept = [terminal for terminal in terminals
                    if (terminal.instance, terminal.pin) not in self.joined
                    and (exclude is None or not exclude.search(terminal.instance))
                    and (include is None or include.search(terminal.instance))]
            if kept:
                found[net] = kept
        if not found:
            raise PlacementError(f"{self.name}: no net matches {regex!r} "
                                 f"(nets: {', '.join(self.nets)})")
        return found

    def add_connectivity_route(self, layer: str, regex: str, route_type: str, options: str = "", cuts: int = 2,
                               exclude_instances: str = "", include_instances: str = ""):
        """Route every matching net in one shape on one layer (see alkali_lattice.route)."""
        from .route import connectivity_route
        return connectivity_route(self, layer, regex, route_type, options, cuts, exclude_instances, include_instances)

    def add_orthogonal_connectivity_route(self, vertical_layer: str, horizontal_layer: str, regex: str,
                                          options: str = "", cuts: int = 2, exclude_instances: str = "",
                                          include_instances: str = "", access_layer: str | None = None,
                                          side: str | None = None):
        """Join every matching net by a trunk and branches (see alkali_lattice.route)."""
        from .route import orthogonal_route
        return orthogonal_route(self, vertical_layer, horizontal_layer, regex, options, cuts,
                                exclude_instances, include_instances, access_layer, side)

    def terminal(self, instance: str, pin: str) -> Terminal:
        """The terminal of an instance's pin, under whichever net it was entered."""
        for terminals in self.nets.values():
            for terminal in terminals:
                if terminal.instance == instance and terminal.pin == pin:
                    return terminal
        raise PlacementError(f"{self.name}: no terminal {instance}:{pin} is entered under a net")


class Placement:
    """Cells placed into a new cell, with each pin that carries a net entered as a terminal."""

    def __init__(self, name: str):
        self.cell = PlacedCell(name)

    def add(self, name: str, cell: LayoutCell, nets: dict[str, str], transform: Transform,
            bars: bool = False) -> Instance:
        """Place a cell and enter each named pin under its net.

        With bars, routes land on each pin's joining bar (its first rectangle) rather than its largest.
        """
        instance = self.cell.place(cell, transform, name)
        for pin, net in nets.items():
            self.enter(name, pin, instance.pin(pin), net, bars)
        return instance

    def enter(self, name: str, pin: str, placed: Pin, net: str, bars: bool = False) -> Terminal:
        """Enter a pin, already in this cell's coordinates, under a net as the terminal name:pin."""
        terminal = Terminal(name, pin, placed.layer, placed.rects, 0 if bars else None)
        self.cell.nets.setdefault(net, []).append(terminal)
        return terminal

    def tie(self, net: str, first: Rect, second: Rect, layer: str = "metal1") -> Rect:
        """Bridge two rectangles of one net across the gap between them, and enter the bridge under the net."""
        if first.x2 < second.x1 or second.x2 < first.x1:
            low, high = max(first.y1, second.y1), min(first.y2, second.y2)
            left, right = sorted((first, second), key=lambda rect: rect.x1)
            bridge = Rect(left.x2 - 5, low, right.x1 + 5, high)
        else:
            low, high = max(first.x1, second.x1), min(first.x2, second.x2)
            below, above = sorted((first, second), key=lambda rect: rect.y1)
            bridge = Rect(low, below.y2 - 5, high, above.y1 + 5)
        self.cell.add_rect(layer, bridge)
        self.cell.routed.append((net, layer, bridge))
        return bridge

    def export(self, port: str, instance: str, pin: str) -> Label:
        """Make a terminal a port of the cell, labelled where routes land on it."""
        terminal = self.cell.terminal(instance, pin)
        return self.cell.add_port_on_copy(port, terminal.layer, terminal.access)


def lower_left(cell: LayoutCell, x: int, y: int, orientation: str = "R0") -> Transform:
    """The transform that puts a cell's outline, turned, with its lower left corner on (x, y)."""
    box = Transform(orientation).rect(cell.bbox())
    return Transform(orientation, x - box.x1, y - box.y1)
