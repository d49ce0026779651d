"""Shared test helpers."""


def pin_rects(cell) -> dict:
    """Each pin of a cell as a list of its rectangles, joining rectangle first."""
    return {name: list(pin.rects) for name, pin in cell.pins.items()}
