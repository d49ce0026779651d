"""Net-driven router."""

from .common import METALS, SPACING, WIDTH, RouteError
from .options import (OPTION_PATTERNS, OPTION_SHAPES, OPTION_WORDS, ROUTE_TYPES, SERVED_OPTIONS, TRACK,
                      Options, parse_options)
from .shapes import SHAPES, RouteResult, connectivity_route
from .trunk import orthogonal_route
from .vias import VIA_LEVELS, ViaLevel, draw_via, fit_via, via_stack

__all__ = [
    "METALS", "OPTION_PATTERNS", "OPTION_SHAPES", "OPTION_WORDS", "ROUTE_TYPES", "SERVED_OPTIONS",
    "SHAPES", "SPACING", "TRACK", "VIA_LEVELS", "WIDTH", "Options", "RouteError", "RouteResult",
    "ViaLevel", "connectivity_route", "draw_via", "fit_via", "orthogonal_route", "parse_options", "via_stack",
]
