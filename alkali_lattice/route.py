"""Net-driven routes, their options and their cuts."""

from __future__ import annotations

import re
from dataclasses import dataclass

from .geometry import GRID_NM, Rect
from .tech import TechError, routing_layer, rule

# metals bottom up; a via joins each one to the next
METALS = ["metal1", "metal2", "metal3", "metal4"]


class RouteError(ValueError):
    """A route that cannot be drawn as asked."""


@dataclass(frozen=True)
class ViaLevel:
    """How Magic draws a two-cut via between one metal and the next, sizes in nm.

    The painted contact holds the cuts and the border that Magic keeps around them.
    lower_along is the extra lower metal at the two ends of the pair (the enclosure
    rule for one pair of opposite sides); upper_all is extra upper metal all round.
    """

    contact: str
    cut: int
    spacing: int
    border: int
    lower_along: int
    upper_along: int
    upper_all: int

    @property
    def across(self) -> int:
        return self.cut + 2 * self.border

    @property
    def along(self) -> int:
        return 2 * self.cut + self.spacing + 2 * self.border


VIA_LEVELS = {
    "metal1": ViaLevel("via1", rule("via.1a"), rule("via.2"), rule("via.4a"),
                       rule("via.5a") - rule("via.4a"), rule("m2.5") - rule("m2.4"), 0),
    "metal2": ViaLevel("via2", rule("via2.1a"), rule("via2.2"), rule("via2.4"),
                       rule("via2.5") - rule("via2.4"), 0, rule("m3.4") - rule("via2.4")),
    "metal3": ViaLevel("via3", rule("via3.1"), rule("via3.2"), rule("via3.4"),
                       rule("via3.5") - rule("via3.4"), 0, rule("m4.3") - rule("via3.4")),
}

# narrowest wire and spacing on each routing metal
WIDTH = {"metal1": rule("m1.1"), "metal2": rule("m2.1"), "metal3": rule("m3.1"), "metal4": rule("m4.1")}
SPACING = {"metal1": rule("m1.2"), "metal2": rule("m2.2"), "metal3": rule("m3.2"), "metal4": rule("m4.2")}

# route types by their code in the reference guide's Route types section
ROUTE_TYPES = {
    "-": "straight", "-|--": "left", "--|-": "right", "||": "vertical",
    "|-": "u_left", "-|": "u_right", "--|": "u_top", "|--": "u_bottom",
}
SERVED_TYPES = {"straight", "left", "right", "vertical"}

# option names of the reference guide's Options section
OPTION_WORDS = {
    "onTopB", "onTopT", "onTopL", "onTopR", "offsethigh", "offsetlow", "offsethighend", "offsetlowend",
    "trimstartleft", "trimstartright", "trimendleft", "trimendright", "leftdownleftup", "leftupleftdown",
    "strap", "vertical", "noSpace", "novert", "fillhcut", "fillvcut", "antenna", "nolabel",
    "nostartcut", "noendcut", "startoffsetcuthigh", "startoffsetcutlow", "endoffsetcuthigh", "endoffsetcutlow",
}
OPTION_PATTERNS = [
    re.compile(r"track-?\d+"),
    re.compile(r"(routeWidth|startLayer|stopLayer)=\S+"),
    re.compile(r"\d+(startcuts|startvcuts|endcuts|endvcuts|cuts|vcuts)"),
]
SERVED_OPTIONS = {"nolabel", "fillhcut", "fillvcut", "antenna"}


@dataclass(frozen=True)
class Options:
    nolabel: bool = False
    fillhcut: bool = False
    fillvcut: bool = False
    antenna: bool = False


def parse_options(text: str) -> Options:
    """Read a comma-separated option string, refusing unknown options and those no shape serves yet."""
    chosen = set()
    for word in (part.strip() for part in text.split(",")):
        if not word:
            continue
        known = word in OPTION_WORDS or any(pattern.fullmatch(word) for pattern in OPTION_PATTERNS)
        if not known:
            raise RouteError(f"unknown route option {word!r}")
        if word not in SERVED_OPTIONS:
            served = ", ".join(sorted(SERVED_OPTIONS))
            raise RouteError(f"route option {word!r} is not served by any route shape yet (served: {served})")
        chosen.add(word)
    return Options(**{name: True for name in chosen})


def _snap(value: int) -> int:
    return value - value % GRID_NM


def _metal_index(layer: str) -> int:
    try:
        return METALS.index(layer)
    except ValueError:
        raise RouteError(f"the router routes and cuts on {', '.join(METALS)}, not on {layer}") from None


def _vertical(rect: Rect, along_route_vertical: bool) -> bool:
    """Whether the cuts on a rectangle stand in a column (1x2) rather than a row (2x1)."""
    if rect.height != rect.width:
        return rect.height > rect.width
    return along_route_vertical


def _footprint(level: ViaLevel, vertical: bool, x: int, y: int) -> Rect:
    """The lower metal that a two-cut via needs around its centre."""
    along = level.along // 2 + level.lower_along
    across = level.across // 2
    return Rect(x - across, y - along, x + across, y + along) if vertical else \
        Rect(x - along, y - across, x + along, y + across)


def draw_via(cell, lower: str, x: int, y: int, vertical: bool) -> dict[str, Rect]:
    """Paint one two-cut via from a metal to the next, centred on (x, y); return both metal pads."""
    level = VIA_LEVELS[lower]
    upper = METALS[METALS.index(lower) + 1]
    half_along, half_across = level.along // 2, level.across // 2
    if vertical:
        contact = Rect(x - half_across, y - half_along, x + half_across, y + half_along)
    else:
        contact = Rect(x - half_along, y - half_across, x + half_along, y + half_across)
    cell.add_rect(level.contact, contact)

    # add the metal that the enclosure rules ask beyond the painted contact
    def grown(along: int, every: int) -> Rect:
        rect = contact.grown(every)
        return rect.grown(0, along) if vertical else rect.grown(along, 0)

    pads = {lower: grown(level.lower_along, 0), upper: grown(level.upper_along, level.upper_all)}
    for layer, pad in pads.items():
        cell.add_rect(layer, pad)
    return pads


def via_stack(cell, lower: str, upper: str, x: int, y: int, vertical: bool,
              upper_vertical: bool | None = None) -> dict[str, Rect]:
    """Paint two-cut vias from lower up to upper at one point; return the pad on each metal."""
    pads: dict[str, Rect] = {}
    start, stop = METALS.index(lower), METALS.index(upper)
    for index in range(start, stop):
        turn = vertical if index == start or upper_vertical is None else upper_vertical
        for layer, pad in draw_via(cell, METALS[index], x, y, turn).items():
            pads[layer] = pad if layer not in pads else pads[layer].union(pad)
    return pads


def fit_via(terminal, lower: str, vertical: bool, x: int, y: int, fixed: str = "") -> tuple[int, int]:
    """Move a via's centre onto a terminal's access rectangle, nearest to (x, y).

    The via's lower metal must lie inside the rectangle, so that the router adds no
    metal on the terminal's layer. fixed names an axis ("x" or "y") that may not move.
    """
    rect = terminal.access
    footprint = _footprint(VIA_LEVELS[lower], vertical, 0, 0)
    half_x, half_y = footprint.x2, footprint.y2
    shape = "1x2" if vertical else "2x1"
    if rect.width < 2 * half_x or rect.height < 2 * half_y:
        raise RouteError(f"two {VIA_LEVELS[lower].contact} cuts ({shape}) do not fit on {terminal}, "
                         f"whose access rectangle is {rect.width} x {rect.height} nm")
    placed_x = min(max(_snap(x), rect.x1 + half_x), rect.x2 - half_x)
    placed_y = min(max(_snap(y), rect.y1 + half_y), rect.y2 - half_y)
    for axis, wanted, placed in (("x", _snap(x), placed_x), ("y", _snap(y), placed_y)):
        if axis in fixed and placed != wanted:
            raise RouteError(f"two {VIA_LEVELS[lower].contact} cuts ({shape}) do not fit on {terminal} "
                             f"at {axis} = {wanted} nm, where the route must cross it")
    return placed_x, placed_y


def _fill_points(terminal, lower: str, vertical: bool) -> list[tuple[int, int]]:
    """Centres of as many two-cut vias as the access rectangle holds along its length."""
    rect = terminal.access
    level = VIA_LEVELS[lower]
    footprint = _footprint(level, vertical, 0, 0)
    length = 2 * (footprint.y2 if vertical else footprint.x2)
    # Keep the vias of a fill twice the cut spacing apart, so that each stays a pair of its own.
    pitch = length + 2 * level.spacing
    span = rect.height if vertical else rect.width
    if span < length:
        fit_via(terminal, lower, vertical, rect.x1, rect.y1)
    count = (span - length) // pitch + 1
    start = (rect.y1 if vertical else rect.x1) + _snap((span - (count - 1) * pitch - length) // 2) + length // 2
    centre_x, centre_y = _snap((rect.x1 + rect.x2) // 2), _snap((rect.y1 + rect.y2) // 2)
    if vertical:
        return [(centre_x, start + index * pitch) for index in range(count)]
    return [(start + index * pitch, centre_y) for index in range(count)]


def _wire(cell, layer: str, x1: int, y1: int, x2: int, y2: int) -> Rect:
    """Draw a wire of the layer's width along x or y between two centres."""
    half = WIDTH[layer] // 2 + WIDTH[layer] // 2 % GRID_NM
    if y1 == y2:
        rect = Rect(min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    elif x1 == x2:
        rect = Rect(x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
    else:
        raise RouteError(f"a wire from ({x1}, {y1}) to ({x2}, {y2}) is not straight")
    cell.add_rect(layer, rect)
    return rect


@dataclass
class RouteResult:
    """What one route drew: its net, shape and wires, and any fallback it took."""

    net: str
    shape: str
    layer: str
    wires: list[tuple[str, Rect]]
    vias: int
    note: str = ""


class _Route:
    """One net's route on one layer, drawing into a placed cell."""

    def __init__(self, cell, net: str, terminals: list, layer: str, shape: str, options: Options):
        self.cell, self.net, self.terminals, self.layer = cell, net, terminals, layer
        self.shape, self.options = shape, options
        self.wires: list[tuple[str, Rect]] = []
        self.vias = 0
        self.note = ""
        access_layers = {terminal.layer for terminal in terminals}
        if len(access_layers) != 1:
            raise RouteError(f"net {net}: terminals lie on several layers ({', '.join(sorted(access_layers))})")
        self.access = access_layers.pop()
        if _metal_index(layer) < _metal_index(self.access):
            raise RouteError(f"net {net}: cannot route on {layer}, below the terminals' {self.access}")

    def connect(self, terminal, x: int, y: int, route_vertical: bool, fixed: str = "") -> tuple[int, int]:
        """Drop cuts from the route layer onto a terminal near (x, y); return where the route meets them."""
        if self.layer == self.access:
            return x, y
        vertical = _vertical(terminal.access, route_vertical)
        filled = (self.options.fillhcut and not vertical) or (self.options.fillvcut and vertical)
        if not filled:
            x, y = fit_via(terminal, self.access, vertical, x, y, fixed)
            via_stack(self.cell, self.access, self.layer, x, y, vertical)
            self.vias += _metal_index(self.layer) - _metal_index(self.access)
            return x, y

        # fill the access rectangle and join the vias on every layer above
        points = _fill_points(terminal, self.access, vertical)
        pads: dict[str, Rect] = {}
        for point in points:
            for layer, pad in via_stack(self.cell, self.access, self.layer, *point, vertical).items():
                pads[layer] = pad if layer not in pads else pads[layer].union(pad)
            self.vias += _metal_index(self.layer) - _metal_index(self.access)
        for layer, pad in pads.items():
            if layer != self.access:
                self.cell.add_rect(layer, pad)

        # meet the joined vias where the route crosses them
        bar = pads[self.layer]
        half = WIDTH[self.layer] // 2
        if vertical:
            meet = (points[0][0], min(max(_snap(y), bar.y1 + half), bar.y2 - half))
        else:
            meet = (min(max(_snap(x), bar.x1 + half), bar.x2 - half), points[0][1])
        for axis, index in (("x", 0), ("y", 1)):
            if axis in fixed and meet[index] != _snap((x, y)[index]):
                raise RouteError(f"net {self.net}: the filled vias on {terminal} do not reach "
                                 f"the route at {axis} = {_snap((x, y)[index])} nm")
        return meet

    def wire(self, layer: str, x1: int, y1: int, x2: int, y2: int) -> None:
        self.wires.append((layer, _wire(self.cell, layer, x1, y1, x2, y2)))

    def result(self) -> RouteResult:
        """Label the route with its net name unless asked not to, and report it."""
        if not self.options.nolabel and self.wires:
            layer, wire = self.wires[0]
            self.cell.add_label(self.net, layer, wire)
        return RouteResult(self.net, self.shape, self.layer, self.wires, self.vias, self.note)


def _overlap(low_a: int, high_a: int, low_b: int, high_b: int) -> tuple[int, int]:
    return max(low_a, low_b), min(high_a, high_b)


def _straight(route: _Route) -> None:
    if len(route.terminals) != 2:
        raise RouteError(f"net {route.net}: a straight route joins two terminals, not {len(route.terminals)} "
                         f"({', '.join(map(str, route.terminals))})")
    first, second = sorted(route.terminals, key=lambda terminal: terminal.access.x1 + terminal.access.x2)
    low, high = _overlap(first.access.y1, first.access.y2, second.access.y1, second.access.y2)
    needed = WIDTH[route.layer] if route.layer == route.access else 1
    if high - low < needed or first.access.x2 >= second.access.x1:
        raise RouteError(f"net {route.net}: {first} and {second} do not face each other along x")
    y = _snap((low + high) // 2)

    # run along the shared band on the terminals' own layer
    if route.layer == route.access:
        band = Rect(first.access.x2, low, second.access.x1, high)
        route.cell.add_rect(route.layer, band)
        route.wires.append((route.layer, band))
        return

    # drop cuts at both ends and join them
    start = route.connect(first, first.access.x2, y, False, fixed="y")
    end = route.connect(second, second.access.x1, y, False, fixed="y")
    route.wire(route.layer, start[0], y, end[0], y)


def _one_to_many(route: _Route, trunk_left: bool) -> None:
    if len(route.terminals) < 2:
        raise RouteError(f"net {route.net}: a {route.shape} route needs at least two terminals")
    if route.layer == route.access:
        raise RouteError(f"net {route.net}: a {route.shape} route runs its trunk over the devices, "
                         f"so it needs a layer above {route.access}")
    ordered = sorted(route.terminals, key=lambda terminal: terminal.access.x1 + terminal.access.x2)
    single = ordered[-1] if trunk_left else ordered[0]
    group = ordered[:-1] if trunk_left else ordered[1:]
    half = WIDTH[route.layer] // 2 + WIDTH[route.layer] // 2 % GRID_NM
    if trunk_left:
        edge = max(terminal.access.x2 for terminal in group)
        if edge >= single.access.x1:
            raise RouteError(f"net {route.net}: {single} does not lie right of the group it joins")
        trunk = edge + SPACING[route.layer] + half
    else:
        edge = min(terminal.access.x1 for terminal in group)
        if edge <= single.access.x2:
            raise RouteError(f"net {route.net}: {single} does not lie left of the group it joins")
        trunk = edge - SPACING[route.layer] - half
    trunk = trunk + (-trunk % GRID_NM if trunk_left else -(trunk % GRID_NM))

    # drop cuts on each terminal at the end nearer the trunk, and run stubs to the trunk
    ys = []
    for terminal in group + [single]:
        near = terminal.access.x2 if (terminal in group) == trunk_left else terminal.access.x1
        x, y = route.connect(terminal, near, (terminal.access.y1 + terminal.access.y2) // 2, False)
        route.wire(route.layer, x, y, trunk, y)
        ys.append(y)

    # join the stubs on the trunk
    if min(ys) != max(ys):
        route.wire(route.layer, trunk, min(ys), trunk, max(ys))


def _vertical_route(route: _Route) -> None:
    if len(route.terminals) < 2:
        raise RouteError(f"net {route.net}: a vertical route needs at least two stacked terminals")
    if route.layer == route.access:
        raise RouteError(f"net {route.net}: a vertical route crosses the devices between its terminals, "
                         f"so it needs a layer above {route.access}")
    ordered = sorted(route.terminals, key=lambda terminal: terminal.access.y1)
    low = max(terminal.access.x1 for terminal in ordered)
    high = min(terminal.access.x2 for terminal in ordered)
    if high <= low:
        raise RouteError(f"net {route.net}: the terminals {', '.join(map(str, ordered))} are not stacked")
    x = _snap((low + high) // 2)
    centres = [_snap((terminal.access.y1 + terminal.access.y2) // 2) for terminal in ordered]

    # promote the trunk two layers up when its length holds a stack at each end
    if route.options.antenna:
        top_index = _metal_index(route.layer) + 2
        if top_index >= len(METALS):
            raise RouteError(f"net {route.net}: antenna needs two metals above {route.layer}")
        top = METALS[top_index]
        top_level = VIA_LEVELS[METALS[top_index - 1]]
        room = top_level.along + 2 * top_level.lower_along + SPACING[top]
        if centres[-1] - centres[0] >= room:
            for terminal, y in zip(ordered, centres):
                route.connect(terminal, x, y, True, fixed="xy")
                via_stack(route.cell, route.layer, top, x, y, True, upper_vertical=True)
                route.vias += 2
            route.wire(top, x, centres[0], x, centres[-1])
            return
        route.note = (f"antenna: the trunk of {centres[-1] - centres[0]} nm is shorter than the {room} nm "
                      f"two stacks need, so it stays on {route.layer}")

    # drop cuts on each terminal and join them straight up
    for terminal, y in zip(ordered, centres):
        route.connect(terminal, x, y, True, fixed="xy")
    route.wire(route.layer, x, centres[0], x, centres[-1])


def connectivity_route(cell, layer: str, regex: str, route_type: str, options: str = "", cuts: int = 2,
                       exclude_instances: str = "", include_instances: str = "") -> list[RouteResult]:
    """Route each net of a placed cell that the regex finds, in one shape on one layer.

    Every via is two cuts, 1x2 on a vertical access rectangle and 2x1 on a horizontal one.
    """
    if route_type not in ROUTE_TYPES:
        raise RouteError(f"unknown route type {route_type!r}; the types are {', '.join(ROUTE_TYPES)}")
    shape = ROUTE_TYPES[route_type]
    if shape not in SERVED_TYPES:
        raise RouteError(f"route type {route_type!r} ({shape}) is not built yet")
    chosen = parse_options(options)
    if chosen.antenna and shape != "vertical":
        raise RouteError(f"option antenna applies to the vertical route, not to {shape}")
    if cuts != 2:
        raise RouteError(f"every router via is two cuts, so cuts must be 2, not {cuts!r}")
    try:
        metal = routing_layer(layer)
    except TechError as error:
        raise RouteError(str(error)) from None
    _metal_index(metal)

    results = []
    for net, terminals in cell.match(regex, exclude_instances, include_instances).items():
        route = _Route(cell, net, terminals, metal, shape, chosen)
        {"straight": _straight, "left": lambda r: _one_to_many(r, True),
         "right": lambda r: _one_to_many(r, False), "vertical": _vertical_route}[shape](route)
        results.append(route.result())
    return results
