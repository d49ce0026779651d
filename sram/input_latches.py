"""Input latches of the macro."""

from __future__ import annotations

from alkali_lattice.geometry import Rect, Transform, middle
from alkali_lattice.layout import LayoutCell
from alkali_lattice.placement import PlacedCell
from alkali_lattice.primitives.mos import MosStack

from sram import data_latch
from sram.latch_layout import BAR, M1_SPACE, MARGIN, TAP_INSET, VIA1_HALF, LatchLayout

CELL_NAME = "input_latches"

# latched inputs, bottom row first, and the tag of each row's names
INPUTS = ["cs", "we", "addr0", "addr1", "addr2", "addr3"]
TAGS = ["CS", "WE", "A0", "A1", "A2", "A3"]
PORTS = INPUTS + ["latch_enable_b"] + [f"{name}_l" for name in INPUTS] + ["vdd", "vss"]

# The hold delay uses long gates, so that an input that changes just after the clock
# edge reaches the latch only after its enable has closed.
DELAY_LENGTH = 500
NFET_WIDTH = 420
PFET_WIDTH = 840

# The latches stand in one column east of the delays, which place their inverters'
# diffusions from these left edges.
DELAY_WIDTH = 3600
FIRST_X = 400
SECOND_X = 1750

# vertical met1 spines that join the rows' vdd and latch_enable_b rails
VDD_SPINE = (3000, 3260)
ENABLE_SPINE = (3400, 3660)

# heights in a row of the nfets' diffusion bottom, the pfets' diffusion top and the west-edge stubs
NFET_Y = 1055
PFET_TOP = 3875
INPUT_STUB = (1550, 1850)
OUTPUT_STUB = (7440, 7740)

# centre of the via that takes the delayed node from the second drain strip to met2
DROP_Y = 1600


class DelayStack(LatchLayout):
    """The latch helpers with single fingers of the delay's long gate."""

    def stack(self, kind: str, width: int) -> LayoutCell:
        key = ("stack", kind, width)
        if key not in self._cells:
            self._cells[key] = MosStack(kind, width, DELAY_LENGTH).build()
        return self._cells[key]


def routed(cell: PlacedCell, net: str, layer: str) -> list[Rect]:
    found = [rect for routed_net, routed_layer, rect in cell.routed if routed_net == net and routed_layer == layer]
    if not found:
        raise ValueError(f"{cell.name}: no {layer} of {net}")
    return found


def build() -> PlacedCell:
    return build_layout().cell


def build_layout() -> DelayStack:
    """Stack six latches with a hold delay west of each, and join them to met2 stubs at the west edge."""
    latch = data_latch.build()
    row_height = latch.outline.height
    width = DELAY_WIDTH + latch.outline.width
    rails = {net: latch.pin(net).rects[0] for net in ("vss", "latch_enable_b", "vdd")}

    # find the latch's nwell band, which the delays' pfets share
    (well,) = [shape.rect for shape in latch.shapes
               if shape.layer == "nwell" and (shape.rect.x1, shape.rect.x2) == (0, latch.outline.width)]

    # find the latch's own met2 of d and q, which the delay and the output stub land on
    d_landing = min(routed(latch, "d", "metal2"), key=lambda rect: (rect.y1, rect.x1))
    q_landing = min(routed(latch, "q", "metal2"), key=lambda rect: rect.x1)
    if not (q_landing.y1 <= OUTPUT_STUB[0] and OUTPUT_STUB[1] <= q_landing.y2):
        raise ValueError(f"the output stub {OUTPUT_STUB} is not level with the latch's q landing {q_landing}")

    # find the latch's vss spine, which the rows join across their edges
    (latch_spine,) = [rect for rect in routed(latch, "vss", "metal1") if rect.x1 == MARGIN and rect.height > BAR]

    layout = DelayStack(CELL_NAME)
    cell = layout.cell
    cell.outline = Rect(0, 0, width, row_height * len(INPUTS))
    stubs: dict[str, Rect] = {}
    rail_rects: dict[str, list[Rect]] = {"vdd": [], "vss": [], "latch_enable_b": []}

    for row, (name, tag) in enumerate(zip(INPUTS, TAGS)):
        y = row * row_height
        middle_net, delayed = f"{name}_middle", f"{name}_delayed"

        # place the latch
        cell.place(latch, Transform("R0", DELAY_WIDTH, y), f"latch_{name}")

        # place the two inverters, nfets gate up and pfets mirrored over them
        for stage, x, gate, drain in ((1, FIRST_X, name, middle_net), (2, SECOND_X, middle_net, delayed)):
            layout.device(f"{tag}_n{stage}", "nfet", NFET_WIDTH, {"D": drain, "G": gate, "S": "vss"},
                          x, y + NFET_Y, gate_up=True)
            layout.device(f"{tag}_p{stage}", "pfet", PFET_WIDTH, {"D": drain, "G": gate, "S": "vdd"},
                          x, y + PFET_TOP, gate_up=False)

        # tie each inverter's gates and drains
        first_gate = layout.gate_tie(name, f"{tag}_n1", f"{tag}_p1")
        second_gate = layout.gate_tie(middle_net, f"{tag}_n2", f"{tag}_p2")
        first_drain = layout.drain_strip(middle_net, f"{tag}_n1", f"{tag}_p1", left=False)
        second_drain = layout.drain_strip(delayed, f"{tag}_n2", f"{tag}_p2", left=False,
                                          y1=y + DROP_Y - VIA1_HALF)

        # cross the middle node to the second gate at the level of the nfet gate strips
        strip = layout.column(f"{tag}_n2", "G")
        layout.metal(middle_net, "metal1", Rect(first_drain.x2, strip.y1, second_gate.x1, strip.y2))

        # draw the supply bars with their taps and rail vias, and join the sources to them
        bar_x = (MARGIN, VDD_SPINE[0] - M1_SPACE)
        vss_bar = layout.metal("vss", "metal1", Rect(bar_x[0], y + TAP_INSET - BAR // 2,
                                                     bar_x[1], y + TAP_INSET + BAR // 2))
        vdd_centre = y + middle(rails["vdd"].y1, rails["vdd"].y2)
        vdd_bar = layout.metal("vdd", "metal1", Rect(bar_x[0], vdd_centre - BAR // 2, bar_x[1], vdd_centre + BAR // 2))
        for kind, bar in (("p", vss_bar), ("n", vdd_bar)):
            layout.tap(kind, FIRST_X, bar_x[1] - MARGIN, middle(bar.y1, bar.y2))
        for net, bar in (("vss", vss_bar), ("vdd", vdd_bar)):
            layout.rail_vias(net, bar, [700, 1700, 2500])
            for stage in (1, 2):
                layout.join_source(net, f"{tag}_{'n' if net == 'vss' else 'p'}{stage}", bar)

        # lay the rails over the full width, on the latch's own
        for net in ("vss", "vdd"):
            rail = rails[net]
            rail_rects[net].append(layout.metal(net, "metal2", Rect(0, y + rail.y1, width, y + rail.y2)))
        enable = rails["latch_enable_b"]
        enable_x1 = 0 if row == 0 else ENABLE_SPINE[0]
        rail_rects["latch_enable_b"].append(
            layout.metal("latch_enable_b", "metal2", Rect(enable_x1, y + enable.y1, width, y + enable.y2)))

        # drop each spine onto its rail
        for net, spine in (("vdd", VDD_SPINE), ("latch_enable_b", ENABLE_SPINE)):
            layout.via(net, "metal1", "metal2", middle(*spine), y + middle(rails[net].y1, rails[net].y2))

        # land the input stub on a met1 pad that joins the first gate strip from below
        gate_strip = layout.column(f"{tag}_n1", "G")
        pad_x2 = gate_strip.x1 + M1_SPACE
        input_y = y + middle(*INPUT_STUB)
        pads = layout.via(name, "metal1", "metal2", pad_x2 - VIA1_HALF, input_y, vertical=False)
        layout.metal(name, "metal1", Rect(gate_strip.x1, pads["metal1"].y2 - BAR // 2, pad_x2, gate_strip.y1))
        stubs[name] = layout.metal(name, "metal2", Rect(0, y + INPUT_STUB[0], pads["metal2"].x2, y + INPUT_STUB[1]))

        # take the delayed node from the second drain strip onto the latch's own met2 of d
        drain_x = middle(second_drain.x1, second_drain.x2)
        drop = layout.via(delayed, "metal1", "metal2", drain_x, y + DROP_Y)
        layout.metal(delayed, "metal2", Rect(drop["metal2"].x1, y + d_landing.y1, drop["metal2"].x2, drop["metal2"].y2))
        layout.metal(delayed, "metal2", Rect(drop["metal2"].x1, y + d_landing.y1,
                                             DELAY_WIDTH + d_landing.x1 + BAR, y + d_landing.y2))

        # run the output stub over the delay onto the latch's own met2 of q
        stubs[f"{name}_l"] = layout.metal(f"{name}_l", "metal2",
                                          Rect(0, y + OUTPUT_STUB[0], DELAY_WIDTH + q_landing.x2, y + OUTPUT_STUB[1]))

        # draw one nwell band over the delay's pfets and the latch's own
        cell.add_rect("nwell", Rect(0, y + well.y1, width, y + well.y2))

        # join this row's vss spine to the next row's bottom bar
        if row + 1 < len(INPUTS):
            spine_x = (DELAY_WIDTH + latch_spine.x1, DELAY_WIDTH + latch_spine.x2)
            layout.metal("vss", "metal1", Rect(spine_x[0], y + latch_spine.y2, spine_x[1],
                                               y + row_height + latch_spine.y1))

    # run the spines from the lowest rail via to the highest
    for net, spine in (("vdd", VDD_SPINE), ("latch_enable_b", ENABLE_SPINE)):
        rail = rails[net]
        centres = [row * row_height + middle(rail.y1, rail.y2) for row in range(len(INPUTS))]
        layout.metal(net, "metal1", Rect(spine[0], centres[0] - VIA1_HALF, spine[1], centres[-1] + VIA1_HALF))

    # label the ports in schematic order
    for port in PORTS:
        if port in stubs:
            rects = [stubs[port]]
        else:
            rects = rail_rects[port]
        cell.add_port(port, "metal2", rects[0])
        cell.add_pin(port, "metal2", rects)
    return layout
