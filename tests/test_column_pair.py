"""Column pair tests."""

import pytest

from alkali_lattice.geometry import Rect
from sram import column_pair
from sram.column_pair import WIDTH, mirrored


@pytest.fixture(scope="module")
def pair():
    return column_pair.build()


def shapes(cell, layer):
    return [shape.rect for shape in cell.flat_shapes() if shape.layer == layer]


def labels(cell, name):
    return [label for label in cell.labels if label.text == name]


def test_ports_follow_the_schematic(pair):
    print("ports:", " ".join(pair.ports))
    assert pair.ports == column_pair.port_names()
    assert ".subckt column_pair" in column_pair.netlist()


def test_netlist_places_every_block_once_per_column():
    text = column_pair.netlist()
    assert text.count(" bitcell_6t\n") == 32
    for block in ("precharge", "write_driver", "data_latch", "sense_amplifier", "output_latch"):
        assert text.count(f" {block}\n") == 2, block


def test_pair_is_two_columns_wide(pair):
    assert pair.outline.x1 == 0 and pair.outline.x2 == WIDTH
    box = pair.bbox()
    assert box.x1 >= 0 and box.x2 <= WIDTH


def test_word_lines_reach_the_west_edge(pair):
    for row in range(column_pair.ROWS):
        found = labels(pair, f"wl{row}")
        assert found and found[0].rect.x1 == 0, row


def spans_width(rects) -> bool:
    """Whether rectangles that touch end to end cover the pair from x = 0 to its width."""
    reach = 0
    for rect in sorted(rects, key=lambda rect: rect.x1):
        if rect.x1 > reach:
            return False
        reach = max(reach, rect.x2)
    return reach >= WIDTH


def test_controls_and_supplies_reach_both_side_edges(pair):
    for name in ("precharge_b", "write_pulse", "sense_enable", "latch_enable_b", "vdd", "vss"):
        found = labels(pair, name)
        assert found, name

        # each labelled piece runs across the pair at the label's height
        for label in found:
            y = (label.rect.y1 + label.rect.y2) // 2
            level = [rect for rect in shapes(pair, label.layer) if rect.y1 <= y <= rect.y2]
            print(name, label.layer, y, "spans the pair:", spans_width(level))
            assert spans_width(level), (name, label)


def test_data_pins_sit_on_the_south_edge(pair):
    for name in ("din0", "din1", "dout0", "dout1"):
        found = labels(pair, name)
        assert found and found[0].rect.y1 == 0 and found[0].layer == "metal3", name


def test_even_bitlines_pass_the_upper_tier_as_mirror_images(pair):
    builder = column_pair.PairBuilder(column_pair.leaves())
    builder.build()
    tracks = builder.bitline_tracks
    assert tracks["blb0"][1] == WIDTH - tracks["bl0"][1]
    assert tracks["bl1"][1] == WIDTH - tracks["blb1"][1]

    # both even tracks run on met3 over the whole upper tier
    top = builder.y_upper + builder.parts.sense_amplifier.outline.height
    for line in ("bl0", "blb0"):
        x = tracks[line][1]
        over = [rect for rect in shapes(pair, "metal3")
                if rect.x1 < x < rect.x2 and rect.y1 <= builder.y_upper and rect.y2 >= top]
        assert over, line


def test_mirrored_span():
    assert mirrored((700, 1030)) == (WIDTH - 1030, WIDTH - 700)
    assert column_pair.column_span(1, (395, 625)) == (WIDTH - 625, WIDTH - 395)
    assert column_pair.column_span(0, (395, 625)) == (395, 625)


def test_no_metal_above_met4(pair):
    assert not shapes(pair, "metal5")
    assert isinstance(pair.outline, Rect)
