"""Matched pair demonstration cells."""

from __future__ import annotations

from alkali_lattice.layout import LayoutCell
from alkali_lattice.primitives.matched_pair import MatchedPair
from alkali_lattice.primitives.mos import TERMINAL_LAYER

# port order, the same as in xschem/demo_matched_pair.sch and demo_matched_pair_abba.sch
MATCHED_PAIR_DEMO_PORTS = ["ga", "gb", "da", "db", "s", "vss"]

# the pair's pins in port order; the body ring carries both B and DUMMY
MATCHED_PAIR_DEMO_NETS = ["G_A", "G_B", "D_A", "D_B", "S", "B"]


def _labelled(pair: MatchedPair, name: str) -> LayoutCell:
    cell = pair.build(name)

    # label the ports on the joining met1
    for port, net in zip(MATCHED_PAIR_DEMO_PORTS, MATCHED_PAIR_DEMO_NETS):
        cell.add_port(port, TERMINAL_LAYER, cell.pin(net).rects[0])
    return cell


def demo_matched_pair() -> LayoutCell:
    """The sense amplifier's input pair interleaved: nfet, two fingers each, W = 1000 nm, L = 300 nm."""
    pair = MatchedPair("nfet", width=1000, length=300, fingers=2, dummies=1, tap=True)
    return _labelled(pair, "demo_matched_pair")


def demo_matched_pair_abba() -> LayoutCell:
    """The same pair in the common-centroid order A B B A."""
    pair = MatchedPair("nfet", width=1000, length=300, fingers=2, common_centroid=True, dummies=1, tap=True)
    return _labelled(pair, "demo_matched_pair_abba")

