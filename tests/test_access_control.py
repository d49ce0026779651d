"""Access control layout tests."""

import pytest

from conftest import edge_rail_problems, layer_rects, margin_problems, nwell_problems, typed_pins, west_stub_problems
from sram.access_control import build

SIGNALS = [name for name in typed_pins("access_control") if name not in ("vdd", "vss")]


@pytest.fixture(scope="module")
def cell():
    return build()


def test_outline_fits_the_corner_column(cell):
    outline = cell.outline
    assert (outline.x1, outline.y1) == (0, 0)
    assert outline.x2 <= 10000 and outline.x2 % 5 == 0 and outline.y2 % 5 == 0
    assert outline.y2 <= 60000


def test_ports_in_schematic_order(cell):
    assert list(cell.ports) == typed_pins("access_control")


def test_vss_along_the_south_edge_and_vdd_along_the_north(cell):
    assert edge_rail_problems(cell, "vss", "vdd") == []


def test_signal_ports_are_west_stubs(cell):
    assert west_stub_problems(cell, SIGNALS) == []


def test_no_met3_or_above(cell):
    for layer in ("via2", "metal3", "via3", "metal4", "via4", "metal5"):
        assert not layer_rects(cell, layer), layer


def test_shapes_keep_the_margin(cell):
    exempt = {(cell.pin(name).layer, cell.pin(name).rects[0]) for name in typed_pins("access_control")}
    assert margin_problems(cell, exempt) == []


def test_nwell_keeps_650_nm_from_every_edge(cell):
    outline = cell.outline
    wells = layer_rects(cell, "nwell")
    assert wells and nwell_problems(cell) == []
    assert all(well.x1 >= 650 and well.x2 <= outline.x2 - 650 for well in wells)


def test_taps_for_the_substrate_and_the_wells(cell):
    assert layer_rects(cell, "psubdiff") and layer_rects(cell, "nsubdiff")


def test_buffer_sizes_follow_the_table(cell):
    stacks = {name: cell.instance(name).cell.name for name in ("MNL1A", "MPL1A", "MNA2", "MPA2", "MNE4", "MPE4")}
    assert stacks == {"MNL1A": "nfet_w1500_l150_f1", "MPL1A": "pfet_w2000_l150_f1", "MNA2": "nfet_w1500_l150_f2",
                      "MPA2": "pfet_w2000_l150_f3", "MNE4": "nfet_w2000_l150_f2", "MPE4": "pfet_w2000_l150_f4"}
