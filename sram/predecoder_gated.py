"""Gated 2-to-4 predecoder generator."""

from __future__ import annotations

from alkali_lattice.placement import PlacedCell

from sram.gate_rows import Column, Device, GateRows
from sram.predecoder import INPUTS

CELL_NAME = "predecoder_gated"

# port order, the same as in xschem/predecoder_gated.sch
PORTS = ["a0", "a1", "access", "out0", "out1", "out2", "out3", "vdd", "vss"]

# vss along the south edge, the predecoder's north rail
BOTTOM = "vss"


def complement(index: int) -> Column:
    """The inverter that makes a_b from a."""
    net = f"a{index}"
    return Column(net, Device(f"MNI{index}", 420, f"{net}_b", "vss"), Device(f"MPI{index}", 840, f"{net}_b", "vdd"))


def nand(index: int) -> list[Column]:
    """An output's NAND3, a1 at the vss end and access next to the output."""
    a0, a1 = INPUTS[index]
    line_b, upper, lower = f"out{index}_b", f"stack{index}a", f"stack{index}b"
    return [Column(a1, Device(f"MN{index}C", 2000, lower, "vss"), Device(f"MP{index}C", 1000, line_b, "vdd")),
            Column(a0, Device(f"MN{index}B", 2000, upper, lower), Device(f"MP{index}B", 1000, line_b, "vdd")),
            Column("access", Device(f"MN{index}A", 2000, line_b, upper), Device(f"MP{index}A", 1000, line_b, "vdd"))]


def driver(index: int) -> Column:
    """An output's line driver, its two pfets as one finger stack."""
    line = f"out{index}"
    return Column(f"{line}_b", Device(f"MN{index}O", 2000, line, "vss"),
                  Device(f"MP{index}O", 2000, line, "vdd", fingers=2))


# Each tier holds six columns and one pair of drivers, which is what fits in 10 um.
TIERS = [[complement(0), *nand(0), driver(0), driver(1)],
         [*nand(1), *nand(3)],
         [complement(1), *nand(2), driver(2), driver(3)]]


def build() -> PlacedCell:
    """Lay the complements, the NAND3s and the drivers out in three gate-row tiers."""
    # Share vertical slots to stay within 10 um, and lift the top tier's outputs three tracks
    # so that their stubs fall between the decoder pair's pins at the west column's y of 72.4 um.
    return GateRows(CELL_NAME, TIERS, BOTTOM, PORTS, share_slots=True, port_floor={2: 3}).build()
