"""Array cycle deck generator."""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import cycle_decks  # noqa: E402

from sram.column_pair import CONTROLS, port_names  # noqa: E402
from sram.sizing import chosen_sizes  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PAIR_DECK = ROOT / "benches" / "cycle_pair.sp"
COLUMN_NETS = ("bl0", "blb0", "bl1", "blb1", "din0", "din1", "dout0", "dout1")


def joined(text: str) -> list[str]:
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def pairs(text: str) -> dict[str, dict[str, str]]:
    """Each column_pair instance's nets by port name."""
    found = {}
    for line in joined(text):
        words = line.split()
        if words[-1] == "column_pair":
            assert len(words) - 2 == len(port_names()), line
            found[words[0]] = dict(zip(port_names(), words[1:-1]))
    return found


def initial_nodes(text: str) -> set[str]:
    line = next(line for line in joined(text) if line.startswith(".ic"))
    return set(re.findall(r"v\(([\w.]+)\)=", line))


def shared_lines(text: str) -> list[str]:
    """The deck's control sources, parameters and analysis, which every cycle deck must share."""
    keep = ("Vdd ", "Vss ", "Vlatch ", "Vprecharge ", "Vwl", "Vwrite ", "Vsense ", ".param", "tran ", "rusage")
    return [line for line in joined(text) if line.startswith(keep)]


def test_array_pairs_have_their_own_column_nets():
    found = pairs(cycle_decks.array_deck())
    print("pairs:", sorted(found))
    assert len(found) == 8
    column_nets = [nets[port] for nets in found.values() for port in COLUMN_NETS]
    assert len(set(column_nets)) == 8 * len(COLUMN_NETS)


def test_array_pairs_share_word_lines_and_controls():
    found = pairs(cycle_decks.array_deck())
    shared = [port for port in port_names() if port not in COLUMN_NETS]
    first = next(iter(found.values()))
    assert {port: first[port] for port in CONTROLS} == {port: port for port in CONTROLS}
    for name, nets in found.items():
        assert [nets[port] for port in shared] == [first[port] for port in shared], name


def test_every_cell_of_every_pair_starts_from_an_ic():
    text = cycle_decks.array_deck()
    nodes = initial_nodes(text)
    expected = {f"xpair{pair}.xr{row}_c{column}.{side}" for pair in range(8) for row in range(16)
                for column in range(2) for side in ("q", "qb")}
    expected |= {f"xpair{pair}.xoutput{column}.{side}" for pair in range(8) for column in range(2)
                 for side in ("held", "held_b")}
    print("initial conditions:", len(nodes))
    assert nodes == expected


def test_neighbouring_columns_get_opposite_data_and_every_column_is_read():
    lines = joined(cycle_decks.array_deck())
    starts = {int(match.group(1)): match.group(2) for line in lines
              if (match := re.match(r"Vdin(\d+) din\d+ 0 PWL\(0 (\S+)", line))}
    assert sorted(starts) == list(range(16))
    assert all(starts[column] == ("0" if column % 2 == 0 else "{vdd}") for column in starts)
    errors = next(line for line in lines if line.startswith("let read_errors"))
    assert sorted(int(column) for column in re.findall(r"dout(\d+)_read", errors)) == list(range(16))


def test_trimmed_deck_keeps_the_outer_pairs_and_loads_the_rest():
    text = cycle_decks.trimmed_deck()
    found = pairs(text)
    assert sorted(found) == ["xpair0", "xpair7"]
    assert found["xpair7"]["dout1"] == "dout15"
    sizes = chosen_sizes()
    loads = [line for line in joined(text) if line.startswith("xload")]
    print("load devices:", len(loads))
    assert len(loads) == 6 * 2 * 16 * 2
    size = f"w={sizes.access_w / 1000:g} l={sizes.access_l / 1000:g}"
    assert all(line.split()[5] == "sky130_fd_pr__nfet_01v8" and line.endswith(size) for line in loads)
    gates = {line.split()[2] for line in loads}
    assert gates == {"wl0", "wl15", "vss"}
    assert {(line.split()[1], line.split()[3]) for line in loads} == {("vdd", "vss"), ("vdd", "vdd")}
    assert len(initial_nodes(text)) == 2 * (16 * 2 * 2 + 4)


def test_least_pair_counts_give_decks():
    assert len(pairs(cycle_decks.array_deck(1))) == 1
    text = cycle_decks.trimmed_deck(2)
    assert sorted(pairs(text)) == ["xpair0", "xpair1"]
    assert "xload" not in text


@pytest.mark.parametrize("form, count", [("array", 0), ("array", -1), ("array", 2.5), ("array", "8"),
                                         ("array", True), ("trimmed", 1), ("trimmed", 0)])
def test_bad_pair_count_fails(form, count):
    make = cycle_decks.array_deck if form == "array" else cycle_decks.trimmed_deck
    with pytest.raises(cycle_decks.DeckError):
        make(count)


@pytest.mark.parametrize("name", sorted(cycle_decks.DECKS))
def test_committed_decks_are_the_generated_ones(name, tmp_path):
    cycle_decks.main(["--out", str(tmp_path)])
    committed = ROOT / "benches" / name
    assert committed.read_text() == (tmp_path / name).read_text(), f"run python3 {cycle_decks.SCRIPT}"
    lines = committed.read_text().splitlines()
    assert not lines[0].startswith("*")
    assert lines[1] == f"* generated by {cycle_decks.SCRIPT}; do not edit"


@pytest.mark.parametrize("form", ["array", "trimmed"])
def test_decks_share_the_pair_decks_stimulus_and_step_limit(form):
    text = cycle_decks.array_deck() if form == "array" else cycle_decks.trimmed_deck()
    assert shared_lines(text) == shared_lines(PAIR_DECK.read_text())
    column_bench = (ROOT / "benches" / "column.sp").read_text()
    limit = re.search(r"^tran 10p \S+ 0 (\S+)$", column_bench, re.M).group(1)
    assert f"tran 10p 11n 0 {limit}" in shared_lines(text)
