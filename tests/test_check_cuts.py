"""Router via cut check tests."""

import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "check_cuts.py"

# Take the via1 cut size and spacing, in nm, from the squares-grid line of the
# "style gdsii" cifoutput section of sky130A.tech, the cuts Magic writes.
VIA1 = (68, 44)
CUT = 150
SPACING = 170
PITCH = CUT + SPACING


def cut(column, row, x=0, y=0, size=CUT, pitch=PITCH):
    return db.Box(x + column * pitch, y + row * pitch, x + column * pitch + size, y + row * pitch + size)


def write_gds(path, top_cuts=(), device_cuts=(), top_cells=("routed",)):
    layout = db.Layout()
    layout.dbu = 0.001
    via1 = layout.layer(*VIA1)

    # draw the routed cell's cuts
    top = layout.create_cell(top_cells[0])
    for box in top_cuts:
        top.shapes(via1).insert(box)
    for name in top_cells[1:]:
        layout.create_cell(name)

    # place a device with its own cuts
    if device_cuts:
        device = layout.create_cell("device")
        for box in device_cuts:
            device.shapes(via1).insert(box)
        top.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Vector(20000, 0))))

    layout.write(str(path))
    return path


def run_check(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    return result


def test_clean_2x1_pair_passes(tmp_path):
    gds = write_gds(tmp_path / "pair.gds", [cut(0, 0), cut(1, 0)])
    result = run_check(gds)
    assert result.returncode == 0
    assert "via1 68/44 at (0.235, 0.075) um: 2x1" in result.stdout
    assert "PASS, 1 router via," in result.stdout


def test_clean_1x2_pair_passes(tmp_path):
    gds = write_gds(tmp_path / "pair.gds", [cut(0, 0), cut(0, 1)])
    result = run_check(gds)
    assert result.returncode == 0
    assert "via1 68/44 at (0.075, 0.235) um: 1x2" in result.stdout


def test_two_separate_vias_pass(tmp_path):
    cuts = [cut(0, 0), cut(1, 0), cut(0, 0, 5000, 5000), cut(0, 1, 5000, 5000)]
    result = run_check(write_gds(tmp_path / "two.gds", cuts))
    assert result.returncode == 0
    assert "PASS, 2 router vias," in result.stdout


def test_lone_cut_fails(tmp_path):
    result = run_check(write_gds(tmp_path / "lone.gds", [cut(0, 0)]))
    assert result.returncode == 1
    assert "lone cut" in result.stdout


def test_three_cuts_in_a_row_fail(tmp_path):
    result = run_check(write_gds(tmp_path / "row.gds", [cut(0, 0), cut(1, 0), cut(2, 0)]))
    assert result.returncode == 1
    assert "3x1" in result.stdout
    assert "3 cuts in one via" in result.stdout


def test_2x2_block_fails(tmp_path):
    cuts = [cut(0, 0), cut(1, 0), cut(0, 1), cut(1, 1)]
    result = run_check(write_gds(tmp_path / "block.gds", cuts))
    assert result.returncode == 1
    assert "2x2" in result.stdout
    assert "4 cuts in one via" in result.stdout


def test_diagonal_cuts_fail(tmp_path):
    result = run_check(write_gds(tmp_path / "diagonal.gds", [cut(0, 0), cut(1, 1)]))
    assert result.returncode == 1
    assert "not side by side" in result.stdout


def test_wrong_cut_size_fails(tmp_path):
    cuts = [cut(0, 0, size=200, pitch=370), cut(1, 0, size=200, pitch=370)]
    result = run_check(write_gds(tmp_path / "size.gds", cuts))
    assert result.returncode == 1
    assert "cut 0.200 x 0.200 um, the via1 cut is 0.150 um square" in result.stdout


def test_device_cut_is_ignored(tmp_path):
    gds = write_gds(tmp_path / "device.gds", [cut(0, 0), cut(1, 0)], device_cuts=[cut(0, 0)])
    result = run_check(gds)
    assert result.returncode == 0
    assert "PASS, 1 router via," in result.stdout


def test_missing_gds_fails(tmp_path):
    result = run_check(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "does not exist" in result.stderr


def test_unreadable_file_fails(tmp_path):
    noise = tmp_path / "noise.gds"
    noise.write_bytes(random.Random(130).randbytes(4096))
    result = run_check(noise)
    assert result.returncode == 2
    assert "KLayout cannot read" in result.stderr


def test_cuts_only_in_devices(tmp_path):
    gds = write_gds(tmp_path / "devices.gds", device_cuts=[cut(0, 0), cut(1, 0)])
    result = run_check(gds)
    assert result.returncode == 1
    assert "0 router vias in cell routed, expected at least 1" in result.stdout
    result = run_check(gds, "--min-vias", 0)
    assert result.returncode == 0
    assert "PASS, 0 router vias," in result.stdout


def test_missing_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "pair.gds", [cut(0, 0), cut(1, 0)])
    result = run_check(gds, "--cell", "absent")
    assert result.returncode == 2
    assert "no cell named absent" in result.stderr


def test_several_top_cells_need_a_cell_name(tmp_path):
    gds = write_gds(tmp_path / "tops.gds", [cut(0, 0), cut(1, 0)], top_cells=("routed", "spare"))
    result = run_check(gds)
    assert result.returncode == 2
    assert "2 top cells (routed, spare)" in result.stderr
    assert run_check(gds, "--cell", "routed").returncode == 0


def test_check_imports_as_a_module(tmp_path, monkeypatch):
    monkeypatch.syspath_prepend(str(SCRIPT.parent))
    import check_cuts

    assert check_cuts.check(write_gds(tmp_path / "pair.gds", [cut(0, 0), cut(1, 0)])) == []
    problems = check_cuts.check(write_gds(tmp_path / "lone.gds", [cut(0, 0)]))
    assert len(problems) == 1 and "lone cut" in problems[0]
