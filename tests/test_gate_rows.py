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
