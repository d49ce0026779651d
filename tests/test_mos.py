"""MOS stack generator tests."""

import pytest

from alkali_lattice.primitives.mos import MosStack


@pytest.mark.parametrize("arguments, message", [
    (("nfet", 415, 150), "difftap.2"),
    (("nfet", 420, 145), "poly.1a"),
    (("nfet", 420, 150, 0), "fingers"),
    (("nfet", 423, 150), "grid"),
    (("nfet", 420, 152), "grid"),
    (("nmos", 420, 150), "device type"),
])
def test_invalid_input_raises(arguments, message):
    with pytest.raises(ValueError, match=message):
        MosStack(*arguments)


def test_three_fingers_alternate_source_and_drain():
    cell, terminals = MosStack("nfet", 840, 150, 3).build()
    diffusion = sorted([(rect.x1, net) for net in ("S", "D") for rect in terminals[net]])
    assert [net for _, net in diffusion] == ["S", "D", "S", "D"]
    assert len(terminals["G"]) == 3
    assert "B" not in terminals


@pytest.mark.parametrize("device", ["nfet", "pfet"])
def test_terminals_lie_inside_the_cell(device):
    cell, terminals = MosStack(device, 420, 150, 3, tap=True).build()
    box = cell.bbox()
    assert set(terminals) == {"G", "S", "D", "B"}
    for rects in terminals.values():
        assert all(box.contains(rect) for rect in rects)
