"""MOS device stacks."""

from __future__ import annotations

from dataclasses import dataclass

from ..contacts import licon, mcon
from ..geometry import Rect
from ..layout import LayoutCell
from ..tech import BODY_TAP, DIFFUSION_LAYERS, TAP_LAYERS, rule
from .device_row import (BAR_END, BAR_WIDTH, COLUMN_OFFSET, CONTACTED_SPACE, CUT, DEVICES, DIFFUSION_END, LI_END,
                         POLY_PAD_END, POLY_PAD_HALF, TAP_GAP, TAP_HALF_WIDTH, TERMINAL_LAYER, ContactRows,
                         check_device, check_flag, gate_centre, min_area_strip, pfet_well, poly_contact_space,
                         with_pins)

# The net graph and the sram generators import TERMINAL_LAYER from here.
__all__ = ["DEVICES", "TERMINAL_LAYER", "MosStack", "check_device"]


@dataclass(frozen=True)
class MosStack:
    """Parallel or series fingers of one device over one diffusion strip, sizes in nm (width per finger).

    Series fingers leave the diffusion between gates without contacts, so the gates
    sit at the poly spacing and only the two end regions (S left, D right) are contacted.
    Without bars the stack keeps its met1 to the contact columns and its gate contact to
    li1, so that it fits where a joining bar above or below the diffusion has no room.
    """

    device: str
    width: int
    length: int
    fingers: int = 1
    tap: bool = False
    series: bool = False
    bars: bool = True

    def __post_init__(self):
        check_device(self.device, self.width, self.length, self.fingers)
        check_flag(self.tap, "tap")
        check_flag(self.series, "series")
        check_flag(self.bars, "bars")

    @property
    def model(self) -> str:
        return DEVICES[self.device]

    @property
    def cell_name(self) -> str:
        name = f"{self.device}_w{self.width}_l{self.length}_f{self.fingers}"
        if self.series:
            name += "_s"
        if not self.bars:
            name += "_bare"
        return name + "_tap" if self.tap else name

    def diffusion_nets(self) -> list[str | None]:
        """Net of each diffusion region, left to right; None marks an uncontacted inner region."""
        if self.series:
            return ["S"] + [None] * (self.fingers - 1) + ["D"]
        return ["S" if index % 2 == 0 else "D" for index in range(self.fingers + 1)]

    def build(self, name: str | None = None) -> LayoutCell:
        """Draw the stack, with a met1 pin for each of G, S, D and B (with a tap).

        Each pin holds its joining bar first, then its columns left to right. Without bars
        the S, D and B pins hold only the columns, and G is the li1 over the gate contacts.
        """
        cell = LayoutCell(name or self.cell_name)
        diffusion_layer, contact_layer = DIFFUSION_LAYERS[self.device]
        half = CUT // 2
        bar_half = BAR_WIDTH // 2
        terminals: dict[str, list[Rect]] = {"G": [], "S": [], "D": []}

        # place gates and diffusion regions along x
        # Series gates sit at poly.2 over uncontacted diffusion; Magic's full DRC and the
        # KLayout deck both passed mos_series_demo drawn that way.
        between = rule("poly.2") if self.series else CONTACTED_SPACE
        gate_x = [DIFFUSION_END + index * (self.length + between) for index in range(self.fingers)]
        diffusion_x2 = gate_x[-1] + self.length + DIFFUSION_END
        region_x = [DIFFUSION_END - COLUMN_OFFSET] + [x + self.length + COLUMN_OFFSET for x in gate_x]

        # place contact rows along y, shared by every column
        rows = ContactRows.across(self.width)

        # stack the source bar, drain bar and gate strip
        source_y2 = rows.metal_low - rule("m1.2")
        source_y1 = source_y2 - BAR_WIDTH
        drain_y1 = rows.metal_high + rule("m1.2")
        drain_y2 = drain_y1 + BAR_WIDTH
        gate_strip_y1 = drain_y2 + rule("m1.2")
        gate_strip_y2 = gate_strip_y1 + BAR_WIDTH
        gate_mcon_y = gate_strip_y1 + bar_half

        # draw the diffusion strip
        cell.add_rect(diffusion_layer, Rect(0, 0, diffusion_x2, self.width))

        # contact each region and join it to its bar
        for x, net in zip(region_x, self.diffusion_nets()):
            if net is None:
                continue
            rows.draw_column(cell, contact_layer, x)
            if not self.bars:
                column = Rect(x - bar_half, rows.metal_low, x + bar_half, rows.metal_high)
            elif net == "S":
                column = Rect(x - bar_half, source_y1, x + bar_half, rows.metal_high)
            else:
                column = Rect(x - bar_half, rows.metal_low, x + bar_half, drain_y2)
            cell.add_rect("metal1", column)
            terminals[net].append(column)
        for net, y1, y2 in (("S", source_y1, source_y2), ("D", drain_y1, drain_y2)):
            columns = terminals[net]
            if not self.bars:
                continue
            bar = Rect(columns[0].x1, y1, columns[-1].x2, y2)
            cell.add_rect("metal1", bar)
            columns.insert(0, bar)

        # draw the gates and their poly bar
        poly_contact_y = self.width + poly_contact_space(self.device) + half
        gate_centres = [gate_centre(x, self.length) for x in gate_x]
        bar = Rect(min(gate_x[0], gate_centres[0] - POLY_PAD_END),
                   poly_contact_y - POLY_PAD_HALF,
                   max(gate_x[-1] + self.length, gate_centres[-1] + POLY_PAD_END),
                   poly_contact_y + POLY_PAD_HALF)
        cell.add_rect("poly", bar)
        for x in gate_x:
            cell.add_rect("poly", Rect(x, -rule("poly.8"), x + self.length, bar.y1))

        # contact the gates and rise to the gate strip
        gate_li = Rect(gate_centres[0] - LI_END, poly_contact_y - half,
                       gate_centres[-1] + LI_END, poly_contact_y + half)
        cell.add_rect("locali", gate_li)
        for x in gate_centres:
            licon(cell, "polycont", x, poly_contact_y)
            if not self.bars:
                continue
            cell.add_rect("locali", Rect(x - half, poly_contact_y, x + half, gate_mcon_y + half))
            mcon(cell, x, gate_mcon_y)
            terminals["G"].append(Rect(x - bar_half, gate_strip_y1, x + bar_half, gate_strip_y2))
        if self.bars:
            gate_strip = Rect(gate_centres[0] - BAR_END, gate_strip_y1, gate_centres[-1] + BAR_END, gate_strip_y2)
            gate_strip = min_area_strip(gate_strip, rule("m1.6"), horizontal=True)
            cell.add_rect("metal1", gate_strip)
            terminals["G"].insert(0, gate_strip)

        # draw the body tap beside the strip
        body = Rect(0, 0, diffusion_x2, self.width)
        if self.tap:
            tap_layer, tap_contact_layer = TAP_LAYERS[BODY_TAP[self.device]]
            tap_x1 = diffusion_x2 + TAP_GAP
            tap_x = tap_x1 + TAP_HALF_WIDTH
            tap = Rect(tap_x1, 0, tap_x + TAP_HALF_WIDTH, self.width)
            cell.add_rect(tap_layer, tap)
            rows.draw_column(cell, tap_contact_layer, tap_x)
            column = Rect(tap_x - bar_half, source_y1 if self.bars else rows.metal_low,
                          tap_x + bar_half, drain_y2 if self.bars else rows.metal_high)
            cell.add_rect("metal1", column)
            terminals["B"] = [column]
            body = body.union(tap)

        # draw the nwell of a pfet around diffusion and tap
        if self.device == "pfet":
            cell.add_rect("nwell", pfet_well(body))

        # record a bare stack's gate on its li1
        if not self.bars:
            del terminals["G"]
            cell.add_pin("G", "locali", [gate_li])
        return with_pins(cell, terminals)
