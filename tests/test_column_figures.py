"""Column-pair bench figures and standby-state check."""

import re
from pathlib import Path

import pytest

from benches.column_post import main as post_main
from sram.column_figures import (CYCLES, FAR_ROW, INITIAL_DOUT, ColumnError, StandbyStateError, check_standby_state,
                                 dout_write_disturb, initial_data, read_errors, read_log, run_figures,
                                 precharge_mv, sense_to_dout_ps, split_mv, standby_na, state_nodes,
                                 write_flip_ps, written_bitline_mv)

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "column.sp"
SUPPLY = 1.62


def _measures():
    """dout samples, splits, flips and the supply current of a run that works."""
    stored = {row: tuple(initial_data(row, column) for column in range(2)) for row in range(16)}
    dout = INITIAL_DOUT
    measures = {}
    for column in range(2):
        measures[f"dout{column}_s0"] = SUPPLY * dout[column]
    for index, cycle in enumerate(CYCLES):
        if cycle.write:
            stored[cycle.row] = cycle.data
            if cycle.row == FAR_ROW:
                measures[f"wordline_w{index}"] = 5e-9 * index + 1.625e-9
                for column in range(2):
                    measures[f"flip_w{index}_c{column}"] = 5e-9 * index + 1.625e-9 + 50e-12
                    measures[f"written_w{index}_c{column}"] = 0.05
        else:
            if CYCLES[index - 1].write:
                for column in range(2):
                    measures[f"bl{column}_p{index}"] = SUPPLY
                    measures[f"blb{column}_p{index}"] = SUPPLY - 0.002
            dout = stored[cycle.row]
            if cycle.row == FAR_ROW:
                sense = 5e-9 * index + 1.725e-9
                measures[f"sense_r{index}"] = sense
                for column in range(2):
                    measures[f"dout{column}_r{index}"] = sense + 200e-12
                    high, low = SUPPLY, SUPPLY - 0.3
                    bl, blb = (high, low) if dout[column] else (low, high)
                    measures[f"bl{column}_r{index}"] = bl
                    measures[f"blb{column}_r{index}"] = blb
        for column in range(2):
            measures[f"dout{column}_s{index + 1}"] = SUPPLY * dout[column]
    measures["standby_supply_a"] = -25e-9
    return measures


def _states(changes=None):
    """State lines of every node at its checkerboard rail, with some (low, high) pairs changed."""
    changes = changes or {}
    lines = []
    for node in state_nodes():
        if node.startswith("xoutput"):
            column = int(node[len("xoutput")])
            one = INITIAL_DOUT[column] == (1 if node.endswith("held") else 0)
        else:
            row, column = (int(part) for part in re.match(r"xr(\d+)_c(\d+)", node).groups())
            one = initial_data(row, column) == (1 if node.endswith("_q") else 0)
        low, high = changes.get(node, (SUPPLY, SUPPLY) if one else (1e-8, 2e-8))
        path = "xdut." + node.replace("_q", ".q", 1).replace("_held", ".held", 1)
        lines.append(f"column_state {path} {low:.6g} {high:.6g}")
    return lines


def _log(measures=None, states=None, window="column_window 46n 56n", supply=True):
    measures = _measures() if measures is None else measures
    states = _states() if states is None else states
    lines = ["ngspice chatter", "No. of Data Rows : 6016"]
    if supply:
        lines.append(f"column_supply {SUPPLY}")
    lines += [f"{name:<20}=  {value:.6e}" for name, value in measures.items()]
    if window:
        lines.append(window)
    lines += states
    return "\n".join(lines) + "\n"


# a run that works

def test_figures_of_a_working_run():
    log = read_log(_log())
    assert read_errors(log) == 0
    assert dout_write_disturb(log) == 0
    assert split_mv(log) == pytest.approx(300)
    assert write_flip_ps(log) == pytest.approx(50)
    assert sense_to_dout_ps(log) == pytest.approx(200)
    assert written_bitline_mv(log) == pytest.approx(50)
    assert precharge_mv(log) == pytest.approx(2)
    assert standby_na(log) == pytest.approx(25)


def test_post_script_prints_every_figure(tmp_path, capsys):
    (tmp_path / "run.log").write_text(_log())
    assert post_main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"read_errors", "dout_write_disturb", "split_mv", "write_flip_ps", "sense_to_dout_ps",
                            "written_bitline_mv", "precharge_mv", "standby_na"}
    assert printed["read_errors"] == "0" and printed["standby_na"] == "25.000"


# reads and writes

def test_a_read_of_the_wrong_value_counts():
    measures = _measures()
    measures["dout1_s2"] = SUPPLY - measures["dout1_s2"]
    assert read_errors(read_log(_log(measures))) == 1


def test_an_undecided_dout_is_a_read_error():
    measures = _measures()
    measures["dout0_s8"] = SUPPLY / 2
    assert read_errors(read_log(_log(measures))) == 1


def test_a_write_that_moves_dout_counts():
    measures = _measures()
    measures["dout0_s1"] = SUPPLY - measures["dout0_s1"]
    log = read_log(_log(measures))
    assert dout_write_disturb(log) == 1
    # the read after it still ends on the right value
    assert read_errors(log) == 0


def test_dout_just_inside_each_band_is_decided():
    measures = _measures()
    measures["dout0_s0"] = 0.9 * SUPPLY + 1e-3
    measures["dout1_s0"] = 0.1 * SUPPLY - 1e-3
    assert dout_write_disturb(read_log(_log(measures))) == 0


def test_dout_just_past_the_band_is_undecided():
    measures = _measures()
    measures["dout0_s1"] = 0.9 * SUPPLY - 1e-3
    assert dout_write_disturb(read_log(_log(measures))) == 1


def test_dout_that_starts_elsewhere_fails():
    measures = _measures()
    measures["dout0_s0"] = 0.0
    with pytest.raises(ColumnError, match="dout starts at"):
        dout_write_disturb(read_log(_log(measures)))


# split and flip: the least split and the slowest flip, in both orders

@pytest.mark.parametrize("first, second", [(0.12, 0.3), (0.3, 0.12)])
def test_split_is_the_least_of_the_far_row_reads(first, second):
    measures = _measures()
    measures["blb0_r1"] = measures["bl0_r1"] + first
    measures["bl1_r7"] = measures["blb1_r7"] + second
    assert split_mv(read_log(_log(measures))) == pytest.approx(120)


@pytest.mark.parametrize("first, second", [(80e-12, 60e-12), (60e-12, 80e-12)])
def test_flip_is_the_slowest_far_row_write(first, second):
    measures = _measures()
    measures["flip_w0_c1"] = measures["wordline_w0"] + first
    measures["flip_w6_c0"] = measures["wordline_w6"] + second
    assert write_flip_ps(read_log(_log(measures))) == pytest.approx(80)


def test_a_flip_after_the_word_line_fell_fails():
    measures = _measures()
    measures["flip_w6_c1"] = measures["wordline_w6"] + 1.2e-9
    with pytest.raises(ColumnError, match="after the word line fell"):
        write_flip_ps(read_log(_log(measures)))


@pytest.mark.parametrize("first, second", [(350e-12, 250e-12), (250e-12, 350e-12)])
def test_sense_to_dout_is_the_slowest_far_row_read(first, second):
    measures = _measures()
    measures["dout1_r1"] = measures["sense_r1"] + first
    measures["dout0_r7"] = measures["sense_r7"] + second
    assert sense_to_dout_ps(read_log(_log(measures))) == pytest.approx(350)


@pytest.mark.parametrize("delay", [1.001e-9, -5e-12])
def test_a_dout_crossing_outside_the_read_fails(delay):
    measures = _measures()
    measures["dout0_r1"] = measures["sense_r1"] + delay
    with pytest.raises(ColumnError, match="after the sense enable"):
        sense_to_dout_ps(read_log(_log(measures)))


@pytest.mark.parametrize("first, second", [(0.12, 0.08), (0.08, 0.12)])
def test_written_bitline_is_the_highest_of_the_far_row_writes(first, second):
    measures = _measures()
    measures["written_w0_c1"] = first
    measures["written_w6_c0"] = second
    assert written_bitline_mv(read_log(_log(measures))) == pytest.approx(120)


@pytest.mark.parametrize("first, second", [(0.011, 0.004), (0.004, 0.011)])
def test_precharge_is_the_largest_split_before_a_read(first, second):
    measures = _measures()
    measures["blb0_p3"] = measures["bl0_p3"] - first
    measures["bl1_p7"] = measures["blb1_p7"] + second
    assert precharge_mv(read_log(_log(measures))) == pytest.approx(11)


# missing and garbled measures

@pytest.mark.parametrize("name, figure", [
    ("dout1_s5", read_errors), ("dout0_s3", dout_write_disturb), ("blb1_r7", split_mv),
    ("flip_w0_c0", write_flip_ps), ("wordline_w6", write_flip_ps), ("standby_supply_a", standby_na),
    ("sense_r7", sense_to_dout_ps), ("dout1_r1", sense_to_dout_ps),
    ("written_w6_c1", written_bitline_mv), ("blb1_p5", precharge_mv),
])
def test_a_missing_measure_fails(name, figure):
    measures = _measures()
    del measures[name]
    with pytest.raises(ColumnError, match=f"the measure {name} is missing"):
        figure(read_log(_log(measures)))


def test_a_failed_measure_fails():
    text = _log().replace(f"flip_w0_c0          =  {_measures()['flip_w0_c0']:.6e}", "flip_w0_c0 = failed")
    with pytest.raises(ColumnError, match="flip_w0_c0 gave 'failed'"):
        write_flip_ps(read_log(text))


def test_a_missing_supply_line_fails():
    with pytest.raises(ColumnError, match="column_supply"):
        read_errors(read_log(_log(supply=False)))


def test_a_garbled_supply_line_fails():
    with pytest.raises(ColumnError, match="cannot read the supply"):
        read_log(_log().replace(f"column_supply {SUPPLY}", "column_supply vdd"))


def test_post_script_fails_on_a_missing_measure_and_prints_no_zero(tmp_path, capsys):
    measures = _measures()
    del measures["bl0_r1"]
    (tmp_path / "run.log").write_text(_log(measures))
    assert post_main([str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert "split_mv" not in output.out
    assert "no split_mv" in output.err


def test_post_script_fails_without_a_log(tmp_path, capsys):
    assert post_main([str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


def test_run_figures_reads_the_folder(tmp_path):
    (tmp_path / "run.log").write_text(_log())
    values, failures = run_figures(tmp_path)
    assert failures == {} and values["read_errors"] == 0


# standby state

def test_every_node_at_its_rail_passes():
    node, margin = check_standby_state(read_log(_log()))
    assert margin == pytest.approx(0.1 * SUPPLY - 2e-8)


@pytest.mark.parametrize("node, levels", [
    ("xr3_c1_q", (1e-9, 0.1 * SUPPLY + 1e-4)),
    ("xr3_c1_qb", (0.9 * SUPPLY - 1e-4, SUPPLY)),
    ("xoutput0_held_b", (0.0, 0.1 * SUPPLY + 1e-4)),
    ("xoutput1_held_b", (0.9 * SUPPLY - 1e-4, SUPPLY)),
])
def test_a_node_just_past_its_band_fails(node, levels):
    with pytest.raises(StandbyStateError, match=f"^{node} ran from"):
        check_standby_state(read_log(_log(states=_states({node: levels}))))


@pytest.mark.parametrize("node, levels", [
    ("xr3_c1_q", (1e-9, 0.1 * SUPPLY - 1e-4)),
    ("xr3_c1_qb", (0.9 * SUPPLY + 1e-4, SUPPLY)),
])
def test_a_node_just_inside_its_band_passes(node, levels):
    worst, margin = check_standby_state(read_log(_log(states=_states({node: levels}))))
    assert worst == node and margin == pytest.approx(1e-4, abs=1e-9)


def test_a_node_that_crosses_between_rails_fails():
    with pytest.raises(StandbyStateError, match="xr7_c0_q ran from"):
        check_standby_state(read_log(_log(states=_states({"xr7_c0_q": (0.0, SUPPLY)}))))


@pytest.mark.parametrize("first, second, worst", [
    (0.3, 0.5, "xr9_c0_qb"),
    (0.5, 0.3, "xr2_c1_qb"),
])
def test_the_worst_failing_node_is_named_in_either_order(first, second, worst):
    # both nodes sit at the low rail in the checkerboard
    changes = {"xr2_c1_qb": (0.0, first), "xr9_c0_qb": (0.0, second)}
    with pytest.raises(StandbyStateError, match=f"^{worst} ran from"):
        check_standby_state(read_log(_log(states=_states(changes))))


@pytest.mark.parametrize("first, second, worst", [
    (0.05, 0.1, "xr9_c0_qb"),
    (0.1, 0.05, "xr2_c1_qb"),
])
def test_the_worst_passing_node_is_returned_in_either_order(first, second, worst):
    changes = {"xr2_c1_qb": (0.0, first), "xr9_c0_qb": (0.0, second)}
    assert check_standby_state(read_log(_log(states=_states(changes))))[0] == worst


def test_a_cell_with_both_nodes_low_fails():
    with pytest.raises(StandbyStateError, match="xr0_c1_q and xr0_c1_qb are both at the low rail"):
        check_standby_state(read_log(_log(states=_states({"xr0_c1_q": (0.0, 1e-3)}))))


def test_a_missing_node_line_fails():
    states = [line for line in _states() if "xoutput1.held_b" not in line]
    with pytest.raises(StandbyStateError, match="no state line for 1 nodes: xoutput1_held_b"):
        check_standby_state(read_log(_log(states=states)))


def test_a_repeated_node_line_fails():
    states = _states()
    with pytest.raises(StandbyStateError, match="two state lines"):
        check_standby_state(read_log(_log(states=states + states[:1])))


@pytest.mark.parametrize("line", [
    "column_state xdut.xr0_c0.q 1e-9",
    "column_state xdut.xr0_c0.q low 1e-9",
    "column_state xdut.xr0_c0.q 1e-9 2e-9 3e-9",
    "column_state xdut.xr0_c0.q 2e-9 1e-9",
])
def test_a_garbled_state_line_fails(line):
    states = [line] + _states()[1:]
    with pytest.raises(StandbyStateError, match="state line"):
        check_standby_state(read_log(_log(states=states)))


@pytest.mark.parametrize("window, message", [
    ("", "expected one column_window line, found 0"),
    ("column_window 46n", "cannot read the window"),
    ("column_window 46n later", "cannot read the window"),
    ("column_window 56n 46n", "does not run forward"),
])
def test_a_missing_or_garbled_window_fails(window, message):
    with pytest.raises(StandbyStateError, match=message):
        check_standby_state(read_log(_log(window=window)))


def test_extracted_names_are_read_as_the_schematic_names():
    states = [line.replace(".q", "_q").replace(".held", "_held") for line in _states()]
    assert "column_state xdut.xr0_c0_q" in states[0]
    check_standby_state(read_log(_log(states=states)))


def test_standby_current_is_not_given_when_a_node_leaves_its_rail(tmp_path, capsys):
    states = _states({"xr15_c0_q": (0.85 * SUPPLY, SUPPLY)})
    (tmp_path / "run.log").write_text(_log(states=states))
    assert post_main([str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert "standby_na" not in output.out and "read_errors = 0" in output.out
    assert "no standby_na: xr15_c0_q ran from" in output.err


# the deck against the schedule

def _pwl(source):
    """The (time, level) points of a PWL source of the deck, with the supply as 1 and sense_delay as in the deck."""
    text = DECK.read_text()
    delay = float(re.search(r"^\.param sense_delay=(\d+)p", text, re.M).group(1)) * 1e-12

    def value(word):
        word = word.strip("{}")
        if word == "vdd":
            return 1.0
        shift = 0.0
        if word.endswith("+sense_delay"):
            word, shift = word[:-len("+sense_delay")], delay
        return float(word.replace("n", "e-9")) + shift

    words = re.search(rf"^{source} \S+ 0 PWL\((.*?)\)", text, re.M | re.S).group(1).replace("\n+", " ").split()
    return [(value(time), value(level)) for time, level in zip(words[0::2], words[1::2])]


def _at(points, time):
    for (start, low), (stop, high) in zip(points, points[1:]):
        if start <= time <= stop:
            return low + (high - low) * (time - start) / (stop - start) if stop > start else high
    return points[-1][1]


def test_the_deck_runs_the_schedule():
    sources = {name: _pwl(name) for name in ("Vwl0", "Vwl15", "Vwrite", "Vsense", "Vdin0", "Vdin1")}
    for index, cycle in enumerate(CYCLES):
        start = 1e-9 + 5e-9 * index
        high = {name: _at(points, start + 1.0e-9) > 0.5 for name, points in sources.items()}
        assert high["Vwl0"] == (cycle.row == 0) and high["Vwl15"] == (cycle.row == 15), f"cycle {index}"
        assert high["Vwrite"] == cycle.write and high["Vsense"] == (not cycle.write), f"cycle {index}"
        if cycle.write:
            latched = tuple(int(_at(sources[f"Vdin{column}"], start) > 0.5) for column in range(2))
            assert latched == cycle.data, f"cycle {index}"


def test_the_deck_sets_the_initial_state_and_checks_every_node():
    text = DECK.read_text()
    for row in range(16):
        for column in range(2):
            q = "{vdd}" if initial_data(row, column) else "0"
            assert f"v(xdut.xr{row}_c{column}.q)={q} " in text
    held = ["{vdd}" if value else "0" for value in INITIAL_DOUT]
    assert f"v(xdut.xoutput0.held)={held[0]}" in text and f"v(xdut.xoutput1.held)={held[1]}" in text
    listed = re.search(r"^foreach node\n((?:\+.*\n)+)", text, re.M).group(1).replace("+", " ").split()
    assert [name[5:].replace(".", "_") for name in listed] == state_nodes()


def test_the_deck_averages_and_checks_over_one_window():
    text = DECK.read_text()
    average = re.search(r"^meas tran standby_supply_a avg i\(vdd\) from=(\S+) to=(\S+)$", text, re.M).groups()
    checked = re.search(r"\(time ge (\S+)\) and \(time le (\S+)\)\)$", text, re.M).groups()
    echoed = re.search(r'^echo "column_window (\S+) (\S+)"$', text, re.M).groups()
    assert average == checked == echoed


def test_the_deck_probes_the_precharge_as_each_read_after_a_write_starts():
    text = DECK.read_text()
    for index, cycle in enumerate(CYCLES[1:], start=1):
        if cycle.write or not CYCLES[index - 1].write:
            continue
        start = 1 + 5 * index + 0.6
        for column in range(2):
            for line in ("bl", "blb"):
                assert f"meas tran {line}{column}_p{index} find v({line}{column}) at={start:g}n" in text


def test_din_swings_away_while_each_write_runs():
    sources = {column: _pwl(f"Vdin{column}") for column in range(2)}
    for index, cycle in enumerate(CYCLES):
        if not cycle.write:
            continue
        start = 1e-9 + 5e-9 * index
        swung = tuple(int(_at(sources[column], start + 1.0e-9) > 0.5) for column in range(2))
        assert swung == tuple(1 - bit for bit in cycle.data), f"cycle {index}"
