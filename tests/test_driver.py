import math
import os
import re

import numpy as np
import pytest

from epred import kit, liberty
from epred.device import charge, sweep
from epred.spice import runner
from epred.stage import delay, driver, netlist, reference
from epred.stage.driver import DriverError

VDD = 1.2
START = 5e-12
CORNER = "typ_1p20V_25C"


# CLOSED-FORM RC RAMP RESPONSE

def ramp_response(s, ramp, tau):
    """Rising output of a first-order RC driven by a 0 to VDD ramp that starts at s = 0."""
    if s <= 0:
        return 0.0
    if s <= ramp:
        return VDD / ramp * (s - tau * (1 - math.exp(-s / tau)))
    return VDD - VDD * tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-s / tau)


def time_at(level, ramp, tau):
    low, high = 0.0, ramp + 60 * tau
    for _ in range(200):
        middle = 0.5 * (low + high)
        if ramp_response(middle, ramp, tau) < level:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def rc_circuit(resistance, capacitance, duration, rising):
    points = len(resistance)
    t0 = np.full(points, START)
    ramp = driver.Ramp(0.0 if rising else VDD, VDD if rising else 0.0, t0, duration)
    return driver.Circuit([], ["out"], {"in": ramp}, {"out": capacitance}, [("in", "out", resistance)]), t0


def simulate_rc(resistance, capacitance, duration, rising):
    resistance, capacitance, duration = (np.asarray(v, float) for v in (resistance, capacitance, duration))
    circuit, t0 = rc_circuit(resistance, capacitance, duration, rising)
    final = VDD if rising else 0.0

    def finished(time, state):
        return (time > t0 + duration) & (np.abs(state[0] - final) < 0.02 * VDD)

    guess = np.full((1, len(resistance)), VDD - final)
    return driver.simulate(circuit, len(resistance), guess, [t0, t0 + duration], finished,
                           first_step=duration / 400, max_step=duration / 10 + 1e-12), t0


def rc_measure(waves, t0, duration, rising):
    out = waves.node("out")
    after = np.zeros(len(t0))
    levels = (0.2 * VDD, 0.8 * VDD) if rising else (0.8 * VDD, 0.2 * VDD)
    middle = driver.crossing(waves.time, out, 0.5 * VDD, rising, after)
    first = driver.crossing(waves.time, out, levels[0], rising, after)
    second = driver.crossing(waves.time, out, levels[1], rising, after)
    return middle - (t0 + 0.5 * duration), second - first


# Two points with their own R and C, one ramp at 0.05 RC and one at 20 RC
RC_RESISTANCE = [2e3, 10e3]          # ohm
RC_CAPACITANCE = [50e-15, 30e-15]    # F
RC_RAMP = [0.05, 20.0]               # of RC


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_rc_ramp_matches_closed_form(rising):
    tau = np.array(RC_RESISTANCE) * np.array(RC_CAPACITANCE)
    duration = np.array(RC_RAMP) * tau
    waves, t0 = simulate_rc(RC_RESISTANCE, RC_CAPACITANCE, duration, rising)
    delays, transitions = rc_measure(waves, t0, duration, rising)

    # A falling ramp gives the mirror image of the rising response.
    for point in range(2):
        ramp, rc = duration[point], tau[point]
        expected_delay = time_at(0.5 * VDD, ramp, rc) - 0.5 * ramp
        expected_transition = time_at(0.8 * VDD, ramp, rc) - time_at(0.2 * VDD, ramp, rc)
        assert delays[point] == pytest.approx(expected_delay, rel=2e-3)
        assert transitions[point] == pytest.approx(expected_transition, rel=2e-3)


def test_closed_form_limits():
    # Against the step response for a short ramp and the ramp itself for a long one.
    tau = 1e-10
    assert time_at(0.5 * VDD, 1e-6 * tau, tau) == pytest.approx(math.log(2) * tau, rel=1e-5)
    assert time_at(0.8 * VDD, 1e-6 * tau, tau) - time_at(0.2 * VDD, 1e-6 * tau, tau) == pytest.approx(
        math.log(4) * tau, rel=1e-5)
    assert time_at(0.5 * VDD, 1e4 * tau, tau) - 0.5e4 * tau == pytest.approx(tau, rel=1e-3)


def test_points_do_not_disturb_each_other():
    tau = np.array(RC_RESISTANCE) * np.array(RC_CAPACITANCE)
    duration = np.array(RC_RAMP) * tau
    together = rc_measure(*simulate_rc(RC_RESISTANCE, RC_CAPACITANCE, duration, True), duration, True)
    for point in range(2):
        alone = rc_measure(*simulate_rc(RC_RESISTANCE[point:point + 1], RC_CAPACITANCE[point:point + 1],
                                        duration[point:point + 1], True), duration[point:point + 1], True)
        assert together[0][point] == pytest.approx(alone[0][0], rel=1e-9)
        assert together[1][point] == pytest.approx(alone[1][0], rel=1e-9)


def test_waveforms_hold_every_point():
    tau = np.array(RC_RESISTANCE) * np.array(RC_CAPACITANCE)
    duration = np.array(RC_RAMP) * tau
    waves, t0 = simulate_rc(RC_RESISTANCE, RC_CAPACITANCE, duration, True)
    steps = len(waves.time)
    assert waves.time.shape == (steps, 2)
    assert waves.voltage.shape == (steps, 2, 2)
    assert waves.nodes == ["out", "in"]
    assert np.all(np.diff(waves.time, axis=0) >= 0)
    assert np.allclose(waves.node("in")[-1], VDD)
    assert np.all(waves.node("out")[-1] > 0.98 * VDD)

    # both ramp ends are landed on exactly
    for point in range(2):
        assert np.any(np.isclose(waves.time[:, point], t0[point], rtol=0, atol=1e-21))
        assert np.any(np.isclose(waves.time[:, point], t0[point] + duration[point], rtol=0, atol=1e-21))


def test_breakpoint_order_does_not_matter():
    tau = np.array(RC_RESISTANCE) * np.array(RC_CAPACITANCE)
    duration = np.array(RC_RAMP) * tau
    circuit, t0 = rc_circuit(np.array(RC_RESISTANCE), np.array(RC_CAPACITANCE), duration, True)

    def finished(time, state):
        return (time > t0 + duration) & (state[0] > 0.98 * VDD)

    runs = [driver.simulate(circuit, 2, np.zeros((1, 2)), marks, finished, duration / 400, duration / 10 + 1e-12)
            for marks in ([t0, t0 + duration], [t0 + duration, t0])]
    assert np.array_equal(runs[0].time, runs[1].time)
    assert np.array_equal(runs[0].voltage, runs[1].voltage)


# STEP LIMIT

def test_step_limit_just_inside_and_past(monkeypatch):
    tau = np.array(RC_RESISTANCE) * np.array(RC_CAPACITANCE)
    duration = np.array(RC_RAMP) * tau
    needed = len(simulate_rc(RC_RESISTANCE, RC_CAPACITANCE, duration, True)[0].time) - 1
    monkeypatch.setattr(driver, "MAX_STEPS", needed)
    simulate_rc(RC_RESISTANCE, RC_CAPACITANCE, duration, True)
    monkeypatch.setattr(driver, "MAX_STEPS", needed - 1)
    with pytest.raises(DriverError, match=f"1 of 2 points did not finish in {needed - 1} steps"):
        simulate_rc(RC_RESISTANCE, RC_CAPACITANCE, duration, True)


def test_point_that_never_finishes_fails(monkeypatch):
    monkeypatch.setattr(driver, "MAX_STEPS", 50)
    resistance, capacitance, duration = np.array([1e3]), np.array([1e-14]), np.array([1e-11])
    circuit, t0 = rc_circuit(resistance, capacitance, duration, True)
    with pytest.raises(DriverError, match="1 of 1 points did not finish in 50 steps"):
        driver.simulate(circuit, 1, np.zeros((1, 1)), [t0, t0 + duration], lambda time, state: np.zeros(1, bool),
                        first_step=duration / 400, max_step=duration / 10)


# DC STATE AND SOLVER SET-UP

def test_settle_finds_a_divider():
    points = 3
    upper = np.array([1e3, 2e3, 5e3])
    lower = np.array([3e3, 2e3, 1e3])
    circuit = driver.Circuit([], ["mid"], {"in": VDD, "VSS": 0.0}, {"mid": 1e-15},
                             [("in", "mid", upper), ("mid", "VSS", lower)])
    state, _ = driver.settle(driver.Solver(circuit, points), np.zeros((1, points)))
    assert state[0] == pytest.approx(VDD * lower / (upper + lower), rel=1e-9)


def test_settle_fails_when_newton_cannot_reach(monkeypatch):
    # One Newton iteration of at most 0.2 V cannot reach 0.9 V from 0 V.
    monkeypatch.setattr(driver, "NEWTON_ITERATIONS", 1)
    circuit = driver.Circuit([], ["mid"], {"in": VDD, "VSS": 0.0}, {"mid": 1e-15},
                             [("in", "mid", 1e3), ("mid", "VSS", 3e3)])
    with pytest.raises(DriverError, match="no DC state"):
        driver.settle(driver.Solver(circuit, 1), np.zeros((1, 1)))


def test_unknown_node_fails():
    model = driver.DeviceModel(1, lambda vgs, vds, vbs: 0 * vgs, None)
    circuit = driver.Circuit([("Y", "A", "VSS", "VSS", model)], ["Y"], {"VSS": 0.0})
    with pytest.raises(DriverError, match="node A is neither unknown nor fixed"):
        driver.Solver(circuit, 1)


# DEVICE COUNTS

class LinearCharge:
    """Fixed gate-source and gate-drain capacitances, voltages to bulk."""

    def __init__(self, gate_source, gate_drain):
        self.gate_source, self.gate_drain = gate_source, gate_drain

    def charges(self, vg, vd, vs):
        cgs, cgd = self.gate_source, self.gate_drain
        q = np.array([cgs * (vg - vs) + cgd * (vg - vd), -cgd * (vg - vd), -cgs * (vg - vs)])
        one = np.ones_like(vg)
        dq = np.array([[(cgs + cgd) * one, -cgd * one, -cgs * one], [-cgd * one, cgd * one, 0 * one],
                       [-cgs * one, 0 * one, cgs * one]])
        return q, dq


def square_law(gain, threshold=0.4):
    """Drain current of a long-channel device, source and drain swapped for negative Vds."""
    def current(vgs, vds, vbs):
        reverse = vds < 0
        over = np.maximum(np.where(reverse, vgs - vds, vgs) - threshold, 0.0)
        span = np.minimum(np.abs(vds), over)
        return np.where(reverse, -1.0, 1.0) * gain * (over - 0.5 * span) * span
    return current


def analytic_model(sign, gain=2e-4):
    return driver.DeviceModel(sign, square_law(gain), LinearCharge(0.5e-15, 0.3e-15))


def pull_down(devices, points=1):
    """A 20 kOhm pull-up on 10 fF at "out" against the given devices, under a 20 ps rising input."""
    t0, duration = np.full(points, START), np.full(points, 20e-12)
    circuit = driver.Circuit(devices, ["out"], {"in": driver.Ramp(0.0, VDD, t0, duration), "VDD": VDD, "VSS": 0.0},
                             {"out": 10e-15}, [("VDD", "out", 20e3)])
    return driver.simulate(circuit, points, np.full((1, points), VDD), [t0, t0 + duration],
                           lambda time, state: time > 200e-12, duration / 400, duration / 10)


def test_a_count_of_two_is_two_devices():
    model = analytic_model(1)
    doubled = pull_down([("out", "in", "VSS", "VSS", model, 2.0)])
    pair = pull_down([("out", "in", "VSS", "VSS", model, 1.0), ("out", "in", "VSS", "VSS", model)])
    assert doubled.time == pytest.approx(pair.time, rel=1e-9)
    assert doubled.node("out") == pytest.approx(pair.node("out"), rel=1e-9, abs=1e-9)
    assert doubled.node("out")[-1, 0] < 0.5 * VDD


def test_a_count_of_zero_is_the_device_left_out():
    model, strong = analytic_model(1), analytic_model(1, gain=1e-3)
    alone = pull_down([("out", "in", "VSS", "VSS", model)])
    inert = pull_down([("out", "in", "VSS", "VSS", model), ("out", "in", "VSS", "VSS", strong, 0.0)])
    assert inert.time == pytest.approx(alone.time, rel=1e-12)
    assert inert.node("out") == pytest.approx(alone.node("out"), rel=1e-12, abs=1e-12)


def test_a_count_per_point_and_a_negative_count():
    model = analytic_model(1)
    waves = pull_down([("out", "in", "VSS", "VSS", model, np.array([0.0, 1.0]))], points=2)
    final = waves.node("out")[-1]
    assert final[0] == pytest.approx(VDD) and final[1] < 0.5 * VDD
    with pytest.raises(DriverError, match="count below zero"):
        pull_down([("out", "in", "VSS", "VSS", model, np.array([1.0, -1.0]))], points=2)


# RAMP

def test_ramp_values_and_breakpoints():
    ramp = driver.Ramp(VDD, 0.0, np.array([1.0, 2.0, 3.0]), np.array([2.0, 4.0, 1.0]))
    everyone = np.ones(3, bool)
    assert ramp(np.array([0.5, 1.0, 2.0]), everyone).tolist() == [VDD, VDD, VDD]
    assert ramp(np.array([2.0, 4.0, 3.5]), everyone) == pytest.approx([0.5 * VDD] * 3)
    assert ramp(np.array([3.0, 6.0, 9.0]), everyone).tolist() == [0.0, 0.0, 0.0]
    second = np.array([False, True, False])
    assert ramp(np.array([3.0]), second) == pytest.approx([0.75 * VDD])
    start, end = ramp.breakpoints()
    assert start.tolist() == [1.0, 2.0, 3.0] and end.tolist() == [3.0, 6.0, 4.0]


# CROSSING

def columns(*waves):
    return np.array(waves, float).T


def test_crossing_rising_and_falling():
    time = columns([0, 1, 2, 3], [0, 2, 4, 6])
    values = columns([0.0, 0.4, 0.8, 1.2], [1.2, 1.0, 0.2, 0.0])
    after = np.zeros(2)
    assert driver.crossing(time, values, 0.6, True, after)[0] == pytest.approx(1.5)
    assert driver.crossing(time, values, 0.6, False, after)[1] == pytest.approx(3.0)
    assert np.isnan(driver.crossing(time, values, 0.6, True, after)[1])
    assert np.isnan(driver.crossing(time, values, 0.6, False, after)[0])


def test_crossing_skips_repeated_times():
    time = columns([0, 1, 1, 1, 2])
    values = columns([0.0, 0.4, 0.4, 0.4, 1.2])
    assert driver.crossing(time, values, 0.8, True, np.zeros(1))[0] == pytest.approx(1.5)


def test_crossing_needs_a_start_below_the_level():
    time = columns([0, 1, 2])
    assert np.isnan(driver.crossing(time, columns([0.8, 1.0, 1.2]), 0.6, True, np.zeros(1))[0])
    assert np.isnan(driver.crossing(time, columns([0.0, 0.3, 0.59]), 0.6, True, np.zeros(1))[0])
    assert driver.crossing(time, columns([0.0, 0.3, 0.6]), 0.6, True, np.zeros(1))[0] == pytest.approx(2.0)


def test_first_crossing_after_a_time():
    # Up through 0.6 at 0.5, down at 2.5, up again at 4.5.
    time = columns([0, 1, 2, 3, 4, 5])
    values = columns([0.0, 1.2, 1.2, 0.0, 0.0, 1.2])
    assert driver.crossing(time, values, 0.6, True, np.array([0.0]))[0] == pytest.approx(0.5)
    assert driver.crossing(time, values, 0.6, True, np.array([2.0]))[0] == pytest.approx(4.5)
    assert driver.crossing(time, values, 0.6, False, np.array([2.0]))[0] == pytest.approx(2.5)
    assert np.isnan(driver.crossing(time, values, 0.6, True, np.array([5.5]))[0])


def test_crossing_before_the_time_is_not_taken():
    time = columns([0, 1, 2, 3, 4, 5])
    values = columns([0.0, 1.2, 1.2, 0.0, 0.0, 1.2])
    assert driver.crossing(time, values, 0.6, True, np.array([0.8]))[0] == pytest.approx(4.5)


# INVERTER AGAINST NGSPICE
# Drain currents come from a bilinear table of the PSP sweep at Vbs = 0 and
# charges from the C-V tables, so any difference lies in the integration.

INVERTER_TRANSITIONS = np.array([0.0966, 0.0966, 2.5074, 2.5074]) * 1e-9
INVERTER_LOADS = np.array([0.0234, 0.18, 0.0234, 0.18]) * 1e-12
INVERTER_POINTS = ["fast-light", "fast-heavy", "slow-light", "slow-heavy"]
FINE = 4                         # reference step and step limit divided by this


class TableCurrent:
    """Bilinear drain current in (Vgs, Vds), mirrored for negative Vds."""

    def __init__(self, rows, vdd):
        data = np.array([row[1:] for row in rows if abs(row[3]) < 1e-9])
        # Keep the fit grid and its low-drain row only, because the fit band's gate steps, the
        # zero-bias band's drain voltages and the rail sweep's frame do not fill a rectangle with it.
        step = vdd / sweep.STEPS
        on_grid = np.isclose(data[:, 0] / step, np.rint(data[:, 0] / step), rtol=0, atol=1e-6)
        inside = np.all((data[:, :2] >= -1e-9) & (data[:, :2] <= vdd + 1e-9), axis=1)
        data = data[on_grid & inside & ~sweep.zero_drain(data[:, 1], vdd)]
        self.gate = np.unique(np.round(data[:, 0], 6))
        self.drain = np.unique(np.round(data[:, 1], 6))
        order = np.lexsort((data[:, 1], data[:, 0]))
        self.ids = data[order, 3].reshape(len(self.gate), len(self.drain))

    def forward(self, vgs, vds):
        i = np.clip(np.searchsorted(self.gate, vgs) - 1, 0, len(self.gate) - 2)
        j = np.clip(np.searchsorted(self.drain, vds) - 1, 0, len(self.drain) - 2)
        u = (vgs - self.gate[i]) / (self.gate[i + 1] - self.gate[i])
        v = (vds - self.drain[j]) / (self.drain[j + 1] - self.drain[j])
        table = self.ids
        return ((1 - u) * (1 - v) * table[i, j] + u * (1 - v) * table[i + 1, j]
                + (1 - u) * v * table[i, j + 1] + u * v * table[i + 1, j + 1])

    def __call__(self, vgs, vds, vbs):
        reverse = vds < 0
        result = self.forward(np.where(reverse, vgs - vds, vgs), np.abs(vds))
        return np.where(reverse, -result, result)


def inverter_setup():
    cell = netlist.read_cell("sg13g2_inv_1")
    (arc,) = delay.arcs(cell)
    thresholds = delay.Thresholds.from_header(liberty.read_header(kit.stdcell_liberty(CORNER)).attributes)
    return kit.corner(CORNER), cell, arc, thresholds


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK_ROOT", "/opt/pdk")
        folder = tmp_path_factory.mktemp("inverter")
        corner, cell, arc, thresholds = inverter_setup()

        # device sweeps
        geometries = {d.geometry.kind: d.geometry for d in cell.devices}
        jobs = [sweep.iv_job(corner, kind, [sweep.iv_key(g)], folder / f"iv_{kind}") for kind, g in geometries.items()]
        jobs += [charge.cv_job(corner, g, folder / f"cv_{kind}") for kind, g in geometries.items()]
        for run in runner.run_many(jobs, os.cpu_count()):
            if isinstance(run, Exception):
                raise run
        models = {}
        for device in cell.devices:
            kind, geometry = device.geometry.kind, device.geometry
            rows = sweep.read_iv_run(folder / f"iv_{kind}", kind, [sweep.iv_key(geometry)])
            charge.write_cv(folder / f"cv_{kind}.csv", charge.read_cv_run(corner, geometry, folder / f"cv_{kind}"))
            models[device.name] = driver.DeviceModel(1 if kind == "n" else -1, TableCurrent(rows, corner.vdd),
                                                     charge.ChargeModel.read(folder / f"cv_{kind}.csv"))

        # both edges
        results = {}
        for input_rising in (True, False):
            ours = delay.run_arc(cell, arc, models, corner.vdd, thresholds, INVERTER_TRANSITIONS, INVERTER_LOADS,
                                 input_rising)
            theirs = reference.run_points(cell, arc, corner, thresholds, INVERTER_TRANSITIONS, INVERTER_LOADS,
                                          input_rising, folder / "reference", os.cpu_count())
            results[input_rising] = (ours, theirs)
        return results


def within(ours, theirs, share):
    return abs(ours / theirs - 1) <= share


@pytest.mark.parametrize("point", range(len(INVERTER_POINTS)), ids=INVERTER_POINTS)
@pytest.mark.parametrize("input_rising", [True, False], ids=["rise", "fall"])
def test_inverter_against_ngspice(inverter, input_rising, point):
    ours, theirs = inverter[input_rising]
    assert within(ours[0][point], theirs[0][point], 0.02), f"delay {ours[0][point]:.4e} against {theirs[0][point]:.4e}"
    assert within(ours[1][point], theirs[1][point], 0.02), (
        f"transition {ours[1][point]:.4e} against {theirs[1][point]:.4e}")


def fine_deck(deck):
    match = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", deck, re.MULTILINE)
    assert match, "stage deck has no tran line"
    step, stop, limit = (float(v) for v in match.groups())
    return deck.replace(match.group(0), f"tran {step / FINE:.4g} {stop:.4g} 0 {limit / FINE:.4g}")


@pytest.mark.parametrize("input_rising", [True, False], ids=["rise", "fall"])
def test_reference_at_check_point_is_converged(tmp_path, monkeypatch, input_rising):
    # The slowest slew with the lightest load is a stage check point of every cell,
    # and its output edge is the shortest against the run length.
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    corner, cell, arc, thresholds = inverter_setup()
    index_1, index_2, _ = kit.cell_grid(CORNER, cell.name)
    transition, load = index_1[-1] * 1e-9, index_2[0] * 1e-12
    coarse = reference.run_points(cell, arc, corner, thresholds, [transition], [load], input_rising,
                                  tmp_path / "coarse", 1)
    deck = fine_deck(reference.stage_deck(cell, arc, corner, thresholds, transition, load, input_rising))
    fine = runner.run_deck(deck, tmp_path / "fine", ("delay", "transition"))
    assert within(coarse[0][0], fine.results["delay"], 0.005)
    assert within(coarse[1][0], fine.results["transition"] / thresholds.derate, 0.005)
