"""Bitcell sizing tests."""

import dataclasses
import json

import pytest

from sram import sizing
from sram.sizing import (SCHEMATIC, SCHEMATIC_DEVICES, BitcellSizes, Candidate, SizingError, candidate_netlist,
                         chosen_sizes, derive_sizes, row_values, schematic_sizes, select, write_schematic)


def test_ratios_of_the_starting_cell():
    sizes = derive_sizes(2.0, 1.0)
    assert sizes == BitcellSizes(420, 150, 840, 150, 420, 150)
    assert sizes.cell_ratio == pytest.approx(2.0)
    assert sizes.pullup_ratio == pytest.approx(1.0)


def test_pullup_ratio_below_one_lengthens_the_pullup():
    sizes = derive_sizes(2.0, 0.6)
    assert (sizes.pullup_w, sizes.pullup_l) == (420, 250)
    assert sizes.pullup_ratio == pytest.approx(0.6)


def test_pullup_ratio_above_one_widens_the_pullup():
    sizes = derive_sizes(1.0, 1.25)
    assert (sizes.pullup_w, sizes.pullup_l) == (525, 150)
    assert sizes.pulldown_w == 420


@pytest.mark.parametrize("cell_ratio, pullup_ratio, message", [
    (0.95, 1.0, "pulldown_w"),
    (2.0, 0.0, "positive"),
    (-1.0, 1.0, "positive"),
])
def test_ratios_below_the_models_are_refused(cell_ratio, pullup_ratio, message):
    with pytest.raises(SizingError, match=message):
        derive_sizes(cell_ratio, pullup_ratio)


def test_schematic_matches_the_chosen_sizes():
    sizes = chosen_sizes()
    drawn = schematic_sizes(SCHEMATIC.read_text())
    assert set(drawn) == set(SCHEMATIC_DEVICES)
    for name, (width, length) in SCHEMATIC_DEVICES.items():
        assert drawn[name] == (getattr(sizes, width), getattr(sizes, length)), name


def test_write_schematic_round_trip(tmp_path):
    copy = tmp_path / "bitcell_6t.sch"
    copy.write_text(SCHEMATIC.read_text())
    sizes = derive_sizes(1.5, 0.8)
    write_schematic(sizes, copy)
    drawn = schematic_sizes(copy.read_text())
    assert drawn["Mpdl"] == (sizes.pulldown_w, sizes.pulldown_l)
    assert drawn["Mpur"] == (sizes.pullup_w, sizes.pullup_l)


def test_write_schematic_refuses_a_missing_device(tmp_path):
    copy = tmp_path / "bitcell_6t.sch"
    copy.write_text(SCHEMATIC.read_text().replace("name=Mpdr", "name=Mxx"))
    with pytest.raises(SizingError, match="Mpdr"):
        write_schematic(chosen_sizes(), copy)


def test_schematic_without_a_plain_width_is_refused():
    text = SCHEMATIC.read_text().replace("W=0.42\n", "W=wpg\n", 1)
    with pytest.raises(SizingError, match="plain W and L"):
        schematic_sizes(text)


def test_candidate_netlist_carries_the_sizes():
    netlist = candidate_netlist(derive_sizes(1.25, 0.8))
    assert ".subckt bitcell_6t bl blb wl vdd vss" in netlist
    assert "XMpdl q qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.525" in netlist
    assert "XMpul q qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.19 W=0.42" in netlist


def test_chosen_ratios_fail_on_a_garbled_file(tmp_path, monkeypatch):
    garbled = tmp_path / "choice.json"
    garbled.write_text('{"cell_ratio": 2.0}')
    monkeypatch.setattr(sizing, "CHOICE_FILE", garbled)
    with pytest.raises(SizingError, match="cannot be read"):
        chosen_sizes()
    monkeypatch.setattr(sizing, "CHOICE_FILE", tmp_path / "absent.json")
    with pytest.raises(SizingError, match="cannot be read"):
        chosen_sizes()


# signoff values

def write_values(path, rows):
    lines = ["row,where,value,unit,netlist"]
    for row, corner, value in rows:
        lines.append(f'{row},"{corner}, 3sigma of 40 samples",{value},mV,schematic')
    path.write_text("\n".join(lines) + "\n")


def test_row_values_pairs_the_two_tails(tmp_path):
    path = tmp_path / "values.csv"
    write_values(path, [("read_snm", "tt", 300), ("read_snm", "tt", 400), ("read_snm", "ss", 420), ("read_snm", "ss", 310)])
    assert row_values(path) == {"read_snm": {"tt": (300.0, 400.0), "ss": (310.0, 420.0)}}


def test_row_values_fail_on_a_missing_tail_or_file(tmp_path):
    path = tmp_path / "values.csv"
    write_values(path, [("read_snm", "tt", 300)])
    with pytest.raises(SizingError, match="1 values"):
        row_values(path)
    with pytest.raises(SizingError, match="no values"):
        row_values(tmp_path / "absent.csv")


# selection

def candidate(cell_ratio, read, write, fits=True, area=7.9):
    return Candidate(cell_ratio, 1.0, derive_sizes(cell_ratio, 1.0), area, fits, read, write)


@pytest.mark.parametrize("order", [1, -1])
def test_select_takes_the_largest_smaller_margin(order):
    # margins: 100 (read-bound), 150 (write-bound), and a larger one over the budget
    pool = [candidate(1.5, 150, 400), candidate(2.0, 260, 300), candidate(2.5, 400, 400, fits=False)][::order]
    assert select(pool).cell_ratio == 2.0


def test_select_breaks_a_tie_on_area():
    pool = [candidate(2.0, 260, 300, area=7.98), candidate(1.75, 260, 300, area=7.8)]
    assert select(pool).cell_ratio == 1.75
    assert select(pool[::-1]).cell_ratio == 1.75


def test_select_fails_with_nothing_in_the_budget():
    with pytest.raises(SizingError, match="budget"):
        select([candidate(2.5, 400, 400, fits=False)])


def test_margin_is_over_each_rows_limit():
    assert candidate(2.0, 260, 300).margin_mv == pytest.approx(min(260 - 50, 300 - 150))
    assert dataclasses.replace(candidate(2.0, 100, 300)).margin_mv == pytest.approx(50)


def test_select_skips_a_candidate_whose_bench_failed():
    failed = Candidate(2.0, 1.0, derive_sizes(2.0, 1.0), 7.9, True, failure="the post exited with 1")
    pool = [failed, candidate(1.5, 150, 400)]
    assert select(pool).cell_ratio == 1.5
    assert select(pool[::-1]).cell_ratio == 1.5
    with pytest.raises(SizingError, match="figures from the bench"):
        select([failed])


def test_reuse_reads_back_a_finished_candidate(tmp_path, monkeypatch):
    sizes = derive_sizes(1.5, 1.0)
    saved = {"read_snm": {"tt": [220.0, 330.0]}}
    (tmp_path / "rows.json").write_text(json.dumps({"netlist": candidate_netlist(sizes), "samples": 40, "rows": saved}))

    def no_run(*args, **kwargs):
        raise AssertionError("signoff must not run for a finished candidate")
    monkeypatch.setattr(sizing.subprocess, "run", no_run)
    assert sizing.run_candidate(sizes, tmp_path, 40, 2, reuse=True) == {"read_snm": {"tt": (220.0, 330.0)}}
    # another sample count or netlist runs again
    with pytest.raises(AssertionError, match="must not run"):
        sizing.run_candidate(sizes, tmp_path, 20, 2, reuse=True)
    with pytest.raises(AssertionError, match="must not run"):
        sizing.run_candidate(derive_sizes(1.5, 0.8), tmp_path, 40, 2, reuse=True)


def test_an_incomplete_sweep_writes_no_choice():
    failed = Candidate(2.0, 1.0, derive_sizes(2.0, 1.0), 7.9, True, failure="the post exited with 1")
    over = Candidate(2.5, 1.0, derive_sizes(2.5, 1.0), 8.5, False)
    sizing.check_complete([candidate(1.5, 150, 400), over])
    with pytest.raises(SizingError, match="incomplete"):
        sizing.check_complete([candidate(1.5, 150, 400), failed])


def fake_signoff(monkeypatch, code, log, rows):
    """Stand in for signoff sim: write a values.csv and return the given exit code and log."""
    def run(command, cwd, capture_output, text):
        out = cwd / command[command.index("--out") + 1]
        (out / "spec").mkdir(parents=True, exist_ok=True)
        write_values(out / "spec" / "values.csv", rows)
        return sizing.subprocess.CompletedProcess(command, code, log, "")
    monkeypatch.setattr(sizing.subprocess, "run", run)


CORNERS = ["tt_025C_1v62", "ss_125C_1v62", "ff_n40C_1v62"]
FULL = [(row, corner, value) for row in ("read_snm", "write_trip") for corner in CORNERS for value in (200, 300)]


def test_a_missed_row_is_a_figure_not_a_failure(tmp_path, monkeypatch):
    log = "row read_snm, met: 200\nrow write_trip, met: 200\nrow read_snm_design, missed: 200\nNot a sign-off.\n"
    fake_signoff(monkeypatch, 1, log, FULL)
    folder = tmp_path / "candidate"
    rows = sizing.run_candidate(derive_sizes(1.0, 1.0), folder, 40, 2)
    assert rows["read_snm"]["ff_n40C_1v62"] == (200.0, 300.0)


def test_a_row_not_measured_fails_the_candidate(tmp_path, monkeypatch):
    log = "row read_snm, not measured: 1 of 120 runs gave no value\nrow write_trip, met: 200\nNot a sign-off.\n"
    fake_signoff(monkeypatch, 1, log, FULL[6:])
    with pytest.raises(SizingError, match="no read_snm figure"):
        sizing.run_candidate(derive_sizes(1.0, 1.0), tmp_path / "candidate", 40, 2)
    fake_signoff(monkeypatch, 2, "SIGNOFF ERROR: garbled\n", FULL)
    with pytest.raises(SizingError, match="exited with 2"):
        sizing.run_candidate(derive_sizes(1.0, 1.0), tmp_path / "candidate", 40, 2)


def test_limits_come_from_the_specification(tmp_path):
    assert sizing.spec_limit("read_snm") == 50
    assert sizing.spec_limit("write_trip") == 150
    garbled = tmp_path / "limits.toml"
    garbled.write_text('[[spec]]\nname = "read_snm"\nmax = 3\n')
    with pytest.raises(SizingError, match="no lower limit"):
        sizing.spec_limit("read_snm", garbled)
    with pytest.raises(SizingError, match="no lower limit"):
        sizing.spec_limit("read_snm", tmp_path / "absent.toml")
