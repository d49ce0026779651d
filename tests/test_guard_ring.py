"""Guard ring generator tests."""

import pytest

from alkali_lattice.geometry import Rect
from alkali_lattice.primitives.guard_ring import GuardRing, surround
from alkali_lattice.primitives.mos import MosStack
from conftest import pin_rects

TAP = {"p": ("psubdiff", "psubdiffcont"), "n": ("nsubdiff", "nsubdiffcont")}


def _rects(cell, layer):
    return [shape.rect for shape in cell.shapes if shape.layer == layer]


def _side_of(inner, x, y):
    if y < inner.y1:
        return "bottom"
    if y > inner.y2:
        return "top"
    return "left" if x < inner.x1 else "right"


def _touch(a, b):
    x_overlap = min(a.x2, b.x2) - max(a.x1, b.x1)
    y_overlap = min(a.y2, b.y2) - max(a.y1, b.y1)
    return x_overlap >= 0 and y_overlap >= 0 and max(x_overlap, y_overlap) > 0


@pytest.mark.parametrize("kind", ["p", "n"])
def test_sides_close_the_ring_on_every_layer(kind):
    ring = GuardRing(kind, Rect(0, 0, 1000, 800))
    cell = ring.build()
    outer, width = ring.outer, ring.side_width
    corners = [Rect(x, y, x + width, y + width)
               for x in (outer.x1, outer.x2 - width) for y in (outer.y1, outer.y2 - width)]
    for layer in (TAP[kind][0], "locali", "metal1"):
        rects = _rects(cell, layer)
        sides = {_side_of(ring.inner, (r.x1 + r.x2) // 2, (r.y1 + r.y2) // 2): r for r in rects}
        assert len(rects) == len(sides) == 4
        assert all(any(r.contains(corner) for r in rects) for corner in corners)
        for vertical in ("left", "right"):
            assert _touch(sides[vertical], sides["bottom"]) and _touch(sides[vertical], sides["top"])


# Each side holds n = (L - 2 e - s) // p + 1 cuts: licon s = 170, p = 340, e = 170, so
# (L - 510) // 340 + 1; mcon s = 170, p = 360, e = 190, so (L - 550) // 360 + 1.
# Ring 1: p, inner 1130 x 850, width 250.
#   Bottom and top: L = 1130 + 2 * 250 = 1630, licon 1120 // 340 + 1 = 4, mcon 1080 // 360 + 1 = 4.
#   Left and right: L = 850, licon 340 // 340 + 1 = 2, mcon 300 // 360 + 1 = 1.
# Ring 2: n, inner 1260 x 1980, width 300.
#   Bottom and top: L = 1260 + 2 * 300 = 1860, licon 1350 // 340 + 1 = 4, mcon 1310 // 360 + 1 = 4.
#   Left and right: L = 1980, licon 1470 // 340 + 1 = 5, mcon 1430 // 360 + 1 = 4.
# The remainders 0 and 330 of licon and 0 and 350 of mcon sit at the edges of the
# floor, so an end margin 5 nm longer or shorter changes a count.
@pytest.mark.parametrize("ring, licons, mcons", [
    (GuardRing("p", Rect(0, 0, 1130, 850)), (4, 2), (4, 1)),
    (GuardRing("n", Rect(-500, 200, 760, 2180), width=300), (4, 5), (4, 4)),
])
def test_cut_count_per_side_follows_the_formula(ring, licons, mcons):
    cell = ring.build()
    for layer, (horizontal, vertical) in ((TAP[ring.kind][1], licons), ("viali", mcons)):
        counts = {"bottom": 0, "top": 0, "left": 0, "right": 0}
        for r in _rects(cell, layer):
            counts[_side_of(ring.inner, (r.x1 + r.x2) // 2, (r.y1 + r.y2) // 2)] += 1
        assert counts == {"bottom": horizontal, "top": horizontal, "left": vertical, "right": vertical}


@pytest.mark.parametrize("kind", ["p", "n"])
def test_ring_leaves_its_inner_rect_clear(kind):
    ring = GuardRing(kind, Rect(0, 0, 1000, 800))
    cell = ring.build()
    assert not any(s.rect.overlaps(ring.inner) for s in cell.shapes if s.layer != "nwell")


def test_surround_keeps_the_diffusion_spacing():
    device = MosStack("nfet", 840, 150, 2).build()
    cell = surround(device, "p")
    terminals = pin_rects(cell)
    diffusion = cell.instances[0].transform.rect(device.bbox(["ndiff"]))
    taps = _rects(cell, "psubdiff")
    assert len(terminals["ring"]) == 4
    assert all(not tap.overlaps(diffusion.grown(270)) for tap in taps)
    assert any(tap.overlaps(diffusion.grown(275)) for tap in taps)


@pytest.mark.parametrize("arguments, message", [
    (("x", Rect(0, 0, 1000, 1000)), "kind"),
    (("p", Rect(0, 0, 545, 1000)), "too small"),
    (("p", Rect(0, 0, 1000, 545)), "too small"),
    (("p", Rect(0, 0, 1000, 1000), 245), "below"),
])
def test_invalid_ring_raises(arguments, message):
    with pytest.raises(ValueError, match=message):
        GuardRing(*arguments)


def test_surround_refuses_what_an_n_ring_cannot_hold():
    device = MosStack("nfet", 840, 150).build()
    with pytest.raises(ValueError, match="nwell"):
        surround(device, "n")
    with pytest.raises(ValueError, match="kind"):
        surround(device, "q")


def test_n_ring_has_nwell_under_all_its_tap():
    cell = GuardRing("n", Rect(0, 0, 1000, 800)).build()
    wells = _rects(cell, "nwell")
    taps = _rects(cell, "nsubdiff")
    assert len(taps) == 4
    assert all(any(well.contains(tap.grown(180)) for well in wells) for tap in taps)
    assert not _rects(GuardRing("p", Rect(0, 0, 1000, 800)).build(), "nwell")


def test_pin_is_the_four_sides():
    ring = GuardRing("n", Rect(0, 0, 1000, 800))
    cell = ring.build()
    assert list(cell.pins) == ["ring"]
    assert cell.pin("ring").layer == "metal1"
    assert list(cell.pin("ring").rects) == list(ring.sides().values())


def test_surround_carries_the_enclosed_pins():
    device = MosStack("nfet", 840, 150, 2).build()
    cell = surround(device, "p")
    assert list(cell.pins) == ["ring", "G", "S", "D"]
    shift = cell.instance("enclosed").transform
    for net, pin in device.pins.items():
        assert cell.pin(net).rects == tuple(shift.rect(rect) for rect in pin.rects)
