"""Shared test helpers."""

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def pin_rects(cell) -> dict:
    """Each pin of a cell as a list of its rectangles, joining rectangle first."""
    return {name: list(pin.rects) for name, pin in cell.pins.items()}


def typed_pins(name: str) -> list[str]:
    """The pins of a typed schematic, in port order."""
    spec = importlib.util.spec_from_file_location("typed_schematics", ROOT / "xschem" / "typed_schematics.py")
    typed = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(typed)
    return [pin for pin, _ in typed.SCHEMATICS[name]["pins"]]


def crowding_strips(cell, strips: dict, spacing: int = 140) -> list:
    """Met1 of other nets within spacing of each net's strip."""
    from alkali_lattice.geometry import rect_distance

    return [(net, other, rect) for net, strip in strips.items() for other, rect in cell.net_shapes("metal1")
            if other != net and rect_distance(strip, rect) < spacing]


def layer_rects(cell, layer: str) -> list:
    """Every rectangle on a Magic layer, the instances' included, in the cell's coordinates."""
    return [shape.rect for shape in cell.flat_shapes() if shape.layer == layer]


def edge_distance(rect, outline) -> int:
    """The least distance from a rectangle to the outline's four edges."""
    return min(rect.x1 - outline.x1, outline.x2 - rect.x2, rect.y1 - outline.y1, outline.y2 - rect.y2)


def margin_problems(cell, exempt, margin: int = 200, implant: int = 125) -> list[str]:
    """Shapes closer to the outline's edges than the margin, the nwell and the exempt (layer, rect) left out.

    Diffusions and taps keep the margin plus the implant that Magic grows around them.
    """
    diffusions = ("ndiff", "pdiff", "psubdiff", "nsubdiff")
    return [f"{shape.layer} {shape.rect}" for shape in cell.flat_shapes()
            if shape.layer != "nwell" and (shape.layer, shape.rect) not in exempt
            and edge_distance(shape.rect, cell.outline) < margin + (implant if shape.layer in diffusions else 0)]


def nwell_problems(cell, side: int = 650) -> list[str]:
    """Wells that neither lie in a band across the whole width nor keep side nm from the side edges,
    or come within side nm of the top or bottom edge."""
    outline = cell.outline
    wells = [shape.rect for shape in cell.flat_shapes() if shape.layer == "nwell"]
    bands = [well for well in wells if (well.x1, well.x2) == (outline.x1, outline.x2)]
    return [str(well) for well in wells
            if not (any(band.contains(well) for band in bands)
                    or (well.x1 >= outline.x1 + side and well.x2 <= outline.x2 - side))
            or well.y1 < outline.y1 + side or well.y2 > outline.y2 - side]
