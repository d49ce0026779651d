"""MOS device stacks."""

from __future__ import annotations

from dataclasses import dataclass

from ..contacts import VIA1_DRAWN, licon, mcon
from ..geometry import GRID_NM, Rect
from ..layout import LayoutCell
from ..tech import rule

# device types and their kit models
DEVICES = {"nfet": "nfet_01v8", "pfet": "pfet_01v8"}

# layer of every terminal rectangle
TERMINAL_LAYER = "metal1"

# Magic layers of the channel diffusion and its contact, then of the body tap and its contact
_DIFFUSION = {"nfet": ("ndiff", "ndiffc"), "pfet": ("pdiff", "pdiffc")}
_TAP = {"nfet": ("psubdiff", "psubdiffcont"), "pfet": ("nsubdiff", "nsubdiffcont")}


def _snap_down(value: int) -> int:
    return value - value % GRID_NM


def _spread(low: int, high: int, size: int, pitch: int) -> list[int]:
    """Centres of as many cuts as fit between low and high at pitch, at least one, centred."""
    count = max(1, (high - low - size) // pitch + 1)
    span = (count - 1) * pitch + size
    first = low + _snap_down((high - low - span) // 2) + size // 2
    return [first + index * pitch for index in range(count)]


def _check_size(value, name: str, floor: int, floor_rule: str) -> None:
    if not isinstance(value, int) or isinstance(value, bool):
        raise ValueError(f"{name} {value!r} is not an integer number of nm")
    if value < floor:
        raise ValueError(f"{name} = {value} nm is below {floor_rule} ({floor} nm)")
    if value % GRID_NM:
        raise ValueError(f"{name} = {value} nm is off the {GRID_NM} nm grid")


def _check_flag(value, name: str) -> None:
    if not isinstance(value, bool):
        raise ValueError(f"{name} must be True or False, not {value!r}")


def check_device(device: str, width: int, length: int, fingers: int) -> None:
    """Refuse a device type, size or finger count that the kit's models or rules do not allow."""
    if device not in DEVICES:
        known = " or ".join(DEVICES)
        raise ValueError(f"unknown device type {device!r}, expected {known}")
    _check_size(width, "channel width W", rule("difftap.2"), "difftap.2")
    _check_size(length, "gate length L", rule("poly.1a"), "poly.1a")
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise ValueError(f"fingers must be a whole number of at least 1, not {fingers!r}")


def _min_area_strip(rect: Rect, area: int, horizontal: bool) -> Rect:
    """Lengthen a strip about its centre until it reaches area (nm2)."""
    if horizontal:
        length = -(-area // rect.height)
        extra = length - rect.width
    else:
        length = -(-area // rect.width)
        extra = length - rect.height
    if extra <= 0:
        return rect
    grow = -(-extra // (2 * GRID_NM)) * GRID_NM
    return rect.grown(grow, 0) if horizontal else rect.grown(0, grow)


@dataclass(frozen=True)
class MosStack:
    """Parallel or series fingers of one device over one diffusion strip, sizes in nm (width per finger).

    Series fingers leave the diffusion between gates without contacts, so the gates
    sit at the poly spacing and only the two end regions (S left, D right) are contacted.
    """

    device: str
    width: int
    length: int
    fingers: int = 1
    tap: bool = False
    series: bool = False

    def __post_init__(self):
        check_device(self.device, self.width, self.length, self.fingers)
        _check_flag(self.tap, "tap")
        _check_flag(self.series, "series")

    @property
    def model(self) -> str:
        return DEVICES[self.device]

    @property
    def cell_name(self) -> str:
        name = f"{self.device}_w{self.width}_l{self.length}_f{self.fingers}"
        if self.series:
            name += "_s"
        return name + "_tap" if self.tap else name

    def diffusion_nets(self) -> list[str | None]:
        """Net of each diffusion region, left to right; None marks an uncontacted inner region."""
        if self.series:
            return ["S"] + [None] * (self.fingers - 1) + ["D"]
        return ["S" if index % 2 == 0 else "D" for index in range(self.fingers + 1)]

    def build(self, name: str | None = None) -> tuple[LayoutCell, dict[str, list[Rect]]]:
        """Draw the stack; return the cell and its met1 terminals by net (G, S, D and B).

        Each net's list holds its joining bar first, then its columns left to right.
        """
        cell = LayoutCell(name or self.cell_name)
        diffusion_layer, contact_layer = _DIFFUSION[self.device]
        cut = rule("licon.1")
        half = cut // 2
        # Make every met1 bar and column wide enough to carry a router via1 inside it.
        strip = max(rule("ct.1") + 2 * rule("m1.4"), VIA1_DRAWN)
        strip_half = strip // 2
        terminals: dict[str, list[Rect]] = {"G": [], "S": [], "D": []}

        # place gates and diffusion regions along x
        end = max(rule("poly.7"), rule("licon.11") + cut + rule("licon.5a"))
        # Series gates sit at poly.2 over uncontacted diffusion; Magic's full DRC and the
        # KLayout deck both passed mos_series_demo drawn that way.
        if self.series:
            between = rule("poly.2")
        else:
            between = 2 * rule("licon.11") + cut
        gate_x = [end + index * (self.length + between) for index in range(self.fingers)]
        diffusion_x2 = gate_x[-1] + self.length + end
        region_x = [end - rule("licon.11") - half]
        region_x += [x + self.length + rule("licon.11") + half for x in gate_x]

        # place contact rows along y, shared by every column
        enclosure = rule("licon.5c")
        contact_y = _spread(enclosure, self.width - enclosure, cut, cut + rule("licon.2"))
        li_y1 = contact_y[0] - half - rule("li.5")
        li_y2 = contact_y[-1] + half + rule("li.5")
        mcon_y = _spread(li_y1, li_y2, rule("ct.1"), rule("ct.1") + rule("ct.2"))
        column_y1 = mcon_y[0] - rule("ct.1") // 2 - rule("m1.5")
        column_y2 = mcon_y[-1] + rule("ct.1") // 2 + rule("m1.5")

        # stack the source bar, drain bar and gate strip
        source_y2 = column_y1 - rule("m1.2")
        source_y1 = source_y2 - strip
        drain_y1 = column_y2 + rule("m1.2")
        drain_y2 = drain_y1 + strip
        gate_strip_y1 = drain_y2 + rule("m1.2")
        gate_strip_y2 = gate_strip_y1 + strip
        gate_mcon_y = gate_strip_y1 + strip_half

        # draw the diffusion strip
        cell.add_rect(diffusion_layer, Rect(0, 0, diffusion_x2, self.width))

        def contact_column(x: int, layer: str) -> None:
            for y in contact_y:
                licon(cell, layer, x, y)
            cell.add_rect("locali", Rect(x - half, li_y1, x + half, li_y2))
            for y in mcon_y:
                mcon(cell, x, y)

        # contact each region and join it to its bar
        for x, net in zip(region_x, self.diffusion_nets()):
            if net is None:
                continue
            contact_column(x, contact_layer)
            if net == "S":
                column = Rect(x - strip_half, source_y1, x + strip_half, column_y2)
            else:
                column = Rect(x - strip_half, column_y1, x + strip_half, drain_y2)
            cell.add_rect("metal1", column)
            terminals[net].append(column)
        for net, y1, y2 in (("S", source_y1, source_y2), ("D", drain_y1, drain_y2)):
            columns = terminals[net]
            bar = Rect(columns[0].x1, y1, columns[-1].x2, y2)
            cell.add_rect("metal1", bar)
            columns.insert(0, bar)

        # draw the gates and their poly bar
        if self.device == "nfet":
            contact_space = rule("licon.14")
        else:
            contact_space = rule("licon.9+psdm.5a")
        poly_contact_y = self.width + contact_space + half
        gate_centres = [x + _snap_down(self.length // 2) for x in gate_x]
        pad_x = half + rule("licon.8a")
        bar = Rect(min(gate_x[0], gate_centres[0] - pad_x),
                   poly_contact_y - half - rule("licon.8"),
                   max(gate_x[-1] + self.length, gate_centres[-1] + pad_x),
                   poly_contact_y + half + rule("licon.8"))
        cell.add_rect("poly", bar)
        for x in gate_x:
            cell.add_rect("poly", Rect(x, -rule("poly.8"), x + self.length, bar.y1))

        # contact the gates and rise to the gate strip
        li_end = half + rule("li.5")
        cell.add_rect("locali", Rect(gate_centres[0] - li_end, poly_contact_y - half,
                                     gate_centres[-1] + li_end, poly_contact_y + half))
        for x in gate_centres:
            licon(cell, "polycont", x, poly_contact_y)
            cell.add_rect("locali", Rect(x - half, poly_contact_y, x + half, gate_mcon_y + half))
            mcon(cell, x, gate_mcon_y)
            terminals["G"].append(Rect(x - strip_half, gate_strip_y1, x + strip_half, gate_strip_y2))
        strip_end = rule("ct.1") // 2 + rule("m1.5")
        gate_strip = Rect(gate_centres[0] - strip_end, gate_strip_y1, gate_centres[-1] + strip_end, gate_strip_y2)
        gate_strip = _min_area_strip(gate_strip, rule("m1.6"), horizontal=True)
        cell.add_rect("metal1", gate_strip)
        terminals["G"].insert(0, gate_strip)

        # draw the body tap beside the strip
        body = Rect(0, 0, diffusion_x2, self.width)
        if self.tap:
            tap_layer, tap_contact_layer = _TAP[self.device]
            # Keep the tap's implant clear of the channel's, which Magic grows from each side.
            tap_x1 = diffusion_x2 + max(rule("difftap.3"), 2 * rule("psdm.5a"))
            tap_x = tap_x1 + rule("licon.7") + half
            tap = Rect(tap_x1, 0, tap_x + half + rule("licon.7"), self.width)
            cell.add_rect(tap_layer, tap)
            contact_column(tap_x, tap_contact_layer)
            column = Rect(tap_x - strip_half, source_y1, tap_x + strip_half, drain_y2)
            cell.add_rect("metal1", column)
            terminals["B"] = [column]
            body = body.union(tap)

        # draw the nwell of a pfet around diffusion and tap
        if self.device == "pfet":
            well = body.grown(max(rule("difftap.8"), rule("difftap.10")))
            short_x = max(0, rule("nwell.1") - well.width)
            short_y = max(0, rule("nwell.1") - well.height)
            well = well.grown(-(-short_x // (2 * GRID_NM)) * GRID_NM, -(-short_y // (2 * GRID_NM)) * GRID_NM)
            cell.add_rect("nwell", well)

        return cell, terminals
