"""Layout cells and the Magic Tcl writer."""

from __future__ import annotations

from dataclasses import dataclass, field

from .geometry import GeometryError, Rect, Transform
from .tech import METAL_LAYERS, TechError, magic_layer

# Paint order: wells, diffusion, poly (Magic makes the devices), contacts, then metals.
_PAINT_ORDER = [
    "nwell",
    "ndiff", "pdiff", "psubdiff", "nsubdiff",
    "poly", "nfet", "pfet",
    "locali",
    "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont", "polycont",
    "metal1", "viali",
    "metal2", "via1",
    "metal3", "via2",
    "metal4", "via3",
]

# Magic's getcell orientation for each of ours
_MAGIC_ORIENTATION = {
    "R0": "0", "R90": "270", "R180": "180", "R270": "90",
    "MX": "v", "MY": "h", "MXR90": "90v", "MYR90": "90h",
}


@dataclass(frozen=True)
class Shape:
    layer: str
    rect: Rect


@dataclass(frozen=True)
class Label:
    text: str
    layer: str
    rect: Rect


@dataclass(frozen=True)
class Pin:
    """A connection point of a cell: its rectangles on one layer, the joining one first where there is one."""

    layer: str
    rects: tuple[Rect, ...]

    def transformed(self, transform: Transform) -> "Pin":
        return Pin(self.layer, tuple(transform.rect(rect) for rect in self.rects))

    def largest(self) -> Rect:
        """The largest rectangle, the first of equal ones."""
        return max(self.rects, key=lambda rect: rect.area)


@dataclass(frozen=True)
class Instance:
    name: str
    cell: "LayoutCell"
    transform: Transform

    def pin(self, name: str) -> Pin:
        """A pin of the placed cell in the parent's coordinates."""
        return self.cell.pin(name).transformed(self.transform)


@dataclass
class LayoutCell:
    name: str
    shapes: list[Shape] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)
    ports: list[str] = field(default_factory=list)
    instances: list[Instance] = field(default_factory=list)
    pins: dict[str, Pin] = field(default_factory=dict)

    # drawing
    def add_rect(self, layer: str, rect: Rect) -> Shape:
        if not isinstance(rect, Rect):
            raise GeometryError(f"{self.name}: {rect!r} is not a Rect")
        shape = Shape(magic_layer(layer), rect)
        self.shapes.append(shape)
        return shape

    def add_label(self, text: str, layer: str, rect: Rect) -> Label:
        label = Label(text, magic_layer(layer), rect)
        self.labels.append(label)
        return label

    def add_port(self, name: str, layer: str, rect: Rect) -> Label:
        """Label a port on metal; the first call for a name fixes its place in the port order."""
        if layer not in METAL_LAYERS:
            raise TechError(f"{self.name}: port {name} must sit on metal, not {layer!r}")
        label = self.add_label(name, layer, rect)
        if name not in self.ports:
            self.ports.append(name)
        return label

    def add_pin(self, name: str, layer: str, rects) -> Pin:
        """Record a connection point that a parent can reach through its instances; it draws nothing."""
        rects = tuple(rects)
        if not rects or not all(isinstance(rect, Rect) for rect in rects):
            raise GeometryError(f"{self.name}: pin {name} needs one or more Rects, not {rects!r}")
        if layer not in METAL_LAYERS:
            raise TechError(f"{self.name}: pin {name} must sit on metal, not {layer!r}")
        if name in self.pins:
            raise GeometryError(f"{self.name}: pin {name} is defined twice")
        self.pins[name] = Pin(layer, rects)
        return self.pins[name]

    def add_pins_of(self, instance: "Instance", prefix: str = "") -> None:
        """Record every pin of an instance as a pin of this cell, its name prefixed."""
        for name in instance.cell.pins:
            pin = instance.pin(name)
            self.add_pin(prefix + name, pin.layer, pin.rects)

    def export_pin(self, instance: "Instance", pin: str, port: str | None = None,
                   index: int | None = None) -> Label:
        """Make an instance's pin a port of this cell, on the pin's largest rectangle or the one at index."""
        placed = instance.pin(pin)
        rect = placed.largest() if index is None else placed.rects[index]
        return self.add_port_on_copy(port or pin, placed.layer, rect)

    def add_port_on_copy(self, name: str, layer: str, rect: Rect) -> Label:
        """Label a port on a copy of metal that an instance already draws."""
        # Copy the metal into this cell under the label, because Magic joins a label only
        # to paint of the label's own cell.
        self.add_rect(layer, rect)
        return self.add_port(name, layer, rect)

    def pin(self, name: str) -> Pin:
        try:
            return self.pins[name]
        except KeyError:
            known = ", ".join(self.pins) or "none"
            raise GeometryError(f"{self.name} has no pin {name} (pins: {known})") from None

    def instance(self, name: str) -> "Instance":
        for placed in self.instances:
            if placed.name == name:
                return placed
        raise GeometryError(f"{self.name} has no instance {name}")

    def place(self, cell: "LayoutCell", transform: Transform = Transform(), name: str | None = None) -> Instance:
        name = name or f"{cell.name}_{len(self.instances)}"
        if any(inst.name == name for inst in self.instances):
            raise GeometryError(f"{self.name}: instance name {name} is used twice")
        instance = Instance(name, cell, transform)
        self.instances.append(instance)
        return instance

    # queries
    def flat_shapes(self, transform: Transform | None = None):
        """Yield every shape of the cell and its instances in this cell's coordinates."""
        for shape in self.shapes:
            rect = transform.rect(shape.rect) if transform else shape.rect
            yield Shape(shape.layer, rect)
        for inst in self.instances:
            for shape in inst.cell.flat_shapes(inst.transform):
                yield Shape(shape.layer, transform.rect(shape.rect) if transform else shape.rect)

    def bbox(self, layers=None) -> Rect:
        box = None
        for shape in self.flat_shapes():
            if layers is not None and shape.layer not in layers:
                continue
            box = shape.rect if box is None else box.union(shape.rect)
        if box is None:
            raise GeometryError(f"{self.name} has no shapes")
        return box

    def subcells(self) -> list["LayoutCell"]:
        """Every distinct cell below this one, leaves first.

        Two generators may each build the same primitive; equal cells of one name are one cell.
        """
        seen: dict[str, LayoutCell] = {}

        def walk(cell: LayoutCell):
            for inst in cell.instances:
                walk(inst.cell)
                known = seen.get(inst.cell.name)
                if known is not None and known is not inst.cell and known != inst.cell:
                    raise GeometryError(f"two different cells are named {inst.cell.name}")
                seen[inst.cell.name] = inst.cell

        walk(self)
        return list(seen.values())

    # Magic Tcl
    def _paint_tcl(self) -> list[str]:
        # Create the cell in memory before loading it, because load would otherwise read a kit
        # cell of the same name from Magic's search path, whose GDS_FILE property makes "gds
        # write" copy the kit's layout in place of this paint.
        lines = [f"cellname create {_name(self.name)}", f"load {_name(self.name)} -silent", "select top cell",
                 "erase *"]
        order = {layer: index for index, layer in enumerate(_PAINT_ORDER)}
        for shape in sorted(self.shapes, key=lambda s: order[s.layer]):
            lines.append(f"box {_box(shape.rect)}")
            lines.append(f"paint {shape.layer}")
        for inst in self.instances:
            t = inst.transform
            lines.append(
                f"getcell {_name(inst.cell.name)} {_MAGIC_ORIENTATION[t.orientation]} "
                f"child 0 0 parent {_um(t.dx)} {_um(t.dy)}"
            )
            lines.append(f"identify {_name(inst.name)}")
        for label in self.labels:
            lines.append(f"box {_box(label.rect)}")
            lines.append(f"label {_name(label.text)} c {label.layer}")
            if label.text in self.ports:
                lines.append(f"port make {self.ports.index(label.text) + 1}")
        return lines

    def magic_tcl(self, gds_path: str | None = None, mag_dir: str | None = None) -> str:
        """Return a Tcl script that paints this cell and its subcells, saves them and writes GDS."""
        lines = ["drc off"]
        # Save from inside mag_dir, because "save PATH" renames the cell to the whole path.
        if mag_dir:
            lines.append(f"cd {_path(mag_dir)}")
        for cell in self.subcells() + [self]:
            lines.append(f"# cell {cell.name}")
            # Remove an earlier save first, because load would read it back with its old
            # instances and "erase *" clears only paint.
            if mag_dir:
                lines.append(f"file delete -force {_name(cell.name + '.mag')}")
            lines.extend(cell._paint_tcl())
            if mag_dir:
                lines.append(f"save {_name(cell.name)}")
        lines.append(f"load {_name(self.name)}")
        if gds_path:
            lines.append(f"gds write {_path(gds_path)}")
        return "\n".join(lines) + "\n"


def _braced(text: str, what: str) -> str:
    """Quote a word for Tcl, so that brackets, dollars and spaces in it reach Magic as they are."""
    if not text or any(char in "{}\\" or not char.isprintable() for char in text):
        raise GeometryError(f"{what} {text!r} cannot be written into Magic Tcl; "
                            f"it must be non-empty, printable and free of braces and backslashes")
    return "{" + text + "}"


def _name(text: str) -> str:
    """A cell, instance or label name, quoted; Magic takes no space inside one."""
    quoted = _braced(text, "name")
    if any(char.isspace() for char in text):
        raise GeometryError(f"name {text!r} holds a space, which Magic does not take in a name")
    return quoted


def _path(text) -> str:
    return _braced(str(text), "path")


def _um(value: int) -> str:
    return f"{value / 1000:.3f}um"


def _box(rect: Rect) -> str:
    return " ".join(_um(v) for v in (rect.x1, rect.y1, rect.x2, rect.y2))
