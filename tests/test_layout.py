"""Layout cell and Magic Tcl writer tests."""

import pytest

from alkali_lattice.geometry import GeometryError, Rect, Transform
from alkali_lattice.layout import LayoutCell
from alkali_lattice.tech import TechError


def test_ports_keep_stated_order():
    cell = LayoutCell("order")
    cell.add_rect("metal1", Rect(0, 0, 1000, 1000))
    cell.add_port("z", "metal1", Rect(0, 0, 200, 200))
    cell.add_port("a", "metal1", Rect(400, 0, 600, 200))
    cell.add_port("z", "metal1", Rect(0, 400, 200, 600))
    assert cell.ports == ["z", "a"]
    tcl = cell.magic_tcl()
    assert tcl.index("port make 1") < tcl.index("port make 2")
    assert tcl.count("port make 1") == 2


def test_port_off_metal_raises():
    cell = LayoutCell("poly_port")
    with pytest.raises(TechError, match="metal"):
        cell.add_port("g", "poly", Rect(0, 0, 200, 200))


def test_paint_order_puts_diffusion_before_poly():
    cell = LayoutCell("order2")
    cell.add_rect("poly", Rect(0, 0, 150, 1000))
    cell.add_rect("ndiff", Rect(-500, 300, 650, 700))
    tcl = cell.magic_tcl()
    assert tcl.index("paint ndiff") < tcl.index("paint poly")


def test_instance_uses_magic_orientation():
    child = LayoutCell("child")
    child.add_rect("metal1", Rect(0, 0, 1000, 200))
    parent = LayoutCell("parent")
    parent.place(child, Transform("R90", 500, 0), "rotated")
    tcl = parent.magic_tcl()
    # Magic's getcell turns clockwise, so a counter-clockwise R90 is its 270
    assert "getcell {child} 270 child 0 0 parent 0.500um 0.000um" in tcl
    assert tcl.index("load {child}") < tcl.index("load {parent}")


def test_duplicate_instance_name_raises():
    child = LayoutCell("child")
    child.add_rect("metal1", Rect(0, 0, 1000, 200))
    parent = LayoutCell("parent")
    parent.place(child, name="a")
    with pytest.raises(GeometryError):
        parent.place(child, name="a")


def test_bbox_includes_instances():
    child = LayoutCell("child")
    child.add_rect("metal1", Rect(0, 0, 1000, 200))
    parent = LayoutCell("parent")
    parent.add_rect("metal2", Rect(0, 0, 300, 300))
    parent.place(child, Transform("MX", 0, -100))
    assert parent.bbox() == Rect(0, -300, 1000, 300)


def test_empty_cell_bbox_raises():
    with pytest.raises(GeometryError):
        LayoutCell("empty").bbox()


@pytest.mark.parametrize("text", ["a{b", "a}b", "a\\b", "a\nb", ""])
def test_name_that_tcl_cannot_carry_raises(text):
    cell = LayoutCell("quoted")
    cell.add_rect("metal1", Rect(0, 0, 1000, 200))
    cell.add_label(text, "metal1", Rect(0, 0, 200, 200))
    with pytest.raises(GeometryError, match="cannot be written into Magic Tcl"):
        cell.magic_tcl()


def test_name_with_a_space_raises():
    cell = LayoutCell("two words")
    cell.add_rect("metal1", Rect(0, 0, 1000, 200))
    with pytest.raises(GeometryError, match="holds a space"):
        cell.magic_tcl()


def test_bus_label_is_quoted():
    cell = LayoutCell("bus")
    cell.add_rect("metal1", Rect(0, 0, 1000, 200))
    cell.add_port("addr[0]", "metal1", Rect(0, 0, 200, 200))
    assert "label {addr[0]} c metal1" in cell.magic_tcl()


def _child_with_pin():
    child = LayoutCell("pinned")
    child.add_rect("metal1", Rect(0, 0, 1000, 200))
    child.add_rect("metal1", Rect(0, 0, 200, 600))
    child.add_pin("a", "metal1", [Rect(0, 0, 1000, 200), Rect(0, 0, 200, 600)])
    return child


def test_placed_pin_comes_back_transformed():
    parent = LayoutCell("parent")
    instance = parent.place(_child_with_pin(), Transform("MY", 3000, -500), "placed")
    pin = instance.pin("a")
    assert pin.layer == "metal1"
    assert pin.rects == (Rect(2000, -500, 3000, -300), Rect(2800, -500, 3000, 100))


@pytest.mark.parametrize("layer, rects, error, message", [
    ("poly", [Rect(0, 0, 200, 200)], TechError, "must sit on metal"),
    ("metal1", [], GeometryError, "needs one or more Rects"),
    ("metal1", [(0, 0, 200, 200)], GeometryError, "needs one or more Rects"),
])
def test_bad_pin_raises(layer, rects, error, message):
    with pytest.raises(error, match=message):
        LayoutCell("bad").add_pin("a", layer, rects)


def test_pin_defined_twice_raises():
    cell = _child_with_pin()
    with pytest.raises(GeometryError, match="defined twice"):
        cell.add_pin("a", "metal1", [Rect(0, 0, 200, 200)])


def test_missing_pin_and_instance_are_named():
    parent = LayoutCell("parent")
    parent.place(_child_with_pin(), name="placed")
    with pytest.raises(GeometryError, match=r"pinned has no pin b \(pins: a\)"):
        parent.instance("placed").pin("b")
    with pytest.raises(GeometryError, match="parent has no instance other"):
        parent.instance("other")


def test_pins_of_an_instance_are_copied_with_a_prefix():
    parent = LayoutCell("parent")
    parent.add_pins_of(parent.place(_child_with_pin(), Transform("R0", 500, 0), "left"), "left.")
    assert list(parent.pins) == ["left.a"]
    assert parent.pin("left.a").rects[0] == Rect(500, 0, 1500, 200)


@pytest.mark.parametrize("index, expected", [(None, Rect(500, 0, 1500, 200)), (1, Rect(500, 0, 700, 600))])
def test_exported_pin_copies_its_metal_under_the_port(index, expected):
    parent = LayoutCell("parent")
    instance = parent.place(_child_with_pin(), Transform("R0", 500, 0), "placed")
    label = parent.export_pin(instance, "a", "out", index=index)
    assert label.rect == expected and label.text == "out"
    assert parent.ports == ["out"]
    assert parent.shapes[-1].rect == expected and parent.shapes[-1].layer == "metal1"


def test_largest_rectangle_is_the_first_of_equal_ones():
    cell = LayoutCell("equal")
    pin = cell.add_pin("a", "metal1", [Rect(0, 0, 100, 400), Rect(0, 0, 400, 100), Rect(0, 0, 50, 50)])
    assert pin.largest() == Rect(0, 0, 100, 400)


def test_equal_cells_of_one_name_are_one_cell():
    from alkali_lattice.layout import LayoutCell
    from alkali_lattice.primitives.mos import MosStack

    # build the same primitive twice, as two generators do
    stack = MosStack("pfet", 840, 150)
    top = LayoutCell("top")
    top.place(stack.build(), name="first")
    top.place(stack.build(), name="second")
    print("subcells:", [cell.name for cell in top.subcells()])
    assert [cell.name for cell in top.subcells()] == [stack.cell_name]

    # refuse a changed copy under the same name
    changed = stack.build()
    changed.add_rect("metal1", Rect(0, 0, 500, 500))
    top.place(changed, name="third")
    with pytest.raises(GeometryError, match="two different cells"):
        top.subcells()
