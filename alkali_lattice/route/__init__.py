"""Net-driven router."""

from .common import METALS, SPACING, WIDTH, RouteError
from .options import (FILLS, OPTION_PATTERNS, OPTION_SHAPES, OPTION_WORDS, ROUTE_TYPES, SERVED_OPTIONS, TRACK,
                      Options, parse_options)
from .shapes import SHAPES, RouteResult, RouteResults, connectivity_route
from .trunk import orthogonal_route
from .vias import VIA_LEVELS, ViaLevel, draw_via, fit_via, via_stack

__all__ = [
    "FILLS", "METALS", "OPTION_PATTERNS", "OPTION_SHAPES", "OPTION_WORDS", "ROUTE_TYPES", "SERVED_OPTIONS",
    "SHAPES", "SPACING", "TRACK", "VIA_LEVELS", "WIDTH", "Options", "RouteError", "RouteResult", "RouteResults",
    "ViaLevel", "connectivity_route", "draw_via", "fit_via", "orthogonal_route", "parse_options", "via_stack",
]
