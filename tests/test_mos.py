"""MOS stack generator tests."""

import pytest

from alkali_lattice.geometry import Rect, Transform
from alkali_lattice.layout import LayoutCell
from alkali_lattice.primitives.guard_ring import GuardRing
from alkali_lattice.primitives.matched_pair import MatchedPair
from alkali_lattice.primitives.mos import MosStack
from alkali_lattice.primitives.tap_strip import TapStrip
from conftest import pin_rects


@pytest.mark.parametrize("arguments, message", [
    (("nfet", 415, 150), "difftap.2"),
    (("nfet", 420, 145), "poly.1a"),
    (("nfet", 420, 150, 0), "fingers"),
    (("nfet", 423, 150), "grid"),
    (("nfet", 420, 152), "grid"),
    (("nmos", 420, 150), "device type"),
])
def test_invalid_input_raises(arguments, message):
    with pytest.raises(ValueError, match=message):
        MosStack(*arguments)


def test_three_fingers_alternate_source_and_drain():
    cell = MosStack("nfet", 840, 150, 3).build()
    terminals = pin_rects(cell)
    diffusion = sorted([(rect.x1, net) for net in ("S", "D") for rect in terminals[net][1:]])
    assert [net for _, net in diffusion] == ["S", "D", "S", "D"]
    assert len(terminals["G"]) == 1 + 3
    assert "B" not in terminals


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_terminals_lie_inside_the_cell(device):
    cell = MosStack(device, 420, 150, 3, tap=True).build()
    terminals = pin_rects(cell)
    box = cell.bbox()
    assert set(terminals) == {"G", "S", "D", "B"}
    for rects in terminals.values():
        assert all(box.contains(rect) for rect in rects)


def _gate_edges(cell):
    return sorted(shape.rect.x1 for shape in cell.shapes if shape.layer == "poly" and shape.rect.y1 < 0)


def _diffusion_contacts(cell):
    return [shape.rect for shape in cell.shapes if shape.layer in ("ndiffc", "pdiffc")]


@pytest.mark.parametrize("tap", [False, True])
def test_series_terminals_are_the_two_ends_and_the_gate(tap):
    stack = MosStack("pfet", 420, 150, 3, tap=tap, series=True)
    cell = stack.build()
    terminals = pin_rects(cell)
    expected = {"G", "S", "D", "B"} if tap else {"G", "S", "D"}
    assert set(terminals) == expected
    assert len(terminals["S"]) == len(terminals["D"]) == 1 + 1
    assert terminals["S"][0].x2 < terminals["D"][0].x1
    assert len(terminals["G"]) == 1 + 3
    assert stack.diffusion_nets() == ["S", None, None, "D"]


def test_series_contacts_only_the_end_regions():
    cell = MosStack("nfet", 420, 150, 3, series=True).build()
    gates = _gate_edges(cell)
    contacts = _diffusion_contacts(cell)
    assert len(contacts) == 2
    assert contacts[0].x2 <= gates[0]
    assert contacts[1].x1 >= gates[-1] + 150
    assert len(_diffusion_contacts(MosStack("nfet", 420, 150, 3).build())) == 4


def test_series_gates_sit_closer_than_parallel_ones():
    series = _gate_edges(MosStack("nfet", 420, 150, 3, series=True).build())
    parallel = _gate_edges(MosStack("nfet", 420, 150, 3).build())
    assert series[1] - series[0] < parallel[1] - parallel[0]
    assert series[1] - series[0] == 150 + 210


def test_series_cell_name_differs():
    parallel = MosStack("pfet", 420, 150, 3, tap=True)
    series = MosStack("pfet", 420, 150, 3, tap=True, series=True)
    assert series.cell_name != parallel.cell_name
    with pytest.raises(ValueError, match="series"):
        MosStack("nfet", 420, 150, series=1)


def test_parallel_stack_geometry_is_unchanged():
    cell = MosStack("nfet", 840, 150, 2, tap=True).build()
    terminals = pin_rects(cell)
    corners = {net: [(rect.x1, rect.y1, rect.x2, rect.y2) for rect in rects]
               for net, rects in terminals.items()}
    # bars and columns are 260 nm wide, the width of a drawn via1
    assert corners == {
        "G": [(195, 1285, 915, 1545), (210, 1285, 470, 1545), (640, 1285, 900, 1545)],
        "S": [(-5, -305, 1115, -45), (-5, -305, 255, 745), (855, -305, 1115, 745)],
        "D": [(425, 885, 685, 1145), (425, 95, 685, 1145)],
        "B": [(1455, -305, 1715, 1145)],
    }
    assert _gate_edges(cell) == [265, 695]
    assert len(_diffusion_contacts(cell)) == 3 * 2
    box = cell.bbox()
    assert (box.x1, box.y1, box.x2, box.y2) == (-5, -305, 1790, 1545)


@pytest.mark.parametrize("build", [
    lambda: MosStack("nfet", 840, 150, 2, tap=True).build(),
    lambda: MosStack("pfet", 420, 150, 3, tap=True, series=True).build(),
    lambda: TapStrip("n", 2000, vertical=True).build(),
    lambda: GuardRing("p", Rect(0, 0, 2000, 2000)).build(),
    lambda: MatchedPair("nfet", 1000, 300, 2, common_centroid=True, tap=True).build(),
])
def test_primitives_draw_no_router_layer(build):
    # the cut-shape check counts every via1 and higher cut of a routed cell as the router's
    cell = build()
    assert not {shape.layer for shape in cell.shapes} & {"via1", "metal2", "via2", "metal3", "via3", "metal4"}


def test_pins_are_the_four_terminals_on_met1():
    cell = MosStack("pfet", 420, 150, 3, tap=True, series=True).build()
    assert sorted(cell.pins) == ["B", "D", "G", "S"]
    assert {pin.layer for pin in cell.pins.values()} == {"metal1"}
    assert sorted(MosStack("nfet", 420, 150, 2).build().pins) == ["D", "G", "S"]


def test_placed_pin_is_mirrored_and_moved():
    cell = MosStack("nfet", 840, 150, 2, tap=True).build()
    parent = LayoutCell("parent")
    placed = parent.place(cell, Transform("MX", 1200, -700))
    # the drain bar (425, 885, 685, 1145) and column (425, 95, 685, 1145) turned over
    # the x axis, then moved by (1200, -700)
    assert placed.pin("D").rects == (Rect(1625, -1845, 1885, -1585), Rect(1625, -1845, 1885, -795))
    assert placed.pin("D").layer == "metal1"


@pytest.mark.parametrize("device, fingers", [("nfet", 1), ("pfet", 3)])
def test_stack_without_bars_keeps_its_metal_on_the_diffusion(device, fingers):
    stack = MosStack(device, 1000, 150, fingers, tap=True, bars=False)
    cell = stack.build()
    diffusion = cell.bbox(layers=("ndiff", "pdiff"))
    metal = [shape.rect for shape in cell.shapes if shape.layer == "metal1"]
    assert all(diffusion.y1 - 5 <= rect.y1 and rect.y2 <= diffusion.y2 + 5 for rect in metal)
    assert cell.pin("G").layer == "locali" and len(cell.pin("G").rects) == 1
    assert [len(cell.pin(name).rects) for name in ("S", "D", "B")] == [(fingers + 2) // 2, (fingers + 1) // 2, 1]
    assert stack.cell_name.endswith("_bare_tap")


def test_stack_without_bars_has_no_gate_mcon_and_keeps_the_gate_contact():
    bare = MosStack("nfet", 1000, 150, bars=False).build()
    full = MosStack("nfet", 1000, 150).build()
    mcons = [shape.rect for shape in bare.shapes if shape.layer == "viali"]
    gate = bare.pin("G").rects[0]
    assert not [rect for rect in mcons if rect.overlaps(gate)]
    assert [shape.rect for shape in bare.shapes if shape.layer == "polycont"] == \
        [shape.rect for shape in full.shapes if shape.layer == "polycont"]
    # the poly end cap below and the gate pad above set the height
    assert (bare.bbox().y1, bare.bbox().y2) == (-130, 1410)
    assert full.bbox().height - bare.bbox().height == 2210 - 1540
    with pytest.raises(ValueError, match="bars"):
        MosStack("nfet", 420, 150, bars=0)
