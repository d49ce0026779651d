"""Row driver pair generator."""

from __future__ import annotations

from alkali_lattice.contacts import li_to_met2, mcon, via1
from alkali_lattice.geometry import Rect, Transform, middle
from alkali_lattice.layout import Instance, LayoutCell
from alkali_lattice.placement import PlacedCell, Placement
from alkali_lattice.primitives.mos import MosStack
from alkali_lattice.primitives.tap_strip import TapStrip

CELL_NAME = "row_driver_pair"

# port order, the same as in xschem/row_driver_pair.sch
PORTS = ["select0", "select1", "group", "wl0", "wl1", "vdd", "vss"]

# two bitcell rows; the upper row is the lower one mirrored about HALF
HEIGHT = 3130
HALF = HEIGHT // 2

# met2 of the lower row (y spans); vss is shared by both rows and group has a stub in the lower row only
WORD_LINE = (110, 370)
SELECT = (70, 370)
VDD = (540, 800)
GROUP = (940, 1255)
VSS = (1395, 1735)

# keep-out from the east edge, where the bitcell array abuts
EAST_MARGIN = 400

# Every diffusion starts half the diffusion spacing above y = 0, where the row below is mirrored.
# Its contact strips (A, B, C) then lie at y 130..390, 560..820 and 990..1250 and its gates
# at 400..550 and 830..980.
DIFFUSION_Y = 135
STRIPS = ((130, 390), (560, 820), (990, 1250))

# Devices of one row, west to east, by left edge. Each is turned so that its width runs along x,
# with the gate contact on the west (R90) or the east (MXR90). S lies on strip A (and C), D on B.
# The driver's pfet is two fingers of 1.5 um and its nfet one finger of 1.5 um, which netgen
# compares with the schematic's three and two parallel devices.
NAND_WIDTH = 1000
DRIVER_WIDTH = 1500
DEVICES = {
    "MNB": (MosStack("nfet", NAND_WIDTH, 150, bars=False), 990, "R90"),      # group; S stack, D vss
    "MNA": (MosStack("nfet", NAND_WIDTH, 150, bars=False), 2460, "MXR90"),   # select; S stack, D wl_b
    "MPA": (MosStack("pfet", NAND_WIDTH, 150, bars=False), 4410, "R90"),     # select; S wl_b, D vdd
    "MPB": (MosStack("pfet", NAND_WIDTH, 150, bars=False), 6205, "R90"),     # group; S wl_b, D vdd
    "MPD": (MosStack("pfet", DRIVER_WIDTH, 150, fingers=2, bars=False), 8320, "R90"),  # wl_b; S wl, D vdd
    "MND": (MosStack("nfet", DRIVER_WIDTH, 150, bars=False), 10570, "R90"),  # wl_b; S wl, D vss
}
WIDTH = 10570 + DRIVER_WIDTH + 130 + EAST_MARGIN

# the same orientation mirrored about y = 0
MIRRORED = {"R90": "MYR90", "MXR90": "R270"}

# tap centres: the p tap up the west edge and the n tap between the NAND and the driver
WEST_TAP_X = 270
WELL_TAP_X = 7600
WELL_TAP_Y = 515

# nwell band between the NAND's nfets and the driver's nfet
WELL_X = (4015, 10040)
WELL_OVERHANG = 180 - DIFFUSION_Y


def left(name: str) -> int:
    return DEVICES[name][1]


def right(name: str) -> int:
    return left(name) + DEVICES[name][0].width


class Row:
    """Draws one row in the lower row's coordinates, mirrored about HALF for the upper row."""

    def __init__(self, cell: LayoutCell, upper: bool):
        self.cell = cell
        self.upper = upper

    def y(self, y: int) -> int:
        return HEIGHT - y if self.upper else y

    def rect(self, layer: str, x1: int, y1: int, x2: int, y2: int) -> Rect:
        rect = Rect(x1, min(self.y(y1), self.y(y2)), x2, max(self.y(y1), self.y(y2)))
        self.cell.add_rect(layer, rect)
        return rect

    def device(self, name: str) -> Instance:
        stack, x, orientation = DEVICES[name]
        dx = x + stack.width if orientation == "R90" else x
        if self.upper:
            transform = Transform(MIRRORED[orientation], dx, HEIGHT - DIFFUSION_Y)
        else:
            transform = Transform(orientation, dx, DIFFUSION_Y)
        return self.cell.place(stack.build(), transform, name + ("1" if self.upper else "0"))

    def mcon(self, x: int, y: int) -> None:
        mcon(self.cell, x, self.y(y))

    def li_via(self, x: int, y: int, horizontal: bool) -> tuple[Rect, Rect]:
        return li_to_met2(self.cell, x, self.y(y), horizontal)

    def via(self, x: int, y: int, horizontal: bool = True) -> tuple[Rect, Rect]:
        return via1(self.cell, x, self.y(y), horizontal)


def draw_row(row: Row) -> None:
    """Place one row's devices and join them on poly, li1 and met1, with vias up to its met2."""
    strip_a, strip_b, strip_c = STRIPS
    for name in DEVICES:
        row.device(name)

    # join the NAND's series node across the gap between its nfets
    row.rect("metal1", right("MNB"), strip_a[0], left("MNA"), strip_a[1])

    # drop select onto MNA's gate contact and run poly across the well edge to MPA's
    nand_east = right("MNA")
    row.rect("poly", nand_east + 140, 310, left("MPA") - 185, 640)
    row.rect("locali", nand_east + 190, 155, nand_east + 360, 640)
    row.li_via(nand_east + 275, 240, horizontal=False)

    # carry wl_b from MNA's drain to the pfet drains and on to the driver's gate contact
    row.rect("metal1", nand_east, strip_b[0], nand_east + 545, strip_b[1])
    row.rect("metal1", nand_east + 545, strip_a[0], nand_east + 805, strip_b[1])
    row.rect("metal1", nand_east + 805, strip_a[0], left("MPA"), strip_a[1])
    row.rect("metal1", right("MPA"), strip_a[0], left("MPB"), strip_a[1])
    row.rect("metal1", right("MPB"), strip_a[0], left("MPD") - 175, strip_a[1])
    row.rect("locali", left("MPD") - 405, 175, left("MPD") - 235, 640)
    row.mcon(left("MPD") - 320, 260)

    # The driver's nfet takes its gate on poly from the pfet's lower finger, across the well edge.
    row.rect("poly", right("MPD"), 400, left("MND") - 300, 550)

    # raise group on li1 from each gate contact to a met1 riser shared with the other row
    for x in (left("MNB") - 275, left("MPB") - 320):
        row.rect("locali", x - 85, 310, x + 85, 890)
        row.mcon(x, 805)
        row.rect("metal1", x - 130, 660, x + 130, HALF)

    # drop the pfet sources' vias to the vdd rail over them
    for name, offsets in (("MPA", (250, 750)), ("MPB", (250, 750)), ("MPD", (250, 750, 1250))):
        for offset in offsets:
            row.via(left(name) + offset, middle(*VDD))

    # join the driver's drain strips and put them on the word line
    driver_east = right("MPD")
    row.rect("metal1", driver_east + 145, strip_a[0], driver_east + 405, strip_c[1])
    row.rect("metal1", driver_east - 100, strip_a[0], driver_east + 145, strip_a[1])
    row.rect("metal1", driver_east - 100, strip_c[0], driver_east + 145, strip_c[1])
    row.rect("metal1", driver_east + 405, strip_a[0], left("MND") + 100, strip_a[1])
    for name in ("MPD", "MND"):
        for offset in (250, 750, 1250):
            row.via(left(name) + offset, middle(*WORD_LINE))

    # raise the nfet sources to the shared vss rail
    for x in VSS_RISERS:
        row.rect("metal1", x - 130, strip_b[0], x + 130, HALF)


# x of the met1 risers from the nfet sources to the vss rail
VSS_RISERS = (left("MNB") + 500, left("MND") + 350, left("MND") + 1150)


def build() -> PlacedCell:
    """Draw the lower row, mirror it into the upper row, and add the shared rails, taps and stubs."""
    cell = Placement(CELL_NAME).cell
    cell.outline = Rect(0, 0, WIDTH, HEIGHT)
    rows = [Row(cell, upper=False), Row(cell, upper=True)]
    for row in rows:
        draw_row(row)
    lower = rows[0]

    # run the group stub east over the nfets to both group risers
    group_east = left("MPB") - 160
    group = lower.rect("metal2", 0, GROUP[0], group_east, GROUP[1])
    for x in (left("MNB") - 275, left("MPB") - 320):
        lower.via(x, middle(*GROUP))

    # run the select stubs east to MNA's gate contacts
    select_east = right("MNA") + 405
    selects = [row.rect("metal2", 0, SELECT[0], select_east, SELECT[1]) for row in rows]

    # draw the word lines from the driver to the east edge, and the supply rails
    word_lines = [row.rect("metal2", left("MPD"), WORD_LINE[0], WIDTH, WORD_LINE[1]) for row in rows]
    vdd = [row.rect("metal2", 0, VDD[0], WIDTH - EAST_MARGIN, VDD[1]) for row in rows]
    vss = lower.rect("metal2", 0, VSS[0], WIDTH, VSS[1])
    for x in VSS_RISERS:
        lower.via(x, HALF)

    # tap the substrate up the west edge and across the middle over the driver's nfets
    west_tap = TapStrip("p", HEIGHT - 2 * DIFFUSION_Y, vertical=True).build()
    cell.place(west_tap, Transform("R0", WEST_TAP_X, DIFFUSION_Y), "west_tap")
    lower.via(WEST_TAP_X, HALF, horizontal=False)
    driver_tap = TapStrip("p", DRIVER_WIDTH).build()
    cell.place(driver_tap, Transform("R0", left("MND"), HALF), "driver_tap")

    # tap the nwell between the NAND and the driver, on both vdd rails
    well_tap = TapStrip("n", HEIGHT - 2 * WELL_TAP_Y, vertical=True).build()
    cell.place(well_tap, Transform("R0", WELL_TAP_X, WELL_TAP_Y), "well_tap")
    for row in rows:
        row.via(WELL_TAP_X, middle(*VDD))

    # The pfets' own wells reach 45 nm past the outline, so the band does too; the pairs
    # above and below carry the same band there.
    cell.add_rect("nwell", Rect(WELL_X[0], -WELL_OVERHANG, WELL_X[1], HEIGHT + WELL_OVERHANG))

    # label the ports in schematic order
    for name, rects in (("select0", selects[:1]), ("select1", selects[1:]), ("group", [group]),
                        ("wl0", word_lines[:1]), ("wl1", word_lines[1:]), ("vdd", vdd), ("vss", [vss])):
        for rect in rects:
            cell.add_port(name, "metal2", rect)
        cell.add_pin(name, "metal2", rects)
    return cell
