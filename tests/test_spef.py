import os
import re
import subprocess
from pathlib import Path

import pytest

from epred import kit
from epred.wire import spef
from epred.wire import step as wire_step
from epred.wire.spef import SpefError

NETS = Path(__file__).parent / "cases" / "nets"
ROUTED = Path(__file__).parent / "fixtures" / "routed" / "routed.spef"

SMALL = """*SPEF "IEEE 1481-1998"
*DESIGN "nokit"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 n1
*2 u2
*3 other

*D_NET *1 6.5
*CONN
*I u1:Y O *C 1.0 2.0 *D sg13g2_inv_1
*I *2:A I *L 3.0 *D sg13g2_inv_1
*CAP
1 u1:Y 1.0
2 *1:1 2.0
3 *2:A 3.0
4 *1:1 *3:1 0.5
*RES
1 u1:Y *1:1 0.1
2 *1:1 *2:A 0.2
*END

*D_NET *3 1.5
*CONN
*P in I
*I u3:A I *D sg13g2_inv_1
*CAP
1 *3:1 1.0
2 *3:1 *1:1 0.5
*RES
1 in *3:1 0.05
2 *3:1 u3:A 0.05
*END
"""


def write(tmp_path, text):
    path = tmp_path / "nokit.spef"
    path.write_text(text)
    return path


def test_small_file_in_si_units(tmp_path):
    parsed = spef.read(write(tmp_path, SMALL))
    assert parsed.units == {"t": 1e-12, "c": 1e-15, "r": 1e3, "l": 1.0}
    net = parsed.nets["n1"]
    assert net.driver.node == "u1:Y" and net.driver.coordinates == (1.0, 2.0)
    assert [pin.node for pin in net.sinks] == ["u2:A"]
    assert net.sinks[0].load == pytest.approx(3e-15) and net.sinks[0].cell == "sg13g2_inv_1"
    assert net.resistors[1][:3] == ("n1:1", "u2:A", pytest.approx(200.0))
    assert parsed.nets["other"].driver.node == "in" and parsed.nets["other"].driver.port


def test_coupling_goes_to_ground_once_at_each_end(tmp_path):
    parsed = spef.read(write(tmp_path, SMALL))
    first = spef.ground_capacitance(parsed, parsed.nets["n1"])
    second = spef.ground_capacitance(parsed, parsed.nets["other"])
    # listed by both nets with the same value, so 0.5 fF once at each end
    assert first == pytest.approx({"u1:Y": 1e-15, "n1:1": 2.5e-15, "u2:A": 3e-15})
    assert second == pytest.approx({"other:1": 1.5e-15})


def test_coupling_listed_by_one_net_still_reaches_the_other(tmp_path):
    parsed = spef.read(write(tmp_path, SMALL.replace("2 *3:1 *1:1 0.5\n", "")))
    assert spef.ground_capacitance(parsed, parsed.nets["other"]) == pytest.approx({"other:1": 1.5e-15})
    assert spef.ground_capacitance(parsed, parsed.nets["n1"])["n1:1"] == pytest.approx(2.5e-15)


def test_coupling_listed_with_two_values_fails(tmp_path):
    parsed = spef.read(write(tmp_path, SMALL.replace("2 *3:1 *1:1 0.5", "2 *3:1 *1:1 0.6")))
    with pytest.raises(SpefError, match="listed with different values"):
        spef.ground_capacitance(parsed, parsed.nets["n1"])


def test_every_net_total_is_its_ground_capacitance():
    # the *D_NET totals of OpenRCX hold each coupling capacitor once, as ground_capacitance does
    for path in (ROUTED, NETS / "nets.spef"):
        parsed = spef.read(path)
        for net in parsed.nets.values():
            assert sum(spef.ground_capacitance(parsed, net).values()) == pytest.approx(net.total, rel=1e-5), net.name


# GARBLED FILES

@pytest.mark.parametrize("old, new, message", [
    ("*END\n\n*D_NET *3", "\n*D_NET *3", r":16: net n1 has no \*END before the next \*D_NET"),
    ("*C_UNIT 1 FF", "*C_UNIT 1 XF", r":7: unknown unit"),
    ("2 *1:1 *2:A 0.2", "2 *1:1 u7:A 0.2", r":27: resistor to u7:A, which net n1 does not declare"),
    ("*I u1:Y O", "*I u1:Y I", r":16: net n1 has no driver"),
    ("2 *1:1 *2:A 0.2", "2 u1:Y u1:Y 0.2", r":16: u2:A of net n1 has no resistive path to the driver"),
    ("3 *2:A 3.0", "2 *2:A 3.0", r":23: duplicated capacitor id 2 in net n1"),
    ("*D_NET *3 1.5", "*D_NET *1 1.5", r":30: duplicated net n1"),
    ("2 *1:1 2.0", "2 *1:1 2.O", r":22: capacitance: '2.O' is not a number"),
    ("1 u1:Y *1:1 0.1", "1 u1:Y *1:1", r":26: a resistor is"),
    ("*2 u2", "*4 u2", r":19: no \*NAME_MAP entry for \*2"),
    ("*I u3:A I", "*I u4:A O", r":30: net other has several drivers"),
])
def test_a_garbled_file_stops_with_file_and_line(tmp_path, old, new, message):
    assert old in SMALL
    with pytest.raises(SpefError, match=r"nokit\.spef" + message):
        spef.read(write(tmp_path, SMALL.replace(old, new, 1)))


def test_a_truncated_file_stops_at_its_open_net(tmp_path):
    with pytest.raises(SpefError, match=r"nokit\.spef:30: net other has no \*END"):
        spef.read(write(tmp_path, SMALL[:SMALL.rindex("*END")]))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(SpefError, match="SPEF missing"):
        spef.read(tmp_path / "nokit.spef")


def test_a_file_without_units_fails(tmp_path):
    with pytest.raises(SpefError, match=r"\*R_UNIT must come before|no \*R_UNIT"):
        spef.read(write(tmp_path, SMALL.replace("*R_UNIT 1 KOHM\n", "")))


# TEST NETS

def test_committed_nets_are_what_the_generator_writes(tmp_path):
    import importlib.util

    location = NETS / "make_nets.py"
    module_spec = importlib.util.spec_from_file_location("make_nets", location)
    generator = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(generator)
    generator.main(tmp_path)
    for name in ("nets.spef", "nets.v"):
        assert (tmp_path / name).read_text() == (NETS / name).read_text(), name


def test_every_test_net_has_a_known_class():
    for design in wire_step.DESIGNS:
        parsed = spef.read(wire_step.DESIGNS[design][0])
        classes = {wire_step.net_class(design, name) for name in parsed.nets}
        assert classes <= set(wire_step.CLASSES)
    names = spef.read(NETS / "nets.spef").nets
    assert {wire_step.net_class("nets", name) for name in names} == set(wire_step.CLASSES) - {"routed"}


@pytest.mark.parametrize("design", list(wire_step.DESIGNS))
def test_opensta_reads_every_test_spef_without_a_warning(tmp_path, design):
    spef_path, verilog, _ = wire_step.DESIGNS[design]
    top = re.search(r"^module\s+(\w+)", verilog.read_text(), re.MULTILINE).group(1)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {kit.stdcell_liberty('typ_1p20V_25C')}\nread_verilog {verilog}\n"
                      f"link_design {top}\nread_spef {spef_path}\nreport_parasitic_annotation\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          cwd=tmp_path, env=dict(os.environ), timeout=300)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not re.search(r"warning|error", output, re.IGNORECASE), output
