"""Trunk and branch route."""

from __future__ import annotations

from ..geometry import Rect, snap_down, snap_up
from .common import (METALS, SPACING, WIDTH, RouteError, crowded_by, metal_index, require_two_cuts,
                     routing_metal, undone_on_error)
from .options import parse_options
from .shapes import Route, RouteResults, clear_point
from .vias import Trial, via_stack


def _trunk_and_branch(route: Route, vertical: str, outline: Rect, side: str | None = None) -> None:
    horizontal = route.layer
    lower, upper = sorted((vertical, horizontal), key=METALS.index)

    # drop a stack on each terminal, slid from the middle until it clears other nets
    meets = [route.connect(terminal, *clear_point(route, terminal), False) for terminal in route.terminals]
    ys = sorted({y for _, y in meets})

    # start the track search a space clear of the stacks on both layers
    cut_pads = via_stack(Trial(), lower, upper, 0, 0, True)
    right = left = None
    for layer in (vertical, horizontal):
        stacks = [rect for pad_layer, rect, _ in route.pending if pad_layer == layer]
        if not stacks:
            continue
        reach_right = max(rect.x2 for rect in stacks) + SPACING[layer] + cut_pads[layer].x2
        reach_left = min(rect.x1 for rect in stacks) - SPACING[layer] + cut_pads[layer].x1
        right = reach_right if right is None else max(right, reach_right)
        left = reach_left if left is None else min(left, reach_left)
    right, left = snap_up(right), snap_down(left)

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
        if not any(crowded_by(route.cell, route.net, layer, shape) for layer, shape in trial):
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


def orthogonal_route(cell, vertical_layer: str, horizontal_layer: str, regex: str, options: str = "",
                     cuts: int = 2, exclude_instances: str = "", include_instances: str = "",
                     access_layer: str | None = None, side: str | None = None) -> RouteResults:
    """Join each matching net by a vertical trunk on a free track and a horizontal branch to each terminal.

    Each terminal gets a via stack up to the horizontal layer, and each branch a 1x2 trunk cut where it
    meets the trunk; branches at one height share their trunk cut. A track is free when no metal of
    another net lies within its layer's spacing of the trunk or of a trunk cut's pads. Tracks are tried
    outward from the terminals' stacks, right then left, one track pitch at a time, within the cell's
    outline (the placement's outline where it sets one, else the drawn one); side ("left" or "right")
    keeps the search to one side. A call that raises leaves the cell's shapes, labels and routed list
    as they were.
    """
    chosen = parse_options(options)
    if chosen.chosen() - {"nolabel"}:
        raise RouteError(f"the trunk-and-branch route takes only the option nolabel, "
                         f"not {', '.join(sorted(chosen.chosen() - {'nolabel'}))}")
    require_two_cuts(cuts)
    vertical, horizontal = routing_metal(vertical_layer), routing_metal(horizontal_layer)
    access = routing_metal(access_layer) if access_layer else vertical
    if vertical == horizontal:
        raise RouteError(f"the trunk and the branches need two layers, not {vertical} for both")
    if metal_index(horizontal) <= metal_index(access):
        raise RouteError(f"the branches run over the devices, so they need a layer above the access layer "
                         f"{access}, not {horizontal}")
    if side not in (None, "left", "right"):
        raise RouteError(f"side must be left or right, not {side!r}")
    outline = getattr(cell, "outline", None) or cell.bbox()

    results = RouteResults()
    with undone_on_error(cell):
        for net, terminals in cell.match(regex, exclude_instances, include_instances).items():
            on_access = [terminal for terminal in terminals if terminal.layer == access]
            if len(on_access) < 2:
                raise RouteError(f"net {net}: fewer than two terminals on the access layer {access}")
            route = Route(cell, net, on_access, horizontal, "trunk_branch", chosen)
            _trunk_and_branch(route, vertical, outline, side)
            results.append(route.finish())
    return results
