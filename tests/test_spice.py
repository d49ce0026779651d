"""SPICE parser tests."""

import re

import pytest

from alkali_lattice.spice import Instance, SpiceError, parse_spice, read_spice

NFET = "sky130_fd_pr__nfet_01v8"

INVERTER_PAIR = f"""\
* two inverters in a row
.subckt inv_pair in out vdd vss w=0.42
Xfirst in mid vdd vss inv l=0.15 $ first stage
xsecond mid out
+ vdd vss inv ; second stage
* a load on the middle net
M1 tail mid vss vss {NFET} w=0.42
+ l={{2*0.15}}
.ENDS inv_pair
.SubCkt inv a y vdd vss
mn y a vss vss {NFET} w=0.42 l=0.15
.ends
.end
"""


def fails(text, line, **options):
    """Parse text, check that it fails on line, and return the message."""
    with pytest.raises(SpiceError) as caught:
        parse_spice(text, **options)
    message = str(caught.value)
    assert message.startswith(f"<text>:{line}: "), message
    return message


def test_subcircuit_parses():
    library = parse_spice(INVERTER_PAIR)
    assert list(library.subcircuits) == ["inv_pair", "inv"]
    pair = library.subcircuits["inv_pair"]
    assert pair.ports == ["in", "out", "vdd", "vss"]
    assert pair.params == {"w": "0.42"}
    assert pair.line == 2
    assert pair.instances == [
        Instance("Xfirst", "X", ["in", "mid", "vdd", "vss"], "inv", {"l": "0.15"}, 3),
        Instance("xsecond", "X", ["mid", "out", "vdd", "vss"], "inv", {}, 4),
        Instance("M1", "M", ["tail", "mid", "vss", "vss"], NFET,
                 {"w": "0.42", "l": "{2*0.15}"}, 7),
    ]
    assert pair.nets() == ["in", "out", "vdd", "vss", "mid", "tail"]


def test_quoted_value_keeps_spaces():
    text = ".subckt a x\nX1 x b note='two words $ here' tag=\"c d\"\n.ends\n.subckt b p\n.ends\n"
    params = parse_spice(text).subcircuits["a"].instances[0].params
    assert params == {"note": "'two words $ here'", "tag": '"c d"'}


def test_cell_defined_later_is_known():
    text = ".subckt top x\nX1 x leaf\n.ends\n.subckt leaf p\n.ends\n"
    assert parse_spice(text).subcircuits["top"].instances[0].cell == "leaf"


def test_known_cell_is_accepted():
    text = f".subckt a d g s b\nX1 d g s b {NFET} w=0.42 l=0.15\n.ends\n"
    library = parse_spice(text, known_cells=[NFET])
    assert library.subcircuits["a"].instances[0].cell == NFET


def test_read_spice_names_the_file(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt a x\nR1 x y 1k\n.ends\n")
    with pytest.raises(SpiceError, match=f"^{re.escape(str(path))}:2: "):
        read_spice(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpiceError, match="cannot read"):
        read_spice(tmp_path / "absent.spice")


@pytest.mark.parametrize("element", ["R1 x y 1k", "C1 x y 1f", "V1 x 0 1.8", "Q1 x y z npn",
                                     "?1 x y"])
def test_other_element_fails(element):
    assert "not an X or M" in fails(f"* cell\n.subckt a x y\n{element}\n.ends\n", 3)


def test_mos_without_four_nets_fails():
    assert "four nets" in fails(f".subckt a d g s\nM1 d g s {NFET} w=1\n.ends\n", 2)


def test_instance_without_cell_fails():
    assert "no cell name" in fails(".subckt a x\nX1 w=1\n.ends\n", 2)


def test_parameter_without_name_fails():
    assert "no name" in fails(".subckt a x\n\nX1 x b =1\n.ends\n.subckt b p\n.ends\n", 3)


def test_parameter_without_value_fails():
    assert "no value" in fails(".subckt a x\nX1 x b w=\n.ends\n.subckt b p\n.ends\n", 2)


def test_name_after_parameter_fails():
    assert "follows a parameter" in fails(".subckt a x\nX1 x w=1 b\n.ends\n", 2)


def test_port_after_parameter_fails():
    assert "follows a parameter" in fails(".subckt a x w=1 y\n.ends\n", 1)


def test_params_keyword_fails():
    assert "params:" in fails(".subckt a x params: w=1\n.ends\n", 1)


def test_unclosed_quote_fails():
    assert "not closed" in fails(".subckt a x\nX1 x b note='open\n.ends\n", 2)


def test_unclosed_brace_fails():
    assert "not closed" in fails(".subckt a x\nX1 x b w={2*l\n.ends\n", 2)


def test_stray_brace_fails():
    assert "closing brace" in fails(".subckt a x\nX1 x b w=2}\n.ends\n", 2)


def test_error_in_continuation_reports_statement_line():
    message = fails(".subckt a x\nX1 x b\n+ note='open\n.ends\n", 2)
    assert "continuation line 3" in message


def test_subckt_without_name_fails():
    assert "no subcircuit name" in fails("* cell\n.subckt\n.ends\n", 2)


def test_nested_subckt_fails():
    assert "inside subcircuit a" in fails(".subckt a x\n.subckt b y\n.ends\n.ends\n", 2)


def test_ends_without_subckt_fails():
    assert "no open subcircuit" in fails(".subckt a x\n.ends\n.ends\n", 3)


def test_ends_with_other_name_fails():
    assert "does not close" in fails(".subckt a x\n.ends b\n", 2)


def test_open_subckt_at_end_fails():
    assert "has no .ends" in fails("* cell\n.subckt a x\nX1 x a\n", 2)


def test_end_inside_subckt_fails():
    assert "has no .ends" in fails(".subckt a x\n.end\n", 2)


def test_text_after_end_fails():
    assert "follows .end" in fails(".end\n.subckt a x\n.ends\n", 2)


@pytest.mark.parametrize("directive", [".include cells.spice", ".LIB models.lib tt",
                                       ".param w=1", ".global vdd"])
def test_other_directive_fails(directive):
    assert "not read" in fails(f".subckt a x\n.ends\n{directive}\n", 3)


def test_continuation_first_fails():
    assert "no statement before it" in fails("* cell\n+ x y\n", 2)


def test_instance_outside_subckt_fails():
    assert "outside any subcircuit" in fails("* cell\nX1 x a\n", 2)


def test_unknown_subcircuit_fails():
    message = fails(f".subckt a x\nX1 x {NFET}\nX2 x missing\n.ends\n", 3, known_cells=[NFET])
    assert "unknown subcircuit missing" in message


def test_subcircuit_name_is_case_sensitive():
    assert "unknown subcircuit Leaf" in fails(".subckt leaf p\n.ends\n.subckt a x\nX1 x Leaf\n"
                                              ".ends\n", 4)


def test_repeated_port_fails():
    assert "port x is listed twice" in fails(".subckt a x y x\n.ends\n", 1)


def test_repeated_instance_fails():
    assert "repeated" in fails(".subckt a x\nX1 x a\nX1 x a\n.ends\n", 3)


def test_repeated_parameter_fails():
    assert "given twice" in fails(".subckt a x\nX1 x a w=1 w=2\n.ends\n", 2)


def test_subcircuit_defined_twice_fails():
    assert "defined twice" in fails(".subckt a x\n.ends\n.subckt a y\n.ends\n", 3)


def test_wrong_net_count_fails():
    message = fails(".subckt leaf p q\n.ends\n.subckt a x\nX1 x leaf\n.ends\n", 4)
    assert "gives 1 nets to leaf, which has 2 ports" in message
