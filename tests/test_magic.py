"""Batch Magic runner tests."""

import pytest

from alkali_lattice.geometry import ORIENTATIONS, Rect, Transform
from alkali_lattice.layout import LayoutCell
from alkali_lattice.magic import MagicError, run_magic



def test_missing_magic_binary_fails(tmp_path):
    script = tmp_path / "any.tcl"
    script.write_text("puts hello\n")
    with pytest.raises(MagicError, match="not on PATH"):
        run_magic(script, magic="nokit-magic-binary")


def test_missing_script_fails(tmp_path):
    with pytest.raises(MagicError, match="does not exist"):
        run_magic(tmp_path / "absent.tcl")


def test_missing_pdk_root_fails(tmp_path, monkeypatch):
    script = tmp_path / "any.tcl"
    script.write_text("puts hello\n")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MagicError, match="PDK_ROOT"):
        run_magic(script)


def test_garbled_tcl_fails(tmp_path):
    script = tmp_path / "garbled.tcl"
    script.write_text("box 0um 0um 1um 1um\npaint {metal1\nnot_a_magic_command 3\n")
    with pytest.raises(MagicError, match="garbled.tcl"):
        run_magic(script)


def test_unknown_command_fails(tmp_path):
    script = tmp_path / "unknown.tcl"
    script.write_text("load scratch\nnot_a_magic_command 3\n")
    with pytest.raises(MagicError, match="not_a_magic_command"):
        run_magic(script)


def test_unknown_layer_in_script_fails(tmp_path):
    script = tmp_path / "layer.tcl"
    script.write_text("load scratch -silent\nbox 0um 0um 1um 1um\npaint nokit_layer\n")
    with pytest.raises(MagicError, match="Unrecognized layer"):
        run_magic(script)


def test_unwritable_gds_fails(tmp_path):
    script = tmp_path / "gds.tcl"
    script.write_text(f"load scratch -silent\nbox 0um 0um 1um 1um\npaint metal1\n"
                      f"gds write {tmp_path}/absent/scratch.gds\n")
    with pytest.raises(MagicError, match="Cannot open"):
        run_magic(script)


def test_orientations_match_magic(tmp_path):
    # place an L-shaped child in every orientation and read Magic's bounding boxes back
    child = LayoutCell("child_l")
    child.add_rect("metal1", Rect(0, 0, 1000, 200))
    child.add_rect("metal1", Rect(0, 0, 200, 600))
    lines = []
    for orientation in ORIENTATIONS:
        parent = LayoutCell(f"parent_{orientation.lower()}")
        transform = Transform(orientation, 2000, 1000)
        parent.place(child, transform, "placed")
        lines.append(parent.magic_tcl())
        lines.append(f'puts "BOX {orientation} [lrange [box values] 0 3]"\n')
    lines.insert(0, "")
    script = tmp_path / "orient.tcl"
    script.write_text("".join(lines))
    output = run_magic(script)
    boxes = {}
    for line in output.splitlines():
        if line.startswith("BOX "):
            _, orientation, *values = line.split()
            # Magic reports internal units of 5 nm
            boxes[orientation] = Rect(*(int(v) * 5 for v in values))
    for orientation in ORIENTATIONS:
        expected = Transform(orientation, 2000, 1000).rect(Rect(0, 0, 1000, 600))
        assert boxes[orientation] == expected, orientation


def test_cell_writes_gds(tmp_path):
    cell = LayoutCell("small")
    cell.add_rect("metal1", Rect(0, 0, 1000, 300))
    cell.add_port("a", "metal1", Rect(0, 0, 300, 300))
    gds = tmp_path / "small.gds"
    script = tmp_path / "small.tcl"
    script.write_text(cell.magic_tcl(gds_path=str(gds), mag_dir=str(tmp_path)))
    run_magic(script)
    assert gds.stat().st_size > 200
    assert (tmp_path / "small.mag").is_file()


def test_second_write_into_the_same_folder_replaces_the_cells(tmp_path):
    # a parent saved once must not come back with its old instances on a rebuild
    child = LayoutCell("child_again")
    child.add_rect("metal1", Rect(0, 0, 1000, 200))
    parent = LayoutCell("parent_again")
    parent.place(child, Transform("R0", 0, 0), "placed")
    (tmp_path / "mag").mkdir()
    script = tmp_path / "again.tcl"
    script.write_text(parent.magic_tcl(gds_path=str(tmp_path / "again.gds"), mag_dir=str(tmp_path / "mag")))
    run_magic(script)
    run_magic(script)
    saved = (tmp_path / "mag" / "parent_again.mag").read_text()
    assert saved.count("use child_again") == 1


def test_cell_named_like_a_kit_cell_keeps_its_own_paint(tmp_path):
    # sky130_sram_macros on Magic's search path holds a write_driver of its own
    cell = LayoutCell("write_driver")
    cell.add_rect("metal1", Rect(0, 0, 1000, 300))
    gds = tmp_path / "write_driver.gds"
    script = tmp_path / "kit_name.tcl"
    script.write_text(cell.magic_tcl(gds_path=str(gds), mag_dir=str(tmp_path)))
    run_magic(script)
    assert _gds_boxes(gds) == [(0, 0, 1000, 300)]
    assert "GDS_FILE" not in (tmp_path / "write_driver.mag").read_text()


def _gds_boxes(path):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(path))
    region = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(68, 20)))
    scale = round(layout.dbu * 1000)
    return [(box.left * scale, box.bottom * scale, box.right * scale, box.top * scale)
            for box in (polygon.bbox() for polygon in region.each())]


def _gds_labels(path):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.add(shape.text.string)
    return found


def test_bus_names_reach_the_gds(tmp_path):
    cell = LayoutCell("bus")
    cell.add_rect("metal1", Rect(0, 0, 2000, 300))
    cell.add_port("addr[0]", "metal1", Rect(0, 0, 300, 300))
    cell.add_label("dout[15]", "metal1", Rect(600, 0, 900, 300))
    gds = tmp_path / "bus.gds"
    script = tmp_path / "bus.tcl"
    script.write_text(cell.magic_tcl(gds_path=str(gds), mag_dir=str(tmp_path)))
    run_magic(script)
    assert {"addr[0]", "dout[15]"} <= _gds_labels(gds)


def test_paths_with_spaces_are_written(tmp_path):
    folder = tmp_path / "with space"
    folder.mkdir()
    cell = LayoutCell("spaced")
    cell.add_rect("metal1", Rect(0, 0, 1000, 300))
    script = folder / "spaced.tcl"
    script.write_text(cell.magic_tcl(gds_path=str(folder / "spaced cell.gds"), mag_dir=str(folder)))
    run_magic(script)
    assert _gds_boxes(folder / "spaced cell.gds") == [(0, 0, 1000, 300)]
    assert (folder / "spaced.mag").is_file()
