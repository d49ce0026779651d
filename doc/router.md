# Router

![route_trunk_branch layout](route_trunk_branch.png)

The router joins the terminals of placed devices by net name. It follows the ideas of the net-driven router in the cicpy Routes guide (sections Preferred APIs, Route types and Options), in its own code and names. You describe a cell as a SPICE subcircuit, `alkali_lattice/spice.py` parses it, and `alkali_lattice/netgraph.py` draws each device line as a tapped MOS stack, places the instances in columns and maps every net to the met1 terminals of the placed instances. You then ask for each route by layer, net-name regular expression and shape. The code is the package `alkali_lattice/route/`.

## Routing a cell

```python
from alkali_lattice.netgraph import DEVICE_MODELS, place
from alkali_lattice.spice import read_spice

library = read_spice("tests/cases/routes.spice", known_cells=DEVICE_MODELS)
cell = place(library.subcircuits["route_left"], columns=[["XM1", "XM2"], ["XM3"]])
results = cell.add_connectivity_route("met2", r"^d$", "-|--", "nolabel")
print(results.nets)  # ['d']
```

A device line gives W as the total width of its nf fingers, and L, in um (`XM1 d g s vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=2`). A terminal's access rectangle is the largest of its met1 rectangles, which is the joining bar of a wide stack or the single column of a two-finger drain. A placement can mark terminals that it has already joined to their net on met1, and routes then leave them out. `place()` refuses a kit device line that does not give four nets, a gap or pitch that is negative or off the grid, and columns so close that terminals of two nets come within the met1 spacing, as the layout library guide describes in its section Placement.

`add_connectivity_route(layer, regex, route_type, options, cuts, exclude_instances, include_instances)` routes every net that the expression finds, after the two instance filters.

| Argument | Meaning |
|---|---|
| layer | metal that the route draws on, by the kit's name (`met2`) or Magic's (`metal2`) |
| regex | regular expression searched for in each net name |
| route_type | code of the shape (see Route shapes) |
| options | comma-separated options (see Options), empty by default |
| cuts | cuts in each via, which must be 2 |
| exclude_instances | regular expression of instance names whose terminals are left out |
| include_instances | regular expression of instance names whose terminals are kept, all of them when empty |

The expression is searched for anywhere in a net name, as in the guide, so `d` finds `d` and also `vdd`, and both nets are routed. Write the expression as `^d$` when you mean one net, and `^(d|vdd)$` when you mean two. An expression that finds no net raises an error. When you build a route demonstration cell, `make` prints the nets that each route joined (`route_left: met2 -|-- joined d`), which shows at once an expression that found more than you meant.

## Results

Each call returns a list with one `RouteResult` for each net that it joined, in the order they were drawn. The list's `nets` property gives the names of those nets.

| Field | Contents |
|---|---|
| net | name of the net |
| shape | name of the shape (`left`, `trunk_branch`) |
| layer | Magic name of the route's layer, which is the branches' layer for a trunk and branch |
| wires | the wires drawn, as (layer, rectangle) pairs, the first of which carries the net-name label unless you give `nolabel` |
| vias | number of two-cut vias drawn, one for each metal step of each stack |
| note | the fallback that the route took, empty when there was none |

A call that raises leaves the cell exactly as it was before the call. This holds for the cell's shapes, its labels and its list of routed shapes, even when the call had already drawn the nets that came before the one that failed. You can therefore correct the request and call again without drawing any net twice.

## Route shapes

| Shape | Code | Demonstration cell | What it draws |
|---|---|---|---|
| straight | `-` | `route_straight` | one terminal to another along x, and on the terminals' own layer it fills the band they share |
| straight with cuts | `-` | `route_straight_cuts` | the same on a higher metal, with a via stack at the start and the end |
| left | `-\|--` | `route_left` | many terminals to one on their right, with the trunk a metal space beside the group |
| right | `--\|-` | `route_right` | one terminal to many on its right, with the trunk a metal space before the group |
| vertical | `\|\|` | `route_vertical` | stacked terminals joined straight up over their common x range |
| U left | `\|-` | `route_u_left` | a vertical trunk left of stacked terminals, with both ends returned into it |
| U right | `-\|` | `route_u_right` | the same with the trunk on the right |
| U top | `--\|` | `route_u_top` | a horizontal bar above terminals side by side, with a stub down to each |
| U bottom | `\|--` | `route_u_bottom` | the same with the bar below |
| strap | option `strap` | `route_strap` | the first terminal of the net as anchor, strapped along x through every peer in line with it |
| vertical strap | option `strap,vertical` | `route_strap_vertical` | the same along y |
| trunk and branch | `add_orthogonal_connectivity_route` | `route_trunk_branch`, `route_trunk_branch_16` | a vertical trunk on a free track, a horizontal branch from each terminal, and a 1x2 trunk via where each branch meets the trunk |

Only the straight route may run on the terminals' own layer. Every other shape runs over the devices and needs a layer above it.

## Trunk and branch

`add_orthogonal_connectivity_route(vertical_layer, horizontal_layer, regex, options, cuts, exclude_instances, include_instances, access_layer=None, side=None)` collects the terminals on the access layer (the vertical layer unless you name another) and drops a via stack on each up to the horizontal layer. The horizontal layer must therefore lie above the access layer. The route then looks for a free track for the trunk.

```python
results = cell.add_orthogonal_connectivity_route("met2", "met3", r"^d$", access_layer="met1")
```

Tracks are tried outward from the terminals, right then left, one track pitch at a time, starting a metal space clear of the stacks. A track is free when no metal of another net lies within its layer's spacing of the trunk or of a trunk via's pads, and the route raises an error that names the net when no track inside the cell is free. Branches at one height share their trunk via. The keyword `side` (`"left"` or `"right"`) keeps the search to one side, and a placement may set the cell's outline for it.

`route_trunk_branch_16` joins the gates of 16 devices at the bitcell's column pitch of 5.1 um, the shape of a control line across the column periphery. Because the gates stand in one row, its branches form one bar with a single trunk via.

## Options

| Option | Effect |
|---|---|
| `fillhcut` | fills a horizontal access rectangle with 2x1 vias along its length (`route_straight_fillhcut`) |
| `fillvcut` | fills a vertical access rectangle with 1x2 vias along its length (`route_straight_fillvcut`) |
| `antenna` | lifts a vertical trunk two metals up with a stack of 1x2 vias at each end, and keeps it on its layer when the trunk is too short for the two stacks (`route_vertical_antenna`) |
| `trackN` | moves the trunk of a left, right or U route N track pitches (width plus spacing) away from its terminals, or toward them for a negative N |
| `noSpace` | puts that trunk against the terminals' edge instead of a metal space beyond it |
| `novert` | leaves out the trunk of a left or right route, for a trunk that you draw another way |
| `offsethigh`, `offsetlow` | moves the stubs on the group side of a left or right route one wire width up or down |
| `offsethighend`, `offsetlowend` | does the same on the side of the single terminal |
| `strap`, `vertical` | straps instead of the shape's own logic, and `vertical` is refused without `strap` |
| `nolabel` | leaves out the net-name label that a route otherwise puts on its first wire |

The trunk-and-branch route takes only `nolabel`. Every other name of the guide's Options section is read and refused with a message that it is not served yet, and an unknown name is refused as unknown. An option given to a shape that it does not change is refused, and the error names the option and the shape.

The fill options are refused in the same way wherever they would fill nothing. A route on the terminals' own layer drops no via, so it refuses both. A net whose access rectangles include none of the fill's orientation refuses that fill, and the error names the net and the option. A rectangle longer in x takes 2x1 vias and one longer in y takes 1x2 vias, and a square one takes the orientation of the route where it lands. If you give both fills, each must fill at least one terminal of every net that the call routes.

## Checks before drawing

Each route is collected in full before anything is drawn. It then checks each new metal shape against the terminals and the earlier routes of every other net on the same layer, and raises an error that names both nets where they would touch or come closer than the layer's spacing. The same clearance test chooses where a stack sits and which track a trunk takes. Where a via stack may sit anywhere along its access rectangle (the trunk-and-branch, U and vertical routes), it slides in 10 nm steps from the middle until its pads clear every other net.

## Vias

Every via that the router places is exactly two cuts, 1x2 on a vertical access rectangle and 2x1 on a horizontal one, painted as one Magic contact of the size that holds two cuts with their border. The lower metal of the via must lie inside the terminal's access rectangle, so that the router adds no metal on the terminal's layer, and the route raises an error where two cuts do not fit. The `cuts` argument must therefore be 2. The MOS stack draws its bars and columns 260 nm wide, the width of a drawn via1, so that a via1 fits on them.

## Cut-shape check

The cut-shape check, `scripts/check_cuts.py`, reads a routed GDS and fails when a router via is not a 1x2 or 2x1 pair of cuts, or when fewer router vias are found than the route draws. It tells the router's vias from the devices' contacts by hierarchy and layer. The router draws only in the routed cell itself, every device is an instance of a cell of its own, and the primitives draw no cut above mcon (a unit test asserts this for each primitive). Every via, via2, via3 and via4 cut among the top cell's own shapes is therefore a router cut, and the cuts inside instances are ignored. `make test` runs the check on every route demonstration cell and on the sense amplifier before the unit tests.

## Pictures

The pictures below come from `make png`, one for each route demonstration cell.

| Cell | Picture |
|---|---|
| `route_straight` | ![route_straight](route_straight.png) |
| `route_straight_cuts` | ![route_straight_cuts](route_straight_cuts.png) |
| `route_straight_fillhcut` | ![route_straight_fillhcut](route_straight_fillhcut.png) |
| `route_straight_fillvcut` | ![route_straight_fillvcut](route_straight_fillvcut.png) |
| `route_left` | ![route_left](route_left.png) |
| `route_right` | ![route_right](route_right.png) |
| `route_vertical` | ![route_vertical](route_vertical.png) |
| `route_vertical_antenna` | ![route_vertical_antenna](route_vertical_antenna.png) |
| `route_u_left` | ![route_u_left](route_u_left.png) |
| `route_u_right` | ![route_u_right](route_u_right.png) |
| `route_u_top` | ![route_u_top](route_u_top.png) |
| `route_u_bottom` | ![route_u_bottom](route_u_bottom.png) |
| `route_strap` | ![route_strap](route_strap.png) |
| `route_strap_vertical` | ![route_strap_vertical](route_strap_vertical.png) |
| `route_trunk_branch` | ![route_trunk_branch](route_trunk_branch.png) |
| `route_trunk_branch_16` | ![route_trunk_branch_16](route_trunk_branch_16.png) |
