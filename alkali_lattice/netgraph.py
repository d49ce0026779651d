"""Placed cells and their net graph."""

from __future__ import annotations

from .geometry import GeometryError, Rect, Transform, check_grid, nm, rect_distance
from .layout import LayoutCell
from .placement import PlacedCell, Placement, PlacementError, Terminal
from .primitives.mos import TERMINAL_LAYER, MosStack
from .spice import Instance, Subcircuit
from .tech import rule

# device models that the placer draws as MOS stacks, by the names a netlist may use
DEVICE_MODELS = {
    "nfet_01v8": "nfet", "sky130_fd_pr__nfet_01v8": "nfet",
    "pfet_01v8": "pfet", "sky130_fd_pr__pfet_01v8": "pfet",
}

# terminal of a MOS stack for each device pin, in netlist order
DEVICE_PINS = ("D", "G", "S", "B")

# parameters that a device line may give
DEVICE_PARAMETERS = {"W", "L", "nf"}


def _microns(instance: Instance, name: str, text: str) -> int:
    try:
        value = float(text)
    except ValueError:
        raise PlacementError(f"{instance.where}: {instance.name} {name}={text} is not a number of um") from None
    try:
        return nm(value)
    except ValueError as error:
        raise PlacementError(f"{instance.where}: {instance.name} {name}={text}: {error}") from None


def device_stack(instance: Instance) -> MosStack:
    """The tapped MOS stack that draws one device line, W being the total width of its nf fingers."""
    if instance.cell not in DEVICE_MODELS:
        known = ", ".join(sorted(DEVICE_MODELS))
        raise PlacementError(f"{instance.where}: {instance.name} uses {instance.cell}, "
                             f"which the placer cannot draw; it draws {known}")
    if len(instance.nets) != len(DEVICE_PINS):
        raise PlacementError(f"{instance.where}: {instance.name} gives {len(instance.nets)} nets to {instance.cell}, "
                             f"which needs four (d g s b): {' '.join(instance.nets) or 'none'}")
    unread = sorted(set(instance.params) - DEVICE_PARAMETERS)
    if unread:
        raise PlacementError(f"{instance.where}: {instance.name} gives {', '.join(unread)}, "
                             f"which the placer does not read (it reads W, L and nf)")
    for name in ("W", "L"):
        if name not in instance.params:
            raise PlacementError(f"{instance.where}: {instance.name} has no {name}")
    fingers_text = instance.params.get("nf", "1")
    if not fingers_text.isdigit() or int(fingers_text) < 1:
        raise PlacementError(f"{instance.where}: {instance.name} nf={fingers_text} is not a whole number of fingers")
    fingers = int(fingers_text)

    # split the total width W into nf fingers
    width = _microns(instance, "W", instance.params["W"])
    if width % fingers:
        raise PlacementError(f"{instance.where}: {instance.name} W={instance.params['W']} does not split "
                             f"into {fingers} equal fingers")
    try:
        return MosStack(DEVICE_MODELS[instance.cell], width // fingers,
                        _microns(instance, "L", instance.params["L"]), fingers, tap=True)
    except ValueError as error:
        raise PlacementError(f"{instance.where}: {instance.name}: {error}") from None


def _check_spacing(cell: str, name: str, value) -> None:
    """Refuse a gap or pitch that is not a whole, non-negative number of nm on the grid."""
    try:
        check_grid(value, name)
    except GeometryError as error:
        raise PlacementError(f"{cell}: {error}") from None
    if value < 0:
        raise PlacementError(f"{cell}: {name} {value} nm is negative, which overlaps the devices")


def place(subcircuit: Subcircuit, columns: list[list[str]] | None = None,
          gap_x: int = 1500, gap_y: int = 1000, pitch_x: int | None = None) -> PlacedCell:
    """Draw each device of a subcircuit and place them in columns, bottom up, left to right.

    Without columns every instance goes into one column in netlist order. Columns stand
    gap_x apart, or at pitch_x from left edge to left edge when that is given.
    """
    for name, value in (("gap_x", gap_x), ("gap_y", gap_y), ("pitch_x", pitch_x)):
        if value is not None:
            _check_spacing(subcircuit.name, name, value)
    names = [instance.name for instance in subcircuit.instances]
    columns = [names] if columns is None else columns
    placed_names = [name for column in columns for name in column]
    unknown = sorted(set(placed_names) - set(names))
    if unknown:
        raise PlacementError(f"{subcircuit.name}: columns name {', '.join(unknown)}, which the subcircuit lacks")
    missing = [name for name in names if name not in placed_names]
    if missing or len(placed_names) != len(set(placed_names)):
        raise PlacementError(f"{subcircuit.name}: columns must name every instance once "
                             f"(missing {', '.join(missing) or 'none'})")

    # draw each distinct device once
    placement = Placement(subcircuit.name)
    instances = {instance.name: instance for instance in subcircuit.instances}
    drawn: dict[MosStack, LayoutCell] = {}
    for instance in subcircuit.instances:
        if instance.kind != "M" and instance.cell not in DEVICE_MODELS:
            raise PlacementError(f"{instance.where}: {instance.name} is an instance of {instance.cell}; "
                                 f"the placer draws only MOS devices")
        stack = device_stack(instance)
        if stack not in drawn:
            drawn[stack] = stack.build()

    # stack each column and move on by its widest cell
    x = 0
    for column in columns:
        y = 0
        widest = 0
        for name in column:
            instance = instances[name]
            device = drawn[device_stack(instance)]
            box = device.bbox()
            placement.add(name, device, dict(zip(DEVICE_PINS, instance.nets)), Transform("R0", x - box.x1, y - box.y1))
            y += box.height + gap_y
            widest = max(widest, box.width)
        if pitch_x is None:
            x += widest + gap_x
        elif pitch_x < widest:
            raise PlacementError(f"{subcircuit.name}: a column {widest} nm wide does not fit a pitch of {pitch_x} nm")
        else:
            x += pitch_x
    cell = placement.cell
    _check_clearance(cell)
    return cell


def _check_clearance(cell: PlacedCell) -> None:
    """Refuse terminals of two nets on different instances that come closer than the met1 spacing."""
    space = rule("m1.2")
    terminals = [(net, terminal) for net, members in cell.nets.items() for terminal in members]
    for index, (net, terminal) in enumerate(terminals):
        for other_net, other in terminals[index + 1:]:
            if other_net == net or other.instance == terminal.instance:
                continue
            gap = min(rect_distance(a, b) for a in terminal.rects for b in other.rects)
            if gap < space:
                raise PlacementError(f"{cell.name}: {terminal} (net {net}) and {other} (net {other_net}) come "
                                     f"{gap:.0f} nm apart on {TERMINAL_LAYER}, closer than m1.2 ({space} nm); "
                                     f"widen gap_x, gap_y or pitch_x")
