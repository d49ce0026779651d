"""Access control generator."""

from __future__ import annotations

from alkali_lattice.placement import PlacedCell

from sram.gate_rows import Column, Device, GateRows

CELL_NAME = "access_control"

# port order, the same as in xschem/access_control.sch
PORTS = ["clk", "cs_l", "we_l", "reset", "access", "precharge_b", "write_pulse", "latch_enable_b", "vdd", "vss"]

# vss along the south edge, vdd along the north edge under the predecoder
BOTTOM = "vss"

LONG = 500


def inverter(gate: str, output: str, nfet: tuple[str, int], pfet: tuple[str, int], length: int = 150) -> Column:
    return Column(gate, Device(nfet[0], nfet[1], output, "vss", length), Device(pfet[0], pfet[1], output, "vdd", length))


# the clock inverter, the one-shot delay and the set NAND3 with cs_l at the vss end
ONE_SHOT = [
    inverter("clk", "clk_b", ("MNC", 1000), ("MPC", 2000)),
    inverter("clk_b", "delay", ("MND1", 420), ("MPD1", 840), LONG),
    inverter("delay", "late_b", ("MND2", 420), ("MPD2", 840), LONG),
    Column("cs_l", Device("MNS3", 1000, "set_stack2", "vss"), Device("MPS3", 840, "set_b", "vdd")),
    Column("late_b", Device("MNS2", 1000, "set_stack1", "set_stack2"), Device("MPS2", 840, "set_b", "vdd")),
    Column("clk", Device("MNS1", 1000, "set_b", "set_stack1"), Device("MPS1", 840, "set_b", "vdd")),
]

# the reset inverter, the set-reset NAND pair and the access buffer's first stage
SET_RESET = [
    inverter("reset", "reset_b", ("MNR", 420), ("MPR", 840)),
    Column("state_b", Device("MNL1B", 1500, "state_stack", "vss"), Device("MPL1B", 2000, "state", "vdd")),
    Column("set_b", Device("MNL1A", 1500, "state", "state_stack"), Device("MPL1A", 2000, "state", "vdd")),
    Column("reset_b", Device("MNL2B", 1500, "state_b_stack", "vss"), Device("MPL2B", 2000, "state_b", "vdd")),
    Column("state", Device("MNL2A", 1500, "state_b", "state_b_stack"), Device("MPL2A", 2000, "state_b", "vdd")),
    inverter("state", "access_b", ("MNA1", 1000), ("MPA1", 2000)),
]

# the access driver, and the write NAND2 and driver, parallel devices as finger stacks
WRITE = [
    Column("access_b", Device("MNA2", 1500, "access", "vss", fingers=2),
           Device("MPA2", 2000, "access", "vdd", fingers=3)),
    Column("we_l", Device("MNW1B", 1500, "write_stack", "vss"), Device("MPW1B", 1500, "write_b", "vdd")),
    Column("access", Device("MNW1A", 1500, "write_b", "write_stack"), Device("MPW1A", 1500, "write_b", "vdd")),
    Column("write_b", Device("MNW2a", 2000, "write_pulse", "vss"),
           Device("MPW2", 2000, "write_pulse", "vdd", fingers=3)),
    inverter("write_b", "write_pulse", ("MNW2b", 2000), ("MPW2d", 2000)),
]

# the precharge_b chain, the last stage's three pfets as one stack
PRECHARGE = [
    inverter("state_b", "precharge_1", ("MNP1", 840), ("MPP1", 1680)),
    inverter("precharge_1", "precharge_2", ("MNP2", 1500), ("MPP2a", 1500)),
    Column("precharge_1", pfet=Device("MPP2b", 1500, "precharge_2", "vdd")),
    Column("precharge_2", Device("MNP3a", 1500, "precharge_b", "vss"),
           Device("MPP3", 2000, "precharge_b", "vdd", fingers=3)),
    Column("precharge_2", nfet=Device("MNP3b", 1500, "precharge_b", "vss")),
]

# the latch enable NAND2 and its two-inverter buffer
LATCH_ENABLE = [
    Column("state_b", Device("MNE2", 1000, "enable_stack", "vss"), Device("MPE2", 1000, "enable_nand", "vdd")),
    Column("clk_b", Device("MNE1", 1000, "enable_nand", "enable_stack"), Device("MPE1", 1000, "enable_nand", "vdd")),
    inverter("enable_nand", "enable_mid", ("MNE3", 1000), ("MPE3", 2000)),
    Column("enable_mid", Device("MNE4", 2000, "latch_enable_b", "vss", fingers=2),
           Device("MPE4", 2000, "latch_enable_b", "vdd", fingers=4)),
]

TIERS = [ONE_SHOT, SET_RESET, WRITE, PRECHARGE, LATCH_ENABLE]


def build() -> PlacedCell:
    """Lay the one-shot, the set-reset stage, the write and precharge drivers and the latch enable out in five tiers."""
    return GateRows(CELL_NAME, TIERS, BOTTOM, PORTS).build()
