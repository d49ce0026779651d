"""Row bench schedule and deck."""

from __future__ import annotations

from sram import row_bench
from sram.row_bench import (HOLD_CHANGE, SHORT_CHANGE, SHORT_HIGH, edge_time, input_changes, reset_points, row_deck,
                            schedule)


def test_every_address_is_stepped_through_first():
    cycles = schedule()
    print("checking the schedule")
    assert [cycle.address for cycle in cycles[:16]] == list(range(16))
    assert {cycle.kind for cycle in cycles} == {"normal", "short", "standby"}
    assert any(cycle.cs == 0 and cycle.we == 1 for cycle in cycles)


def test_each_cycles_inputs_arrive_after_the_previous_edge():
    cycles = schedule()
    changes = input_changes(cycles)
    for index in range(1, len(cycles)):
        previous = cycles[index - 1]
        later = edge_time(index - 1) + (SHORT_CHANGE if previous.kind == "short" else HOLD_CHANGE)
        assert any(abs(time - later) < 1e-9 for time, _ in changes["cs"])
        assert later < edge_time(index)
    assert changes["cs"][0] == (0.0, 1)


def test_a_short_cycles_inputs_change_after_clk_falls_and_before_the_reset():
    assert SHORT_HIGH < SHORT_CHANGE < row_bench.RESET_DELAY


def test_the_reset_is_released_while_clk_is_high():
    points = reset_points(schedule())
    releases = [time for (time, level), (_, after) in zip(points, points[1:]) if level == 1.0 and after == 0.0]
    for index, release in enumerate(releases[1:]):
        assert edge_time(index) < release < edge_time(index) + row_bench.HIGH


def test_the_deck_names_both_cells_and_every_word_line():
    deck = row_deck()
    assert deck.startswith("Row periphery driving the bitcell array\n")
    assert "v(wl15)" in deck and "bitcell_array_16x16" in deck and " row_periphery\n" in deck
    assert deck.count("meas tran clk") == 16 and "wrdata row_waves.txt" in deck


def test_the_committed_decks_are_the_generators_output():
    from sram.row_bench import ROOT, coupled_deck, mc_deck, stages_deck, timing_deck
    for path, text in (("benches/row.sp", row_deck()), ("benches/row_mc.sp", mc_deck()),
                       ("tests/cases/row_coupled.sp", coupled_deck()), ("tests/cases/row_timing.sp", timing_deck()),
                       ("tests/cases/row_stages.sp", stages_deck())):
        assert (ROOT / path).read_text() == text, f"{path} is stale: run make schematics"


def test_the_mismatch_deck_loads_every_word_line_and_prints_the_difference():
    from sram.row_bench import mc_deck
    deck = mc_deck()
    assert "bitcell_array_16x16" not in deck and deck.count("\nCwl") == 16
    assert "print path_difference_ps" in deck and "tran 20p" in deck and ".ic" not in deck
