"""Type out the schematics kept as device tables.

python3 xschem/typed_schematics.py
"""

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


# pins in port order with their direction, then the devices: name, model, W, L (um), d, g, s, b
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
}


def schematic(name: str, title: str, pins, devices) -> str:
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
    return "\n".join(header + wires + symbols + labels) + "\n"


def main() -> int:
    for name, table in SCHEMATICS.items():
        path = HERE / f"{name}.sch"
        path.write_text(schematic(name, table["title"], table["pins"], table["devices"]))
        print(f"typed_schematics: wrote {path}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
