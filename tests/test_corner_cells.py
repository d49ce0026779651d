"""Layout tests of the gate-row cells in the macro's south-west corner."""

import importlib

import pytest

from conftest import edge_rail_problems, layer_rects, margin_problems, nwell_problems, typed_pins, west_stub_problems

# each cell with its south and north rails and its height limit (nm)
CELLS = {
    "access_control": ("vss", "vdd", 60000),
    "predecoder": ("vdd", "vss", 20000),
    "predecoder_gated": ("vss", "vdd", 33000),
}

# drawn stacks of the devices whose sizes the access path depends on
STACKS = {
    "access_control": {"MNL1A": "nfet_w1500_l150_f1", "MPL1A": "pfet_w2000_l150_f1", "MNA2": "nfet_w1500_l150_f2",
                       "MPA2": "pfet_w2000_l150_f3", "MNE4": "nfet_w2000_l150_f2", "MPE4": "pfet_w2000_l150_f4"},
    "predecoder_gated": {"MN0A": "nfet_w2000_l150_f1", "MP0A": "pfet_w1000_l150_f1",
                         "MN0O": "nfet_w2000_l150_f1", "MP0O": "pfet_w2000_l150_f2"},
}

_BUILT = {}


@pytest.fixture(params=sorted(CELLS))
def named(request):
    """A built cell with its name, built once for the module."""
    name = request.param
    if name not in _BUILT:
        _BUILT[name] = importlib.import_module(f"sram.{name}").build()
    return name, _BUILT[name]


def test_outline_fits_the_corner_column(named):
    name, cell = named
    outline = cell.outline
    assert (outline.x1, outline.y1) == (0, 0)
    assert outline.x2 <= 10000 and outline.x2 % 5 == 0 and outline.y2 % 5 == 0
    assert outline.y2 <= CELLS[name][2]


def test_ports_in_schematic_order(named):
    name, cell = named
    assert list(cell.ports) == typed_pins(name)


def test_supply_rails_along_the_south_and_north_edges(named):
    name, cell = named
    south, north, _ = CELLS[name]
    assert edge_rail_problems(cell, south, north) == []


def test_signal_ports_are_west_stubs(named):
    name, cell = named
    signals = [pin for pin in typed_pins(name) if pin not in ("vdd", "vss")]
    assert west_stub_problems(cell, signals) == []


def test_no_met3_or_above(named):
    _, cell = named
    for layer in ("via2", "metal3", "via3", "metal4", "via4", "metal5"):
        assert not layer_rects(cell, layer), layer


def test_shapes_keep_the_margin(named):
    name, cell = named
    exempt = {(cell.pin(pin).layer, cell.pin(pin).rects[0]) for pin in typed_pins(name)}
    assert margin_problems(cell, exempt) == []


def test_nwell_keeps_650_nm_from_every_edge(named):
    _, cell = named
    outline = cell.outline
    wells = layer_rects(cell, "nwell")
    assert wells and nwell_problems(cell) == []
    assert all(well.x1 >= 650 and well.x2 <= outline.x2 - 650 for well in wells)


def test_taps_for_the_substrate_and_the_wells(named):
    _, cell = named
    assert layer_rects(cell, "psubdiff") and layer_rects(cell, "nsubdiff")


def test_drawn_sizes_follow_the_tables(named):
    name, cell = named
    expected = STACKS.get(name, {})
    assert {device: cell.instance(device).cell.name for device in expected} == expected
