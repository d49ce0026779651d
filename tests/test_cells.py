"""Cell registry tests."""

from pathlib import Path

import pytest

from sram.cells import cells, config_mismatches, make_variables

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "sram16x16.toml"

ENTRIES = "\n".join(f'[[cell]]\nname = "{name}"\n' for name in cells())


def test_signoff_configuration_matches_the_registry():
    assert config_mismatches(CONFIG.read_text(), str(CONFIG)) == []


def test_registered_cell_without_an_entry_is_named():
    text = ENTRIES.replace('[[cell]]\nname = "demo_guard_ring"\n', "")
    assert config_mismatches(text) == ["signoff configuration: registered cell demo_guard_ring has no [[cell]] entry"]


def test_entry_of_no_registered_cell_is_named():
    text = ENTRIES + '[[cell]]\nname = "nokit_cell"\n'
    assert config_mismatches(text) == ["signoff configuration: [[cell]] nokit_cell names no registered cell"]


def test_cell_not_laid_out_yet_may_stand_without_a_generator():
    assert config_mismatches(ENTRIES + '[[cell]]\nname = "sram16x16"\nlayout = ""\nschematic = ""\n') == []


def test_entry_with_another_schematic_is_named():
    text = ENTRIES.replace('name = "route_left"\n', 'name = "route_left"\nschematic = "tests/cases/other.spice"\n')
    assert config_mismatches(text) == ["signoff configuration: [[cell]] route_left reads tests/cases/other.spice, "
                                       "the registry tests/cases/routes.spice"]


@pytest.mark.parametrize("text, message", [
    ("[[cell]\nname = 'x'\n", "not TOML"),
    ("[vars]\nnetlists = 'build'\n", "no \\[\\[cell\\]\\] entries"),
    ("[[cell]]\nports = 'a b'\n", "has no name"),
])
def test_garbled_configuration_raises(text, message):
    with pytest.raises(ValueError, match=message):
        config_mismatches(text)


def test_make_variables_list_every_cell_and_the_cut_counts():
    text = make_variables()
    lines = dict(line.split(" = ", 1) for line in text.splitlines() if " = " in line)
    assert lines["CELLS"].split() == list(cells())
    assert "bitcell_array_16x16" not in lines["NETLISTED"].split()
    assert lines["VIAS_route_trunk_branch_16"] == "33" and lines["VIAS_sense_amplifier"] == "55"
    assert set(lines["CUT_CELLS"].split()) == {name for name, cell in cells().items() if cell.vias is not None}


@pytest.mark.parametrize("name", [name for name, cell in cells().items() if cell.typed_by])
def test_committed_typed_schematic_is_the_script_output(name):
    cell = cells()[name]
    assert (ROOT / cell.schematic).read_text() == cell.type_out(), f"run make schematics: {cell.schematic} is stale"


def test_writer_refuses_an_unregistered_cell(capsys):
    from sram.cells import main
    with pytest.raises(SystemExit):
        main(["write", "nokit_cell"])
    assert "not a registered cell" in capsys.readouterr().err
