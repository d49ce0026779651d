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
