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
# option names of the reference guide's Options section
OPTION_WORDS = {
    "onTopB", "onTopT", "onTopL", "onTopR", "offsethigh", "offsetlow", "offsethighend", "offsetlowend",
    "trimstartleft", "trimstartright", "trimendleft", "trimendright", "leftdownleftup", "leftupleftdown",
    "strap", "vertical", "noSpace", "novert", "fillhcut", "fillvcut", "antenna", "nolabel",
    "nostartcut", "noendcut", "startoffsetcuthigh", "startoffsetcutlow", "endoffsetcuthigh", "endoffsetcutlow",
}
TRACK = re.compile(r"track(-?\d+)")
OPTION_PATTERNS = [
    TRACK,
    re.compile(r"(routeWidth|startLayer|stopLayer)=\S+"),
    re.compile(r"\d+(startcuts|startvcuts|endcuts|endvcuts|cuts|vcuts)"),
]
SERVED_OPTIONS = {"nolabel", "fillhcut", "fillvcut", "antenna", "strap", "vertical", "noSpace", "novert",
                  "offsethigh", "offsetlow", "offsethighend", "offsetlowend"}

# shapes that each served option changes; any other shape refuses it
OPTION_SHAPES = {
    "antenna": {"vertical"},
    "strap": {"straight", "left", "right"},
    "noSpace": {"left", "right", "u_left", "u_right", "u_top", "u_bottom"},
    "track": {"left", "right", "u_left", "u_right", "u_top", "u_bottom"},
    "novert": {"left", "right"},
    "offsethigh": {"left", "right"}, "offsetlow": {"left", "right"},
    "offsethighend": {"left", "right"}, "offsetlowend": {"left", "right"},
}


@dataclass(frozen=True)
class Options:
    nolabel: bool = False
    fillhcut: bool = False
    fillvcut: bool = False
    antenna: bool = False
    strap: bool = False
    vertical: bool = False
    noSpace: bool = False
    novert: bool = False
    offsethigh: bool = False
    offsetlow: bool = False
    offsethighend: bool = False
    offsetlowend: bool = False
    track: int = 0

    def chosen(self) -> set[str]:
        names = {name for name, value in self.__dict__.items() if value is True}
        return names | ({"track"} if self.track else set())


def parse_options(text: str) -> Options:
    """Read a comma-separated option string, refusing unknown options and those no shape serves yet."""
    chosen: dict[str, object] = {}
    for word in (part.strip() for part in text.split(",")):
        if not word:
            continue
        known = word in OPTION_WORDS or any(pattern.fullmatch(word) for pattern in OPTION_PATTERNS)
        if not known:
            raise RouteError(f"unknown route option {word!r}")
        track = TRACK.fullmatch(word)
        if track:
            chosen["track"] = int(track.group(1))
            continue
        if word not in SERVED_OPTIONS:
            served = ", ".join(sorted(SERVED_OPTIONS | {"trackN"}))
            raise RouteError(f"route option {word!r} is not served by any route shape yet (served: {served})")
        chosen[word] = True
    options = Options(**chosen)
    if options.vertical and not options.strap:
        raise RouteError("route option 'vertical' works only together with 'strap'")
    if options.offsethigh and options.offsetlow or options.offsethighend and options.offsetlowend:
        raise RouteError("a stub cannot be offset both high and low")
    return options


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


def draw_via(sink, lower: str, x: int, y: int, vertical: bool, part: str = "") -> dict[str, Rect]:
    """Draw one two-cut via from a metal to the next, centred on (x, y); return both metal pads."""
    level = VIA_LEVELS[lower]
    upper = METALS[METALS.index(lower) + 1]
    half_along, half_across = level.along // 2, level.across // 2
    if vertical:
        contact = Rect(x - half_across, y - half_along, x + half_across, y + half_along)
    else:
        contact = Rect(x - half_along, y - half_across, x + half_along, y + half_across)
    sink.add_rect(level.contact, contact, part)

    # add the metal that the enclosure rules ask beyond the painted contact
    def grown(along: int, every: int) -> Rect:
        rect = contact.grown(every)
        return rect.grown(0, along) if vertical else rect.grown(along, 0)

    pads = {lower: grown(level.lower_along, 0), upper: grown(level.upper_along, level.upper_all)}
    for layer, pad in pads.items():
        sink.add_rect(layer, pad, part)
    return pads


def via_stack(sink, lower: str, upper: str, x: int, y: int, vertical: bool,
              upper_vertical: bool | None = None, part: str = "") -> dict[str, Rect]:
    """Draw two-cut vias from lower up to upper at one point; return the pad on each metal."""
    pads: dict[str, Rect] = {}
    start, stop = METALS.index(lower), METALS.index(upper)
    for index in range(start, stop):
        turn = vertical if index == start or upper_vertical is None else upper_vertical
        for layer, pad in draw_via(sink, METALS[index], x, y, turn, part).items():
            pads[layer] = pad if layer not in pads else pads[layer].union(pad)
    return pads


def fit_via(terminal, lower: str, vertical: bool, x: int, y: int, fixed: str = "") -> tuple[int, int]:
    """Move a via's centre onto a terminal's access rectangle, nearest to (x, y).

    The via's lower metal must lie inside the rectangle, so that the router adds no
    metal on the terminal's layer. fixed names the axes ("x", "y") that may not move.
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


def _half_width(layer: str) -> int:
    half = WIDTH[layer] // 2
    return half + half % GRID_NM


def _wire_rect(layer: str, x1: int, y1: int, x2: int, y2: int) -> Rect:
    """A wire of the layer's width along x or y between two centres."""
    half = _half_width(layer)
    if y1 == y2:
        return Rect(min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    if x1 == x2:
        return Rect(x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
    raise RouteError(f"a wire from ({x1}, {y1}) to ({x2}, {y2}) is not straight")


def _distance(a: Rect, b: Rect) -> float:
    """Edge-to-edge distance of two rectangles; zero where they touch or overlap."""
    dx = max(0, b.x1 - a.x2, a.x1 - b.x2)
    dy = max(0, b.y1 - a.y2, a.y1 - b.y2)
    return (dx * dx + dy * dy) ** 0.5


class _Measure:
    """A sink that draws nothing, for measuring the pads of a via."""

    def add_rect(self, layer: str, rect: Rect, part: str = "") -> None:
        pass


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
    """One net's route, collected first and drawn into the placed cell only after its checks."""

    def __init__(self, cell, net: str, terminals: list, layer: str, shape: str, options: Options):
        self.cell, self.net, self.terminals, self.layer = cell, net, terminals, layer
        self.shape, self.options = shape, options
        self.pending: list[tuple[str, Rect, str]] = []
        self.wires: list[tuple[str, Rect]] = []
        self.vias = 0
        self.note = ""
        access_layers = {terminal.layer for terminal in terminals}
        if len(access_layers) != 1:
            raise RouteError(f"net {net}: terminals lie on several layers ({', '.join(sorted(access_layers))})")
        self.access = access_layers.pop()
        if _metal_index(layer) < _metal_index(self.access):
            raise RouteError(f"net {net}: cannot route on {layer}, below the terminals' {self.access}")

    def add_rect(self, layer: str, rect: Rect, part: str = "") -> None:
        self.pending.append((layer, rect, part))

    def connect(self, terminal, x: int, y: int, route_vertical: bool, fixed: str = "",
                layer: str | None = None) -> tuple[int, int]:
        """Drop cuts from a layer (the route's by default) onto a terminal near (x, y); return where they meet."""
        layer = layer or self.layer
        if layer == self.access:
            return x, y
        levels = _metal_index(layer) - _metal_index(self.access)
        vertical = _vertical(terminal.access, route_vertical)
        filled = (self.options.fillhcut and not vertical) or (self.options.fillvcut and vertical)
        if not filled:
            x, y = fit_via(terminal, self.access, vertical, x, y, fixed)
            via_stack(self, self.access, layer, x, y, vertical, part=f"{terminal} cut")
            self.vias += levels
            return x, y

        # fill the access rectangle and join the vias on every layer above
        points = _fill_points(terminal, self.access, vertical)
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
            meet = (points[0][0], min(max(_snap(y), bar.y1 + half), bar.y2 - half))
        else:
            meet = (min(max(_snap(x), bar.x1 + half), bar.x2 - half), points[0][1])
        for axis, index in (("x", 0), ("y", 1)):
            if axis in fixed and meet[index] != _snap((x, y)[index]):
                raise RouteError(f"net {self.net}: the filled vias on {terminal} do not reach "
                                 f"the route at {axis} = {_snap((x, y)[index])} nm")
        return meet

    def wire(self, layer: str, x1: int, y1: int, x2: int, y2: int) -> None:
        rect = _wire_rect(layer, x1, y1, x2, y2)
        self.add_rect(layer, rect, "wire")
        self.wires.append((layer, rect))

    def check(self) -> None:
        """Refuse any new metal that touches another net's metal or comes within the layer's spacing."""
        for layer, rect, _ in self.pending:
            if layer not in SPACING:
                continue
            for net, other in self.cell.net_shapes(layer):
                if net != self.net and _distance(rect, other) < SPACING[layer]:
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


def _overlap(low_a: int, high_a: int, low_b: int, high_b: int) -> tuple[int, int]:
    return max(low_a, low_b), min(high_a, high_b)


def _centre(rect: Rect) -> tuple[int, int]:
    return _snap((rect.x1 + rect.x2) // 2), _snap((rect.y1 + rect.y2) // 2)


def _needs_cuts(route: _Route) -> None:
    if route.layer == route.access:
        raise RouteError(f"net {route.net}: a {route.shape} route runs over the devices, "
                         f"so it needs a layer above {route.access}")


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
        route.add_rect(route.layer, band, "wire")
        route.wires.append((route.layer, band))
        return

    # drop cuts at both ends and join them
    start = route.connect(first, first.access.x2, y, False, fixed="y")
    end = route.connect(second, second.access.x1, y, False, fixed="y")
    route.wire(route.layer, start[0], y, end[0], y)


def _reach(route: _Route, rects: list[Rect]) -> Rect:
    """The outline of the given rectangles and of the route's pads so far on its own layer."""
    rects = rects + [rect for layer, rect, _ in route.pending if layer == route.layer]
    return Rect(min(r.x1 for r in rects), min(r.y1 for r in rects), max(r.x2 for r in rects), max(r.y2 for r in rects))


def _beside(route: _Route, edge: int, outward: int) -> int:
    """A trunk's centre a space beyond an edge (outward is +1 or -1), moved by trackN, on the grid."""
    half = _half_width(route.layer)
    space = 0 if route.options.noSpace else SPACING[route.layer]
    centre = edge + outward * (space + half)
    centre += outward * route.options.track * (WIDTH[route.layer] + SPACING[route.layer])
    return centre + (-centre % GRID_NM if outward > 0 else -(centre % GRID_NM))


def _one_to_many(route: _Route, trunk_left: bool) -> None:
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
        y = _centre(terminal.access)[1] + (step if high else -step if low else 0)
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


def _u_side(route: _Route, trunk_left: bool) -> None:
    """A vertical trunk beside stacked terminals, with both ends returned into it."""
    if len(route.terminals) < 2:
        raise RouteError(f"net {route.net}: a {route.shape} route needs at least two stacked terminals")
    _needs_cuts(route)
    meets = [route.connect(terminal, *_clear_point(route, terminal), False) for terminal in route.terminals]
    reach = _reach(route, [terminal.access for terminal in route.terminals])
    trunk = _beside(route, reach.x1, -1) if trunk_left else _beside(route, reach.x2, +1)
    for x, y in meets:
        route.wire(route.layer, x, y, trunk, y)
    ys = [y for _, y in meets]
    route.wire(route.layer, trunk, min(ys), trunk, max(ys))


def _u_bar(route: _Route, above: bool) -> None:
    """A horizontal bar above or below terminals side by side, with a stub to each."""
    if len(route.terminals) < 2:
        raise RouteError(f"net {route.net}: a {route.shape} route needs at least two terminals")
    _needs_cuts(route)
    meets = [route.connect(terminal, *_clear_point(route, terminal), True) for terminal in route.terminals]
    reach = _reach(route, [terminal.access for terminal in route.terminals])
    bar = _beside(route, reach.y2, +1) if above else _beside(route, reach.y1, -1)
    for x, y in meets:
        route.wire(route.layer, x, y, x, bar)
    xs = [x for x, _ in meets]
    route.wire(route.layer, min(xs), bar, max(xs), bar)


def _strap(route: _Route) -> None:
    """The first terminal as anchor, strapped along x (or y) through every peer that lies in line."""
    if len(route.terminals) < 2:
        raise RouteError(f"net {route.net}: a strap needs an anchor and at least one peer")
    _needs_cuts(route)
    anchor, peers = route.terminals[0], route.terminals[1:]
    vertical = route.options.vertical
    x, y = route.connect(anchor, *_centre(anchor.access), vertical)
    ends = [(x, y)]
    for peer in peers:
        rect = peer.access
        if (vertical and not rect.x1 < x < rect.x2) or (not vertical and not rect.y1 < y < rect.y2):
            raise RouteError(f"net {route.net}: {peer} does not lie in line with the anchor {anchor}")
        centre = _centre(rect)
        ends.append(route.connect(peer, x, centre[1], True, fixed="x") if vertical
                    else route.connect(peer, centre[0], y, False, fixed="y"))
    if vertical:
        route.wire(route.layer, x, min(end[1] for end in ends), x, max(end[1] for end in ends))
    else:
        route.wire(route.layer, min(end[0] for end in ends), y, max(end[0] for end in ends), y)


def _vertical_route(route: _Route) -> None:
    if len(route.terminals) < 2:
        raise RouteError(f"net {route.net}: a vertical route needs at least two stacked terminals")
    _needs_cuts(route)
    ordered = sorted(route.terminals, key=lambda terminal: terminal.access.y1)
    low = max(terminal.access.x1 for terminal in ordered)
    high = min(terminal.access.x2 for terminal in ordered)
    if high <= low:
        raise RouteError(f"net {route.net}: the terminals {', '.join(map(str, ordered))} are not stacked")
    x = _snap((low + high) // 2)
    # a stack on a column may slide along it to clear other nets; one on a bar stays centred
    centres = [_clear_point(route, terminal)[1] if _vertical(terminal.access, True) else _centre(terminal.access)[1]
               for terminal in ordered]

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


def _metal(layer: str) -> str:
    try:
        metal = routing_layer(layer)
    except TechError as error:
        raise RouteError(str(error)) from None
    _metal_index(metal)
    return metal


def connectivity_route(cell, layer: str, regex: str, route_type: str, options: str = "", cuts: int = 2,
                       exclude_instances: str = "", include_instances: str = "") -> list[RouteResult]:
    """Route each net of a placed cell that the regex finds, in one shape on one layer.

    Every via is two cuts, 1x2 on a vertical access rectangle and 2x1 on a horizontal one.
    """
    if route_type not in ROUTE_TYPES:
        raise RouteError(f"unknown route type {route_type!r}; the types are {', '.join(ROUTE_TYPES)}")
    shape = ROUTE_TYPES[route_type]
    chosen = parse_options(options)
    for name in sorted(chosen.chosen() & set(OPTION_SHAPES)):
        if shape not in OPTION_SHAPES[name]:
            raise RouteError(f"route option {name} does not apply to the {shape} route")
    if cuts != 2:
        raise RouteError(f"every router via is two cuts, so cuts must be 2, not {cuts!r}")
    metal = _metal(layer)

    results = []
    for net, terminals in cell.match(regex, exclude_instances, include_instances).items():
        route = _Route(cell, net, terminals, metal, shape, chosen)
        (_strap if chosen.strap else SHAPES[shape])(route)
        results.append(route.finish())
    return results


def orthogonal_route(cell, vertical_layer: str, horizontal_layer: str, regex: str, options: str = "",
                     cuts: int = 2, exclude_instances: str = "", include_instances: str = "",
                     access_layer: str | None = None, side: str | None = None) -> list[RouteResult]:
    """Join each matching net by a vertical trunk on a free track and a horizontal branch to each terminal.

    Each terminal gets a via stack up to the horizontal layer, and each branch a 1x2 trunk cut where it
    meets the trunk; branches at one height share their trunk cut. A track is free when no metal of
    another net lies within its layer's spacing of the trunk or of a trunk cut's pads. Tracks are tried
    outward from the terminals' stacks, right then left, one track pitch at a time, within the cell's
    outline (the placement's outline where it sets one, else the drawn one); side ("left" or "right")
    keeps the search to one side.
    """
    chosen = parse_options(options)
    if chosen.chosen() - {"nolabel"}:
        raise RouteError(f"the trunk-and-branch route takes only the option nolabel, "
                         f"not {', '.join(sorted(chosen.chosen() - {'nolabel'}))}")
    if cuts != 2:
        raise RouteError(f"every router via is two cuts, so cuts must be 2, not {cuts!r}")
    vertical, horizontal = _metal(vertical_layer), _metal(horizontal_layer)
    access = _metal(access_layer) if access_layer else vertical
    if vertical == horizontal:
        raise RouteError(f"the trunk and the branches need two layers, not {vertical} for both")
    if side not in (None, "left", "right"):
        raise RouteError(f"side must be left or right, not {side!r}")
    outline = getattr(cell, "outline", None) or cell.bbox()

    results = []
    for net, terminals in cell.match(regex, exclude_instances, include_instances).items():
        on_access = [terminal for terminal in terminals if terminal.layer == access]
        if len(on_access) < 2:
            raise RouteError(f"net {net}: fewer than two terminals on the access layer {access}")
        route = _Route(cell, net, on_access, horizontal, "trunk_branch", chosen)
        _trunk_and_branch(route, vertical, outline, side)
        results.append(route.finish())
    return results


class _Collect:
    """A sink that keeps what a via would draw, for trying it in place."""

    def __init__(self):
        self.shapes: list[tuple[str, Rect]] = []

    def add_rect(self, layer: str, rect: Rect, part: str = "") -> None:
        self.shapes.append((layer, rect))


def _clear_point(route: _Route, terminal) -> tuple[int, int]:
    """The point nearest the access rectangle's middle where a stack up to the route layer clears other nets.

    Points are tried along the rectangle's long side in 10 nm steps; where none clears, the middle is
    returned and the route's own check reports the clash.
    """
    rect = terminal.access
    vertical = _vertical(rect, False)
    middle = _centre(rect)
    footprint = _footprint(VIA_LEVELS[route.access], vertical, 0, 0)
    low, high = (rect.y1 - footprint.y1, rect.y2 - footprint.y2) if vertical else \
        (rect.x1 - footprint.x1, rect.x2 - footprint.x2)
    start = middle[1] if vertical else middle[0]
    offsets = sorted(range(low - start, high - start + 1, 10), key=abs)
    for offset in offsets:
        point = (middle[0], start + offset) if vertical else (start + offset, middle[1])
        trial = _Collect()
        via_stack(trial, route.access, route.layer, *point, vertical)
        if all(net == route.net or _distance(shape, other) >= SPACING[layer]
               for layer, shape in trial.shapes if layer in SPACING and layer != route.access
               for net, other in route.cell.net_shapes(layer)):
            return point
    return middle


def _trunk_and_branch(route: _Route, vertical: str, outline: Rect, side: str | None = None) -> None:
    horizontal = route.layer
    lower, upper = sorted((vertical, horizontal), key=METALS.index)

    # drop a stack on each terminal, slid from the middle until it clears other nets
    meets = [route.connect(terminal, *_clear_point(route, terminal), False) for terminal in route.terminals]
    ys = sorted({y for _, y in meets})

    # start the track search a space clear of the stacks on both layers
    cut_pads = via_stack(_Measure(), lower, upper, 0, 0, True)
    right = left = None
    for layer in (vertical, horizontal):
        stacks = [rect for pad_layer, rect, _ in route.pending if pad_layer == layer]
        if not stacks:
            continue
        reach_right = max(rect.x2 for rect in stacks) + SPACING[layer] + cut_pads[layer].x2
        reach_left = min(rect.x1 for rect in stacks) - SPACING[layer] + cut_pads[layer].x1
        right = reach_right if right is None else max(right, reach_right)
        left = reach_left if left is None else min(left, reach_left)
    right += -right % GRID_NM
    left -= left % GRID_NM

    # try tracks outward, right then left, until one is free along the trunk
    pitch = WIDTH[vertical] + SPACING[vertical]
    pad = cut_pads[vertical]
    candidates = []
    for step in range(max(1, (outline.width + pitch - 1) // pitch)):
        candidates += [x for x, name in ((right + step * pitch, "right"), (left - step * pitch, "left"))
                       if side in (None, name)]
    trunk = None
    for x in candidates:
        if not (outline.x1 <= x + pad.x1 and x + pad.x2 <= outline.x2):
            continue
        trial = [(vertical, Rect(x + pad.x1, ys[0] + pad.y1, x + pad.x2, ys[-1] + pad.y2))]
        trial += [(layer, rect.moved(x, y)) for y in ys for layer, rect in cut_pads.items()]
        if all(net == route.net or _distance(shape, other) >= SPACING[layer]
               for layer, shape in trial for net, other in route.cell.net_shapes(layer)):
            trunk = x
            break
    if trunk is None:
        where = f" on the {side}" if side else ""
        raise RouteError(f"net {route.net}: no free track on {vertical} for the trunk inside the cell{where}")

    # branch from each stack to the trunk
    for x, y in meets:
        route.wire(horizontal, x, y, trunk, y)

    # cut each branch height into the trunk and run the trunk between the ends
    for index, y in enumerate(ys, start=1):
        via_stack(route, lower, upper, trunk, y, True, part=f"trunk cut {index}")
        route.vias += METALS.index(upper) - METALS.index(lower)
    if len(ys) > 1:
        route.wire(vertical, trunk, ys[0], trunk, ys[-1])
