"""SKY130 rule values and Magic layer names."""

from __future__ import annotations


class TechError(KeyError):
    """A rule or layer that the tech table does not hold."""

    def __str__(self):
        return str(self.args[0])


# Rule values in nm, named as in the kit's periphery rules
RULES = {
    # wells
    "nwell.1": 840,        # nwell width
    "nwell.2a": 1270,      # nwell spacing
    # diffusion and tap
    "difftap.1": 150,      # diff or tap width
    "difftap.2": 420,      # diff width of a transistor (channel width floor)
    "difftap.3": 270,      # diff to diff spacing
    "difftap.5": 270,      # tap to tap spacing
    "difftap.7": 130,      # diff to tap of the other implant, not butting
    "difftap.8": 180,      # nwell enclosure of p+ diff
    "difftap.9": 340,      # n+ diff to nwell spacing
    "difftap.10": 180,     # nwell enclosure of n+ tap
    "difftap.11": 130,     # p+ tap to nwell spacing
    # implants, drawn by Magic around diff and tap
    "psdm.2": 380,         # implant width (and the gap Magic closes between two implants)
    "psdm.5a": 125,        # implant enclosure of diff or tap
    # poly
    "poly.1a": 150,        # poly width (gate length floor)
    "poly.2": 210,         # poly to poly spacing
    "poly.4": 75,          # poly on field to diff spacing
    "poly.5": 55,          # poly on field to tap spacing
    "poly.7": 250,         # diff extension beyond a gate
    "poly.8": 130,         # poly extension beyond diff (end cap)
    # local interconnect contact
    "licon.1": 170,        # licon size
    "licon.2": 170,        # licon spacing
    "licon.5a": 40,        # diff enclosure of licon
    "licon.5c": 60,        # diff enclosure of licon, one pair of opposite sides
    "licon.7": 120,        # tap enclosure of licon, one direction
    "licon.8": 50,         # poly enclosure of poly licon
    "licon.8a": 80,        # poly enclosure of poly licon, one pair of opposite sides
    "licon.11": 55,        # diff licon to gate spacing
    "licon.14": 190,       # poly licon to diff spacing
    "licon.9+psdm.5a": 235,  # poly licon to p+ diff spacing (npc enclosure plus psdm spacing)
    # local interconnect
    "li.1": 170,           # li width
    "li.3": 170,           # li spacing
    "li.5": 80,            # li enclosure of licon, one pair of opposite sides
    "li.6": 56100,         # li area, nm2 (0.0561 um2)
    # mcon
    "ct.1": 170,           # mcon size
    "ct.2": 190,           # mcon spacing
    "ct.4": 0,             # li enclosure of mcon
    # metal 1 and via
    "m1.1": 140,           # met1 width
    "m1.2": 140,           # met1 spacing
    "m1.4": 30,            # met1 enclosure of mcon
    "m1.5": 60,            # met1 enclosure of mcon, one pair of opposite sides
    "m1.6": 83000,         # met1 area, nm2 (0.083 um2)
    "via.1a": 150,         # via size
    "via.2": 170,          # via spacing
    "via.4a": 55,          # met1 enclosure of via
    "via.5a": 85,          # met1 enclosure of via, one pair of opposite sides
    # metal 2 and via2
    "m2.1": 140,           # met2 width
    "m2.2": 140,           # met2 spacing
    "m2.4": 55,            # met2 enclosure of via
    "m2.5": 85,            # met2 enclosure of via, one pair of opposite sides
    "m2.6": 67600,         # met2 area, nm2 (0.0676 um2)
    "via2.1a": 200,        # via2 size
    "via2.2": 200,         # via2 spacing
    "via2.4": 40,          # met2 enclosure of via2
    "via2.5": 85,          # met2 enclosure of via2, one pair of opposite sides
    # metal 3
    "m3.1": 300,           # met3 width
    "m3.2": 300,           # met3 spacing
    "m3.4": 65,            # met3 enclosure of via2
    "m3.6": 240000,        # met3 area, nm2 (0.24 um2)
    "via3.1": 200,         # via3 size
    "via3.2": 200,         # via3 spacing
    "via3.4": 60,          # met3 enclosure of via3
    "via3.5": 90,          # met3 enclosure of via3, one pair of opposite sides
    # metal 4
    "m4.1": 300,           # met4 width
    "m4.2": 300,           # met4 spacing
    "m4.3": 65,            # met4 enclosure of via3
    "m4.4a": 240000,       # met4 area, nm2 (0.24 um2)
}


def rule(name: str) -> int:
    """Return a rule value in nm, or nm2 for an area."""
    try:
        return RULES[name]
    except KeyError:
        raise TechError(f"rule {name!r} is not in the SKY130 tech table") from None


# Magic layer names of the sky130A tech file that the generators paint
MAGIC_LAYERS = frozenset({
    "nwell",
    "ndiff", "pdiff", "nfet", "pfet",
    "ndiffc", "pdiffc",
    "psubdiff", "nsubdiff", "psubdiffcont", "nsubdiffcont",
    "poly", "polycont",
    "locali", "viali",
    "metal1", "via1",
    "metal2", "via2",
    "metal3", "via3",
    "metal4",
})

# Magic layers of a device's channel diffusion and its contact
DIFFUSION_LAYERS = {"nfet": ("ndiff", "ndiffc"), "pfet": ("pdiff", "pdiffc")}

# Magic layers of a tap and its contact, by the tap's implant
TAP_LAYERS = {"p": ("psubdiff", "psubdiffcont"), "n": ("nsubdiff", "nsubdiffcont")}

# implant of the tap that ties each device's body
BODY_TAP = {"nfet": "p", "pfet": "n"}

# Layers on which a port label may sit
METAL_LAYERS = ("locali", "metal1", "metal2", "metal3", "metal4")

# Routing layers by the kit's names, bottom up, with their Magic names
ROUTING_LAYERS = {"li1": "locali", "met1": "metal1", "met2": "metal2", "met3": "metal3", "met4": "metal4"}


def magic_layer(name: str) -> str:
    """Return a Magic layer name, refusing one the tech table does not list."""
    if name not in MAGIC_LAYERS:
        raise TechError(f"layer {name!r} is not a known sky130A Magic layer")
    return name


def routing_layer(name: str) -> str:
    """Return the Magic name of a routing layer given by the kit's name (met2) or Magic's (metal2)."""
    if name in ROUTING_LAYERS:
        return ROUTING_LAYERS[name]
    if name in ROUTING_LAYERS.values():
        return name
    known = ", ".join(ROUTING_LAYERS)
    raise TechError(f"{name!r} is not a routing layer; expected one of {known}")
