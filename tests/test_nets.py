from pathlib import Path

import numpy as np
import pytest

from epred import cli, kit
from epred.check import rc
from epred.stage import delay, nets, wired

CORNER = "typ_1p20V_25C"
CASES = Path(__file__).resolve().parent / "cases"
BARE = CASES / "delay" / "no_capacitance.spef"
ROUTED = Path(__file__).resolve().parent / "fixtures" / "routed" / "routed.spef"


# USER'S COMMAND

def refused(capsys, *arguments, csv=None):
    argv = ["delay", "--corner", CORNER, "--spef", str(ROUTED), "--cell", "sg13g2_inv_1", "--pin", "A",
            "--slew", "0.1"]
    for flag, value in zip(arguments[::2], arguments[1::2]):
        position = argv.index(flag) if flag in argv else None
        if position is None:
            argv += [flag, value]
        else:
            argv[position + 1] = value
    if csv:
        argv += ["--csv", str(csv)]
    status = cli.main(argv)
    error = capsys.readouterr().err.strip().splitlines()
    assert status != 0
    assert len(error) == 1
    return error[0]


@pytest.fixture
def staged(monkeypatch):
    """The cell's stage result taken as current, so that the checks after it are reached."""
    monkeypatch.setattr(nets.stage_step, "stage_state", lambda *args: None)


def test_an_unknown_corner_is_refused(capsys):
    assert "unknown corner nokit_1p20V_25C" in refused(capsys, "--corner", "nokit_1p20V_25C")


def test_a_corner_listed_as_not_built_is_refused(capsys):
    assert "fast_1p32V_m40C is listed as not built" in refused(capsys, "--corner", "fast_1p32V_m40C")


def test_an_unknown_cell_is_refused(capsys):
    assert "unknown cell sg13g2_nosuch_1" in refused(capsys, "--cell", "sg13g2_nosuch_1")


def test_a_cell_that_is_not_built_is_refused(capsys):
    assert "sg13g2_nand3_1 is not built" in refused(capsys, "--cell", "sg13g2_nand3_1")


def test_a_cell_without_a_current_stage_result_is_refused(capsys, tmp_path):
    assert "run the stage step" in refused(capsys, "--build", str(tmp_path))


def test_an_unknown_pin_is_refused(capsys, staged):
    assert "no input pin Z" in refused(capsys, "--pin", "Z")


@pytest.mark.parametrize("end", [0, -1])
def test_a_slew_just_outside_the_index_is_refused_and_its_ends_are_not(capsys, staged, end):
    index = kit.cell_grid(CORNER, "sg13g2_inv_1")[0]
    outside = index[end] * (0.999 if end == 0 else 1.001)
    assert "outside sg13g2_inv_1's characterised range" in refused(capsys, "--slew", f"{outside!r}")
    # at the end itself the slew passes, and the unknown net is what stops the command
    assert "no net nosuch" in refused(capsys, "--slew", f"{index[end]!r}", "--net", "nosuch")


def test_an_unknown_net_is_refused_and_nothing_is_written(capsys, staged, tmp_path):
    table = tmp_path / "delay.csv"
    assert "no net nosuch" in refused(capsys, "--net", "nosuch", csv=table)
    assert not table.exists()


def test_a_net_that_fails_the_wire_step_is_refused(capsys, staged, tmp_path):
    table = tmp_path / "delay.csv"
    line = refused(capsys, "--spef", str(BARE), csv=table)
    assert "net bare fails the wire step" in line and "not positive" in line
    assert not table.exists()


def test_a_garbled_spef_is_refused(capsys, staged, tmp_path):
    garbled = tmp_path / "garbled.spef"
    garbled.write_text(BARE.read_text().replace("*RES\n1 u0:Y out 40", "*RES\n1 u0:Y out forty"))
    refused(capsys, "--spef", str(garbled))


# RECEIVER CHARGE

def test_receiver_charge_interpolates_off_the_grid_and_past_its_ends():
    levels = [0.0, 0.4, 1.2]
    values = np.array([[0.0, 0.0], [1.0, 3.0], [5.0, 4.0]])
    curve = delay.ReceiverCharge(levels, values)
    every = np.ones(2, bool)
    charge, slope = curve(np.array([0.1, 1.0]), every)
    assert charge == pytest.approx([0.25, 3.0 + 0.6 / 0.8 * 1.0])
    assert slope == pytest.approx([2.5, 1.25])
    # the last interval, and past it along the end segment
    charge, slope = curve(np.array([1.3, -0.2]), every)
    assert charge == pytest.approx([5.0 + 0.1 * 5.0, -0.2 * 7.5])
    charge, _ = curve(np.array([0.8]), np.array([False, True]))
    assert charge == pytest.approx([3.5])


def test_receiver_charge_needs_rising_levels():
    with pytest.raises(delay.StageError):
        delay.ReceiverCharge([0.0, 0.6, 0.6], np.zeros((3, 1)))


def test_falling_edge_charge_is_counted_from_the_edge_start():
    load = wired.NetLoad("n", 1e-15, 100.0, 4e-15, (), tuple(k * 1e-16 for k in range(1, 11)), 2e-15)
    rising, at_far = wired.receiver_charge([load], 1.0, True)
    falling, _ = wired.receiver_charge([load], 1.0, False)
    assert at_far.tolist() == [True]
    up, _ = rising(np.array([0.35]), np.ones(1, bool))
    down, _ = falling(np.array([0.65]), np.ones(1, bool))
    assert up == pytest.approx([3.5e-16])
    # 0.35 V of swing down from the rail, with the sign of a falling node's charge
    assert down - falling(np.array([1.0]), np.ones(1, bool))[0] == pytest.approx([-3.5e-16])


def test_charge_goes_to_the_output_where_the_far_capacitance_cannot_carry_it():
    near_only = wired.NetLoad("lumped", 5e-15, 0.0, 0.0, (), (1e-16,) * 10, 2e-15)
    small_far = wired.NetLoad("short", 1e-15, 50.0, 1e-15, (), (1e-16,) * 10, 2e-15)
    _, at_far = wired.receiver_charge([near_only, small_far], 1.2, True)
    assert at_far.tolist() == [False, False]


# RC CHECK FIGURES

def accuracy(*shares, net_class="short"):
    return [{"class": net_class, "share_of_bound": f"{share:.3f}"} for share in shares]


@pytest.mark.parametrize("shares", [(0.4, 1.001), (1.001, 0.4)])
def test_the_worst_share_of_a_class_is_taken_in_either_order(shares):
    figures, misses = rc.class_figures(accuracy(*shares), set())
    assert figures["short_share"] == pytest.approx(1.001)
    assert any(m.startswith("short_share is 1.001") for m in misses)


def test_a_share_at_the_bound_passes():
    figures, misses = rc.class_figures(accuracy(1.0), set())
    assert figures["short_share"] == 1.0
    assert not any("short_share" in m for m in misses)


def test_a_class_with_an_unsettled_ceff_or_no_points_gets_no_figure():
    figures, misses = rc.class_figures(accuracy(0.2) + accuracy(0.3, net_class="routed"), {"routed"})
    assert "routed_share" not in figures and "medium_share" not in figures
    assert any("routed nets: no figure" in m for m in misses)
    assert any("medium nets: no stage point" in m for m in misses)


def test_a_reference_sink_without_a_stage_figure_fails():
    point = {"net": "n", "edge": "rise", "transition": 1e-10, "driver": [1e-11, 2e-11], "sinks": {}, "ceff": None}
    theirs = {"rise": {"driver": (1e-11, 2e-11), "sinks": {"u1:A": (1e-11, 2e-11)}}}
    with pytest.raises(Exception, match="no stage figure at sink u1:A"):
        rc.point_rows("sg13g2_inv_1", "A-Y", "nets", "short", point, theirs)


def test_point_rows_give_the_error_against_ngspice():
    point = {"net": "n", "edge": "fall", "transition": 1e-10, "driver": [105e-12, 20e-12],
             "sinks": {"u1:A": {"delay": 110e-12, "slew": 30e-12, "wire_delay": 5e-12, "order": "projection"}},
             "ceff": {"capacitance": 3e-15, "delay": 90e-12, "slew": 19e-12, "rounds": 2}}
    theirs = {"fall": {"driver": (100e-12, 20e-12), "sinks": {"u1:A": (100e-12, 31e-12)}}}
    driver, sink = rc.point_rows("sg13g2_inv_1", "A-Y", "nets", "short", point, theirs)
    assert driver["delay_error_pct"] == "+5.00" and driver["share_of_bound"] == "1.000"
    assert driver["ceff_delay_error_pct"] == "-10.00"
    assert sink["delay_error_pct"] == "+10.00" and sink["share_of_bound"] == "2.000"
    assert sink["ceff_ff"] == ""


# PIN CURVE DECK

def test_the_curve_deck_drives_the_pin_through_a_meter_from_the_curve_driver():
    from epred import liberty
    from epred.stage import netlist, reference

    cell = netlist.read_cell("sg13g2_nand2_1")
    arc = [a for a in delay.arcs(cell) if a.pin == "A"][0]
    thresholds = delay.Thresholds.from_header(liberty.read_header(kit.stdcell_liberty(CORNER)).attributes)
    text = reference.pin_curve_deck(cell, arc, kit.corner(CORNER), thresholds, 20e-15, 1e-15)
    assert "vmeter drive_out a 0" in text and "cdrive drive_out 0 2e-14" in text
    assert "set num_threads=1" in text and " m=" not in text
    assert "vb b 0 1.2" in text
    assert text.count("integ i(vmeter)") == 2 * reference.CURVE_STEPS
    # the falling edge counts the charge the pin gives back as positive
    assert "let fall_charge_1 = -q_fall_1" in text and "let rise_charge_1 = q_rise_1" in text


# CHARGE CURVE LOOKUP

def fake_receivers(charge):
    receivers = nets.Receivers.__new__(nets.Receivers)
    receivers.vdd = 1.0
    curves = {"transitions": np.array([1e-11, 1e-10, 1e-9]), "charge": np.asarray(charge, float)}
    receivers.cells = {"sg13g2_inv_1": ({"A": (2e-15, 3e-15)}, {"A": {"rise": curves, "fall": curves}})}
    return receivers


def test_curve_lookup_off_the_grid_in_slew_and_in_the_last_interval():
    # three slews by ten levels, every entry different
    charge = np.array([[(row + 1) * 1e-16 * level + row * 1e-17 for level in range(1, 11)] for row in range(3)])
    receivers = fake_receivers(charge)
    record = {"receivers": {"u1:A": ["sg13g2_inv_1", "A"]}}
    # a third of a decade above 1e-10, in the last interval of the slews
    slew = 1e-10 * 10 ** (1 / 3)
    excess, pins = receivers.excess(record, "rise", {"u1:A": slew})
    weight = 1 / 3
    expected = (1 - weight) * charge[1] + weight * charge[2] - 2e-15 * np.arange(1, 11) / 10
    assert excess == pytest.approx(expected.tolist(), rel=1e-9)
    assert pins == pytest.approx(2e-15)
    # the falling edge takes its own pin capacitance
    falling, pins = receivers.excess(record, "fall", {"u1:A": slew})
    assert pins == pytest.approx(3e-15)
    assert falling[-1] == pytest.approx(expected[-1] - 1e-15)


def test_curve_lookup_holds_the_end_rows_past_the_measured_slews():
    charge = np.array([[(row + 2) * 1e-16 * level for level in range(1, 11)] for row in range(3)])
    receivers = fake_receivers(charge)
    record = {"receivers": {"u1:A": ["sg13g2_inv_1", "A"]}}
    below, _ = receivers.excess(record, "rise", {"u1:A": 1e-12})
    above, _ = receivers.excess(record, "rise", {"u1:A": 1e-8})
    swing = 2e-15 * np.arange(1, 11) / 10
    assert below == pytest.approx((charge[0] - swing).tolist())
    assert above == pytest.approx((charge[2] - swing).tolist())


def test_a_net_of_ports_has_no_receiver_charge():
    receivers = fake_receivers(np.ones((3, 10)) * 1e-15)
    assert receivers.excess({"receivers": {}}, "rise", {}) == ((), 0.0)
