"""Router call tests: a failed call undone, the nets a call joins and the demo expressions."""

import copy
import re

import pytest

from alkali_lattice.geometry import Rect
from alkali_lattice.netgraph import PlacedCell, Terminal
from alkali_lattice.route import ROUTE_TYPES, RouteError
from sram.demo_routes import DEMOS, build_demo


def _cell(nets):
    cell = PlacedCell("synthetic")
    for net, rects in nets.items():
        cell.nets[net] = [Terminal(f"{net}{index}", "D", "metal1", (rect,)) for index, rect in enumerate(rects)]
    return cell


def _bars(y):
    # two horizontal met1 bars facing each other along x
    return [Rect(0, y, 2000, y + 260), Rect(4000, y, 6000, y + 260)]


def _column(x):
    # two vertical met1 bars stacked in one column
    return [Rect(x, 0, x + 260, 2000), Rect(x, 4000, x + 260, 6000)]


def _state(cell):
    return list(cell.shapes), list(cell.labels), list(cell.routed)


def _earlier_work(cell):
    # draw something of the caller's own first, so that undoing cannot simply clear the cell
    cell.add_rect("metal4", Rect(-3000, -3000, -2000, -2000))
    cell.add_label("mark", "metal4", Rect(-3000, -3000, -2000, -2000))
    cell.routed.append(("mark", "metal4", Rect(-3000, -3000, -2000, -2000)))
    return cell


def test_failed_connectivity_call_leaves_the_cell_as_it_was():
    # a and b are straight pairs; c has three terminals, which a straight route refuses
    cell = _earlier_work(_cell({"a": _bars(0), "b": _bars(2000), "c": _bars(4000) + [Rect(8000, 4000, 10000, 4260)]}))
    before, whole = _state(cell), copy.deepcopy(cell)
    for attempt in range(2):
        print(f"attempt {attempt + 1}: route a, b and c")
        with pytest.raises(RouteError, match="net c: a straight route joins two terminals, not 3"):
            cell.add_connectivity_route("met2", r"^[abc]$", "-")
        assert _state(cell) == before
        assert cell == whole


def test_failed_orthogonal_call_leaves_the_cell_as_it_was():
    # a and b can each take a trunk; c has a single terminal
    cell = _earlier_work(_cell({"a": _column(0), "b": _column(6000), "c": [Rect(12000, 0, 12260, 2000)]}))
    cell.outline = Rect(-5000, -5000, 20000, 20000)
    before, whole = _state(cell), copy.deepcopy(cell)
    with pytest.raises(RouteError, match="net c: fewer than two terminals"):
        cell.add_orthogonal_connectivity_route("met2", "met3", r"^[abc]$", access_layer="met1")
    assert _state(cell) == before
    assert cell == whole


def test_successful_call_after_a_failed_one_draws_once():
    cell = _cell({"a": _bars(0), "b": _bars(2000), "c": _bars(4000) + [Rect(8000, 4000, 10000, 4260)]})
    with pytest.raises(RouteError):
        cell.add_connectivity_route("met2", r"^[abc]$", "-")
    results = cell.add_connectivity_route("met2", r"^[ab]$", "-")
    assert results.nets == ["a", "b"]
    assert len([shape for shape in cell.shapes if shape.layer == "via1"]) == 4
    assert [label.text for label in cell.labels] == ["a", "b"]


def test_unanchored_expression_joins_every_net_that_contains_it():
    cell = _cell({"d": _bars(0), "vdd": _bars(2000)})
    results = cell.add_connectivity_route("met2", "d", "-")
    print(f"'d' joined {', '.join(results.nets)}")
    assert results.nets == ["d", "vdd"]
    assert [result.net for result in results] == ["d", "vdd"]
    assert [label.text for label in cell.labels] == ["d", "vdd"]


def test_orthogonal_result_names_its_nets():
    cell = _cell({"d": _column(0), "vdd": _column(6000)})
    cell.outline = Rect(-5000, -5000, 20000, 20000)
    results = cell.add_orthogonal_connectivity_route("met2", "met3", "d", access_layer="met1")
    assert results.nets == ["d", "vdd"]
    assert [result.shape for result in results] == ["trunk_branch", "trunk_branch"]


def _anchored(regex):
    """Whether an expression starts with ^, ends with an unescaped $ and has no alternation outside a group."""
    if not regex.startswith("^") or not regex.endswith("$"):
        return False
    body = regex[1:-1]
    depth, index, in_class = 0, 0, False
    while index < len(body):
        character = body[index]
        if character == "\\":
            # an escape at the very end would escape the closing $
            if index == len(body) - 1:
                return False
            index += 2
            continue
        if in_class:
            in_class = character != "]"
        elif character == "[":
            in_class = True
            # a ] right after [ or [^ is a literal member of the class
            if body[index + 1:index + 2] == "]":
                index += 1
            elif body[index + 1:index + 3] == "^]":
                index += 2
        elif character == "(":
            depth += 1
        elif character == ")":
            depth -= 1
        elif character == "|" and depth == 0:
            return False
        index += 1
    return depth == 0 and not in_class


@pytest.mark.parametrize("regex, anchored", [
    (r"^d$", True), (r"^(d|vdd)$", True), (r"^g[0-9]+$", True), (r"^[|]$", True), (r"^a\\$", True),
    (r"d", False), (r"^d", False), (r"d$", False), (r"^d\$", False), (r"^d$|^vdd$", False),
    (r"^a|b$", False), (r"", False), (r"^$", True), (r"^(d$", False),
])
def test_anchored_check(regex, anchored):
    assert _anchored(regex) == anchored


def _demo_expressions():
    for name, (_, routes) in DEMOS.items():
        for route in routes:
            regex = route[1] if len(route) == 4 and route[2] in ROUTE_TYPES else route[2]
            yield name, regex


@pytest.mark.parametrize("name, regex", list(_demo_expressions()))
def test_demo_expressions_are_anchored(name, regex):
    print(f"{name}: {regex}")
    re.compile(regex)
    assert _anchored(regex), f"{name}: {regex!r} is not anchored as ^...$"


def test_every_demo_cell_has_an_expression():
    assert {name for name, _ in _demo_expressions()} == set(DEMOS)


@pytest.mark.parametrize("name, line", [
    ("route_left", "route_left: met2 -|-- joined d"),
    ("route_trunk_branch", "route_trunk_branch: met2 trunk, met3 branches joined d"),
])
def test_demo_cell_prints_the_nets_each_route_joined(name, line, capsys):
    build_demo(name)
    printed = capsys.readouterr().out.splitlines()
    assert line in printed
