"""Placement and net graph tests."""

import pytest

from alkali_lattice.geometry import Rect, Transform
from alkali_lattice.netgraph import DEVICE_MODELS, PlacementError, Terminal, device_stack, place
from alkali_lattice.primitives.mos import MosStack
from alkali_lattice.spice import parse_spice

PAIR = """* two devices sharing a gate
.subckt pair g d1 s1 d2 s2 vss
XM1 d1 g s1 vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2
M2 d2 g s2 vss nfet_01v8 W=0.84 L=0.15
.ends
"""


def _subcircuit(text=PAIR, name="pair"):
    return parse_spice(text, known_cells=DEVICE_MODELS).subcircuits[name]


def test_device_line_becomes_a_tapped_stack_of_equal_fingers():
    first, second = _subcircuit().instances
    assert device_stack(first) == MosStack("nfet", 840, 150, 2, tap=True)
    assert device_stack(second) == MosStack("nfet", 840, 150, 1, tap=True)


def test_columns_place_instances_side_by_side_at_the_gap():
    cell = place(_subcircuit(), [["XM1"], ["M2"]], gap_x=1500)
    first, second = cell.instances
    width = first.cell.bbox().width
    box = first.cell.bbox()
    assert first.transform == Transform("R0", -box.x1, -box.y1)
    assert second.transform.dx == width + 1500 - second.cell.bbox().x1


def test_one_column_stacks_in_netlist_order():
    cell = place(_subcircuit(), gap_y=1000)
    first, second = cell.instances
    assert second.transform.dy == first.cell.bbox().height + 1000 - second.cell.bbox().y1


def test_net_graph_maps_each_net_to_its_terminals():
    cell = place(_subcircuit(), [["XM1"], ["M2"]])
    assert [str(terminal) for terminal in cell.nets["g"]] == ["XM1:G", "M2:G"]
    assert [str(terminal) for terminal in cell.nets["vss"]] == ["XM1:B", "M2:B"]
    assert set(cell.nets) == {"g", "d1", "s1", "d2", "s2", "vss"}

    # the terminal rectangles follow their instance
    instance = cell.instances[1]
    drain = MosStack("nfet", 840, 150, 1, tap=True).build().pin("D")
    assert cell.nets["d2"][0].rects == tuple(instance.transform.rect(rect) for rect in drain.rects)
    assert cell.nets["d2"][0].rects == instance.pin("D").rects


def test_access_is_the_largest_rectangle():
    terminal = Terminal("X", "D", "metal1", (Rect(0, 0, 100, 100), Rect(0, 0, 100, 500), Rect(0, 0, 500, 100)))
    assert terminal.access == Rect(0, 0, 100, 500)


def test_match_filters_nets_and_instances():
    cell = place(_subcircuit(), [["XM1"], ["M2"]])
    assert set(cell.match(r"^d")) == {"d1", "d2"}
    assert [str(t) for t in cell.match(r"^g$", exclude_instances=r"^M")["g"]] == ["XM1:G"]
    assert [str(t) for t in cell.match(r"^g$", include_instances=r"^M")["g"]] == ["M2:G"]


def test_empty_match_raises():
    cell = place(_subcircuit())
    with pytest.raises(PlacementError, match="no net matches"):
        cell.match(r"^nokit$")
    with pytest.raises(PlacementError, match="no net matches"):
        cell.match(r"^g$", include_instances=r"^nokit")


@pytest.mark.parametrize("line, message", [
    ("XM1 d g s b sky130_fd_pr__nfet_01v8 W=0.84", "has no L"),
    ("XM1 d g s b sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 m=2", "does not read"),
    ("XM1 d g s b sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=0", "whole number"),
    ("XM1 d g s b sky130_fd_pr__nfet_01v8 W=0.845 L=0.15 nf=2", "equal fingers"),
    ("XM1 d g s b sky130_fd_pr__nfet_01v8 W=0.40 L=0.15", "difftap.2"),
    ("XM1 d g s b sky130_fd_pr__nfet_01v8 W=wide L=0.15", "not a number"),
    ("M1 d g s b nokit_fet W=0.84 L=0.15", "cannot draw"),
])
def test_bad_device_line_raises(line, message):
    subcircuit = _subcircuit(f".subckt one d g s b\n{line}\n.ends\n", "one")
    with pytest.raises(PlacementError, match=message):
        place(subcircuit)


@pytest.mark.parametrize("columns, message", [
    ([["XM1"]], "every instance once"),
    ([["XM1", "M2"], ["M2"]], "every instance once"),
    ([["XM1"], ["M2"], ["M3"]], "lacks"),
])
def test_bad_columns_raise(columns, message):
    with pytest.raises(PlacementError, match=message):
        place(_subcircuit(), columns)


@pytest.mark.parametrize("line, count", [
    ("XM1 d g s sky130_fd_pr__nfet_01v8 W=0.84 L=0.15", 3),
    ("XM1 d g s b extra sky130_fd_pr__nfet_01v8 W=0.84 L=0.15", 5),
])
def test_kit_device_line_without_four_nets_raises(line, count):
    text = f"* one device\n.subckt one d g s b extra\n{line}\n.ends\n"
    subcircuit = parse_spice(text, "cases.spice", known_cells=DEVICE_MODELS).subcircuits["one"]
    with pytest.raises(PlacementError, match=f"^cases.spice:3: XM1 gives {count} nets"):
        place(subcircuit)


@pytest.mark.parametrize("arguments, message", [
    ({"gap_x": -3000}, "gap_x -3000 nm is negative"),
    ({"gap_y": -1000}, "gap_y -1000 nm is negative"),
    ({"gap_y": 2162}, "gap_y 2162 nm is off the 5 nm grid"),
    ({"gap_x": 1500.0}, "gap_x 1500.0 is not an integer"),
    ({"pitch_x": 5102}, "pitch_x 5102 nm is off the 5 nm grid"),
])
def test_bad_gap_names_its_argument(arguments, message):
    with pytest.raises(PlacementError, match=f"^pair: {message}"):
        place(_subcircuit(), [["XM1"], ["M2"]], **arguments)


@pytest.mark.parametrize("gap_y", [0, 135])
def test_crowded_terminals_of_two_nets_raise(gap_y):
    with pytest.raises(PlacementError, match=r"XM1:G \(net g\) and M2:[SB] \(net (s2|vss)\) come \d+ nm apart"):
        place(_subcircuit(), gap_y=gap_y)


def test_terminals_at_the_metal_space_are_placed():
    cell = place(_subcircuit(), gap_y=140)
    assert len(cell.instances) == 2
