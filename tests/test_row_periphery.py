"""Row periphery assembly tests."""

import pytest

from sram import row_bench
from sram.row_periphery import (ARRAY_Y, CONTROL_RAILS, HEIGHT, ROW_PAIR, Landing, assign_tracks, build, crossings,
                                netlist, pair_nets, port_names)


@pytest.fixture(scope="module")
def cell():
    return build()


@pytest.fixture(scope="module")
def pair():
    from sram.column_pair import build as build_pair
    return build_pair()


def test_the_outline_matches_the_column_pair_and_the_ports_follow_the_schematic(cell, pair):
    print("checking the outline against the column pair")
    assert cell.outline.y1 == 0 and cell.outline.y2 == HEIGHT == pair.outline.height
    assert cell.ports == port_names()
    assert netlist().splitlines()[2] == ".subckt row_periphery"


def test_word_lines_sit_at_the_column_pairs_word_lines_on_the_east_edge(cell, pair):
    ours = {label.text: label for label in cell.labels}
    theirs = {label.text: label for label in pair.labels}
    for row in range(16):
        mine, other = ours[f"wl{row}"], theirs[f"wl{row}"]
        assert mine.layer == other.layer == "metal2"
        assert (mine.rect.y1, mine.rect.y2) == (other.rect.y1, other.rect.y2)
        assert mine.rect.x2 == cell.outline.x2
    assert ARRAY_Y + ROW_PAIR == theirs["wl2"].rect.y1 - 110


def test_control_outputs_meet_the_column_pairs_rails(cell, pair):
    ours = {label.text: label for label in cell.labels}
    theirs = {label.text: label for label in pair.labels if label.text in CONTROL_RAILS}
    for name, (y1, y2) in CONTROL_RAILS.items():
        assert (theirs[name].rect.y1, theirs[name].rect.y2) == (y1, y2)
        assert (ours[name].rect.y1, ours[name].rect.y2) == (y1, y2)
        assert ours[name].rect.x2 == cell.outline.x2 and ours[name].layer == "metal2"


def test_inputs_enter_on_met3_at_the_south_edge(cell):
    labels = {label.text: label for label in cell.labels}
    for name in ("clk", "cs", "we", "addr0", "addr1", "addr2", "addr3", "reset"):
        assert labels[name].layer == "metal3" and labels[name].rect.y1 == 0


def test_pairs_take_one_select_of_each_half_and_their_group():
    # row 2k + a0: select index 2 a1 + a0, group a3 a2
    for row in range(16):
        nets = pair_nets(row // 2)
        assert nets[f"select{row % 2}"] == f"select{row % 4}"
        assert nets["group"] == f"group{row // 4}"


def test_the_bench_decodes_the_same_rows():
    # the bench's address bits reach the latches in the same order as the netlist's
    assert row_bench.ADDRESS_BITS == 4
    assert "xgated addr0_l addr1_l access" in netlist() and "xpredecoder addr2_l addr3_l" in netlist()


def test_stubs_of_two_nets_at_one_height_are_found_in_both_orders():
    west = {"a": [Landing("A", 1000, 1300), Landing("B", 5000, 5300)],
            "b": [Landing("B", 1100, 1400), Landing("A", 9000, 9300)]}
    assert crossings(west, {"a": 1, "b": 0})
    assert crossings({"b": west["b"], "a": west["a"]}, {"b": 0, "a": 1})
    assert not crossings(west, {"a": 0, "b": 1})


def test_stubs_just_apart_in_height_do_not_cross():
    nets = {"a": [Landing("A", 1000, 1300)], "b": [Landing("B", 1440, 1740)]}
    assert not crossings(nets, {"a": 1, "b": 0})
    nets["b"] = [Landing("B", 1435, 1735)]
    assert crossings(nets, {"a": 1, "b": 0})


def test_tracks_keep_overlapping_nets_apart_and_west_nets_west():
    nets = {"west": [Landing("A", 0, 300), Landing("A", 9000, 9300)],
            "east": [Landing("B", 4000, 4300), Landing("B", 8000, 8300)],
            "south": [Landing("S", 0, 0), Landing("A", 6000, 6300)]}
    tracks = assign_tracks(nets)
    assert len(set(tracks.values())) == 3
    assert tracks["west"] < tracks["east"]


def test_no_nets_give_no_tracks():
    assert assign_tracks({}) == {}


def test_the_assemblys_own_shapes_stay_inside_the_outline(cell):
    outline = cell.outline
    for shape in cell.shapes:
        rect = shape.rect
        assert outline.x1 <= rect.x1 and rect.x2 <= outline.x2 and outline.y1 <= rect.y1 and rect.y2 <= outline.y2
