"""Router metals, wires and clearance."""

from __future__ import annotations

from contextlib import contextmanager

from ..geometry import Rect, half_growth, rect_distance
from ..tech import TechError, routing_layer, rule

# metals bottom up; a via joins each one to the next
METALS = ["metal1", "metal2", "metal3", "metal4"]

# narrowest wire and spacing on each routing metal
WIDTH = {"metal1": rule("m1.1"), "metal2": rule("m2.1"), "metal3": rule("m3.1"), "metal4": rule("m4.1")}
SPACING = {"metal1": rule("m1.2"), "metal2": rule("m2.2"), "metal3": rule("m3.2"), "metal4": rule("m4.2")}


class RouteError(ValueError):
    """A route that cannot be drawn as asked."""


def metal_index(layer: str) -> int:
    try:
        return METALS.index(layer)
    except ValueError:
        raise RouteError(f"the router routes and cuts on {', '.join(METALS)}, not on {layer}") from None


def routing_metal(layer: str) -> str:
    """The Magic name of a metal that the router draws on, from the kit's name or Magic's."""
    try:
        metal = routing_layer(layer)
    except TechError as error:
        raise RouteError(str(error)) from None
    metal_index(metal)
    return metal


def require_two_cuts(cuts) -> None:
    if cuts != 2:
        raise RouteError(f"every router via is two cuts, so cuts must be 2, not {cuts!r}")


def half_width(layer: str) -> int:
    return half_growth(WIDTH[layer])


def wire_rect(layer: str, x1: int, y1: int, x2: int, y2: int) -> Rect:
    """A wire of the layer's width along x or y between two centres."""
    half = half_width(layer)
    if y1 == y2:
        return Rect(min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    if x1 == x2:
        return Rect(x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
    raise RouteError(f"a wire from ({x1}, {y1}) to ({x2}, {y2}) is not straight")


def crowded_by(cell, net: str, layer: str, rect: Rect) -> tuple[str, Rect] | None:
    """The first metal of another net that touches rect or lies within the layer's spacing of it, or None.

    Cut layers have no entry in SPACING and are never crowded.
    """
    if layer not in SPACING:
        return None
    for other_net, other in cell.net_shapes(layer):
        if other_net != net and rect_distance(rect, other) < SPACING[layer]:
            return other_net, other
    return None


@contextmanager
def undone_on_error(cell):
    """Put back the shapes, labels and routed list that a route call touches when the call raises."""
    saved = [(items, list(items)) for items in (cell.shapes, cell.labels, cell.routed)]
    try:
        yield
    except BaseException:
        # restore in place, so that any holder of the lists sees them as they were
        for items, copy in saved:
            items[:] = copy
        raise

