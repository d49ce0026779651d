"""Shared test helpers."""


def pin_rects(cell) -> dict:
    """Each pin of a cell as a list of its rectangles, joining rectangle first."""
    return {name: list(pin.rects) for name, pin in cell.pins.items()}


def typed_pins(name: str) -> list[str]:
    """The port order of a schematic that xschem/typed_schematics.py types out."""
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parents[1] / "xschem" / "typed_schematics.py"
    spec = importlib.util.spec_from_file_location("typed", path)
    typed = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(typed)
    return [pin for pin, _ in typed.SCHEMATICS[name]["pins"]]


def keep_in_intruders(cell, margin: int, exempt) -> list:
    """Flat shapes closer than margin to the cell's outline, other than nwell and the exempt rectangles."""
    box = cell.outline
    return [shape for shape in cell.flat_shapes()
            if shape.layer != "nwell" and shape.rect not in exempt
            and not (box.x1 + margin <= shape.rect.x1 and shape.rect.x2 <= box.x2 - margin
                     and box.y1 + margin <= shape.rect.y1 and shape.rect.y2 <= box.y2 - margin)]


def well_intruders(cell, margin: int) -> list:
    """nwell shapes within margin of the top or bottom edge, or of a side edge that they do not reach."""
    box = cell.outline
    wells = [shape.rect for shape in cell.flat_shapes() if shape.layer == "nwell"]
    reaching = [rect for rect in wells if rect.x1 <= box.x1 or rect.x2 >= box.x2]
    found = []
    for rect in wells:
        near_side = rect.x1 < box.x1 + margin or rect.x2 > box.x2 - margin
        covered = any(wide.y1 <= rect.y1 and rect.y2 <= wide.y2 and wide.x1 <= rect.x1 and rect.x2 <= wide.x2
                      for wide in reaching)
        if rect.y1 < box.y1 + margin or rect.y2 > box.y2 - margin or (near_side and not covered):
            found.append(rect)
    return found


def crowding_strips(cell, strips: dict, spacing: int = 140) -> list:
    """Met1 of other nets within spacing of each net's strip."""
    from alkali_lattice.geometry import rect_distance

    return [(net, other, rect) for net, strip in strips.items() for other, rect in cell.net_shapes("metal1")
            if other != net and rect_distance(strip, rect) < spacing]
