"""Router tests for the U shapes, straps, options, short checks and the trunk-and-branch route."""

import pytest

from alkali_lattice.geometry import Rect
from alkali_lattice.netgraph import PlacedCell, Terminal
from alkali_lattice.route import RouteError, parse_options


def _cell(*rects, net="a"):
    cell = PlacedCell("synthetic")
    cell.nets[net] = [Terminal(f"M{index}", "D", "metal1", (rect,)) for index, rect in enumerate(rects)]
    cell.add_rect("metal1", Rect(-5000, -5000, 20000, 20000))
    cell.shapes.clear()
    return cell


def _outline(cell, rect=Rect(-5000, -5000, 20000, 20000)):
    # give the cell an outline for the trunk search
    cell.add_rect("nwell", rect)
    return cell


def _trunks(result):
    return [rect for layer, rect in result.wires if rect.height > rect.width]


def _stacked():
    return _cell(Rect(0, 0, 2000, 260), Rect(0, 3000, 2000, 3260))


def _row():
    return _cell(Rect(0, 0, 260, 2000), Rect(3000, 0, 3260, 2000))


def test_vertical_without_strap_is_refused():
    with pytest.raises(RouteError, match="only together with 'strap'"):
        parse_options("vertical")


def test_u_left_returns_both_ends_into_a_trunk_on_the_left():
    (result,) = _stacked().add_connectivity_route("met2", r"^a$", "|-")
    (trunk,) = _trunks(result)
    # a met2 space (140 nm) and half a wire (70 nm) left of x = 0
    assert (trunk.x1 + trunk.x2) // 2 == -210 and result.vias == 2


def test_u_right_puts_the_trunk_on_the_right():
    (result,) = _stacked().add_connectivity_route("met2", r"^a$", "-|")
    (trunk,) = _trunks(result)
    assert (trunk.x1 + trunk.x2) // 2 == 2000 + 210


@pytest.mark.parametrize("route_type, bar_y", [("--|", 2000 + 210), ("|--", -210)])
def test_u_top_and_bottom_bars(route_type, bar_y):
    (result,) = _row().add_connectivity_route("met2", r"^a$", route_type)
    bars = [rect for layer, rect in result.wires if rect.width > rect.height]
    assert [(bar.y1 + bar.y2) // 2 for bar in bars] == [bar_y]


def test_track_moves_the_trunk_outward_and_no_space_pulls_it_in():
    (moved,) = _stacked().add_connectivity_route("met2", r"^a$", "|-", "track2")
    (tight,) = _stacked().add_connectivity_route("met2", r"^a$", "|-", "noSpace")
    # two tracks of 140 + 140 nm further out, or no space at all
    assert (_trunks(moved)[0].x1 + _trunks(moved)[0].x2) // 2 == -210 - 2 * 280
    assert (_trunks(tight)[0].x1 + _trunks(tight)[0].x2) // 2 == -70


def test_novert_leaves_out_the_trunk():
    cell = _cell(Rect(0, 0, 260, 2000), Rect(0, 4000, 260, 6000), Rect(5000, 2000, 5260, 4000))
    (result,) = cell.add_connectivity_route("met2", r"^a$", "-|--", "novert")
    assert not _trunks(result)


def test_offsethigh_raises_the_start_stubs_by_a_wire_width():
    cell = _cell(Rect(0, 0, 260, 2000), Rect(5000, 0, 5260, 2000))
    (plain,) = _cell(Rect(0, 0, 260, 2000), Rect(5000, 0, 5260, 2000)).add_connectivity_route("met2", r"^a$", "-|--")
    (high,) = cell.add_connectivity_route("met2", r"^a$", "-|--", "offsethigh")
    first = lambda result: result.wires[0][1]
    assert first(high).y1 - first(plain).y1 == 140


def test_horizontal_strap_runs_from_the_anchor_through_its_peers():
    cell = _cell(Rect(0, 0, 2000, 260), Rect(3000, 0, 5000, 260), Rect(6000, 0, 8000, 260))
    (result,) = cell.add_connectivity_route("met2", r"^a$", "-", "strap")
    assert result.vias == 3 and len(result.wires) == 1


def test_vertical_strap_and_a_peer_out_of_line():
    cell = _cell(Rect(0, 0, 260, 2000), Rect(0, 3000, 260, 5000))
    (result,) = cell.add_connectivity_route("met2", r"^a$", "-", "strap,vertical")
    assert len(_trunks(result)) == 1
    with pytest.raises(RouteError, match="in line with the anchor"):
        _cell(Rect(0, 0, 260, 2000), Rect(3000, 3000, 3260, 5000)).add_connectivity_route(
            "met2", r"^a$", "-", "strap,vertical")


def test_route_that_would_short_another_net_raises():
    cell = _cell(Rect(0, 0, 2000, 260), Rect(4000, 0, 6000, 260))
    cell.nets["b"] = [Terminal("M9", "G", "metal1", (Rect(2500, -500, 3000, 800),))]
    with pytest.raises(RouteError, match="net a .* net b"):
        cell.add_connectivity_route("met1", r"^a$", "-")


def test_route_within_spacing_of_another_net_raises():
    cell = _cell(Rect(0, 0, 2000, 260), Rect(4000, 0, 6000, 260))
    cell.routed.append(("b", "metal2", Rect(2500, 260, 3000, 800)))
    with pytest.raises(RouteError, match="closer than 140 nm"):
        cell.add_connectivity_route("met2", r"^a$", "-")


def test_trunk_and_branch_cuts_each_branch_into_a_free_track():
    cell = _outline(_cell(Rect(0, 0, 260, 2000), Rect(0, 4000, 260, 6000), Rect(0, 8000, 260, 10000)))
    (result,) = cell.add_orthogonal_connectivity_route("met2", "met3", r"^a$", access_layer="met1")
    (trunk,) = _trunks(result)
    via2 = [shape.rect for shape in cell.shapes if shape.layer == "via2"]
    # three terminal stacks (via1 and via2) and three 1x2 trunk cuts (via2) on the trunk
    assert len(via2) == 6 and result.vias == 3 * 2 + 3
    trunk_cuts = [rect for rect in via2 if rect.x1 + rect.x2 == trunk.x1 + trunk.x2]
    assert len(trunk_cuts) == 3 and all(rect.height > rect.width for rect in trunk_cuts)


def test_branches_at_one_height_share_a_trunk_cut():
    cell = _outline(_cell(Rect(0, 0, 2000, 260), Rect(3000, 0, 5000, 260), Rect(6000, 0, 8000, 260)))
    cell.add_orthogonal_connectivity_route("met2", "met3", r"^a$", access_layer="met1")
    trunk_cuts = [shape.rect for shape in cell.shapes if shape.layer == "via2" and shape.rect.height > shape.rect.width]
    assert len(trunk_cuts) == 1


def test_trunk_moves_left_when_the_right_is_taken():
    cell = _outline(_cell(Rect(0, 0, 260, 2000), Rect(0, 4000, 260, 6000)))
    cell.routed.append(("b", "metal2", Rect(500, -5000, 20000, 20000)))
    (result,) = cell.add_orthogonal_connectivity_route("met2", "met3", r"^a$", access_layer="met1")
    (trunk,) = _trunks(result)
    assert trunk.x2 < 0


def test_trunk_with_no_free_track_raises_and_names_the_net():
    cell = _outline(_cell(Rect(0, 0, 260, 2000), Rect(0, 4000, 260, 6000)))
    cell.routed.append(("b", "metal2", Rect(-5000, -5000, 20000, 20000)))
    with pytest.raises(RouteError, match="net a: no free track on metal2"):
        cell.add_orthogonal_connectivity_route("met2", "met3", r"^a$", access_layer="met1")


@pytest.mark.parametrize("arguments, message", [
    (("met2", "met3", r"^a$", "antenna"), "only the option nolabel"),
    (("met2", "met2", r"^a$"), "two layers"),
    (("met2", "met3", r"^a$", "", 3), "two cuts"),
    (("met2", "met3", r"^a$"), "access layer metal2"),
    (("met2", "met1", r"^a$", "", 2, "", "", "met1"), "need a layer above the access layer metal1, not metal1"),
])
def test_bad_trunk_and_branch_request_raises(arguments, message):
    with pytest.raises(RouteError, match=message):
        _outline(_stacked()).add_orthogonal_connectivity_route(*arguments)


def test_side_keeps_the_trunk_search_to_one_side():
    cell = _outline(_cell(Rect(0, 0, 260, 2000), Rect(0, 4000, 260, 6000)))
    (result,) = cell.add_orthogonal_connectivity_route("met2", "met3", r"^a$", access_layer="met1", side="left")
    assert _trunks(result)[0].x2 < 0
    with pytest.raises(RouteError, match="side must be left or right"):
        _outline(_stacked()).add_orthogonal_connectivity_route("met2", "met3", r"^a$", access_layer="met1",
                                                                side="up")


def test_placement_outline_bounds_the_trunk_search():
    cell = _outline(_cell(Rect(0, 0, 260, 2000), Rect(0, 4000, 260, 6000)))
    cell.outline = Rect(-200, -5000, 1500, 20000)
    with pytest.raises(RouteError, match="no free track"):
        cell.add_orthogonal_connectivity_route("met2", "met3", r"^a$", access_layer="met1", side="left")


def test_joined_terminals_are_left_out():
    cell = _cell(Rect(0, 0, 2000, 260), Rect(4000, 0, 6000, 260), Rect(8000, 0, 10000, 260))
    cell.joined.add(("M2", "D"))
    (result,) = cell.add_connectivity_route("met2", r"^a$", "-")
    assert result.vias == 2


def test_stack_slides_along_its_bar_to_clear_another_net():
    # another net's met2 sits over the middle of the lower bar, so its stack moves along x
    cell = _outline(_cell(Rect(0, 0, 4000, 260), Rect(0, 5000, 4000, 5260)))
    cell.routed.append(("b", "metal2", Rect(1700, -300, 2300, 600)))
    (result,) = cell.add_connectivity_route("met2", r"^a$", "|-")
    contacts = [shape.rect for shape in cell.shapes if shape.layer == "via1" and shape.rect.y1 < 1000]
    assert len(contacts) == 1 and (contacts[0].x2 < 1700 - 140 or contacts[0].x1 > 2300 + 140)
