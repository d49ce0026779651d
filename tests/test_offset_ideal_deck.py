"""Ideal-source offset deck tests."""

from pathlib import Path

import pytest

from scripts.offset_ideal_deck import CAPACITORS, SOURCES, ideal_deck, main

BENCH = Path(__file__).resolve().parents[1] / "benches" / "offset.sp"


def test_only_the_bitlines_and_their_setting_change():
    bench = BENCH.read_text()
    deck = ideal_deck(bench)
    assert not CAPACITORS.search(deck) and SOURCES in deck
    assert deck.count("alter vbl dc") == 2 and deck.count("alter vblb dc") == 2
    added = set(deck.splitlines()) - set(bench.splitlines())
    assert all(line.startswith(("Vbl", "Vblb", "sense_amplifier", "* generated", "    alter vbl", "    let level",
                                "  if difference", "  else", "  end"))
               for line in added), added


@pytest.mark.parametrize("text", ["no bench here\n", BENCH.read_text().replace("Cblb blb 0", "Cblb blb vss"),
                                  BENCH.read_text().replace("  if difference gt 0\n    alter @ibl", "  alter @ibl")])
def test_a_bench_without_its_capacitors_fails(text):
    with pytest.raises(ValueError, match="exactly one"):
        ideal_deck(text)


def test_missing_bench_fails(tmp_path):
    assert main([str(tmp_path / "absent.sp"), str(tmp_path / "deck.sp")]) == 1
