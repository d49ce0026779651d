"""Row bench schedule and decks."""

from __future__ import annotations

import argparse
import re
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ROWS = 16
ADDRESS_BITS = 4

# clock: period, high time of a normal cycle, edges, and the first rising edge (ns)
PERIOD = 5.0
HIGH = 3.5
EDGE = 0.05
FIRST_EDGE = 2.0

# The bench's reset stands in for the replica: it rises 1.5 ns after each rising edge and
# is released a precharge time later, while clk is still high, so that an access started
# by the level of clk would fire again.
RESET_DELAY = 1.5
PRECHARGE_TIME = 0.6

# inputs change this long before an edge, in the low phase
SETUP = 0.75

# a hold cycle's inputs change this long after its rising edge
HOLD_CHANGE = 0.05

# a short cycle's clock is high this long, and its inputs change this long after the edge
SHORT_HIGH = 0.4
SHORT_CHANGE = 0.8

# transient step, which is also the largest time step and the written table's step (ns)
TABLE_STEP = 0.005

# eight column pairs' control inputs, as capacitance (estimates until the macro is extracted)
CONTROL_LOADS = {"precharge_b": "80f", "write_pulse": "150f", "latch_enable_b": "130f"}


@dataclass(frozen=True)
class Cycle:
    """One clock cycle of the bench.

    address, cs and we are set up before the edge. kind is "normal", "hold" (the inputs
    become changed 50 ps after the edge), "short" (clk high 0.4 ns, the inputs become
    changed 0.8 ns after the edge while the access still runs) or "standby" (cs low).
    """

    address: int
    cs: int = 1
    we: int = 0
    kind: str = "normal"
    changed: dict = field(default_factory=dict)

    @property
    def high(self) -> float:
        return SHORT_HIGH if self.kind == "short" else HIGH

    @property
    def access(self) -> bool:
        return self.cs == 1


def schedule() -> list[Cycle]:
    """Every address in turn, then the hold, short-clock and standby cycles."""
    cycles = [Cycle(address, we=address % 2) for address in range(ROWS)]
    cycles += [
        Cycle(5, kind="hold", changed={"address": 10}),
        Cycle(10),
        Cycle(10, kind="hold", changed={"address": 5}),
        Cycle(3, we=1, kind="short", changed={"address": 12, "we": 0}),
        Cycle(12, we=0, kind="short", changed={"address": 3, "we": 1}),
        Cycle(3),
        Cycle(7, cs=0, we=1, kind="standby"),
        Cycle(8, cs=0, we=1, kind="standby", changed={"address": 15}),
        Cycle(0),
    ]
    return cycles


def edge_time(index: int) -> float:
    """Rising edge of cycle index, at the start of its ramp (ns)."""
    return FIRST_EDGE + index * PERIOD


def stop_time(cycles: list[Cycle]) -> float:
    return edge_time(len(cycles))


def _pwl(name: str, node: str, points: list[tuple[float, float]]) -> str:
    """A PWL source from (ns, fraction of vdd) points, folded five to a line."""
    text = [f"{time:g}n {{{level:g}*vdd}}" for time, level in points]
    lines = [f"{name} {node} 0 PWL("]
    for start in range(0, len(text), 5):
        lines.append("+ " + " ".join(text[start:start + 5]))
    lines[-1] += ")"
    return "\n".join(lines)


def _steps(changes: list[tuple[float, int]]) -> list[tuple[float, float]]:
    """PWL points of a logic level that changes at the given times with the bench's edge."""
    points = [(0.0, float(changes[0][1]))]
    level = changes[0][1]
    for time, value in changes[1:]:
        if value != level:
            points += [(time, float(level)), (time + EDGE, float(value))]
            level = value
    return points


def input_changes(cycles: list[Cycle]) -> dict[str, list[tuple[float, int]]]:
    """When every input takes each level: set up before each edge, changed in hold and short cycles."""
    names = ["cs", "we"] + [f"addr{bit}" for bit in range(ADDRESS_BITS)]
    changes: dict[str, list[tuple[float, int]]] = {name: [] for name in names}

    def levels(address: int, cs: int, we: int) -> dict[str, int]:
        values = {"cs": cs, "we": we}
        values.update({f"addr{bit}": (address >> bit) & 1 for bit in range(ADDRESS_BITS)})
        return values

    for index, cycle in enumerate(cycles):
        edge = edge_time(index)
        for name, value in levels(cycle.address, cycle.cs, cycle.we).items():
            changes[name].append((0.0 if index == 0 else edge - SETUP, value))
        if cycle.changed:
            later = edge + (HOLD_CHANGE if cycle.kind == "hold" else SHORT_CHANGE)
            address = cycle.changed.get("address", cycle.address)
            we = cycle.changed.get("we", cycle.we)
            for name, value in levels(address, cycle.cs, we).items():
                changes[name].append((later, value))
    return changes


def clock_points(cycles: list[Cycle]) -> list[tuple[float, float]]:
    points = [(0.0, 0.0)]
    for index, cycle in enumerate(cycles):
        edge = edge_time(index)
        points += [(edge, 0.0), (edge + EDGE, 1.0), (edge + cycle.high, 1.0), (edge + cycle.high + EDGE, 0.0)]
    return points


def reset_points(cycles: list[Cycle]) -> list[tuple[float, float]]:
    """The power-up reset, then one reset a cycle, released a precharge time later."""
    points = [(0.0, 1.0), (0.5, 1.0), (0.5 + EDGE, 0.0)]
    for index in range(len(cycles)):
        start = edge_time(index) + RESET_DELAY
        points += [(start, 0.0), (start + EDGE, 1.0), (start + PRECHARGE_TIME, 1.0),
                   (start + PRECHARGE_TIME + EDGE, 0.0)]
    return points


# far ends of the word lines in the extracted array

_DEVICE = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__nfet_01v8", re.IGNORECASE)


def far_ends(netlist: str, rows: int = ROWS, column: int = ROWS - 1) -> dict[int, str]:
    """The word-line node at the gate of each row's access device on bl of the last column.

    The access device of cell r<row>_c<column> on its bl side joins bl<column> and the
    cell's q node; its gate is the piece of the word line farthest from the west edge.
    """
    found: dict[int, str] = {}
    for line in netlist.splitlines():
        match = _DEVICE.match(line.strip())
        if not match:
            continue
        drain, gate, source, _body = match.groups()
        for row in range(rows):
            cell = f"xr{row}_c{column}_q_"
            terminals = (drain.lower(), source.lower())
            if (any(t.startswith(cell) for t in terminals)
                    and any(t.startswith(f"bl{column}_") or t == f"bl{column}" for t in terminals)
                    and gate.lower().startswith(f"wl{row}_")):
                if row in found and found[row] != gate:
                    raise ValueError(f"row {row} has two access gates at column {column}: {found[row]}, {gate}")
                found[row] = gate
    missing = [row for row in range(rows) if row not in found]
    if missing:
        raise ValueError(f"no far-end access gate found for rows {missing}")
    return found


# the deck

def initial_states() -> list[str]:
    """Every cell of the array in a checkerboard, q = 1 where row + column is odd."""
    lines = [".ic"]
    for row in range(ROWS):
        values = []
        for column in range(ROWS):
            high = (row + column) % 2
            values.append(f"v(xarr.xr{row}_c{column}.q)={'{vdd}' if high else '0'} "
                          f"v(xarr.xr{row}_c{column}.qb)={'0' if high else '{vdd}'}")
        for start in range(0, len(values), 4):
            lines.append("+ " + " ".join(values[start:start + 4]))
    return lines


def row_deck(far: dict[int, str], cycles: list[Cycle] | None = None, periphery: str = "row_periphery",
             generated_by: str = "sram/row_bench.py") -> str:
    """The row bench: the periphery driving the extracted array through the schedule."""
    cycles = cycles or schedule()
    stop = stop_time(cycles)
    word_lines = " ".join(f"wl{row}" for row in range(ROWS))
    lines = [
        "Row periphery driving the bitcell array",
        f"* generated by {generated_by} (python3 -m sram.row_bench write); do not edit",
        "* The row periphery steps through every address, then hold, short-clock and standby",
        "* cycles, with the array's word lines as its load and its cells held in a checkerboard",
        "* with every bitline at vdd. The table row_waves.txt holds the far ends of the word",
        "* lines for benches/row_post.py.",
        "",
        "* periphery and array",
        f"xrow clk cs we addr0 addr1 addr2 addr3 reset {word_lines}",
        "+ precharge_b write_pulse latch_enable_b vdd 0 " + periphery,
        "xarr " + " ".join(["bitlines"] * (2 * ROWS)),
        f"+ {word_lines} vdd 0 bitcell_array_16x16",
        "Vbitlines bitlines 0 {vdd}",
        "Vdd vdd 0 {vdd}",
        "",
        "* eight column pairs' control inputs",
    ]
    lines += [f"C{name} {name} 0 {value}" for name, value in CONTROL_LOADS.items()]
    lines += ["", "* clock, reset and inputs", _pwl("Vclk", "clk", clock_points(cycles)),
              _pwl("Vreset", "reset", reset_points(cycles))]
    for name, changes in input_changes(cycles).items():
        lines.append(_pwl(f"V{name}", name, _steps(changes)))
    lines += [""] + initial_states() + [""]

    # measures and the table
    far_nodes = [f"v(xarr.{far[row]})" for row in range(ROWS)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "setplot const", "let supply = @vdd[dc]",
              f"tran {TABLE_STEP * 1000:g}p {stop:g}n", "let half = 0.5 * const.supply", "let low = 0.1 * const.supply",
              "let high = 0.9 * const.supply"]
    for index, cycle in enumerate(cycles[:ROWS]):
        node = far_nodes[cycle.address]
        lines += [f"meas tran clk{index} when v(clk)=$&half rise={index + 1}",
                  f"meas tran wl{cycle.address}_half when {node}=$&half rise=1",
                  f"meas tran wl{cycle.address}_low when {node}=$&low rise=1",
                  f"meas tran wl{cycle.address}_high when {node}=$&high rise=1",
                  f"let clk_to_wl{cycle.address}_ps = (wl{cycle.address}_half - clk{index}) * 1e12",
                  f"let wl_rise{cycle.address}_ps = (wl{cycle.address}_high - wl{cycle.address}_low) * 1e12",
                  f"print clk_to_wl{cycle.address}_ps wl_rise{cycle.address}_ps"]
    lines += [f"linearize {' '.join(['v(clk)', 'v(cs)', 'v(reset)', 'v(write_pulse)'] + far_nodes)}",
              "echo \"row_supply = $&const.supply\"",
              f"wrdata row_waves.txt v(clk) v(cs) v(reset) v(write_pulse) {' '.join(far_nodes)}",
              ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Write the row bench from the extracted array's far-end nodes.")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("write", help="write benches/row.sp")
    write.add_argument("--array", type=Path, default=ROOT / "build/extracted/bitcell_array_16x16.spice")
    write.add_argument("--deck", type=Path, default=ROOT / "benches/row.sp")
    args = parser.parse_args(argv)

    # find the far ends, then write the deck
    far = far_ends(args.array.read_text())
    args.deck.write_text(row_deck(far))
    print(f"row_bench: wrote {args.deck} with the far ends {far[0]} .. {far[ROWS - 1]}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
