"""Column pair tests."""

import copy
import dataclasses

import pytest

from alkali_lattice.geometry import Rect
from sram import column_pair
from sram.column_pair import GAP_TIERS, WIDTH, amplifier_shapes, mirrored


@pytest.fixture(scope="module")
def builder():
    built = column_pair.PairBuilder(column_pair.leaves())
    built.build()
    return built


@pytest.fixture(scope="module")
def pair(builder):
    return builder.cell


@pytest.fixture(scope="module")
def amplifier(builder):
    return builder.parts.sense_amplifier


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


def test_even_bitlines_pass_the_upper_tier_as_mirror_images(pair, builder):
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


def test_tiers_stack_on_the_amplifier_height(builder, amplifier):
    height = amplifier.outline.height
    print("amplifier height:", height, "tiers at", builder.y_lower, builder.y_upper)
    assert builder.y_upper == builder.y_lower + height + GAP_TIERS
    assert builder.y_write == builder.y_upper + height + column_pair.GAP_BITLINES


def test_bands_over_the_tiers_stack_on_their_heights(builder):
    parts = builder.parts
    driver, precharge = parts.write_driver.outline.height, parts.precharge.outline.height
    print("write driver height:", driver, "bands at", builder.y_write, builder.y_precharge, builder.y_array)
    assert builder.y_precharge == builder.y_write + driver + column_pair.GAP_DRIVERS
    assert builder.y_array == builder.y_precharge + precharge + column_pair.GAP_ARRAY


def label_rect(cell, name, layer):
    found = [label.rect for label in cell.labels if label.text == name and label.layer == layer]
    assert found, (name, layer)
    return found[0]


def test_amplifier_shapes_match_its_labels_and_metal(amplifier):
    shapes = amplifier_shapes(amplifier)
    print(shapes)

    # bitline bars: the met1 port labels
    for line in ("bl", "blb"):
        bar = label_rect(amplifier, line, "metal1")
        assert shapes.bars[line] == (bar.x1, bar.x2), line
        assert bar.y1 < shapes.entry_y < bar.y2, line

    # output trunks: the two tall met3 shapes off the centre line
    trunks = sorted((shape.rect for shape in amplifier.shapes if shape.layer == "metal3"
                     and shape.rect.height > 5000 and shape.rect.x1 + shape.rect.x2 != WIDTH),
                    key=lambda rect: rect.x1)
    assert [((rect.x1, rect.x2), rect.y1) for rect in trunks] == [shapes.trunks["dout"], shapes.trunks["doutb"]]

    # enable bar above the outline, under the riser's top and across the pair's via at x = 4.4 um
    riser = label_rect(amplifier, "en", "metal3")
    assert shapes.enable[0] > amplifier.outline.y2 and shapes.enable[1] == riser.y2
    assert any(shape.layer == "metal3" and shape.rect.x1 < 4400 - 200 and shape.rect.x2 > 4400 + 200
               and (shape.rect.y1, shape.rect.y2) == shapes.enable for shape in amplifier.shapes)

    # supplies: the guard ring's bottom side and the loads' top bar, as labelled
    vss = label_rect(amplifier, "vss", "metal1")
    assert shapes.vss == ((vss.x1, vss.x2), (vss.y1, vss.y2))
    vdd = label_rect(amplifier, "vdd", "metal1")
    assert shapes.vdd_y == (vdd.y1, vdd.y2)


def test_tier_straps_land_on_both_amplifiers(pair, builder):
    shapes = builder.amplifier
    met1 = [shape.rect for shape in pair.flat_shapes() if shape.layer == "metal1"]
    for tier_y in (builder.y_lower, builder.y_upper):
        y1, y2 = shapes.vdd_y
        bars = [rect for rect in met1
                if (rect.y1, rect.y2) == (tier_y + y1, tier_y + y2) and 2000 < rect.width < WIDTH]
        print("tier", tier_y, "vdd strap over the load bars", bars)
        assert any(rect.x2 < WIDTH // 2 for rect in bars) and any(rect.x1 > WIDTH // 2 for rect in bars), tier_y


def with_terminal(cell, instance, pin, shift):
    """A copy of a placed cell with one terminal's joining rectangle moved up by shift."""
    garbled = copy.copy(cell)
    garbled.nets = {net: [dataclasses.replace(terminal, rects=(terminal.rects[0].moved(0, shift),)
                                              + terminal.rects[1:])
                          if (terminal.instance, terminal.pin) == (instance, pin) else terminal
                          for terminal in terminals]
                    for net, terminals in cell.nets.items()}
    return garbled


def test_uneven_bitline_bars_fail(amplifier):
    with pytest.raises(ValueError, match="bitline bars are not level"):
        amplifier_shapes(with_terminal(amplifier, "isolation_right", "S", 5))
    with pytest.raises(ValueError, match="bitline bars are not level"):
        amplifier_shapes(with_terminal(amplifier, "isolation_left", "S", 5))


def test_uneven_load_bars_fail(amplifier):
    with pytest.raises(ValueError, match="top bars are not level"):
        amplifier_shapes(with_terminal(amplifier, "load_right", "B", 5))


def test_amplifier_without_enable_route_fails(amplifier):
    garbled = copy.copy(amplifier)
    garbled.routed = [routed for routed in amplifier.routed if routed[0] != "en"]
    with pytest.raises(ValueError, match="no metal3 route of en"):
        amplifier_shapes(garbled)
