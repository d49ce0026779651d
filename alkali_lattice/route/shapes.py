"""Route shapes on one layer."""

from __future__ import annotations

from dataclasses import dataclass

from ..geometry import Rect, middle, snap_down, snap_up
from .common import (METALS, SPACING, WIDTH, RouteError, crowded_by, half_width, metal_index,
                     require_two_cuts, routing_metal, undone_on_error, wire_rect)
from .options import FILLS, ROUTE_TYPES, Options, check_shape_options, parse_options
from .vias import VIA_LEVELS, Trial, fill_points, fit_via, footprint, is_vertical, via_stack


@dataclass
class RouteResult:
    """What one route drew: its net, shape and wires, and any fallback it took."""

    net: str
    shape: str
    layer: str
    wires: list[tuple[str, Rect]]
    vias: int
    note: str = ""


class RouteResults(list):
    """The RouteResult of every net that one route call joined, in the order they were drawn."""

    @property
    def nets(self) -> list[str]:
        return [result.net for result in self]


class Route:
    """One net's route, collected first and drawn into the placed cell only after its checks."""

    def __init__(self, cell, net: str, terminals: list, layer: str, shape: str, options: Options):
        self.cell, self.net, self.terminals, self.layer = cell, net, terminals, layer
        self.shape, self.options = shape, options
        self.pending: list[tuple[str, Rect, str]] = []
        self.wires: list[tuple[str, Rect]] = []
        self.vias = 0
        self.note = ""
        # fill options that filled at least one access rectangle
        self.filled: set[str] = set()
        access_layers = {terminal.layer for terminal in terminals}
        if len(access_layers) != 1:
            raise RouteError(f"net {net}: terminals lie on several layers ({', '.join(sorted(access_layers))})")
        self.access = access_layers.pop()
        if metal_index(layer) < metal_index(self.access):
            raise RouteError(f"net {net}: cannot route on {layer}, below the terminals' {self.access}")
        if layer == self.access and options.fills():
            raise RouteError(f"net {net}: route option {options.fills()[0]} fills vias, but a route on {layer}, "
                             f"the terminals' own layer, drops none")

    def add_rect(self, layer: str, rect: Rect, part: str = "") -> None:
        self.pending.append((layer, rect, part))

    def connect(self, terminal, x: int, y: int, route_vertical: bool, fixed: str = "",
                layer: str | None = None) -> tuple[int, int]:
        """Drop cuts from a layer (the route's by default) onto a terminal near (x, y); return where they meet."""
        layer = layer or self.layer
        if layer == self.access:
            return x, y
        levels = metal_index(layer) - metal_index(self.access)
        vertical = is_vertical(terminal.access, route_vertical)
        fill = "fillvcut" if vertical else "fillhcut"
        if not getattr(self.options, fill):
            x, y = fit_via(terminal, self.access, vertical, x, y, fixed)
            via_stack(self, self.access, layer, x, y, vertical, part=f"{terminal} cut")
            self.vias += levels
            return x, y

        # fill the access rectangle and join the vias on every layer above
        self.filled.add(fill)
        points = fill_points(terminal, self.access, vertical)
        pads: dict[str, Rect] = {}
        for point in points:
            for pad_layer, pad in via_stack(self, self.access, layer, *point, vertical,
                                            part=f"{terminal} cut").items():
                pads[pad_layer] = pad if pad_layer not in pads else pads[pad_layer].union(pad)
            self.vias += levels
        for pad_layer, pad in pads.items():
            if pad_layer != self.access:
                self.add_rect(pad_layer, pad)

        # meet the joined vias where the route crosses them
        bar = pads[layer]
        half = WIDTH[layer] // 2
        if vertical:
            meet = (points[0][0], min(max(snap_down(y), bar.y1 + half), bar.y2 - half))
        else:
            meet = (min(max(snap_down(x), bar.x1 + half), bar.x2 - half), points[0][1])
        for axis, index in (("x", 0), ("y", 1)):
            if axis in fixed and meet[index] != snap_down((x, y)[index]):
                raise RouteError(f"net {self.net}: the filled vias on {terminal} do not reach "
                                 f"the route at {axis} = {snap_down((x, y)[index])} nm")
        return meet

    def wire(self, layer: str, x1: int, y1: int, x2: int, y2: int) -> None:
        rect = wire_rect(layer, x1, y1, x2, y2)
        self.add_rect(layer, rect, "wire")
        self.wires.append((layer, rect))

    def check(self) -> None:
        """Refuse a fill option that filled nothing, and any new metal too close to another net's metal."""
        for name in self.options.fills():
            if name not in self.filled:
                raise RouteError(f"net {self.net}: route option {name} fills nothing, because no access "
                                 f"rectangle of the net takes {FILLS[name]} vias")
        for layer, rect, _ in self.pending:
            crowd = crowded_by(self.cell, self.net, layer, rect)
            if crowd:
                net, other = crowd
                raise RouteError(f"net {self.net} on {layer} at ({rect.x1}, {rect.y1}, {rect.x2}, {rect.y2}) "
                                 f"would touch or crowd net {net} at ({other.x1}, {other.y1}, "
                                 f"{other.x2}, {other.y2}), closer than {SPACING[layer]} nm")

    def finish(self) -> RouteResult:
        """Check the route, draw it, label it with its net name unless asked not to, and report it."""
        self.check()
        for layer, rect, part in self.pending:
            self.cell.add_rect(layer, rect)
            if layer in SPACING:
                self.cell.routed.append((self.net, layer, rect))
        if not self.options.nolabel and self.wires:
            layer, wire = self.wires[0]
            self.cell.add_label(self.net, layer, wire)
        return RouteResult(self.net, self.shape, self.layer, self.wires, self.vias, self.note)


def centre(rect: Rect) -> tuple[int, int]:
    return middle(rect.x1, rect.x2), middle(rect.y1, rect.y2)


def clear_point(route: Route, terminal) -> tuple[int, int]:
    """The point nearest the access rectangle's middle where a stack up to the route layer clears other nets.

    Points are tried along the rectangle's long side in 10 nm steps; where none clears, the middle is
    returned and the route's own check reports the clash.
    """
    rect = terminal.access
    vertical = is_vertical(rect, False)
    middle_point = centre(rect)
    extent = footprint(VIA_LEVELS[route.access], vertical, 0, 0)
    low, high = (rect.y1 - extent.y1, rect.y2 - extent.y2) if vertical else \
        (rect.x1 - extent.x1, rect.x2 - extent.x2)
    start = middle_point[1] if vertical else middle_point[0]
    offsets = sorted(range(low - start, high - start + 1, 10), key=abs)
    for offset in offsets:
        point = (middle_point[0], start + offset) if vertical else (start + offset, middle_point[1])
        trial = Trial()
        via_stack(trial, route.access, route.layer, *point, vertical)
        # leave out the lower pad, which lies on the terminal itself
        if not any(crowded_by(route.cell, route.net, layer, shape)
                   for layer, shape in trial.shapes if layer != route.access):
            return point
    return middle_point


def _overlap(low_a: int, high_a: int, low_b: int, high_b: int) -> tuple[int, int]:
    return max(low_a, low_b), min(high_a, high_b)


def _needs_cuts(route: Route) -> None:
    if route.layer == route.access:
        raise RouteError(f"net {route.net}: a {route.shape} route runs over the devices, "
                         f"so it needs a layer above {route.access}")


def _straight(route: Route) -> None:
    if len(route.terminals) != 2:
        raise RouteError(f"net {route.net}: a straight route joins two terminals, not {len(route.terminals)} "
                         f"({', '.join(map(str, route.terminals))})")
    first, second = sorted(route.terminals, key=lambda terminal: terminal.access.x1 + terminal.access.x2)
    low, high = _overlap(first.access.y1, first.access.y2, second.access.y1, second.access.y2)
    needed = WIDTH[route.layer] if route.layer == route.access else 1
    if high - low < needed or first.access.x2 >= second.access.x1:
        raise RouteError(f"net {route.net}: {first} and {second} do not face each other along x")
    y = middle(low, high)

    # run along the shared band on the terminals' own layer
    if route.layer == route.access:
        band = Rect(first.access.x2, low, second.access.x1, high)
        route.add_rect(route.layer, band, "wire")
        route.wires.append((route.layer, band))
        return

    # drop cuts at both ends and join them
    start = route.connect(first, first.access.x2, y, False, fixed="y")
    end = route.connect(second, second.access.x1, y, False, fixed="y")
    route.wire(route.layer, start[0], y, end[0], y)


def _reach(route: Route, rects: list[Rect]) -> Rect:
    """The outline of the given rectangles and of the route's pads so far on its own layer."""
    rects = rects + [rect for layer, rect, _ in route.pending if layer == route.layer]
    return Rect(min(r.x1 for r in rects), min(r.y1 for r in rects), max(r.x2 for r in rects), max(r.y2 for r in rects))


def _beside(route: Route, edge: int, outward: int) -> int:
    """A trunk's centre a space beyond an edge (outward is +1 or -1), moved by trackN, on the grid."""
    half = half_width(route.layer)
    space = 0 if route.options.noSpace else SPACING[route.layer]
    position = edge + outward * (space + half)
    position += outward * route.options.track * (WIDTH[route.layer] + SPACING[route.layer])
    return snap_up(position) if outward > 0 else snap_down(position)


def _one_to_many(route: Route, trunk_left: bool) -> None:
    if len(route.terminals) < 2:
        raise RouteError(f"net {route.net}: a {route.shape} route needs at least two terminals")
    _needs_cuts(route)
    ordered = sorted(route.terminals, key=lambda terminal: terminal.access.x1 + terminal.access.x2)
    single = ordered[-1] if trunk_left else ordered[0]
    group = ordered[:-1] if trunk_left else ordered[1:]
    if trunk_left and max(terminal.access.x2 for terminal in group) >= single.access.x1:
        raise RouteError(f"net {route.net}: {single} does not lie right of the group it joins")
    if not trunk_left and min(terminal.access.x1 for terminal in group) <= single.access.x2:
        raise RouteError(f"net {route.net}: {single} does not lie left of the group it joins")

    # drop cuts on each terminal at the end nearer the trunk
    step = WIDTH[route.layer]
    meets = []
    for terminal in group + [single]:
        start = terminal in group
        near = terminal.access.x2 if start == trunk_left else terminal.access.x1
        high = route.options.offsethigh if start else route.options.offsethighend
        low = route.options.offsetlow if start else route.options.offsetlowend
        y = centre(terminal.access)[1] + (step if high else -step if low else 0)
        meets.append(route.connect(terminal, near, y, False, fixed="y" if high or low else ""))

    # stand the trunk beside the group and its pads, and run the stubs to it
    group_pads = [rect for layer, rect, _ in route.pending if layer == route.layer
                  and not (single.access.x1 <= rect.x1 and rect.x2 <= single.access.x2)]
    edges = [terminal.access for terminal in group] + group_pads
    if trunk_left:
        trunk = _beside(route, max(rect.x2 for rect in edges), +1)
    else:
        trunk = _beside(route, min(rect.x1 for rect in edges), -1)
    for x, y in meets:
        route.wire(route.layer, x, y, trunk, y)

    # join the stubs on the trunk
    ys = [y for _, y in meets]
    if min(ys) != max(ys) and not route.options.novert:
        route.wire(route.layer, trunk, min(ys), trunk, max(ys))


def _u_side(route: Route, trunk_left: bool) -> None:
    """A vertical trunk beside stacked terminals, with both ends returned into it."""
    if len(route.terminals) < 2:
        raise RouteError(f"net {route.net}: a {route.shape} route needs at least two stacked terminals")
    _needs_cuts(route)
    meets = [route.connect(terminal, *clear_point(route, terminal), False) for terminal in route.terminals]
    reach = _reach(route, [terminal.access for terminal in route.terminals])
    trunk = _beside(route, reach.x1, -1) if trunk_left else _beside(route, reach.x2, +1)
    for x, y in meets:
        route.wire(route.layer, x, y, trunk, y)
    ys = [y for _, y in meets]
    route.wire(route.layer, trunk, min(ys), trunk, max(ys))


def _u_bar(route: Route, above: bool) -> None:
    """A horizontal bar above or below terminals side by side, with a stub to each."""
    if len(route.terminals) < 2:
        raise RouteError(f"net {route.net}: a {route.shape} route needs at least two terminals")
    _needs_cuts(route)
    meets = [route.connect(terminal, *clear_point(route, terminal), True) for terminal in route.terminals]
    reach = _reach(route, [terminal.access for terminal in route.terminals])
    bar = _beside(route, reach.y2, +1) if above else _beside(route, reach.y1, -1)
    for x, y in meets:
        route.wire(route.layer, x, y, x, bar)
    xs = [x for x, _ in meets]
    route.wire(route.layer, min(xs), bar, max(xs), bar)


def _strap(route: Route) -> None:
    """The first terminal as anchor, strapped along x (or y) through every peer that lies in line."""
    if len(route.terminals) < 2:
        raise RouteError(f"net {route.net}: a strap needs an anchor and at least one peer")
    _needs_cuts(route)
    anchor, peers = route.terminals[0], route.terminals[1:]
    vertical = route.options.vertical
    x, y = route.connect(anchor, *centre(anchor.access), vertical)
    ends = [(x, y)]
    for peer in peers:
        rect = peer.access
        if (vertical and not rect.x1 < x < rect.x2) or (not vertical and not rect.y1 < y < rect.y2):
            raise RouteError(f"net {route.net}: {peer} does not lie in line with the anchor {anchor}")
        peer_centre = centre(rect)
        ends.append(route.connect(peer, x, peer_centre[1], True, fixed="x") if vertical
                    else route.connect(peer, peer_centre[0], y, False, fixed="y"))
    if vertical:
        route.wire(route.layer, x, min(end[1] for end in ends), x, max(end[1] for end in ends))
    else:
        route.wire(route.layer, min(end[0] for end in ends), y, max(end[0] for end in ends), y)


def _vertical_route(route: Route) -> None:
    if len(route.terminals) < 2:
        raise RouteError(f"net {route.net}: a vertical route needs at least two stacked terminals")
    _needs_cuts(route)
    ordered = sorted(route.terminals, key=lambda terminal: terminal.access.y1)
    low = max(terminal.access.x1 for terminal in ordered)
    high = min(terminal.access.x2 for terminal in ordered)
    if high <= low:
        raise RouteError(f"net {route.net}: the terminals {', '.join(map(str, ordered))} are not stacked")
    x = middle(low, high)
    # a stack on a column may slide along it to clear other nets; one on a bar stays centred
    centres = [clear_point(route, terminal)[1] if is_vertical(terminal.access, True) else centre(terminal.access)[1]
               for terminal in ordered]

    # promote the trunk two layers up when its length holds a stack at each end
    if route.options.antenna:
        top_index = metal_index(route.layer) + 2
        if top_index >= len(METALS):
            raise RouteError(f"net {route.net}: antenna needs two metals above {route.layer}")
        top = METALS[top_index]
        top_level = VIA_LEVELS[METALS[top_index - 1]]
        room = top_level.along + 2 * top_level.lower_along + SPACING[top]
        if centres[-1] - centres[0] >= room:
            for terminal, y in zip(ordered, centres):
                route.connect(terminal, x, y, True, fixed="xy")
                via_stack(route, route.layer, top, x, y, True, upper_vertical=True, part=f"{terminal} antenna cut")
                route.vias += 2
            route.wire(top, x, centres[0], x, centres[-1])
            return
        route.note = (f"antenna: the trunk of {centres[-1] - centres[0]} nm is shorter than the {room} nm "
                      f"two stacks need, so it stays on {route.layer}")

    # drop cuts on each terminal and join them straight up
    for terminal, y in zip(ordered, centres):
        route.connect(terminal, x, y, True, fixed="xy")
    route.wire(route.layer, x, centres[0], x, centres[-1])


SHAPES = {
    "straight": _straight,
    "left": lambda route: _one_to_many(route, True),
    "right": lambda route: _one_to_many(route, False),
    "vertical": _vertical_route,
    "u_left": lambda route: _u_side(route, True),
    "u_right": lambda route: _u_side(route, False),
    "u_top": lambda route: _u_bar(route, True),
    "u_bottom": lambda route: _u_bar(route, False),
}


def connectivity_route(cell, layer: str, regex: str, route_type: str, options: str = "", cuts: int = 2,
                       exclude_instances: str = "", include_instances: str = "") -> RouteResults:
    """Route each net of a placed cell that the regex finds, in one shape on one layer.

    Every via is two cuts, 1x2 on a vertical access rectangle and 2x1 on a horizontal one.
    A call that raises leaves the cell's shapes, labels and routed list as they were.
    """
    if route_type not in ROUTE_TYPES:
        raise RouteError(f"unknown route type {route_type!r}; the types are {', '.join(ROUTE_TYPES)}")
    shape = ROUTE_TYPES[route_type]
    chosen = parse_options(options)
    check_shape_options(shape, chosen)
    require_two_cuts(cuts)
    metal = routing_metal(layer)

    results = RouteResults()
    with undone_on_error(cell):
        for net, terminals in cell.match(regex, exclude_instances, include_instances).items():
            route = Route(cell, net, terminals, metal, shape, chosen)
            (_strap if chosen.strap else SHAPES[shape])(route)
            results.append(route.finish())
    return results
