"""Router tests on synthetic terminals."""

import pytest

from alkali_lattice.geometry import Rect
from alkali_lattice.netgraph import PlacedCell, PlacementError, Terminal
from alkali_lattice.route import OPTION_WORDS, SERVED_OPTIONS, RouteError, parse_options

# every option name of the reference guide's Options section, in the forms it gives
REFERENCE_OPTIONS = sorted(OPTION_WORDS) + [
    "track2", "routeWidth=m2.1", "startLayer=met1", "stopLayer=met2",
    "2startcuts", "2startvcuts", "2endcuts", "2endvcuts", "2cuts", "2vcuts",
]


def _cell(*terminals, net="a"):
    cell = PlacedCell("synthetic")
    cell.nets[net] = [Terminal(f"M{index}", "D", "metal1", (rect,)) for index, rect in enumerate(terminals)]
    return cell


def _shapes(cell, layer):
    return [shape.rect for shape in cell.shapes if shape.layer == layer]


def _bars():
    # two horizontal met1 bars facing each other along x
    return _cell(Rect(0, 0, 2000, 260), Rect(4000, 0, 6000, 260))


def test_served_options_parse():
    options = parse_options("nolabel, fillhcut,fillvcut,antenna,")
    assert options.nolabel and options.fillhcut and options.fillvcut and options.antenna
    assert parse_options("") == parse_options(" , ")


@pytest.mark.parametrize("option", sorted(set(REFERENCE_OPTIONS) - SERVED_OPTIONS - {"track2"}))
def test_reference_options_not_served_yet_are_refused(option):
    with pytest.raises(RouteError, match="not served"):
        parse_options(option)


@pytest.mark.parametrize("option", ["nokit", "fillcut", "trackx", "cuts", "Nolabel"])
def test_unknown_option_is_refused(option):
    with pytest.raises(RouteError, match="unknown route option"):
        parse_options(option)


def test_empty_match_raises():
    with pytest.raises(PlacementError, match="no net matches"):
        _bars().add_connectivity_route("met2", r"^nokit$", "-")


def test_straight_drops_two_cut_vias_at_both_ends():
    cell = _bars()
    (result,) = cell.add_connectivity_route("met2", r"^a$", "-")
    contacts = _shapes(cell, "via1")
    assert len(contacts) == 2 and result.vias == 2
    # a 2x1 pair: two 150 nm cuts 170 nm apart with the 55 nm border, long in x
    assert all((rect.width, rect.height) == (580, 260) for rect in contacts)
    assert contacts[0].x2 <= 2000 and contacts[1].x1 >= 4000
    assert [label.text for label in cell.labels] == ["a"]


def test_vertical_access_rectangle_takes_a_1x2_pair():
    cell = _cell(Rect(0, 0, 260, 2000), Rect(4000, 0, 4260, 2000))
    cell.add_connectivity_route("met2", r"^a$", "-", "nolabel")
    assert all((rect.width, rect.height) == (260, 580) for rect in _shapes(cell, "via1"))
    assert not cell.labels


def test_straight_to_met3_stacks_via1_and_via2():
    cell = _bars()
    cell.add_connectivity_route("met3", r"^a$", "-")
    assert len(_shapes(cell, "via1")) == len(_shapes(cell, "via2")) == 2
    assert all((rect.width, rect.height) == (680, 280) for rect in _shapes(cell, "via2"))


def test_straight_on_the_terminal_layer_needs_no_cut():
    cell = _bars()
    cell.add_connectivity_route("met1", r"^a$", "-")
    assert not _shapes(cell, "via1")
    assert Rect(2000, 0, 4000, 260) in _shapes(cell, "metal1")


def test_cut_that_does_not_fit_raises():
    cell = _cell(Rect(0, 0, 500, 260), Rect(4000, 0, 6000, 260))
    with pytest.raises(RouteError, match="do not fit on M0:D"):
        cell.add_connectivity_route("met2", r"^a$", "-")


def test_fillhcut_fills_a_horizontal_rectangle_with_pairs():
    # a 2x1 via1 needs 640 nm of met1 along x; at a pitch of 640 + 2 x 170 = 980 nm a
    # 2000 nm bar holds (2000 - 640) // 980 + 1 = 2 of them
    cell = _bars()
    (result,) = cell.add_connectivity_route("met2", r"^a$", "-", "fillhcut")
    assert result.vias == 4
    contacts = sorted(_shapes(cell, "via1"), key=lambda rect: rect.x1)
    assert all(rect.width == 580 for rect in contacts)
    assert contacts[1].x1 - contacts[0].x2 > 170


def test_fill_that_fills_nothing_is_refused():
    # both bars are horizontal, so fillvcut finds no vertical access rectangle to fill
    with pytest.raises(RouteError, match="net a: route option fillvcut fills nothing, because no access "
                                         "rectangle of the net takes vertical"):
        _bars().add_connectivity_route("met2", r"^a$", "-", "fillvcut")
    with pytest.raises(RouteError, match="route option fillhcut fills nothing"):
        _cell(Rect(0, 0, 260, 2000), Rect(4000, 0, 4260, 2000)).add_connectivity_route("met2", r"^a$", "-", "fillhcut")


def test_both_fills_need_both_orientations():
    # one horizontal bar and one vertical column: each fill option fills one terminal
    cell = _cell(Rect(0, 0, 2000, 260), Rect(4000, -1000, 4260, 1260))
    (result,) = cell.add_connectivity_route("met2", r"^a$", "-", "fillhcut,fillvcut")
    assert result.vias == 2 + 2
    with pytest.raises(RouteError, match="fillvcut fills nothing"):
        _bars().add_connectivity_route("met2", r"^a$", "-", "fillhcut,fillvcut")


@pytest.mark.parametrize("option", ["fillhcut", "fillvcut", "fillhcut,fillvcut"])
def test_fill_on_the_terminal_layer_is_refused(option):
    first = option.split(",")[0]
    with pytest.raises(RouteError, match=f"net a: route option {first} fills vias, but a route on metal1, "
                                         f"the terminals' own layer, drops none"):
        _bars().add_connectivity_route("met1", r"^a$", "-", option)


def test_straight_with_three_terminals_raises():
    cell = _cell(Rect(0, 0, 2000, 260), Rect(4000, 0, 6000, 260), Rect(8000, 0, 10000, 260))
    with pytest.raises(RouteError, match="two terminals"):
        cell.add_connectivity_route("met2", r"^a$", "-")


def test_left_route_puts_its_trunk_beside_the_group():
    cell = _cell(Rect(0, 0, 260, 2000), Rect(0, 4000, 260, 6000), Rect(5000, 2000, 5260, 4000))
    (result,) = cell.add_connectivity_route("met2", r"^a$", "-|--", "nolabel")
    assert result.vias == 3
    # the trunk stands a met2 space right of the group: 260 + 140 + 70 = 470 nm from x = 0
    trunks = [rect for layer, rect in result.wires if rect.height > rect.width]
    assert trunks and (trunks[0].x1 + trunks[0].x2) // 2 == 470


def test_right_route_needs_its_group_on_the_right():
    cell = _cell(Rect(5000, 0, 5260, 2000), Rect(5000, 4000, 5260, 6000), Rect(0, 2000, 260, 4000))
    (result,) = cell.add_connectivity_route("met2", r"^a$", "--|-")
    trunks = [rect for layer, rect in result.wires if rect.height > rect.width]
    assert (trunks[0].x1 + trunks[0].x2) // 2 == 5000 - 140 - 70
    with pytest.raises(RouteError, match="does not lie"):
        _cell(Rect(0, 0, 1000, 260), Rect(600, 4000, 860, 6000)).add_connectivity_route("met2", r"^a$", "--|-")


def test_vertical_route_joins_stacked_terminals():
    cell = _cell(Rect(0, 0, 2000, 260), Rect(0, 5000, 2000, 5260))
    (result,) = cell.add_connectivity_route("met2", r"^a$", "||")
    (trunk,) = [rect for layer, rect in result.wires]
    assert (trunk.x1 + trunk.x2) // 2 == 1000 and trunk.y1 < 130 and trunk.y2 > 5130


def test_antenna_lifts_the_trunk_two_layers():
    cell = _cell(Rect(0, 0, 2000, 260), Rect(0, 5000, 2000, 5260))
    (result,) = cell.add_connectivity_route("met2", r"^a$", "||", "antenna")
    assert [layer for layer, rect in result.wires] == ["metal4"]
    assert len(_shapes(cell, "via3")) == 2 and not result.note
    assert all(rect.height > rect.width for rect in _shapes(cell, "via3"))


def test_antenna_falls_back_on_a_short_trunk():
    cell = _cell(Rect(0, 0, 2000, 260), Rect(0, 900, 2000, 1160))
    (result,) = cell.add_connectivity_route("met2", r"^a$", "||", "antenna")
    assert [layer for layer, rect in result.wires] == ["metal2"]
    assert "shorter" in result.note and not _shapes(cell, "via3")


@pytest.mark.parametrize("arguments, message", [
    (("met2", r"^a$", "~"), "unknown route type"),
    (("met9", r"^a$", "-"), "not a routing layer"),
    (("li1", r"^a$", "-"), "not on locali"),
    (("met2", r"^a$", "-", "antenna"), "does not apply to the straight route"),
    (("met2", r"^a$", "||", "noSpace"), "does not apply to the vertical route"),
    (("met2", r"^a$", "-", "", 1), "two cuts"),
    (("met1", r"^a$", "||"), "layer above"),
])
def test_bad_request_raises(arguments, message):
    with pytest.raises(RouteError, match=message):
        _bars().add_connectivity_route(*arguments)
