"""2-to-4 predecoder generator."""

from __future__ import annotations

from alkali_lattice.placement import PlacedCell

from sram.gate_rows import Column, Device, GateRows

CELL_NAME = "predecoder"

# port order, the same as in xschem/predecoder.sch
PORTS = ["a0", "a1", "out0", "out1", "out2", "out3", "vdd", "vss"]

# vdd along the south edge, so that the cell shares its rails with the cells above and below
BOTTOM = "vdd"

# address lines of each output's NAND2: the a0 input, then the a1 input
INPUTS = {0: ("a0_b", "a1_b"), 1: ("a0", "a1_b"), 2: ("a0_b", "a1"), 3: ("a0", "a1")}


def complement(index: int) -> Column:
    """The inverter that makes a_b from a."""
    net = f"a{index}"
    return Column(net, Device(f"MNI{index}", 420, f"{net}_b", "vss"), Device(f"MPI{index}", 840, f"{net}_b", "vdd"))


def output(index: int) -> list[Column]:
    """An output's NAND2, its a1 input at the vss end, and the line driver after it."""
    a0, a1 = INPUTS[index]
    line, line_b, stack = f"out{index}", f"out{index}_b", f"stack{index}"
    return [Column(a1, Device(f"MN{index}B", 840, stack, "vss"), Device(f"MP{index}B", 840, line_b, "vdd")),
            Column(a0, Device(f"MN{index}A", 840, line_b, stack), Device(f"MP{index}A", 840, line_b, "vdd")),
            Column(line_b, Device(f"MN{index}O", 840, line, "vss"), Device(f"MP{index}O", 1680, line, "vdd"))]


TIERS = [[complement(0), *output(0), *output(1)], [complement(1), *output(2), *output(3)]]


def build() -> PlacedCell:
    """Lay the complements and the four outputs out in two gate-row tiers."""
    return GateRows(CELL_NAME, TIERS, BOTTOM, PORTS).build()
