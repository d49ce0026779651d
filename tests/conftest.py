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


def west_stub_problems(cell, signals, keep_out: int = 700, pitch: int = 500) -> list[str]:
    """Signal ports that are not met2 stubs on the west edge, at least 300 nm tall and pitch apart,
    or that other met2 comes within keep_out of the edge at their height."""
    problems, stubs = [], []
    for name in signals:
        pin = cell.pin(name)
        stub = pin.rects[0]
        stubs.append((name, stub))
        if pin.layer != "metal2" or stub.x1 != 0 or stub.height < 300:
            problems.append(f"{name} is {pin.layer} {stub}")
    centres = sorted(((stub.y1 + stub.y2) / 2, name) for name, stub in stubs)
    problems += [f"{first} and {second} are {b - a} nm apart"
                 for (a, first), (b, second) in zip(centres, centres[1:]) if b - a < pitch]
    for name, stub in stubs:
        problems += [f"{net} {rect} beside the {name} stub" for net, layer, rect in cell.routed
                     if layer == "metal2" and net != name and rect.x1 < keep_out
                     and rect.y1 < stub.y2 + 140 and rect.y2 > stub.y1 - 140]
    return problems


def edge_rail_problems(cell, bottom: str, top: str) -> list[str]:
    """Supply ports that are not met2 rails across the width, 300 nm tall, on their edges."""
    outline, problems = cell.outline, []
    for name, edge in ((bottom, "bottom"), (top, "top")):
        pin = cell.pin(name)
        rail = pin.rects[0]
        touches = rail.y1 == outline.y1 if edge == "bottom" else rail.y2 == outline.y2
        if pin.layer != "metal2" or (rail.x1, rail.x2) != (outline.x1, outline.x2) or rail.height < 300 \
                or not touches:
            problems.append(f"{name} is {pin.layer} {rail}, not a rail along the {edge} edge")
    return problems
