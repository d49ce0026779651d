"""Row bench schedule and deck."""

from __future__ import annotations

import pytest

from sram import row_bench
from sram.row_bench import (HOLD_CHANGE, SETUP, SHORT_CHANGE, edge_time, far_ends, input_changes, reset_points,
                            row_deck, schedule)


def array_lines(rows: int = 16, column: int = 15, swap: bool = False) -> str:
    """Two access devices of each row's last cell, as the extracted array names them."""
    lines = []
    for row in range(rows):
        bl, q = f"bl{column}__label15xt{row}", f"xr{row}_c{column}_q__a_1_{row}t2"
        drain, source = (bl, q) if swap else (q, bl)
        lines.append(f"X{row} {drain} wl{row}__label{row}xt0 {source} vss__l sky130_fd_pr__nfet_01v8 w=0.42 l=0.15")
        lines.append(f"X{row + 100} xr{row}_c{column}_qb__a_2t2 wl{row}__label{row}xt1 blb{column}__l vss__l "
                     "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15")
        lines.append(f"X{row + 200} xr{row}_c{column - 1}_q__a_3t2 wl{row}__label{row}xt5 bl{column - 1}__l "
                     "vss__l sky130_fd_pr__nfet_01v8 w=0.42 l=0.15")
    return "\n".join(lines) + "\n"


def test_every_address_is_stepped_through_first():
    cycles = schedule()
    print("checking the schedule")
    assert [cycle.address for cycle in cycles[:16]] == list(range(16))
    assert {cycle.kind for cycle in cycles} == {"normal", "hold", "short", "standby"}
    assert any(cycle.cs == 0 and cycle.we == 1 for cycle in cycles)


def test_the_far_end_is_the_bl_side_gate_of_the_last_column_in_either_terminal_order():
    for swap in (False, True):
        far = far_ends(array_lines(swap=swap))
        assert far[0] == "wl0__label0xt0" and far[15] == "wl15__label15xt0"


def test_a_missing_row_or_an_empty_netlist_fails():
    lines = array_lines().splitlines()
    with pytest.raises(ValueError, match=r"rows \[3\]"):
        far_ends("\n".join(line for line in lines if "xr3_c15_q_" not in line))
    with pytest.raises(ValueError, match="no far-end"):
        far_ends("")


def test_two_gates_for_one_row_fail():
    text = array_lines() + "X900 xr4_c15_q__other wl4__label9xt3 bl15__x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
    with pytest.raises(ValueError, match="two access gates"):
        far_ends(text)


def test_hold_and_short_changes_come_after_the_edge():
    cycles = schedule()
    changes = input_changes(cycles)
    for index, cycle in enumerate(cycles):
        if cycle.kind in ("hold", "short"):
            later = edge_time(index) + (HOLD_CHANGE if cycle.kind == "hold" else SHORT_CHANGE)
            bit = next(bit for bit in range(4) if (cycle.address ^ cycle.changed["address"]) >> bit & 1)
            assert any(abs(time - later) < 1e-9 for time, _ in changes[f"addr{bit}"])
    assert changes["cs"][1][0] == pytest.approx(edge_time(1) - SETUP)


def test_the_reset_is_released_while_clk_is_high():
    points = reset_points(schedule())
    releases = [time for (time, level), (_, after) in zip(points, points[1:]) if level == 1.0 and after == 0.0]
    for index, release in enumerate(releases[1:]):
        assert edge_time(index) < release < edge_time(index) + row_bench.HIGH


def test_the_deck_names_the_far_ends_and_both_cells():
    deck = row_deck(far_ends(array_lines()))
    assert deck.startswith("Row periphery driving the bitcell array\n")
    assert "v(xarr.wl15__label15xt0)" in deck and "bitcell_array_16x16" in deck and " row_periphery\n" in deck
    assert deck.count("meas tran clk") == 16 and "wrdata row_waves.txt" in deck
