"""Row bench schedule and decks."""

from __future__ import annotations

import argparse
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ROWS = 16
ADDRESS_BITS = 4

# clock: period, high time of a normal cycle, edges, and the first rising edge (ns)
PERIOD = 3.5
HIGH = 2.2
EDGE = 0.05
FIRST_EDGE = 2.0

# The bench's reset stands in for the replica: it rises 1.4 ns after each rising edge and
# is released a precharge time later, while clk is still high, so that an access started
# by the level of clk would fire again before the next edge.
RESET_DELAY = 1.4
PRECHARGE_TIME = 0.5

# The next cycle's inputs change 50 ps after a normal cycle's edge, so that every access
# is also a hold test; after a short cycle's edge they change 0.5 ns after it, when clk is
# low and the access still runs.
HOLD_CHANGE = 0.05
SHORT_HIGH = 0.4
SHORT_CHANGE = 0.5

# transient step, which is also the largest time step and the written table's step (ns)
TABLE_STEP = 0.02

# Eight column pairs' control inputs as capacitance, from gate area and the rail, until
# the macro is extracted: 48 precharge pfets of 1.0 um, 32 write-driver nfets of 3.0 um,
# 16 data latches of 2.1 um of gate, about 1.8 fF/um with overlap, and 8 fF of rail.
CONTROL_LOADS = {"precharge_b": "95f", "write_pulse": "170f", "latch_enable_b": "65f"}


@dataclass(frozen=True)
class Cycle:
    """One clock cycle of the bench, with the inputs latched at its rising edge.

    kind is "normal" (clk high 2.3 ns), "short" (clk high 0.4 ns, so that the access
    outlasts the high phase) or "standby" (cs low).
    """

    address: int
    cs: int = 1
    we: int = 0
    kind: str = "normal"

    @property
    def high(self) -> float:
        return SHORT_HIGH if self.kind == "short" else HIGH

    @property
    def access(self) -> bool:
        return self.cs == 1

    @property
    def change(self) -> float:
        """When the next cycle's inputs arrive, after this cycle's edge (ns)."""
        return SHORT_CHANGE if self.kind == "short" else HOLD_CHANGE


def schedule() -> list[Cycle]:
    """Every address in turn, then two short-clock cycles, standby with we high, and a read."""
    cycles = [Cycle(address, we=address % 2) for address in range(ROWS)]
    cycles += [
        Cycle(3, we=1, kind="short"),
        Cycle(12, we=0, kind="short"),
        Cycle(7, cs=0, we=1, kind="standby"),
        Cycle(8, cs=0, we=1, kind="standby"),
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
    """When every input takes each level: from the start for the first cycle, then after each edge."""
    names = ["cs", "we"] + [f"addr{bit}" for bit in range(ADDRESS_BITS)]
    changes: dict[str, list[tuple[float, int]]] = {name: [] for name in names}
    for index, cycle in enumerate(cycles):
        time = 0.0 if index == 0 else edge_time(index - 1) + cycles[index - 1].change
        values = {"cs": cycle.cs, "we": cycle.we}
        values.update({f"addr{bit}": (cycle.address >> bit) & 1 for bit in range(ADDRESS_BITS)})
        for name, value in values.items():
            changes[name].append((time, value))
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


def row_deck(cycles: list[Cycle] | None = None, periphery: str = "row_periphery",
             extra: list[str] | None = None, title: str = "Row periphery driving the bitcell array") -> str:
    """The row bench: the periphery driving the extracted array through the schedule.

    extra lines go in after the sources, for test inputs that add to the bench.
    """
    cycles = cycles or schedule()
    stop = stop_time(cycles)
    word_lines = " ".join(f"wl{row}" for row in range(ROWS))
    lines = [
        title,
        "* generated by sram/row_bench.py (python3 -m sram.row_bench); do not edit",
        "* The row periphery steps through every address, then short-clock and standby cycles,",
        "* with the array's word lines as its load and its cells held in a checkerboard with",
        "* every bitline at vdd. The table row_waves.txt is read by benches/row_post.py.",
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
    lines += extra or []
    lines += [""] + initial_states() + [""]

    # measure each address's first access, then write the table
    nodes = [f"v(wl{row})" for row in range(ROWS)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "setplot const", "let supply = @vdd[dc]",
              f"tran {TABLE_STEP * 1000:g}p {stop:g}n", "let half = 0.5 * const.supply",
              "let low = 0.1 * const.supply", "let high = 0.9 * const.supply"]
    for index, cycle in enumerate(cycles[:ROWS]):
        row = cycle.address
        lines += [f"meas tran clk{index} when v(clk)=$&half rise={index + 1}",
                  f"meas tran wl{row}_half when v(wl{row})=$&half rise=1",
                  f"meas tran wl{row}_low when v(wl{row})=$&low rise=1",
                  f"meas tran wl{row}_high when v(wl{row})=$&high rise=1",
                  f"let clk_to_wl{row}_ps = (wl{row}_half - clk{index}) * 1e12",
                  f"let wl_rise{row}_ps = (wl{row}_high - wl{row}_low) * 1e12",
                  f"print clk_to_wl{row}_ps wl_rise{row}_ps"]
    signals = ["v(clk)", "v(cs)", "v(reset)", "v(write_pulse)"]
    lines += ["echo \"row_supply = $&const.supply\"", f"linearize {' '.join(signals + nodes)}",
              f"wrdata row_waves.txt {' '.join(signals + nodes)}", ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


# The word-line loads of the path-mismatch deck: the extracted array's rows 0 and 15 take
# 34.3 fF and 40.7 fF over a full swing at tt, 1.62 V (tests/cases/wordline_load.sp).
MC_LOADS = {0: "34.3f", 15: "40.7f"}
MC_OTHER_LOAD = "34.3f"


def mc_deck() -> str:
    """The path-mismatch deck: one access to row 0 and one to row 15, with capacitive word lines."""
    cycles = [Cycle(0), Cycle(15)]
    deck = row_deck(cycles, title="Clock to word line of the decoder's two end rows, for the path mismatch")
    lines = deck.splitlines()

    # swap the array for the word lines' loads
    start = next(index for index, line in enumerate(lines) if line.startswith("xarr "))
    loads = [f"Cwl{row} wl{row} 0 {MC_LOADS.get(row, MC_OTHER_LOAD)}" for row in range(ROWS)]
    lines[start:start + 3] = loads
    lines[1:6] = ["* generated by sram/row_bench.py (python3 -m sram.row_bench); do not edit",
                  "* One access to row 0, then one to row 15; the decoder rows at the two ends share",
                  "* the clock buffer and the access control, so their difference holds the mismatch",
                  "* of the predecoder gates, the row NAND2s and the drivers. The word lines are the",
                  "* array's extracted full-swing loads."]

    # keep the two delays and their difference, without the array's states and the table
    text = "\n".join(lines)
    text = text[:text.index("\n.ic")] + "\n" + text[text.index("\n.control"):]
    text = text[:text.index("echo \"row_supply")] + \
        "let path_difference_ps = clk_to_wl15_ps - clk_to_wl0_ps\nprint path_difference_ps\n.endc\n\n.end\n"
    return text


# A test input, not a change to the design: rows 3 and 4 face each other across a pair
# boundary, 220 nm apart on met2, and this capacitor between them stands for a much
# closer neighbour, so that the glitch figure must rise.
COUPLING = "30f"


def coupled_deck() -> str:
    """The row bench with word lines 3 and 4 deliberately coupled."""
    return row_deck(extra=["", "* deliberate coupling of two neighbouring word lines (a test input)",
                           f"Ccouple wl3 wl4 {COUPLING}"],
                    title="Row bench with two neighbouring word lines deliberately coupled")


# signals of the guide's timing diagram, with their labels
TIMING_SIGNALS = [("v(clk)", "clk"), ("v(latch_enable_b)", "latch_enable_b"), ("v(xrow.access)", "access"),
                  ("v(precharge_b)", "precharge_b"), ("v(wl5)", "wl5 (read)"), ("v(wl10)", "wl10 (write)"),
                  ("v(write_pulse)", "write_pulse"), ("v(reset)", "reset")]


def timing_deck() -> str:
    """One read of word 5 and one write of word 10, writing the timing diagram's signals."""
    deck = row_deck([Cycle(5), Cycle(10, we=1)], title="Row periphery timing of one read and one write")
    text = deck[:deck.index("setplot const")]
    vectors = " ".join(vector for vector, _ in TIMING_SIGNALS)
    return text + (f"tran 5p {stop_time([Cycle(5), Cycle(10)]):g}n\n"
                   "meas tran wl5_peak max v(wl5)\nmeas tran wl10_peak max v(wl10)\n"
                   f"wrdata row_timing.txt {vectors}\n.endc\n\n.end\n")


# the stages of the path from clk to word line 0, with the edge that each takes
STAGES = [("clk", "v(clk)", "rise"), ("set_b", "v(xrow.xcontrol.set_b)", "fall"),
          ("state", "v(xrow.xcontrol.state)", "rise"), ("access", "v(xrow.access)", "rise"),
          ("select0", "v(xrow.select0)", "rise"), ("wl0_b", "v(xrow.xpair0.wl0_b)", "fall"),
          ("wl0", "v(wl0)", "rise")]


def stages_deck() -> str:
    """One access to word 0, printing the delay of each stage at half the supply."""
    deck = row_deck([Cycle(0)], title="Stage delays from clk to word line 0")
    text = deck[:deck.index("setplot const")]
    lines = ["setplot const", "let supply = @vdd[dc]", f"tran 2p {stop_time([Cycle(0)]):g}n",
             "let half = 0.5 * const.supply"]
    for name, vector, edge in STAGES:
        lines.append(f"meas tran at_{name} when {vector}=$&half {edge}=1")
    for (name, _, _), (previous, _, _) in zip(STAGES[1:], STAGES):
        lines += [f"let stage_{name}_ps = (at_{name} - at_{previous}) * 1e12", f"print stage_{name}_ps"]

    # the driver's input edge, for the hand estimate of its stage
    lines += ["let high = 0.9 * const.supply", "let low = 0.1 * const.supply",
              "meas tran input_high when v(xrow.xpair0.wl0_b)=$&high fall=1",
              "meas tran input_low when v(xrow.xpair0.wl0_b)=$&low fall=1",
              "let driver_input_fall_ps = (input_low - input_high) * 1e12", "print driver_input_fall_ps"]
    return text + "\n".join(lines) + "\n.endc\n\n.end\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Write the row bench and the path-mismatch deck.")
    parser.add_argument("--folder", type=Path, default=ROOT / "benches")
    args = parser.parse_args(argv)

    # write both decks and the coupled test input
    for path, text in ((args.folder / "row.sp", row_deck()), (args.folder / "row_mc.sp", mc_deck()),
                       (ROOT / "tests/cases/row_coupled.sp", coupled_deck()),
                       (ROOT / "tests/cases/row_timing.sp", timing_deck()),
                       (ROOT / "tests/cases/row_stages.sp", stages_deck())):
        path.write_text(text)
        print(f"row_bench: wrote {path}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
