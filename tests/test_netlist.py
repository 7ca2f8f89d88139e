import itertools
import re
from pathlib import Path

import pytest

from epred.stage import netlist
from epred.stage.netlist import Geometry, NetlistError

TOY = Path(__file__).parent / "cases" / "netlist" / "toy_cells.spice"


def toy(name):
    return netlist.read_cell(name, TOY)


def toy_line(name, text):
    """Line number of `text` inside subcircuit `name` of the toy file."""
    inside = False
    for number, line in enumerate(TOY.read_text().splitlines(), 1):
        if line.startswith(f".subckt {name} "):
            inside = True
        elif inside and line.startswith(text):
            return number
    raise AssertionError(f"{text!r} not in {name}")


# LIBERTY EXPRESSIONS
# A small parser of its own, so the function strings are not judged by the
# evaluator that produced them.

def liberty_value(text, values):
    tokens = re.findall(r"[A-Za-z_]\w*|[!&|()]", text)
    assert "".join(tokens) == text.replace(" ", ""), f"unexpected characters in {text!r}"
    position = 0

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def peek():
        return tokens[position] if position < len(tokens) else None

    def either():
        value = both()
        while peek() == "|":
            take()
            value = both() | value
        return value

    def both():
        value = single()
        while peek() == "&":
            take()
            value = single() & value
        return value

    def single():
        token = take()
        if token == "!":
            return 1 - single()
        if token == "(":
            value = either()
            assert take() == ")"
            return value
        return values[token]

    result = either()
    assert position == len(tokens), f"trailing tokens in {text!r}"
    return result


HAND_FUNCTIONS = {
    "sg13g2_inv_1": ("Y", lambda v: 1 - v["A"]),
    "sg13g2_buf_1": ("X", lambda v: v["A"]),
    "sg13g2_buf_8": ("X", lambda v: v["A"]),
    "sg13g2_nand2_1": ("Y", lambda v: 1 - (v["A"] & v["B"])),
    "sg13g2_nand3_1": ("Y", lambda v: 1 - (v["A"] & v["B"] & v["C"])),
    "sg13g2_nor2_1": ("Y", lambda v: 1 - (v["A"] | v["B"])),
    "sg13g2_a21oi_1": ("Y", lambda v: 1 - ((v["A1"] & v["A2"]) | v["B1"])),
    "sg13g2_mux2_1": ("X", lambda v: v["A1"] if v["S"] else v["A0"]),
    "sg13g2_xor2_1": ("X", lambda v: v["A"] ^ v["B"]),
}


def test_liberty_value_parser():
    values = {"A": 1, "B": 0, "C": 1}
    assert liberty_value("!A|B&C", values) == 0
    assert liberty_value("!(A|B)&C", values) == 0
    assert liberty_value("!(!(A))", values) == 1
    assert liberty_value("B|A&C", values) == 1


# READING THE KIT NETLIST

def test_read_inverter():
    cell = netlist.read_cell("sg13g2_inv_1")
    assert cell.ports == ["Y", "A", "VDD", "VSS"]
    assert cell.inputs == ["A"]
    assert cell.outputs == ["Y"]
    by_name = {d.name: d for d in cell.devices}
    assert set(by_name) == {"XN0", "XP0"}
    n, p = by_name["XN0"], by_name["XP0"]
    assert (n.drain, n.gate, n.source, n.bulk) == ("Y", "A", "VSS", "VSS")
    assert (p.drain, p.gate, p.source, p.bulk) == ("Y", "A", "VDD", "VDD")
    assert n.geometry.kind == "n" and p.geometry.kind == "p"
    assert n.geometry.w == pytest.approx(0.74e-6, rel=1e-12)
    assert p.geometry.w == pytest.approx(1.12e-6, rel=1e-12)
    assert n.geometry.l == pytest.approx(0.13e-6, rel=1e-12)
    assert n.geometry.ad == pytest.approx(2.516e-13, rel=1e-12)
    assert p.geometry.pd == pytest.approx(2.92e-6, rel=1e-12)


def test_read_fingered_device():
    cell = netlist.read_cell("sg13g2_buf_8")
    output_nmos = next(d for d in cell.devices if d.name == "XN1")
    assert output_nmos.geometry.ng == 8
    assert output_nmos.geometry.w == pytest.approx(5.92e-6, rel=1e-12)
    assert output_nmos.geometry.ad != output_nmos.geometry.as_


def test_unknown_cell_fails():
    with pytest.raises(NetlistError, match="no subcircuit sg13g2_nosuch_1"):
        netlist.read_cell("sg13g2_nosuch_1")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        netlist.read_cell("sg13g2_inv_1", tmp_path / "missing.spice")


@pytest.mark.parametrize("name, line, message", [
    ("toy_no_devices", ".ends", "has no transistors"),
    ("toy_continuation", "+ ng=1", "continuation lines are not read"),
    ("toy_resistor", "R0", "unreadable instance line"),
    ("toy_short_line", "XN0", "unreadable instance line"),
    ("toy_other_model", "XN0", "sg13_hv_nmos is not a low-voltage MOSFET"),
    ("toy_multiplier", "XN0", "m= other than 1"),
    ("toy_no_width", "XN0", "no 'w' given"),
    ("toy_bare_word", "XN0", "unreadable parameter '1'"),
    ("toy_bad_value", "XN0", "unreadable value '740.00x'"),
])
def test_unreadable_lines_fail_with_their_place(name, line, message):
    where = f"{TOY}:{toy_line(name, line)}"
    with pytest.raises(NetlistError, match=re.escape(where) + ".*" + re.escape(message)):
        toy(name)


def test_garbled_number_fails_with_its_place():
    where = f"{TOY}:{toy_line('toy_two_dots', 'XN0')}"
    with pytest.raises(NetlistError, match=re.escape(where)):
        toy("toy_two_dots")


@pytest.mark.parametrize("text, expected", [
    ("740.00n", 740e-9), ("1.12u", 1.12e-6), ("2.516e-13", 2.516e-13), ("2.92e-06", 2.92e-6),
    ("5f", 5e-15), ("7p", 7e-12), ("2.5m", 2.5e-3), ("3k", 3e3), ("1MEG", 1e6), ("1g", 1e9), ("-4", -4.0),
])
def test_value_suffixes(text, expected):
    assert netlist.value(text, "here") == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "1x", "u", "1 n"])
def test_value_refuses_garbage(text):
    with pytest.raises(NetlistError, match="here: unreadable value"):
        netlist.value(text, "here")


# GEOMETRY KEYS

def test_geometry_keys():
    cell = netlist.read_cell("sg13g2_inv_1")
    n = next(d.geometry for d in cell.devices if d.geometry.kind == "n")
    p = next(d.geometry for d in cell.devices if d.geometry.kind == "p")
    assert n.key == "n_w0p740_l0p130_ng1"
    assert p.key == "p_w1p120_l0p130_ng1"
    assert n.instance_key == "n_w0p740_l0p130_ng1_ad0p2516_as0p2516_pd2p160_ps2p160"
    assert p.instance_key == "p_w1p120_l0p130_ng1_ad0p3808_as0p3808_pd2p920_ps2p920"
    wide = next(d.geometry for d in netlist.read_cell("sg13g2_buf_8").devices if d.name == "XN1")
    assert wide.key == "n_w5p920_l0p130_ng8"


def test_junction_areas_split_instance_keys_only():
    first = Geometry("n", 0.74e-6, 0.13e-6, 1, 2.516e-13, 2.516e-13, 2.16e-6, 2.16e-6)
    second = Geometry("n", 0.74e-6, 0.13e-6, 1, 1.87e-13, 2.516e-13, 2.16e-6, 2.16e-6)
    assert first.key == second.key
    assert first.instance_key != second.instance_key
    assert len({first, second}) == 2


def test_keys_tell_one_nanometre_apart():
    assert Geometry("n", 0.74e-6, 0.13e-6).key != Geometry("n", 0.741e-6, 0.13e-6).key
    assert Geometry("n", 0.74e-6, 0.13e-6).key != Geometry("n", 0.74e-6, 0.131e-6).key
    assert Geometry("n", 0.74e-6, 0.13e-6).key != Geometry("p", 0.74e-6, 0.13e-6).key
    assert Geometry("n", 0.74e-6, 0.13e-6, 1).key != Geometry("n", 0.74e-6, 0.13e-6, 2).key


def test_instance_line():
    plain = Geometry("p", 1.12e-6, 0.13e-6)
    assert plain.instance("x0", "d", "g", "s", "b") == "x0 d g s b sg13_lv_pmos w=1.12e-06 l=1.3e-07 ng=1"
    junction = Geometry("n", 0.74e-6, 0.13e-6, 1, 2.516e-13, 1.87e-13, 2.16e-6, 1.78e-6)
    assert junction.instance("x1", "y", "a", "0", "0") == (
        "x1 y a 0 0 sg13_lv_nmos w=7.4e-07 l=1.3e-07 ng=1 ad=2.516e-13 as=1.87e-13 pd=2.16e-06 ps=1.78e-06")


# COMPONENTS AND ORDER

def test_inverter_is_one_component():
    (nodes, devices), = netlist.components(netlist.read_cell("sg13g2_inv_1"))
    assert nodes == ["Y"]
    assert {d.name for d in devices} == {"XN0", "XP0"}


def test_buffer_stages_in_order():
    ordered = netlist.order(netlist.read_cell("sg13g2_buf_1"))
    assert [nodes for nodes, _ in ordered] == [["net1"], ["X"]]
    assert {d.name for d in ordered[0][1]} == {"XN0", "XP0"}


def test_mux_components_follow_their_gates():
    ordered = [nodes for nodes, _ in netlist.order(netlist.read_cell("sg13g2_mux2_1"))]
    assert ordered == [["Sb"], ["net1", "net3", "net4", "net5", "net6"], ["X"]]


def test_rail_only_device_fails():
    with pytest.raises(NetlistError, match="XN0 joins only rails"):
        netlist.components(netlist.read_cell("sg13g2_decap_4"))


def test_flip_flop_loop_is_refused():
    with pytest.raises(NetlistError, match="sg13g2_dfrbp_1: gate loop"):
        netlist.order(netlist.read_cell("sg13g2_dfrbp_1"))


def test_ring_loop_is_refused():
    with pytest.raises(NetlistError, match="toy_ring: gate loop through"):
        netlist.order(toy("toy_ring"))


# SWITCH-LEVEL LOGIC

def test_nand_truth_table():
    assert netlist.truth_table(netlist.read_cell("sg13g2_nand2_1")) == {
        (0, 0): {"Y": 1}, (0, 1): {"Y": 1}, (1, 0): {"Y": 1}, (1, 1): {"Y": 0}}


def test_inner_node_follows_its_path():
    cell = netlist.read_cell("sg13g2_nand2_1")
    assert netlist.evaluate(cell, {"A": 0, "B": 1})["net1"] == 0
    assert netlist.evaluate(cell, {"A": 1, "B": 0})["net1"] == 1
    assert netlist.evaluate(cell, {"A": 1, "B": 1})["net1"] == 0


def test_floating_inner_node_is_none():
    cell = netlist.read_cell("sg13g2_nand2_1")
    assert netlist.evaluate(cell, {"A": 0, "B": 0})["net1"] is None


def test_floating_output_fails():
    cell = toy("toy_open_drain")
    assert netlist.evaluate(cell, {"A": 1})["Y"] == 0
    with pytest.raises(NetlistError, match="node Y floats"):
        netlist.evaluate(cell, {"A": 0})


def test_fighting_output_fails():
    cell = toy("toy_fight")
    assert netlist.evaluate(cell, {"A": 0, "B": 0})["Y"] == 1
    assert netlist.evaluate(cell, {"A": 1, "B": 1})["Y"] == 0
    with pytest.raises(NetlistError, match="node Y fights"):
        netlist.evaluate(cell, {"A": 1, "B": 0})
    with pytest.raises(NetlistError, match="node Y floats"):
        netlist.evaluate(cell, {"A": 0, "B": 1})


@pytest.mark.parametrize("name", sorted(HAND_FUNCTIONS))
def test_truth_table_matches_hand_function(name):
    cell = netlist.read_cell(name)
    output, rule = HAND_FUNCTIONS[name]
    for bits, outputs in netlist.truth_table(cell).items():
        assert outputs[output] == rule(dict(zip(cell.inputs, bits))), bits


@pytest.mark.parametrize("name", sorted(HAND_FUNCTIONS))
def test_function_matches_hand_function(name):
    cell = netlist.read_cell(name)
    output, rule = HAND_FUNCTIONS[name]
    text = netlist.function(cell, output)
    for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
        values = dict(zip(cell.inputs, bits))
        assert liberty_value(text, values) == rule(values), (text, bits)


def test_bridge_network_is_refused():
    with pytest.raises(NetlistError, match="pull-down network of Y is not series-parallel"):
        netlist.function(toy("toy_bridge"), "Y")


# SENSITIZING STATES

def test_nand_side_inputs():
    cell = netlist.read_cell("sg13g2_nand2_1")
    assert netlist.sensitizing_states(cell, "A", "Y") == [({"B": 1}, "negative_unate")]
    assert netlist.sensitizing_states(cell, "B", "Y") == [({"A": 1}, "negative_unate")]


def test_nor_side_inputs():
    cell = netlist.read_cell("sg13g2_nor2_1")
    assert netlist.sensitizing_states(cell, "A", "Y") == [({"B": 0}, "negative_unate")]


def test_a21oi_side_inputs():
    cell = netlist.read_cell("sg13g2_a21oi_1")
    assert netlist.sensitizing_states(cell, "A1", "Y") == [({"A2": 1, "B1": 0}, "negative_unate")]
    assert netlist.sensitizing_states(cell, "B1", "Y") == [
        ({"A1": 0, "A2": 0}, "negative_unate"), ({"A1": 0, "A2": 1}, "negative_unate"),
        ({"A1": 1, "A2": 0}, "negative_unate")]


def test_buffer_is_positive_unate():
    assert netlist.sensitizing_states(netlist.read_cell("sg13g2_buf_1"), "A", "X") == [({}, "positive_unate")]


def test_select_and_xor_change_sense_with_the_side_input():
    mux = netlist.read_cell("sg13g2_mux2_1")
    assert netlist.sensitizing_states(mux, "S", "X") == [
        ({"A0": 0, "A1": 1}, "positive_unate"), ({"A0": 1, "A1": 0}, "negative_unate")]
    xor = netlist.read_cell("sg13g2_xor2_1")
    assert netlist.sensitizing_states(xor, "A", "X") == [({"B": 0}, "positive_unate"), ({"B": 1}, "negative_unate")]
