"""Guard ring check tests."""

import json
import random
import subprocess
import sys
from pathlib import Path

import pytest

from alkali_lattice.geometry import Rect, Transform
from alkali_lattice.layout import LayoutCell
from alkali_lattice.magic import run_magic
from alkali_lattice.primitives.guard_ring import surround
from alkali_lattice.primitives.mos import MosStack
from conftest import pin_rects

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "check_guard_ring.py"
TOP = "sense_amplifier"

# surround() draws a ring 2580 x 2630 nm with sides 250 nm wide around a three-finger
# MosStack, W = 840 nm and L = 150 nm, and the top cell places it at (3000, 2000) nm.
# Each side holds (L - 510) // 340 + 1 licons and (L - 550) // 360 + 1 mcons:
#   bottom and top: L = 2580, licon 2070 // 340 + 1 = 7, mcon 2030 // 360 + 1 = 6;
#   left and right: L = 2630 - 2 * 250 = 2130, licon 1620 // 340 + 1 = 5, mcon 1580 // 360 + 1 = 5.
OUTER_NM = Rect(0, 0, 2580, 2630)
WIDTH_NM = 250
PLACEMENT = Transform("R0", 3000, 2000)
EXPECTED = {
    "kind": "p",
    "outer": [3.0, 2.0, 5.58, 4.63],
    "width": 0.25,
    "bottom": {"licon": 7, "mcon": 6},
    "top": {"licon": 7, "mcon": 6},
    "left": {"licon": 5, "mcon": 5},
    "right": {"licon": 5, "mcon": 5},
}

# the enclosed device of each kind of ring
DEVICES = {"p": "nfet", "n": "pfet"}


def build_gds(folder, kind="p", edit=None):
    """Write through Magic a ring around a MosStack, placed inside the top cell; return the GDS."""
    device = MosStack(DEVICES[kind], 840, 150, 3).build()
    ring = surround(device, kind)
    terminals = pin_rects(ring)

    # pin the ring's size
    assert ring.bbox(["metal1"]) == OUTER_NM
    assert terminals["ring"][0].height == WIDTH_NM

    # break the ring before writing it
    if edit is not None:
        edit(ring)

    # place the ring as a subcell
    top = LayoutCell(TOP)
    top.place(ring, PLACEMENT, name="guard_ring")
    gds = folder / f"{TOP}.gds"
    tcl = folder / f"{TOP}.tcl"
    (folder / "mag").mkdir(exist_ok=True)
    tcl.write_text(top.magic_tcl(gds_path=str(gds), mag_dir=str(folder / "mag")))
    print(f"writing {kind} ring {ring.name} through Magic into {gds}")
    run_magic(tcl)
    return gds


def write_expected(path, expected=None, **changes):
    """Write the expected TOML with any top-level key changed, or removed when given None."""
    table = dict(EXPECTED if expected is None else expected)
    table.update(changes)
    lines = [f"{key} = {json.dumps(value)}" for key, value in table.items()
             if value is not None and not isinstance(value, dict)]
    for key, value in table.items():
        if isinstance(value, dict):
            lines += ["", f"[{key}]", *(f"{name} = {json.dumps(count)}" for name, count in value.items())]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_check(gds, expected, cell=TOP):
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), "--cell", cell, "--expected", str(expected)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    return result


@pytest.fixture(scope="module")
def clean_gds(tmp_path_factory):
    return build_gds(tmp_path_factory.mktemp("clean"))


@pytest.fixture(scope="module")
def n_ring_gds(tmp_path_factory):
    return build_gds(tmp_path_factory.mktemp("n_ring"), "n")


def test_clean_ring_passes(clean_gds, tmp_path):
    result = run_check(clean_gds, write_expected(tmp_path / "ring.toml"))
    assert result.returncode == 0
    assert "bottom (3.000, 2.000)-(5.580, 2.250) um: covered; licon 7 (expected 7), mcon 6 (expected 6)" \
        in result.stdout
    assert "right (5.330, 2.250)-(5.580, 4.380) um: covered; licon 5 (expected 5), mcon 5 (expected 5)" \
        in result.stdout
    assert "PASS" in result.stdout


def test_clean_n_ring_passes(n_ring_gds, tmp_path):
    result = run_check(n_ring_gds, write_expected(tmp_path / "ring.toml", kind="n"))
    assert result.returncode == 0
    assert "on tap, nsdm, nwell, li1, met1" in result.stdout


def test_n_ring_checked_as_p_fails(n_ring_gds, tmp_path):
    result = run_check(n_ring_gds, write_expected(tmp_path / "ring.toml"))
    assert result.returncode == 1
    for side in ("bottom", "top", "left", "right"):
        assert f"problem: {side} side: psdm 94/20 leaves" in result.stdout


def test_n_ring_without_nwell_fails(tmp_path):
    def drop_nwell(ring):
        ring.shapes[:] = [shape for shape in ring.shapes if shape.layer != "nwell"]

    gds = build_gds(tmp_path, "n", edit=drop_nwell)
    result = run_check(gds, write_expected(tmp_path / "ring.toml", kind="n"))
    assert result.returncode == 1
    for side in ("bottom", "top", "left", "right"):
        assert f"problem: {side} side: nwell 64/20 leaves" in result.stdout


def test_gap_in_tap_fails(tmp_path):
    def lift_left_tap(ring):
        # Lift the left side's tap 100 nm off the bottom side, within the end margin that
        # holds no cut, so that only the tap opens.
        sides = [shape for shape in ring.shapes if shape.layer == "psubdiff" and shape.rect.height > shape.rect.width]
        left = min(sides, key=lambda shape: shape.rect.x1)
        ring.shapes.remove(left)
        ring.add_rect("psubdiff", Rect(left.rect.x1, left.rect.y1 + 100, left.rect.x2, left.rect.y2))

    result = run_check(build_gds(tmp_path, edit=lift_left_tap), write_expected(tmp_path / "ring.toml"))
    assert result.returncode == 1
    assert "problem: left side: tap 65/44 leaves 0.0250 um2 uncovered within (3.000, 2.250)-(3.250, 2.350) um" \
        in result.stdout
    assert "FAIL, 1 problem" in result.stdout


def test_ring_without_met1_fails(tmp_path):
    def drop_met1(ring):
        ring.shapes[:] = [shape for shape in ring.shapes if shape.layer != "metal1"]

    result = run_check(build_gds(tmp_path, edit=drop_met1), write_expected(tmp_path / "ring.toml"))
    assert result.returncode == 1
    for side in ("bottom", "top", "left", "right"):
        assert f"problem: {side} side: met1 68/20 leaves" in result.stdout


def test_licon_fewer_fails(tmp_path):
    def drop_licon(ring):
        # drop one right side licon
        licons = [shape for shape in ring.shapes if shape.layer == "psubdiffcont"]
        ring.shapes.remove(max(licons, key=lambda shape: (shape.rect.x1, shape.rect.y1)))

    result = run_check(build_gds(tmp_path, edit=drop_licon), write_expected(tmp_path / "ring.toml"))
    assert result.returncode == 1
    assert "problem: right side: found 4 licon 66/44 cuts, expected 5" in result.stdout
    assert "FAIL, 1 problem" in result.stdout


def test_mcon_more_than_expected_fails(clean_gds, tmp_path):
    top = {"licon": 7, "mcon": 5}
    result = run_check(clean_gds, write_expected(tmp_path / "ring.toml", top=top))
    assert result.returncode == 1
    assert "problem: top side: found 6 mcon 67/44 cuts, expected 5" in result.stdout


def test_misplaced_outer_fails(clean_gds, tmp_path):
    result = run_check(clean_gds, write_expected(tmp_path / "ring.toml", outer=[3.0, 2.1, 5.58, 4.63]))
    assert result.returncode == 1
    assert "problem: bottom side: tap 65/44 leaves" in result.stdout
    assert "problem: licon 66/44 cut at (3.185, 2.040)-(3.355, 2.210) um crosses the edge of a side" \
        in result.stdout


def test_missing_gds_fails(tmp_path):
    result = run_check(tmp_path / "absent.gds", write_expected(tmp_path / "ring.toml"))
    assert result.returncode == 2
    assert "does not exist" in result.stderr
    assert "FAIL, the check could not run" in result.stdout


def test_unreadable_gds_fails(tmp_path):
    noise = tmp_path / "noise.gds"
    noise.write_bytes(random.Random(130).randbytes(4096))
    result = run_check(noise, write_expected(tmp_path / "ring.toml"))
    assert result.returncode == 2
    assert "KLayout cannot read" in result.stderr


@pytest.mark.parametrize("changes, message", [
    ({"width": None}, "missing width"),
    ({"kind": "q"}, "kind 'q' is not"),
    ({"kind": ["p"]}, "kind ['p'] is not"),
    ({"outer": [3.0, 2.0, 5.58]}, "is not four numbers"),
    ({"left": {"licon": "5", "mcon": 5}}, "licon = '5' is not a whole number"),
    ({"right": {"licon": 5}}, "[right] missing mcon"),
])
def test_malformed_expected_file_fails(clean_gds, tmp_path, changes, message):
    result = run_check(clean_gds, write_expected(tmp_path / "ring.toml", **changes))
    assert result.returncode == 2
    assert message in result.stderr


def test_unparsed_expected_file_fails(clean_gds, tmp_path):
    expected = tmp_path / "ring.toml"
    expected.write_text("kind = p\n")
    result = run_check(clean_gds, expected)
    assert result.returncode == 2
    assert "cannot read expected file" in result.stderr


def test_missing_cell_fails(clean_gds, tmp_path):
    result = run_check(clean_gds, write_expected(tmp_path / "ring.toml"), cell="absent")
    assert result.returncode == 2
    assert "no cell named absent" in result.stderr


def test_check_imports_as_a_module(clean_gds, tmp_path, monkeypatch):
    monkeypatch.syspath_prepend(str(SCRIPT.parent))
    import check_guard_ring

    assert check_guard_ring.check(clean_gds, TOP, write_expected(tmp_path / "ring.toml")) == []
    with pytest.raises(check_guard_ring.GuardRingCheckError, match="no cell named absent"):
        check_guard_ring.check(clean_gds, "absent", tmp_path / "ring.toml")
