"""Route types and options."""

from __future__ import annotations

import re
from dataclasses import dataclass

from .common import RouteError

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

# fill options and the orientation of the access rectangles that each one fills
FILLS = {"fillhcut": "horizontal 2x1", "fillvcut": "vertical 1x2"}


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

    def fills(self) -> list[str]:
        """The fill options chosen, in a fixed order."""
        return [name for name in FILLS if getattr(self, name)]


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


def check_shape_options(shape: str, options: Options) -> None:
    """Refuse an option that the shape does not change."""
    for name in sorted(options.chosen() & set(OPTION_SHAPES)):
        if shape not in OPTION_SHAPES[name]:
            raise RouteError(f"route option {name} does not apply to the {shape} route")
