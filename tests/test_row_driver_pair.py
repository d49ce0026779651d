"""Row driver pair layout tests."""

import pytest

from conftest import layer_rects, typed_pins
from alkali_lattice.geometry import Rect
from sram.row_driver_pair import EAST_MARGIN, HEIGHT, WIDTH, build


@pytest.fixture(scope="module")
def cell():
    return build()


def test_outline_is_two_rows_tall_and_at_most_17_um_wide(cell):
    assert cell.outline == Rect(0, 0, WIDTH, HEIGHT)
    assert HEIGHT == 3130 and WIDTH % 5 == 0 and WIDTH <= 17000


def test_ports_follow_the_schematic(cell):
    assert cell.ports == typed_pins("row_driver_pair")
    assert all(pin.layer == "metal2" for pin in cell.pins.values())


def test_word_lines_and_vss_continue_the_array(cell):
    for name, span in (("wl0", (110, 370)), ("wl1", (2760, 3020))):
        (line,) = cell.pin(name).rects
        assert line.x2 == WIDTH and (line.y1, line.y2) == span
    assert cell.pin("vss").rects == (Rect(0, 1395, WIDTH, 1735),)


def test_inputs_are_stubs_on_the_west_edge_at_distinct_heights(cell):
    spans = []
    for name in ("select0", "select1", "group"):
        (stub,) = cell.pin(name).rects
        assert stub.x1 == 0 and stub.height >= 300
        spans.append((stub.y1, stub.y2))
    spans.sort()
    assert all(low[1] + 140 <= high[0] for low, high in zip(spans, spans[1:]))


def test_vdd_rails_span_the_cell_short_of_the_east_keep_out(cell):
    rails = cell.pin("vdd").rects
    assert len(rails) == 2 and all(rail.x1 == 0 and rail.x2 == WIDTH - EAST_MARGIN for rail in rails)
    assert sorted((rail.y1, rail.y2) for rail in rails) == [(540, 800), (2330, 2590)]


def test_no_met3_or_above(cell):
    for layer in ("via2", "metal3", "via3", "metal4"):
        assert not layer_rects(cell, layer)


def test_east_keep_out_holds_only_the_word_lines_and_vss(cell):
    exempt = {("metal2", cell.pin(name).rects[0]) for name in ("wl0", "wl1", "vss")}
    near = [(shape.layer, shape.rect) for shape in cell.flat_shapes()
            if shape.rect.x2 > WIDTH - EAST_MARGIN and (shape.layer, shape.rect) not in exempt]
    assert near == []


def test_only_the_nwell_band_crosses_the_top_and_bottom_edges(cell):
    crossing = {shape.layer for shape in cell.flat_shapes() if shape.rect.y1 < 0 or shape.rect.y2 > HEIGHT}
    assert crossing <= {"nwell"}
    bands = [rect for rect in layer_rects(cell, "nwell") if rect.y1 <= 0 and rect.y2 >= HEIGHT]
    assert len(bands) == 1 and bands[0].x1 >= 650 and bands[0].x2 <= WIDTH - EAST_MARGIN
    assert all(bands[0].contains(rect) or rect.y1 >= 0 and rect.y2 <= HEIGHT for rect in layer_rects(cell, "nwell"))


def test_both_kinds_of_tap_are_inside(cell):
    assert layer_rects(cell, "psubdiff") and layer_rects(cell, "nsubdiff")
