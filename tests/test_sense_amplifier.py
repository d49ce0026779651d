"""Sense amplifier layout tests."""

import importlib.util
from pathlib import Path

import pytest

from sram.sense_amplifier import CELL_NAME, PORTS, WIDTH, build

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def cell():
    return build()


def test_ports_follow_the_schematic(cell):
    spec = importlib.util.spec_from_file_location("typed", ROOT / "xschem" / "typed_schematics.py")
    typed = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(typed)
    pins = [pin for pin, _ in typed.SCHEMATICS[CELL_NAME]["pins"]]
    assert cell.ports == PORTS == pins


def test_cell_fits_two_bitcell_columns(cell):
    box = cell.bbox()
    assert WIDTH == 2 * 5100
    assert 0 <= box.x1 and box.x2 <= WIDTH


def test_input_pair_reads_a_b_b_a(cell):
    # A fingers drive dout; their drain bars lie outside the B ones on both halves
    terminals = {(t.instance, t.pin): t for net in cell.nets.values() for t in net}
    centre = lambda rect: (rect.x1 + rect.x2) / 2
    left_a = terminals[("input_left", "D_A")].rects[1]
    left_b = terminals[("input_left", "D_B")].rects[1]
    right_b = terminals[("input_right", "D_B")].rects[1]
    right_a = terminals[("input_right", "D_A")].rects[1]
    assert centre(left_a) < centre(left_b) < centre(right_b) < centre(right_a)


def test_enable_rises_up_the_middle(cell):
    # the enable couples to both latch nodes alike only if its riser is on the axis
    risers = [shape.rect for shape in cell.shapes if shape.layer == "metal3" and shape.rect.height > 5000
              and shape.rect.x1 + shape.rect.x2 == WIDTH]
    assert risers, "no met3 riser on the centre line"


def test_latch_node_trunks_mirror_each_other(cell):
    trunks = sorted((shape.rect for shape in cell.shapes if shape.layer == "metal3" and shape.rect.height > 5000
                     and shape.rect.x1 + shape.rect.x2 != WIDTH), key=lambda rect: rect.x1)
    assert len(trunks) == 2 and trunks[0].x1 + trunks[1].x2 == WIDTH
