"""Input latch layout tests."""

import pytest

from conftest import layer_rects, nwell_problems, typed_pins
from sram.cells import cells
from sram.input_latches import INPUTS, PORTS, build_layout

# the west-edge stubs' keep-out for the macro's via2 landings
LANDING_X = 700


@pytest.fixture(scope="module")
def layout():
    return build_layout()


@pytest.fixture(scope="module")
def cell(layout):
    return layout.cell


def test_outline_fits_the_corner(cell):
    outline = cell.outline
    assert (outline.x1, outline.y1) == (0, 0)
    assert outline.x2 <= 10500 and outline.x2 % 5 == 0 and outline.y2 % 5 == 0
    assert outline.y2 == 6 * 8630


def test_ports_follow_the_schematic(cell):
    assert list(cell.ports) == PORTS == typed_pins("input_latches")


def test_signal_stubs_touch_the_west_edge_apart(cell):
    stubs = [cell.pin(name).rects[0] for name in INPUTS + [f"{name}_l" for name in INPUTS] + ["latch_enable_b"]]
    assert all(cell.pin(name).layer == "metal2" for name in PORTS)
    assert all(stub.x1 == 0 and stub.height >= 300 and stub.x2 >= 600 for stub in stubs)
    centres = sorted((stub.y1 + stub.y2) / 2 for stub in stubs)
    assert min(upper - lower for lower, upper in zip(centres, centres[1:])) >= 500


def test_other_met2_keeps_clear_of_the_landings(cell):
    stubs = [cell.pin(name).rects[0] for name in PORTS if name not in ("vdd", "vss")]
    near = [rect for rect in layer_rects(cell, "metal2") if rect.x1 < LANDING_X and not
            any(stub.contains(rect) for stub in stubs)
            and any(rect.y1 < stub.y2 + 140 and stub.y1 - 140 < rect.y2 for stub in stubs)]
    assert near == []


def test_supply_rails_span_the_width(cell):
    for net in ("vdd", "vss"):
        rails = cell.pin(net).rects
        assert len(rails) == 6 and all((rail.x1, rail.x2) == (0, cell.outline.x2) for rail in rails)


def test_met3_only_in_the_latches_and_no_met4(cell):
    assert not layer_rects(cell, "metal4") and not layer_rects(cell, "via3")
    assert not [net for net, layer, _ in cell.routed if layer == "metal3"]
    assert not [shape for shape in cell.shapes if shape.layer in ("metal3", "via2")]


def test_nwell_bands_span_the_width(cell):
    assert nwell_problems(cell) == []


def test_registry_counts_the_drawn_vias(layout):
    assert cells()["input_latches"].vias == layout.vias


def typed_script():
    import importlib.util
    from conftest import ROOT
    spec = importlib.util.spec_from_file_location("typed_schematics", ROOT / "xschem" / "typed_schematics.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_latch_symbol_has_the_latch_ports():
    from sram.data_latch import PORTS as LATCH_PORTS
    assert list(typed_script().symbol_pins("data_latch")) == LATCH_PORTS


def test_schematic_labels_every_instance_pin():
    typed = typed_script()
    table = typed.SCHEMATICS["input_latches"]
    text = typed.schematic("input_latches", table["title"], table["pins"], table["devices"], table["instances"])
    assert text.count("C {data_latch.sym}") == 6
    assert text.count("lab=latch_enable_b}") == 6 + 1


def test_schematic_refuses_an_instance_with_a_missing_pin():
    typed = typed_script()
    nets = {"d": "a", "latch_enable_b": "e", "q": "b", "vdd": "vdd"}
    with pytest.raises(ValueError, match="data_latch.sym has"):
        typed.schematic("scratch", "title", [("a", "in")], [], [("X1", "data_latch", nets)])


def test_symbol_without_pins_is_refused(tmp_path, monkeypatch):
    typed = typed_script()
    (tmp_path / "empty.sym").write_text("v {xschem version=3.4.7 file_version=1.2}\nK {type=subcircuit}\n")
    monkeypatch.setattr(typed, "HERE", tmp_path)
    with pytest.raises(ValueError, match="no pins"):
        typed.symbol_pins("empty")
