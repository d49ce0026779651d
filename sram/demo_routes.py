"""Route demonstration cells."""

from __future__ import annotations

from pathlib import Path

from alkali_lattice.netgraph import DEVICE_MODELS, PlacedCell, place
from alkali_lattice.route import ROUTE_TYPES
from alkali_lattice.spice import read_spice

ROUTES = Path(__file__).resolve().parents[1] / "tests" / "cases" / "routes.spice"

# columns of instances, bottom up, and the routes of each cell: (layer, regex, type, options)
# for add_connectivity_route, or (vertical, horizontal, regex, access layer) for a trunk and branches
DEMOS = {
    "route_straight": ([["XM1"], ["XM2"]], [("met1", r"^g$", "-", "")]),
    "route_straight_cuts": ([["XM1"], ["XM2"]], [("met3", r"^g$", "-", "")]),
    "route_straight_fillhcut": ([["XM1"], ["XM2"]], [("met2", r"^s$", "-", "fillhcut")]),
    "route_straight_fillvcut": ([["XM1"], ["XM2"]], [("met2", r"^vss$", "-", "fillvcut")]),
    "route_left": ([["XM1", "XM2"], ["XM3"]], [("met2", r"^d$", "-|--", "")]),
    "route_right": ([["XM1"], ["XM2", "XM3"]], [("met2", r"^d$", "--|-", "")]),
    "route_vertical": ([["XM1", "XM2"]], [("met2", r"^d$", "||", "")]),
    "route_vertical_antenna": ([["XM1", "XM2"]], [("met2", r"^d$", "||", "antenna")]),
    "route_u_left": ([["XM1", "XM2"]], [("met2", r"^d$", "|-", "")]),
    "route_u_right": ([["XM1", "XM2"]], [("met2", r"^d$", "-|", "")]),
    "route_u_top": ([["XM1"], ["XM2"]], [("met2", r"^g$", "--|", "")]),
    "route_u_bottom": ([["XM1"], ["XM2"]], [("met2", r"^s$", "|--", "")]),
    "route_strap": ([["XM1"], ["XM2"], ["XM3"]], [("met2", r"^g$", "-", "strap")]),
    "route_strap_vertical": ([["XM1", "XM2", "XM3"]], [("met2", r"^d$", "-", "strap,vertical")]),
    "route_trunk_branch": ([["XM1", "XM2", "XM3"]], [("met2", "met3", r"^d$", "met1")]),
    "route_trunk_branch_16": ([[f"XM{index}"] for index in range(16)], [("met2", "met3", r"^g$", "met1")]),
}

# the 16-gate cell stands at the bitcell's column pitch
PITCH_X = {"route_trunk_branch_16": 5100}


def build_demo(name: str) -> PlacedCell:
    """Place the cell's subcircuit, route it by net name and label its ports on met1."""
    library = read_spice(ROUTES, known_cells=DEVICE_MODELS)
    subcircuit = library.subcircuits[name]
    columns, routes = DEMOS[name]
    cell = place(subcircuit, columns, pitch_x=PITCH_X.get(name))
    for route in routes:
        if len(route) == 4 and route[2] in ROUTE_TYPES:
            results = cell.add_connectivity_route(*route)
            request = f"{route[0]} {route[2]}"
        else:
            vertical, horizontal, regex, access = route
            results = cell.add_orthogonal_connectivity_route(vertical, horizontal, regex, access_layer=access)
            request = f"{vertical} trunk, {horizontal} branches"

        # report the nets that the expression joined, and any fallback
        print(f"{name}: {request} joined {', '.join(results.nets)}")
        for result in results:
            if result.note:
                print(f"{name}: {result.note}")

    # label each port where routes land on its first terminal
    for port in subcircuit.ports:
        terminal = cell.nets[port][0]
        cell.add_port_on_copy(port, terminal.layer, terminal.access)
    return cell

