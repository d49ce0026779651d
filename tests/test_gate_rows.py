"""Gate-row layout helper tests."""

import pytest

from sram.gate_rows import WIDTH_LIMIT, Column, Device, GateRows


def inverters(count: int) -> list[Column]:
    """A chain of inverters from in0 to in{count}."""
    return [Column(f"in{index}", Device(f"MN{index}", 420, f"in{index + 1}", "vss"),
                   Device(f"MP{index}", 840, f"in{index + 1}", "vdd")) for index in range(count)]


def rows(columns, bottom="vss", ports=("in0", "vdd", "vss")) -> GateRows:
    return GateRows("gate_rows_case", [columns], bottom, list(ports))


def test_nine_columns_fit_the_width():
    cell = rows(inverters(9)).build()
    assert cell.outline.x2 <= WIDTH_LIMIT


def test_ten_columns_are_refused():
    with pytest.raises(ValueError, match="over 10000 nm"):
        rows(inverters(10)).build()


def test_tracks_keep_crossing_risers_apart():
    # a NAND2's series node is tied in its row, so only the output rises
    columns = [Column("a", Device("MNB", 840, "stack", "vss"), Device("MPB", 840, "out", "vdd")),
               Column("b", Device("MNA", 840, "out", "stack"), Device("MPA", 840, "out", "vdd"))]
    layout = rows(columns, ports=("a", "b", "out", "vdd", "vss"))
    layout.build()
    assert "stack" not in layout.tiers[0].tracks
    assert sorted(layout.tiers[0].tracks) == ["a", "b", "out"]


def test_riser_order_cycle_is_refused():
    columns = [Column("a", Device("MN1", 420, "x", "vss"), Device("MP1", 840, "y", "vdd")),
               Column("b", Device("MN2", 420, "y", "vss"), Device("MP2", 840, "x", "vdd"))]
    with pytest.raises(ValueError, match="cycle"):
        rows(columns, ports=("a", "b", "vdd", "vss")).build()


def test_source_that_is_not_the_neighbour_drain_is_refused():
    columns = [Column("a", Device("MN1", 420, "x", "vss"), Device("MP1", 840, "x", "vdd")),
               Column("b", Device("MN2", 420, "y", "z"), Device("MP2", 840, "y", "vdd"))]
    with pytest.raises(ValueError, match="source z of MN2"):
        rows(columns, ports=("a", "b", "vdd", "vss")).build()


def test_garbled_bottom_supply_is_refused():
    with pytest.raises(ValueError, match="bottom supply"):
        rows(inverters(1), bottom="gnd")


def test_port_without_a_device_is_refused():
    with pytest.raises(ValueError, match="port ghost reaches no device"):
        rows(inverters(2), ports=("in0", "ghost", "vdd", "vss")).build()


def three_tiers(share: bool) -> GateRows:
    """Inverter chains whose nets cross tiers 0-1 and 1-2."""
    tiers = [inverters(2), [Column("in2", Device("MNX", 420, "mid", "vss"), Device("MPX", 840, "mid", "vdd"))],
             [Column("mid", Device("MNY", 420, "out", "vss"), Device("MPY", 840, "out", "vdd"))]]
    return GateRows("gate_rows_case", tiers, "vss", ["in0", "out", "vdd", "vss"], share_slots=share)


def test_verticals_meeting_in_a_tier_share_a_slot():
    print("building three tiers with and without shared slots")
    apart, shared = three_tiers(False), three_tiers(True)
    assert shared.build().outline.x2 < apart.build().outline.x2
    tracks = shared.tiers[1].tracks
    assert tracks["mid"] >= tracks["in2"] + 2


def test_port_floor_lifts_the_stub():
    print("building one tier with the port on track 0 and on track 2 or above")
    low = rows(inverters(2), ports=("in0", "in2", "vdd", "vss"))
    high = GateRows("gate_rows_case", [inverters(2)], "vss", ["in0", "in2", "vdd", "vss"], port_floor={0: 2})
    low.build()
    cell = high.build()
    assert min(low.tiers[0].tracks[net] for net in ("in0", "in2")) == 0
    assert all(high.tiers[0].tracks[net] >= 2 for net in ("in0", "in2"))
    assert cell.pin("in0").rects[0].y1 > low.cell.pin("in0").rects[0].y1


def test_even_finger_drain_reaches_its_riser():
    columns = [Column("a", Device("MN", 1000, "out", "vss", fingers=2), Device("MP", 1000, "out", "vdd", fingers=2))]
    layout = rows(columns, ports=("a", "out", "vdd", "vss"))
    cell = layout.build()
    riser_x = layout.tiers[0].columns[0].riser_x
    drains = [cell.instance(name).pin("D").rects[0] for name in ("MN", "MP")]
    metal = [shape.rect for shape in cell.flat_shapes() if shape.layer == "metal1"]
    for drain in drains:
        assert any(rect.x1 <= drain.x1 and rect.x2 >= riser_x and rect.y1 == drain.y1 and rect.y2 == drain.y2
                   for rect in metal)
