import json

import numpy as np
import pytest
from scipy.optimize import brentq

from epred import flow, kit, liberty, pending
from epred.check import wire as wire_check
from epred.spice import runner
from epred.stage import delay
from epred.wire import spef
from epred.wire import step as wire_step

CORNER = "typ_1p20V_25C"
PS = 1e-12


@pytest.fixture
def rows():
    return pending.read()


def row(name, share, net="n", sink="s", elmore=None):
    return {"class": name, "share_of_bound": f"{share:.3f}", "design": "nets", "net": net, "sink": sink,
            "elmore_share_of_bound": "" if elmore is None else f"{elmore:.3f}"}


# JUDGEMENT

@pytest.mark.parametrize("ours, theirs, passed", [
    ((105.0, 50.0), (100.0, 50.0), True), ((105.01, 50.0), (100.0, 50.0), False),   # 5% of the delay
    ((94.99, 50.0), (100.0, 50.0), False),
    ((22.0, 30.0), (20.0, 30.0), True), ((22.01, 30.0), (20.0, 30.0), False),         # 2 ps floor
    ((100.0, 52.5), (100.0, 50.0), True), ((100.0, 52.51), (100.0, 50.0), False),     # slew too
])
def test_a_sink_just_past_the_bound(ours, theirs, passed):
    share, _ = wire_check.judge_sink(tuple(v * PS for v in ours), tuple(v * PS for v in theirs), 100 * PS)
    assert (share <= 1.0) == passed


@pytest.mark.parametrize("elmore, departs", [(110.0, False), (110.01, True), (89.99, True), (21.9, False)])
def test_elmore_departs_past_ten_percent_or_two_ps(elmore, departs):
    theirs = 100.0 if elmore > 50 else 20.0
    _, found = wire_check.judge_sink((theirs * PS, 10 * PS), (theirs * PS, 10 * PS), elmore * PS)
    assert found == departs


@pytest.mark.parametrize("first, second", [(0.4, 0.9), (0.9, 0.4)])
def test_each_class_takes_its_worst_in_either_order(first, second):
    figures, misses = wire_check.class_figures([row("short", first), row("short", second), row("fanout", 1.2)],
                                               set())
    assert figures["short_share"] == pytest.approx(0.9)
    assert figures["fanout_share"] == pytest.approx(1.2) and len(misses) == 1 and "fanout_share" in misses[0]
    assert "medium_share" not in figures


def test_a_class_with_a_failed_sink_and_the_near_sink_get_no_figure():
    near = wire_check.NEAR_SINK
    accuracy = [row("fanout", 0.2, near[1], near[2]), row("fanout", 0.5), row("short", 0.1)]
    figures, _ = wire_check.class_figures(accuracy, set())
    assert figures == {"fanout_share": 0.5, "short_share": 0.1, "near_sink_share": 0.2}
    figures, _ = wire_check.class_figures(accuracy, {"fanout", near})
    assert figures == {"short_share": 0.1}


@pytest.mark.parametrize("response, elmore, figure", [(0.2, 0.7, 0.7), (0.7, 0.2, 0.7)])
def test_elmore_and_the_near_sink_take_the_worse_of_response_and_elmore(response, elmore, figure):
    near = wire_check.NEAR_SINK
    accuracy = [row("fanout", response, near[1], near[2], elmore), row("short", 0.1, elmore=0.3),
                row("short", 0.1)]
    figures, _ = wire_check.class_figures(accuracy, set())
    assert figures["near_sink_share"] == pytest.approx(figure)
    assert figures["elmore_share"] == pytest.approx(max(elmore, 0.3))


@pytest.mark.parametrize("m, transition, reason", [
    ((-10 * PS, 100 * PS ** 2), 200 * PS, "slew-dominated"),
    ((-10 * PS, 300 * PS ** 2), 10 * PS, "near sink of a fanout"),
    ((-10 * PS, 80 * PS ** 2), 10 * PS, "resistive shielding"),
    ((-10 * PS, 100 * PS ** 2), 10 * PS, "one dominant pole"),
])
def test_elmore_reasons(m, transition, reason):
    assert wire_check.elmore_reason({"m": list(m)}, transition, 3).startswith(reason)


# REFERENCE AGAINST A HAND CALCULATION

def one_pole_ramp(t, tau, full, vdd):
    """1 / (1 + s tau) driven by a ramp from 0 to vdd over `full`, starting at t = 0."""
    if t <= full:
        return vdd / full * (t - tau * (1 - np.exp(-t / tau)))
    return vdd - vdd * tau / full * (np.exp(-(t - full) / tau) - np.exp(-t / tau))


def test_reference_deck_of_the_single_rc_net_by_hand(tmp_path):
    corner = kit.corner(CORNER)
    thresholds = delay.Thresholds.from_header(liberty.read_header(kit.stdcell_liberty(CORNER)).attributes)
    parsed = spef.read(wire_step.DESIGNS["nets"][0])
    net = parsed.nets["degenerate_single_rc"]
    ground = spef.ground_capacitance(parsed, net)
    capacitance = {"r1_degenerate_single_rc:A": (3e-15, 2e-15)}
    transition = 30 * PS
    deck = wire_check.reference_deck(net, ground, capacitance, thresholds, corner.vdd, transition, 100 * 5e-15)
    run = runner.run_deck(deck, tmp_path / "run", ["rise_delay_0", "rise_slew_0", "fall_delay_0", "fall_slew_0"])
    full = thresholds.full_swing(transition, True)
    for edge, pin in (("rise", 3e-15), ("fall", 2e-15)):
        # 100 ohm into 2 fF of wire and the edge's own pin capacitance
        tau = 100.0 * (2e-15 + pin)

        def when(share):
            return brentq(lambda t: one_pole_ramp(t, tau, full, 1.0) - share, 1e-18, full + 50 * tau)

        # a falling edge is the rising one mirrored, so its 80% point is the rising 20% point
        assert run.results[f"{edge}_delay_0"] == pytest.approx(when(0.5) - full / 2, rel=2e-3)
        assert run.results[f"{edge}_slew_0"] == pytest.approx(when(0.8) - when(0.2), rel=2e-3)


# INPUTS

def test_a_missing_or_stale_wire_result_fails(tmp_path, rows, monkeypatch):
    with pytest.raises(flow.FlowError, match="missing; run the wire step"):
        wire_step.read_results(CORNER, "nets", tmp_path, rows)
    path = wire_step.wire_path(CORNER, "nets", tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"inputs": "other", "nets": {}}))
    with pytest.raises(flow.FlowError, match="made from other inputs"):
        wire_step.read_results(CORNER, "nets", tmp_path, rows)
    path.write_text('{"inputs": ')
    with pytest.raises(flow.FlowError, match=r"nets.json:1: unreadable"):
        wire_step.read_results(CORNER, "nets", tmp_path, rows)


def test_the_check_refuses_a_corner_that_is_not_built(tmp_path, rows):
    with pytest.raises(flow.FlowError, match="fast_1p32V_m40C is not built"):
        wire_check.wire_check("fast_1p32V_m40C", tmp_path, rows)


def test_the_wire_step_needs_the_pin_step(tmp_path, rows):
    with pytest.raises(flow.FlowError, match="pin step"):
        wire_step.wire_step(CORNER, tmp_path, rows)


# WIRE STEP

@pytest.fixture
def pins(monkeypatch):
    """Every receiver pin at 3 fF rising and 2 fF falling."""
    monkeypatch.setattr(wire_step.stage_step, "read_pins",
                        lambda corner, cell, build, rows: {"A": (3e-15, 2e-15), "B": (3e-15, 2e-15),
                                                           "C": (3e-15, 2e-15)})
    monkeypatch.setattr(wire_step.stage_step, "pin_entry", lambda corner, cell, build: {"cell": cell})


def test_wire_step_reduces_every_net_and_redoes_only_those_named(tmp_path, rows, pins):
    report, failures = wire_step.wire_step(CORNER, tmp_path, rows, designs=["nets"])
    assert failures == [] and len(report) == len(spef.read(wire_step.DESIGNS["nets"][0]).nets)
    results = wire_step.read_results(CORNER, "nets", tmp_path, rows)
    orders = {sink: entry["response"]["order"] for sink, entry in
              results["degenerate_sink_on_driver"]["edges"]["rise"]["sinks"].items()}
    assert orders["degenerate_sink_on_driver"] == "driver"
    single = results["degenerate_single_rc"]["edges"]
    # 100 ohm into 2 fF of wire and the edge's own pin capacitance
    assert single["rise"]["sinks"]["r1_degenerate_single_rc:A"]["elmore"] == pytest.approx(100 * 5e-15, rel=1e-9)
    assert single["fall"]["sinks"]["r1_degenerate_single_rc:A"]["elmore"] == pytest.approx(100 * 4e-15, rel=1e-9)
    sink = single["rise"]["sinks"]["r1_degenerate_single_rc:A"]
    assert sink["two_pole"]["order"] == "one-pole"
    assert sink["response"]["poles"] == pytest.approx([-1 / (100 * 5e-15)], rel=1e-9)

    path = wire_step.wire_path(CORNER, "nets", tmp_path)
    data = json.loads(path.read_text())
    data["nets"]["short_m2_5"]["class"] = "kept"
    path.write_text(json.dumps(data))
    wire_step.wire_step(CORNER, tmp_path, rows, nets=["fanout_3_near"], designs=["nets"])
    again = json.loads(path.read_text())["nets"]
    assert again["short_m2_5"]["class"] == "kept" and again["fanout_3_near"]["class"] == "fanout"
    with pytest.raises(flow.FlowError, match="no such net in the test designs: nokit_net"):
        wire_step.wire_step(CORNER, tmp_path, rows, nets=["nokit_net"], designs=["nets"])


def test_naming_nets_needs_current_results(tmp_path, rows, pins):
    with pytest.raises(flow.FlowError, match="run the wire step on every net first"):
        wire_step.wire_step(CORNER, tmp_path, rows, nets=["fanout_3_near"], designs=["nets"])
