"""Type out the schematics kept as device tables.

python3 xschem/typed_schematics.py
"""

import re
from pathlib import Path

HERE = Path(__file__).resolve().parent

DEVICE = '''C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}
W={width:g}
L={length:g}
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={model}
spiceprefix=X
}}'''

# symbol of each pin direction
PIN_SYMBOLS = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}


# latched inputs of the macro, in port order, and the tag in their device names
INPUTS = ["cs", "we", "addr0", "addr1", "addr2", "addr3"]
INPUT_TAGS = ["CS", "WE", "A0", "A1", "A2", "A3"]


def hold_delay(name: str, tag: str) -> list[tuple]:
    """Two long inverters from an input to its delayed node."""
    middle, delayed = f"{name}_middle", f"{name}_delayed"
    return [(f"MN{tag}1", "nfet_01v8", 0.42, 0.5, middle, name, "vss", "vss"),
            (f"MP{tag}1", "pfet_01v8", 0.84, 0.5, middle, name, "vdd", "vdd"),
            (f"MN{tag}2", "nfet_01v8", 0.42, 0.5, delayed, middle, "vss", "vss"),
            (f"MP{tag}2", "pfet_01v8", 0.84, 0.5, delayed, middle, "vdd", "vdd")]


# Pins in port order with their direction, then the devices: name, model, W, L (um), d, g, s, b.
# A table may also place instances of cells that have a symbol in this folder: name, cell, nets by pin.
SCHEMATICS = {
    "demo_matched_pair": {
        "title": "Interleaved nfet matched pair, a dummy at each end",
        "pins": [("ga", "in"), ("gb", "in"), ("da", "inout"), ("db", "inout"), ("s", "inout"), ("vss", "inout")],
        "devices": [
            ("MD1", "nfet_01v8", 1, 0.3, "da", "vss", "da", "vss"),
            ("MA1", "nfet_01v8", 1, 0.3, "da", "ga", "s", "vss"),
            ("MB1", "nfet_01v8", 1, 0.3, "db", "gb", "s", "vss"),
            ("MA2", "nfet_01v8", 1, 0.3, "da", "ga", "s", "vss"),
            ("MB2", "nfet_01v8", 1, 0.3, "db", "gb", "s", "vss"),
            ("MD2", "nfet_01v8", 1, 0.3, "db", "vss", "db", "vss"),
        ],
    },
    "demo_matched_pair_abba": {
        "title": "Common-centroid nfet matched pair, a dummy at each end",
        "pins": [("ga", "in"), ("gb", "in"), ("da", "inout"), ("db", "inout"), ("s", "inout"), ("vss", "inout")],
        "devices": [
            ("MD1", "nfet_01v8", 1, 0.3, "da", "vss", "da", "vss"),
            ("MA1", "nfet_01v8", 1, 0.3, "da", "ga", "s", "vss"),
            ("MB1", "nfet_01v8", 1, 0.3, "db", "gb", "s", "vss"),
            ("MB2", "nfet_01v8", 1, 0.3, "db", "gb", "s", "vss"),
            ("MA2", "nfet_01v8", 1, 0.3, "da", "ga", "s", "vss"),
            ("MD2", "nfet_01v8", 1, 0.3, "da", "vss", "da", "vss"),
        ],
    },
    "sense_amplifier": {
        "title": "Latch-type sense amplifier with PMOS isolation; the latch nodes are the outputs",
        "pins": [("bl", "inout"), ("blb", "inout"), ("en", "in"), ("dout", "out"), ("doutb", "out"),
                 ("vdd", "inout"), ("vss", "inout")],
        "devices": [
            # input pair as two mirrored halves, A B then B A, each with a shorted dummy
            # at both ends, so that dout and doutb carry the same regions
            ("MND1", "nfet_01v8", 3, 0.3, "dout", "vss", "dout", "vss"),
            ("MNA1", "nfet_01v8", 3, 0.3, "dout", "doutb", "tail", "vss"),
            ("MNB1", "nfet_01v8", 3, 0.3, "doutb", "dout", "tail", "vss"),
            ("MND2", "nfet_01v8", 3, 0.3, "doutb", "vss", "doutb", "vss"),
            ("MND3", "nfet_01v8", 3, 0.3, "doutb", "vss", "doutb", "vss"),
            ("MNB2", "nfet_01v8", 3, 0.3, "doutb", "dout", "tail", "vss"),
            ("MNA2", "nfet_01v8", 3, 0.3, "dout", "doutb", "tail", "vss"),
            ("MND4", "nfet_01v8", 3, 0.3, "dout", "vss", "dout", "vss"),
            # latch pull-ups drawn the same way, the dummies held off by vdd
            ("MPD1", "pfet_01v8", 0.42, 0.15, "dout", "vdd", "dout", "vdd"),
            ("MPA1", "pfet_01v8", 0.42, 0.15, "dout", "doutb", "vdd", "vdd"),
            ("MPB1", "pfet_01v8", 0.42, 0.15, "doutb", "dout", "vdd", "vdd"),
            ("MPD2", "pfet_01v8", 0.42, 0.15, "doutb", "vdd", "doutb", "vdd"),
            ("MPD3", "pfet_01v8", 0.42, 0.15, "doutb", "vdd", "doutb", "vdd"),
            ("MPB2", "pfet_01v8", 0.42, 0.15, "doutb", "dout", "vdd", "vdd"),
            ("MPA2", "pfet_01v8", 0.42, 0.15, "dout", "doutb", "vdd", "vdd"),
            ("MPD4", "pfet_01v8", 0.42, 0.15, "dout", "vdd", "dout", "vdd"),
            # isolation from the bitlines, open while en is low
            ("MI1a", "pfet_01v8", 0.84, 0.15, "dout", "en", "bl", "vdd"),
            ("MI1b", "pfet_01v8", 0.84, 0.15, "dout", "en", "bl", "vdd"),
            ("MI2a", "pfet_01v8", 0.84, 0.15, "doutb", "en", "blb", "vdd"),
            ("MI2b", "pfet_01v8", 0.84, 0.15, "doutb", "en", "blb", "vdd"),
            # footer, fired by en
            ("MFa", "nfet_01v8", 1, 0.15, "tail", "en", "vss", "vss"),
            ("MFb", "nfet_01v8", 1, 0.15, "tail", "en", "vss", "vss"),
        ],
    },
    "precharge": {
        "title": "Bitline precharge and equaliser, on while precharge_b is low",
        "pins": [("bl", "inout"), ("blb", "inout"), ("precharge_b", "in"), ("vdd", "inout")],
        "devices": [
            ("MP1", "pfet_01v8", 1, 0.15, "bl", "precharge_b", "vdd", "vdd"),
            ("MP2", "pfet_01v8", 1, 0.15, "blb", "precharge_b", "vdd", "vdd"),
            ("MPE", "pfet_01v8", 1, 0.15, "bl", "precharge_b", "blb", "vdd"),
        ],
    },
    "write_driver": {
        "title": "Write driver: two series nfets on each bitline, the data complement made inside",
        "pins": [("bl", "inout"), ("blb", "inout"), ("din", "in"), ("write_pulse", "in"),
                 ("vdd", "inout"), ("vss", "inout")],
        "devices": [
            # data complement
            ("MNI", "nfet_01v8", 0.42, 0.15, "din_b", "din", "vss", "vss"),
            ("MPI", "pfet_01v8", 0.84, 0.15, "din_b", "din", "vdd", "vdd"),
            # bl falls when din is low, blb when din is high
            ("MN1", "nfet_01v8", 3, 0.15, "bl", "write_pulse", "bl_stack", "vss"),
            ("MN2", "nfet_01v8", 3, 0.15, "bl_stack", "din_b", "vss", "vss"),
            ("MN3", "nfet_01v8", 3, 0.15, "blb", "write_pulse", "blb_stack", "vss"),
            ("MN4", "nfet_01v8", 3, 0.15, "blb_stack", "din", "vss", "vss"),
        ],
    },
    "data_latch": {
        "title": "Transmission-gate latch, transparent while latch_enable_b is low",
        "pins": [("d", "in"), ("latch_enable_b", "in"), ("q", "out"), ("vdd", "inout"), ("vss", "inout")],
        "devices": [
            # enable of the nfet side
            ("MNE", "nfet_01v8", 0.42, 0.15, "latch_enable", "latch_enable_b", "vss", "vss"),
            ("MPE", "pfet_01v8", 0.84, 0.15, "latch_enable", "latch_enable_b", "vdd", "vdd"),
            # input gate
            ("MNT", "nfet_01v8", 0.42, 0.15, "store", "latch_enable", "d", "vss"),
            ("MPT", "pfet_01v8", 0.42, 0.15, "store", "latch_enable_b", "d", "vdd"),
            # storage inverter
            ("MNF", "nfet_01v8", 0.42, 0.15, "store_b", "store", "vss", "vss"),
            ("MPF", "pfet_01v8", 0.84, 0.15, "store_b", "store", "vdd", "vdd"),
            # keeper, a clocked inverter that drives store while the latch is closed
            ("MPK1", "pfet_01v8", 0.42, 0.15, "keep_p", "store_b", "vdd", "vdd"),
            ("MPK2", "pfet_01v8", 0.42, 0.15, "store", "latch_enable", "keep_p", "vdd"),
            ("MNK2", "nfet_01v8", 0.42, 0.15, "store", "latch_enable_b", "keep_n", "vss"),
            ("MNK1", "nfet_01v8", 0.42, 0.15, "keep_n", "store_b", "vss", "vss"),
            # output
            ("MNO", "nfet_01v8", 0.42, 0.15, "q", "store_b", "vss", "vss"),
            ("MPO", "pfet_01v8", 0.84, 0.15, "q", "store_b", "vdd", "vdd"),
        ],
    },
    "output_latch": {
        "title": "Output latch: NAND set-reset latch set by sense_enable and not db, reset by sense_enable and not d",
        "pins": [("d", "in"), ("db", "in"), ("sense_enable", "in"), ("q", "out"), ("vdd", "inout"), ("vss", "inout")],
        "devices": [
            # one gate input on each amplifier output
            ("MN1", "nfet_01v8", 0.42, 0.15, "d_n", "d", "vss", "vss"),
            ("MP1", "pfet_01v8", 0.84, 0.15, "d_n", "d", "vdd", "vdd"),
            ("MN2", "nfet_01v8", 0.42, 0.15, "db_n", "db", "vss", "vss"),
            ("MP2", "pfet_01v8", 0.84, 0.15, "db_n", "db", "vdd", "vdd"),
            # set and reset, gated by the sense enable
            ("MNS1", "nfet_01v8", 0.84, 0.15, "set_b", "sense_enable", "set_stack", "vss"),
            ("MNS2", "nfet_01v8", 0.84, 0.15, "set_stack", "db_n", "vss", "vss"),
            ("MPS1", "pfet_01v8", 0.84, 0.15, "set_b", "sense_enable", "vdd", "vdd"),
            ("MPS2", "pfet_01v8", 0.84, 0.15, "set_b", "db_n", "vdd", "vdd"),
            ("MNR1", "nfet_01v8", 0.84, 0.15, "reset_b", "sense_enable", "reset_stack", "vss"),
            ("MNR2", "nfet_01v8", 0.84, 0.15, "reset_stack", "d_n", "vss", "vss"),
            ("MPR1", "pfet_01v8", 0.84, 0.15, "reset_b", "sense_enable", "vdd", "vdd"),
            ("MPR2", "pfet_01v8", 0.84, 0.15, "reset_b", "d_n", "vdd", "vdd"),
            # cross-coupled NAND pair
            ("MNL1", "nfet_01v8", 0.84, 0.15, "held", "set_b", "held_stack", "vss"),
            ("MNL2", "nfet_01v8", 0.84, 0.15, "held_stack", "held_b", "vss", "vss"),
            ("MPL1", "pfet_01v8", 0.84, 0.15, "held", "set_b", "vdd", "vdd"),
            ("MPL2", "pfet_01v8", 0.84, 0.15, "held", "held_b", "vdd", "vdd"),
            ("MNM1", "nfet_01v8", 0.84, 0.15, "held_b", "reset_b", "held_b_stack", "vss"),
            ("MNM2", "nfet_01v8", 0.84, 0.15, "held_b_stack", "held", "vss", "vss"),
            ("MPM1", "pfet_01v8", 0.84, 0.15, "held_b", "reset_b", "vdd", "vdd"),
            ("MPM2", "pfet_01v8", 0.84, 0.15, "held_b", "held", "vdd", "vdd"),
            # output driver for dout
            ("MNQ", "nfet_01v8", 1, 0.15, "q", "held_b", "vss", "vss"),
            ("MPQ", "pfet_01v8", 2, 0.15, "q", "held_b", "vdd", "vdd"),
        ],
    },
    "row_driver_pair": {
        "title": "Two rows of the decoder: a NAND2 of the select and group lines and a word-line driver each",
        "pins": [("select0", "in"), ("select1", "in"), ("group", "in"), ("wl0", "out"), ("wl1", "out"),
                 ("vdd", "inout"), ("vss", "inout")],
        "devices": [
            # row 0: NAND2 with the select line next to the output
            ("MN0A", "nfet_01v8", 1, 0.15, "wl0_b", "select0", "stack0", "vss"),
            ("MN0B", "nfet_01v8", 1, 0.15, "stack0", "group", "vss", "vss"),
            ("MP0A", "pfet_01v8", 1, 0.15, "wl0_b", "select0", "vdd", "vdd"),
            ("MP0B", "pfet_01v8", 1, 0.15, "wl0_b", "group", "vdd", "vdd"),
            # row 0: word-line driver
            ("MN0D", "nfet_01v8", 1.5, 0.15, "wl0", "wl0_b", "vss", "vss"),
            ("MP0D1", "pfet_01v8", 1.5, 0.15, "wl0", "wl0_b", "vdd", "vdd"),
            ("MP0D2", "pfet_01v8", 1.5, 0.15, "wl0", "wl0_b", "vdd", "vdd"),
            # row 1: NAND2 with the select line next to the output
            ("MN1A", "nfet_01v8", 1, 0.15, "wl1_b", "select1", "stack1", "vss"),
            ("MN1B", "nfet_01v8", 1, 0.15, "stack1", "group", "vss", "vss"),
            ("MP1A", "pfet_01v8", 1, 0.15, "wl1_b", "select1", "vdd", "vdd"),
            ("MP1B", "pfet_01v8", 1, 0.15, "wl1_b", "group", "vdd", "vdd"),
            # row 1: word-line driver
            ("MN1D", "nfet_01v8", 1.5, 0.15, "wl1", "wl1_b", "vss", "vss"),
            ("MP1D1", "pfet_01v8", 1.5, 0.15, "wl1", "wl1_b", "vdd", "vdd"),
            ("MP1D2", "pfet_01v8", 1.5, 0.15, "wl1", "wl1_b", "vdd", "vdd"),
        ],
    },
    "predecoder": {
        "title": "2-to-4 predecoder: out i is high while a1 a0 equals i",
        "pins": [("a0", "in"), ("a1", "in"), ("out0", "out"), ("out1", "out"),
                 ("out2", "out"), ("out3", "out"), ("vdd", "inout"), ("vss", "inout")],
        "devices": [
            # address complements
            ("MNI0", "nfet_01v8", 0.42, 0.15, "a0_b", "a0", "vss", "vss"),
            ("MPI0", "pfet_01v8", 0.84, 0.15, "a0_b", "a0", "vdd", "vdd"),
            ("MNI1", "nfet_01v8", 0.42, 0.15, "a1_b", "a1", "vss", "vss"),
            ("MPI1", "pfet_01v8", 0.84, 0.15, "a1_b", "a1", "vdd", "vdd"),
            # output 0: NAND2, then the line driver
            ("MN0A", "nfet_01v8", 0.84, 0.15, "out0_b", "a0_b", "stack0", "vss"),
            ("MN0B", "nfet_01v8", 0.84, 0.15, "stack0", "a1_b", "vss", "vss"),
            ("MP0A", "pfet_01v8", 0.84, 0.15, "out0_b", "a0_b", "vdd", "vdd"),
            ("MP0B", "pfet_01v8", 0.84, 0.15, "out0_b", "a1_b", "vdd", "vdd"),
            ("MN0O", "nfet_01v8", 0.84, 0.15, "out0", "out0_b", "vss", "vss"),
            ("MP0O", "pfet_01v8", 1.68, 0.15, "out0", "out0_b", "vdd", "vdd"),
            # output 1: NAND2, then the line driver
            ("MN1A", "nfet_01v8", 0.84, 0.15, "out1_b", "a0", "stack1", "vss"),
            ("MN1B", "nfet_01v8", 0.84, 0.15, "stack1", "a1_b", "vss", "vss"),
            ("MP1A", "pfet_01v8", 0.84, 0.15, "out1_b", "a0", "vdd", "vdd"),
            ("MP1B", "pfet_01v8", 0.84, 0.15, "out1_b", "a1_b", "vdd", "vdd"),
            ("MN1O", "nfet_01v8", 0.84, 0.15, "out1", "out1_b", "vss", "vss"),
            ("MP1O", "pfet_01v8", 1.68, 0.15, "out1", "out1_b", "vdd", "vdd"),
            # output 2: NAND2, then the line driver
            ("MN2A", "nfet_01v8", 0.84, 0.15, "out2_b", "a0_b", "stack2", "vss"),
            ("MN2B", "nfet_01v8", 0.84, 0.15, "stack2", "a1", "vss", "vss"),
            ("MP2A", "pfet_01v8", 0.84, 0.15, "out2_b", "a0_b", "vdd", "vdd"),
            ("MP2B", "pfet_01v8", 0.84, 0.15, "out2_b", "a1", "vdd", "vdd"),
            ("MN2O", "nfet_01v8", 0.84, 0.15, "out2", "out2_b", "vss", "vss"),
            ("MP2O", "pfet_01v8", 1.68, 0.15, "out2", "out2_b", "vdd", "vdd"),
            # output 3: NAND2, then the line driver
            ("MN3A", "nfet_01v8", 0.84, 0.15, "out3_b", "a0", "stack3", "vss"),
            ("MN3B", "nfet_01v8", 0.84, 0.15, "stack3", "a1", "vss", "vss"),
            ("MP3A", "pfet_01v8", 0.84, 0.15, "out3_b", "a0", "vdd", "vdd"),
            ("MP3B", "pfet_01v8", 0.84, 0.15, "out3_b", "a1", "vdd", "vdd"),
            ("MN3O", "nfet_01v8", 0.84, 0.15, "out3", "out3_b", "vss", "vss"),
            ("MP3O", "pfet_01v8", 1.68, 0.15, "out3", "out3_b", "vdd", "vdd"),
        ],
    },
    "predecoder_gated": {
        "title": "Gated 2-to-4 predecoder: out i is high while access is high and a1 a0 equals i",
        "pins": [("a0", "in"), ("a1", "in"), ("access", "in"), ("out0", "out"), ("out1", "out"),
                 ("out2", "out"), ("out3", "out"), ("vdd", "inout"), ("vss", "inout")],
        "devices": [
            # address complements
            ("MNI0", "nfet_01v8", 0.42, 0.15, "a0_b", "a0", "vss", "vss"),
            ("MPI0", "pfet_01v8", 0.84, 0.15, "a0_b", "a0", "vdd", "vdd"),
            ("MNI1", "nfet_01v8", 0.42, 0.15, "a1_b", "a1", "vss", "vss"),
            ("MPI1", "pfet_01v8", 0.84, 0.15, "a1_b", "a1", "vdd", "vdd"),
            # output 0: NAND3 with access next to the output, then the line driver
            ("MN0A", "nfet_01v8", 2, 0.15, "out0_b", "access", "stack0a", "vss"),
            ("MN0B", "nfet_01v8", 2, 0.15, "stack0a", "a0_b", "stack0b", "vss"),
            ("MN0C", "nfet_01v8", 2, 0.15, "stack0b", "a1_b", "vss", "vss"),
            ("MP0A", "pfet_01v8", 1, 0.15, "out0_b", "access", "vdd", "vdd"),
            ("MP0B", "pfet_01v8", 1, 0.15, "out0_b", "a0_b", "vdd", "vdd"),
            ("MP0C", "pfet_01v8", 1, 0.15, "out0_b", "a1_b", "vdd", "vdd"),
            ("MN0O", "nfet_01v8", 2, 0.15, "out0", "out0_b", "vss", "vss"),
            ("MP0Oa", "pfet_01v8", 2, 0.15, "out0", "out0_b", "vdd", "vdd"),
            ("MP0Ob", "pfet_01v8", 2, 0.15, "out0", "out0_b", "vdd", "vdd"),
            # output 1: NAND3 with access next to the output, then the line driver
            ("MN1A", "nfet_01v8", 2, 0.15, "out1_b", "access", "stack1a", "vss"),
            ("MN1B", "nfet_01v8", 2, 0.15, "stack1a", "a0", "stack1b", "vss"),
            ("MN1C", "nfet_01v8", 2, 0.15, "stack1b", "a1_b", "vss", "vss"),
            ("MP1A", "pfet_01v8", 1, 0.15, "out1_b", "access", "vdd", "vdd"),
            ("MP1B", "pfet_01v8", 1, 0.15, "out1_b", "a0", "vdd", "vdd"),
            ("MP1C", "pfet_01v8", 1, 0.15, "out1_b", "a1_b", "vdd", "vdd"),
            ("MN1O", "nfet_01v8", 2, 0.15, "out1", "out1_b", "vss", "vss"),
            ("MP1Oa", "pfet_01v8", 2, 0.15, "out1", "out1_b", "vdd", "vdd"),
            ("MP1Ob", "pfet_01v8", 2, 0.15, "out1", "out1_b", "vdd", "vdd"),
            # output 2: NAND3 with access next to the output, then the line driver
            ("MN2A", "nfet_01v8", 2, 0.15, "out2_b", "access", "stack2a", "vss"),
            ("MN2B", "nfet_01v8", 2, 0.15, "stack2a", "a0_b", "stack2b", "vss"),
            ("MN2C", "nfet_01v8", 2, 0.15, "stack2b", "a1", "vss", "vss"),
            ("MP2A", "pfet_01v8", 1, 0.15, "out2_b", "access", "vdd", "vdd"),
            ("MP2B", "pfet_01v8", 1, 0.15, "out2_b", "a0_b", "vdd", "vdd"),
            ("MP2C", "pfet_01v8", 1, 0.15, "out2_b", "a1", "vdd", "vdd"),
            ("MN2O", "nfet_01v8", 2, 0.15, "out2", "out2_b", "vss", "vss"),
            ("MP2Oa", "pfet_01v8", 2, 0.15, "out2", "out2_b", "vdd", "vdd"),
            ("MP2Ob", "pfet_01v8", 2, 0.15, "out2", "out2_b", "vdd", "vdd"),
            # output 3: NAND3 with access next to the output, then the line driver
            ("MN3A", "nfet_01v8", 2, 0.15, "out3_b", "access", "stack3a", "vss"),
            ("MN3B", "nfet_01v8", 2, 0.15, "stack3a", "a0", "stack3b", "vss"),
            ("MN3C", "nfet_01v8", 2, 0.15, "stack3b", "a1", "vss", "vss"),
            ("MP3A", "pfet_01v8", 1, 0.15, "out3_b", "access", "vdd", "vdd"),
            ("MP3B", "pfet_01v8", 1, 0.15, "out3_b", "a0", "vdd", "vdd"),
            ("MP3C", "pfet_01v8", 1, 0.15, "out3_b", "a1", "vdd", "vdd"),
            ("MN3O", "nfet_01v8", 2, 0.15, "out3", "out3_b", "vss", "vss"),
            ("MP3Oa", "pfet_01v8", 2, 0.15, "out3", "out3_b", "vdd", "vdd"),
            ("MP3Ob", "pfet_01v8", 2, 0.15, "out3", "out3_b", "vdd", "vdd"),
        ],
    },
    "access_control": {
        "title": "Access control: a one-shot on the rising clk edge with cs sets the access, reset ends it",
        "pins": [("clk", "in"), ("cs_l", "in"), ("we_l", "in"), ("reset", "in"), ("access", "out"),
                 ("precharge_b", "out"), ("write_pulse", "out"), ("latch_enable_b", "out"),
                 ("vdd", "inout"), ("vss", "inout")],
        "devices": [
            # clock inverter
            ("MNC", "nfet_01v8", 1, 0.15, "clk_b", "clk", "vss", "vss"),
            ("MPC", "pfet_01v8", 2, 0.15, "clk_b", "clk", "vdd", "vdd"),
            # one-shot delay, long devices
            ("MND1", "nfet_01v8", 0.42, 0.5, "delay", "clk_b", "vss", "vss"),
            ("MPD1", "pfet_01v8", 0.84, 0.5, "delay", "clk_b", "vdd", "vdd"),
            ("MND2", "nfet_01v8", 0.42, 0.5, "late_b", "delay", "vss", "vss"),
            ("MPD2", "pfet_01v8", 0.84, 0.5, "late_b", "delay", "vdd", "vdd"),
            # set: low from the rising clk edge until late_b falls, while cs_l is high
            ("MNS1", "nfet_01v8", 1, 0.15, "set_b", "clk", "set_stack1", "vss"),
            ("MNS2", "nfet_01v8", 1, 0.15, "set_stack1", "late_b", "set_stack2", "vss"),
            ("MNS3", "nfet_01v8", 1, 0.15, "set_stack2", "cs_l", "vss", "vss"),
            ("MPS1", "pfet_01v8", 0.84, 0.15, "set_b", "clk", "vdd", "vdd"),
            ("MPS2", "pfet_01v8", 0.84, 0.15, "set_b", "late_b", "vdd", "vdd"),
            ("MPS3", "pfet_01v8", 0.84, 0.15, "set_b", "cs_l", "vdd", "vdd"),
            # reset inverter
            ("MNR", "nfet_01v8", 0.42, 0.15, "reset_b", "reset", "vss", "vss"),
            ("MPR", "pfet_01v8", 0.84, 0.15, "reset_b", "reset", "vdd", "vdd"),
            # set-reset stage of two NAND2s
            ("MNL1A", "nfet_01v8", 1.5, 0.15, "state", "set_b", "state_stack", "vss"),
            ("MNL1B", "nfet_01v8", 1.5, 0.15, "state_stack", "state_b", "vss", "vss"),
            ("MPL1A", "pfet_01v8", 2, 0.15, "state", "set_b", "vdd", "vdd"),
            ("MPL1B", "pfet_01v8", 2, 0.15, "state", "state_b", "vdd", "vdd"),
            ("MNL2A", "nfet_01v8", 1.5, 0.15, "state_b", "state", "state_b_stack", "vss"),
            ("MNL2B", "nfet_01v8", 1.5, 0.15, "state_b_stack", "reset_b", "vss", "vss"),
            ("MPL2A", "pfet_01v8", 2, 0.15, "state_b", "state", "vdd", "vdd"),
            ("MPL2B", "pfet_01v8", 2, 0.15, "state_b", "reset_b", "vdd", "vdd"),
            # access buffer for the gated predecoder and the write gate
            ("MNA1", "nfet_01v8", 1, 0.15, "access_b", "state", "vss", "vss"),
            ("MPA1", "pfet_01v8", 2, 0.15, "access_b", "state", "vdd", "vdd"),
            ("MNA2a", "nfet_01v8", 1.5, 0.15, "access", "access_b", "vss", "vss"),
            ("MNA2b", "nfet_01v8", 1.5, 0.15, "access", "access_b", "vss", "vss"),
            ("MPA2a", "pfet_01v8", 2, 0.15, "access", "access_b", "vdd", "vdd"),
            ("MPA2b", "pfet_01v8", 2, 0.15, "access", "access_b", "vdd", "vdd"),
            ("MPA2c", "pfet_01v8", 2, 0.15, "access", "access_b", "vdd", "vdd"),
            # precharge_b, high during the access
            ("MNP1", "nfet_01v8", 0.84, 0.15, "precharge_1", "state_b", "vss", "vss"),
            ("MPP1", "pfet_01v8", 1.68, 0.15, "precharge_1", "state_b", "vdd", "vdd"),
            ("MNP2", "nfet_01v8", 1.5, 0.15, "precharge_2", "precharge_1", "vss", "vss"),
            ("MPP2a", "pfet_01v8", 1.5, 0.15, "precharge_2", "precharge_1", "vdd", "vdd"),
            ("MPP2b", "pfet_01v8", 1.5, 0.15, "precharge_2", "precharge_1", "vdd", "vdd"),
            ("MNP3a", "nfet_01v8", 1.5, 0.15, "precharge_b", "precharge_2", "vss", "vss"),
            ("MNP3b", "nfet_01v8", 1.5, 0.15, "precharge_b", "precharge_2", "vss", "vss"),
            ("MPP3a", "pfet_01v8", 2, 0.15, "precharge_b", "precharge_2", "vdd", "vdd"),
            ("MPP3b", "pfet_01v8", 2, 0.15, "precharge_b", "precharge_2", "vdd", "vdd"),
            ("MPP3c", "pfet_01v8", 2, 0.15, "precharge_b", "precharge_2", "vdd", "vdd"),
            # write pulse, the access and the latched we
            ("MNW1A", "nfet_01v8", 1.5, 0.15, "write_b", "access", "write_stack", "vss"),
            ("MNW1B", "nfet_01v8", 1.5, 0.15, "write_stack", "we_l", "vss", "vss"),
            ("MPW1A", "pfet_01v8", 1.5, 0.15, "write_b", "access", "vdd", "vdd"),
            ("MPW1B", "pfet_01v8", 1.5, 0.15, "write_b", "we_l", "vdd", "vdd"),
            ("MNW2a", "nfet_01v8", 2, 0.15, "write_pulse", "write_b", "vss", "vss"),
            ("MNW2b", "nfet_01v8", 2, 0.15, "write_pulse", "write_b", "vss", "vss"),
            ("MPW2a", "pfet_01v8", 2, 0.15, "write_pulse", "write_b", "vdd", "vdd"),
            ("MPW2b", "pfet_01v8", 2, 0.15, "write_pulse", "write_b", "vdd", "vdd"),
            ("MPW2c", "pfet_01v8", 2, 0.15, "write_pulse", "write_b", "vdd", "vdd"),
            ("MPW2d", "pfet_01v8", 2, 0.15, "write_pulse", "write_b", "vdd", "vdd"),
            # latch enable, high while clk is high or the access runs, buffered for the latches
            ("MNE1", "nfet_01v8", 1, 0.15, "enable_nand", "clk_b", "enable_stack", "vss"),
            ("MNE2", "nfet_01v8", 1, 0.15, "enable_stack", "state_b", "vss", "vss"),
            ("MPE1", "pfet_01v8", 1, 0.15, "enable_nand", "clk_b", "vdd", "vdd"),
            ("MPE2", "pfet_01v8", 1, 0.15, "enable_nand", "state_b", "vdd", "vdd"),
            ("MNE3", "nfet_01v8", 1, 0.15, "enable_mid", "enable_nand", "vss", "vss"),
            ("MPE3", "pfet_01v8", 2, 0.15, "enable_mid", "enable_nand", "vdd", "vdd"),
            ("MNE4a", "nfet_01v8", 2, 0.15, "latch_enable_b", "enable_mid", "vss", "vss"),
            ("MNE4b", "nfet_01v8", 2, 0.15, "latch_enable_b", "enable_mid", "vss", "vss"),
            ("MPE4a", "pfet_01v8", 2, 0.15, "latch_enable_b", "enable_mid", "vdd", "vdd"),
            ("MPE4b", "pfet_01v8", 2, 0.15, "latch_enable_b", "enable_mid", "vdd", "vdd"),
            ("MPE4c", "pfet_01v8", 2, 0.15, "latch_enable_b", "enable_mid", "vdd", "vdd"),
            ("MPE4d", "pfet_01v8", 2, 0.15, "latch_enable_b", "enable_mid", "vdd", "vdd"),
        ],
    },
    "input_latches": {
        "title": "Input latches: each input through a hold delay of two long inverters into a data_latch",
        "pins": [(name, "in") for name in INPUTS] + [("latch_enable_b", "in")]
                + [(f"{name}_l", "out") for name in INPUTS] + [("vdd", "inout"), ("vss", "inout")],
        "devices": [device for name, tag in zip(INPUTS, INPUT_TAGS) for device in hold_delay(name, tag)],
        "instances": [(f"X{tag}", "data_latch", {"d": f"{name}_delayed", "latch_enable_b": "latch_enable_b",
                                                  "q": f"{name}_l", "vdd": "vdd", "vss": "vss"})
                      for name, tag in zip(INPUTS, INPUT_TAGS)],
    },
}


def symbol_pins(cell: str) -> dict[str, tuple[float, float]]:
    """The pins of a symbol in this folder, each at the centre of its box."""
    pins = {}
    for line in (HERE / f"{cell}.sym").read_text().splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+)", line)
        if match:
            x1, y1, x2, y2 = (float(value) for value in match.groups()[:4])
            pins[match.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    if not pins:
        raise ValueError(f"{cell}.sym has no pins")
    return pins


def schematic(name: str, title: str, pins, devices, instances=()) -> str:
    header = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
              f"T {{{title} (generated by xschem/typed_schematics.py)}} 40 -460 0 0 0.5 0.5 {{}}"]
    wires, symbols, labels = [], [], []

    # list the pins in port order
    for index, (pin, direction) in enumerate(pins, start=1):
        symbols.append(f"C {{{PIN_SYMBOLS[direction]}}} 40 {-400 + 30 * index} 0 0 {{name=p{index} lab={pin}}}")

    # draw each device with a wire stub and a label on every terminal
    for index, (device, model, width, length, drain, gate, source, body) in enumerate(devices):
        x = 200 + 200 * (index % 8)
        y = -220 + 300 * (index // 8)
        pin_x = x + 20
        wires += [f"N {pin_x} {y - 30} {pin_x} {y - 60} {{lab={drain}}}",
                  f"N {pin_x} {y + 30} {pin_x} {y + 60} {{lab={source}}}",
                  f"N {x - 20} {y} {x - 40} {y} {{lab={gate}}}",
                  f"N {pin_x} {y} {pin_x + 40} {y} {{lab={body}}}"]
        symbols.append(DEVICE.format(model=model, x=x, y=y, name=device, width=width, length=length))
        for label_x, label_y, flip, net in ((pin_x, y - 60, 0, drain), (pin_x, y + 60, 0, source),
                                            (x - 40, y, 0, gate), (pin_x + 40, y, 1, body)):
            number = len(labels) + 1
            labels.append(f"C {{devices/lab_pin.sym}} {label_x} {label_y} 0 {flip} "
                          f"{{name=l{number} sig_type=std_logic lab={net}}}")

    # place each instance below the devices with a label on every pin
    rows = (len(devices) + 7) // 8
    for index, (instance, cell, nets) in enumerate(instances):
        x = 300 + 400 * (index % 4)
        y = -220 + 300 * rows + 300 * (index // 4)
        symbols.append(f"C {{{cell}.sym}} {x} {y} 0 0 {{name={instance}}}")
        cell_pins = symbol_pins(cell)
        if set(cell_pins) != set(nets):
            raise ValueError(f"{name}: {instance} connects {sorted(nets)}, {cell}.sym has {sorted(cell_pins)}")
        for pin, (pin_x, pin_y) in cell_pins.items():
            number = len(labels) + 1
            labels.append(f"C {{devices/lab_pin.sym}} {x + pin_x:g} {y + pin_y:g} 0 {int(pin_x > 0)} "
                          f"{{name=l{number} sig_type=std_logic lab={nets[pin]}}}")
    return "\n".join(header + wires + symbols + labels) + "\n"


def main() -> int:
    for name, table in SCHEMATICS.items():
        path = HERE / f"{name}.sch"
        path.write_text(schematic(name, table["title"], table["pins"], table["devices"], table.get("instances", ())))
        print(f"typed_schematics: wrote {path}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
