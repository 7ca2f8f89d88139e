import numpy as np
import pytest

from epred.stage import ceff, delay, netlist, wired
from epred.wire import reduce
from test_driver import analytic_model

VDD = 1.2


def two_pole(fast=10e-12, slow=50e-12, share=0.3):
    """A response of unit DC gain with poles at -1/fast and -1/slow."""
    poles = (-1 / fast, -1 / slow)
    return reduce.Response("projection", poles, (-share * poles[0], -(1 - share) * poles[1]))


def driver_wave():
    """A bent rising edge on uneven samples, with one repeated time."""
    times = np.concatenate([[0.0, 5e-12, 5e-12], np.geomspace(6e-12, 140e-12, 90)])
    values = VDD * np.clip((times - 5e-12) / 100e-12, 0, 1) ** 1.3
    return times, values


def crossings_of(times, values, responses, levels, rising=True, longest=2e-9):
    columns = len(responses)
    time = np.repeat(times[:, None], columns, axis=1)
    voltage = np.repeat(values[:, None], columns, axis=1)
    time, voltage = wired.with_tail(time, voltage, values[-1], np.full(columns, longest))
    poles, residues = wired.padded(responses)
    return wired.sink_crossings(time, voltage, poles, residues, levels, rising)


# SINK RESPONSE

def test_closed_form_matches_numerical_convolution():
    response = two_pole()
    times, values = driver_wave()
    step = 0.02e-12
    grid = np.arange(0.0, 600e-12, step)
    source = np.interp(grid, times, values)
    impulse = sum(k * np.exp(p * grid) for k, p in zip(response.residues, response.poles))
    convolved = np.convolve(source, impulse)[:len(grid)] * step
    # the rectangle rule leads by half a step
    convolved -= 0.5 * step * impulse[0] * source
    levels = [0.5 * VDD, 0.2 * VDD, 0.8 * VDD]
    found = crossings_of(times, values, [response], levels)[:, 0]
    for level, ours in zip(levels, found):
        theirs = np.interp(level, convolved, grid)
        assert ours == pytest.approx(theirs, abs=0.05e-12)


def test_closed_form_matches_the_wire_steps_response():
    response = two_pole(8e-12, 120e-12, 0.6)
    times, values = driver_wave()
    keep = np.concatenate([[True], np.diff(times) > 0])
    levels = [0.5 * VDD, 0.2 * VDD, 0.8 * VDD]
    theirs = reduce.crossings(response, np.append(times[keep], 3e-9), np.append(values[keep], VDD), levels, True)
    assert crossings_of(times, values, [response], levels)[:, 0] == pytest.approx(theirs, abs=1e-16)


def test_slower_sink_crosses_later_and_driver_sink_follows_the_driver():
    times, values = driver_wave()
    found = crossings_of(times, values, [two_pole(10e-12, 20e-12), two_pole(10e-12, 200e-12),
                                         reduce.Response("driver")], [0.5 * VDD])[0]
    assert found[0] < found[1]
    assert found[2] == pytest.approx(5e-12 + 100e-12 * 0.5 ** (1 / 1.3), abs=0.05e-12)


def test_falling_edge_is_the_mirror_of_the_rising_one():
    response = two_pole()
    times, values = driver_wave()
    rising = crossings_of(times, values, [response], [0.5 * VDD, 0.2 * VDD, 0.8 * VDD], True)
    falling = crossings_of(times, VDD - values, [response], [0.5 * VDD, 0.8 * VDD, 0.2 * VDD], False)
    assert falling == pytest.approx(rising, abs=1e-16)


def test_sink_beyond_the_run_is_followed_in_the_tail():
    # the driver ends at 140 ps; a 2 ns pole reaches its 50% point long after
    response = two_pole(10e-12, 2e-9, 0.0)
    times, values = driver_wave()
    found = crossings_of(times, values, [response], [0.5 * VDD], longest=80e-9)[0, 0]
    assert found == pytest.approx(5e-12 + 2e-9 * np.log(2) + 50e-12, rel=0.02)


def test_level_never_reached_is_nan():
    times, values = driver_wave()
    found = crossings_of(times, 0.5 * values, [two_pole()], [0.8 * VDD], longest=1e-9)
    assert np.isnan(found).all()


def test_padding_gives_each_row_its_own_poles():
    poles, residues = wired.padded([two_pole(), reduce.Response("driver")])
    assert poles.shape == residues.shape == (2, 2)
    assert residues[1].tolist() == [0.0, 0.0]


def test_sampled_response_is_the_closed_form_at_every_sample():
    times, values = driver_wave()
    responses = [two_pole(10e-12, 10e-12, 0.0), two_pole(8e-12, 120e-12, 0.6)]
    columns = np.repeat(times[:, None], 2, axis=1), np.repeat(values[:, None], 2, axis=1)
    found = wired.sampled_response(*columns, *wired.padded(responses))
    keep = np.concatenate([[True], np.diff(times) > 0])
    for row, response in enumerate(responses):
        expected = reduce.respond(response, times[keep], values[keep], times)
        assert found[:, row] == pytest.approx(expected, rel=1e-9, abs=1e-12)


def test_a_constant_offset_moves_the_level():
    times, values = driver_wave()
    time, voltage = wired.with_tail(times[:, None], values[:, None], values[-1], np.array([2e-9]))
    poles, residues = wired.padded([two_pole()])
    levels = [0.5 * VDD, 0.2 * VDD, 0.8 * VDD]
    shifted = wired.sink_crossings(time, voltage, poles, residues, levels, True, np.full(voltage.shape, 0.1))
    plain = wired.sink_crossings(time, voltage, poles, residues, [level - 0.1 for level in levels], True)
    assert shifted == pytest.approx(plain, abs=1e-18)


def test_an_offset_is_linear_between_samples():
    # 0.4 V/ps, and the offset 0 to 0.6 V over the second picosecond: 0.9 V at 1.5 ps, 2.25 ps without it
    time = np.array([[0.0], [1e-12], [2e-12], [3e-12]])
    voltage = np.array([[0.0], [0.4], [0.8], [1.2]])
    poles, residues = wired.padded([reduce.Response("driver")])
    offset = np.array([[0.0], [0.0], [0.6], [0.6]])
    assert wired.sink_crossings(time, voltage, poles, residues, [0.9], True, offset)[0, 0] == pytest.approx(1.5e-12)
    assert wired.sink_crossings(time, voltage, poles, residues, [0.9], True)[0, 0] == pytest.approx(2.25e-12)


# NET MODEL

def test_the_driving_point_model_wins_over_the_pi():
    driving = (1e-15, ((500.0, 6e-15), (80.0, 2e-15)))
    assert wired.NetLoad("n", 2e-15, 300.0, 7e-15, (), driving=driving).model() == driving
    assert wired.NetLoad("n", 2e-15, 300.0, 7e-15, ()).model() == (2e-15, ((300.0, 7e-15),))


@pytest.mark.parametrize("resistance, far", [(0.0, 0.0), (0.0, 7e-15), (300.0, 0.0)])
def test_a_pi_without_its_branch_is_lumped(resistance, far):
    assert wired.NetLoad("n", 2e-15, resistance, far, ()).model() == (2e-15 + far, ())


# RECEIVER LOAD

def receiver(pin="A"):
    return delay.ReceiverCell(None, pin, {}, {}, 1e-15)


def test_receiver_kinds_are_merged_by_identity_and_counted():
    first, second, twin = receiver(), receiver("B"), receiver("B")
    nets = [wired.NetLoad("a", 1e-15, 100.0, 5e-15, (), ((first, 2), (second, 1), (first, 1)), 3e-15),
            wired.NetLoad("b", 1e-15, 100.0, 5e-15, (), ((second, 3), (twin, 1)), 2e-15)]
    found = wired.receiver_load(nets)
    assert len(found.kinds) == 3
    assert found.kinds[0] is first and found.kinds[1] is second and found.kinds[2] is twin
    assert found.counts.tolist() == [[3, 0], [1, 3], [0, 1]]
    assert found.pin_capacitance.tolist() == [3e-15, 2e-15]


def test_receivers_sit_at_the_first_branch_of_any_net_that_has_one():
    pins = 2e-15
    loads = [wired.NetLoad("equal", 1e-15, 100.0, pins, (), ((receiver(), 1),), pins),
             wired.NetLoad("below", 1e-15, 100.0, np.nextafter(pins, 0.0), (), ((receiver(), 1),), pins),
             wired.NetLoad("lumped", 5e-15, 0.0, 0.0, (), ((receiver(), 1),), 0.0),
             wired.NetLoad("driving", 1e-15, 0.0, 0.0, (), ((receiver(), 1),), pins,
                           driving=(1e-15, ((100.0, 1.5e-15), (400.0, 1e-15)))),
             wired.NetLoad("driving lumped", 1e-15, 100.0, 5e-15, (), ((receiver(), 1),), pins, driving=(6e-15, ()))]
    assert wired.receiver_load(loads).at_far.tolist() == [True, True, False, True, False]


def test_far_share_is_the_sink_delay_over_the_first_branch():
    # the first branch's R C is 10 ps; a one-pole sink's delay constant is its time constant
    net = wired.NetLoad("n", 2e-15, 300.0, 7e-15, (), driving=(1e-15, ((1e3, 10e-15), (80.0, 2e-15))))
    sink = reduce.Response("one-pole", (-1 / 4e-12,), (1 / 4e-12,))
    assert wired.far_share(net, sink) == pytest.approx(0.4)
    assert wired.far_share(net, reduce.Response("one-pole", (-1 / 30e-12,), (1 / 30e-12,))) == 1.0
    assert wired.far_share(net, reduce.Response("one-pole", (-1 / 4e-12,), (-1 / 4e-12,))) == 0.0
    assert wired.far_share(net, reduce.Response("driver")) == 0.0
    assert wired.far_share(wired.NetLoad("lumped", 5e-15, 0.0, 0.0, ()), sink) == 0.0


def test_nets_of_ports_only_have_no_receiver_load():
    assert wired.receiver_load([wired.NetLoad("port", 1e-15, 100.0, 5e-15, ())] * 2) is None


# EFFECTIVE CAPACITANCE

def test_ceff_against_a_hand_calculation():
    # C1 10 fF, R 2 kOhm, C2 40 fF: tau = 80 ps; a ramp reaching its 50% point 50 ps after its start
    # puts 10 + 40 (1 - 80/50 (1 - e^(-50/80))) fF = 20.257 fF behind the threshold
    found = ceff.charge_matched(np.array([10e-15]), np.array([2e3]), np.array([40e-15]), np.array([50e-12]))
    assert found[0] == pytest.approx(20.257e-15, rel=1e-4)
    swapped = ceff.charge_matched(np.array([40e-15]), np.array([2e3]), np.array([10e-15]), np.array([50e-12]))
    assert swapped[0] == pytest.approx(42.564e-15, rel=1e-4)


def test_ceff_against_a_second_integration():
    # the same pi model under the same ramp, integrated with small explicit steps
    near, resistance, far, to_middle = 10e-15, 2e3, 40e-15, 50e-12
    step = 1e-16
    far_voltage, time = 0.0, 0.0
    while time < to_middle - 0.5 * step:
        ramp = (time + 0.5 * step) / to_middle * 0.5
        far_voltage += step * (ramp - far_voltage) / (resistance * far)
        time += step
    charge = near * 0.5 + far * far_voltage
    found = ceff.charge_matched(np.array([near]), np.array([resistance]), np.array([far]), np.array([to_middle]))
    assert found[0] == pytest.approx(charge / 0.5, rel=1e-4)


def test_ceff_of_a_lumped_net_is_its_capacitance():
    found = ceff.charge_matched(np.array([30e-15, 30e-15]), np.array([0.0, 5e3]), np.array([0.0, 0.0]),
                                np.array([40e-12, 40e-12]))
    assert found.tolist() == pytest.approx([30e-15, 30e-15])


def test_ceff_falls_with_the_shielding():
    found = ceff.charge_matched(np.full(3, 10e-15), np.array([1e2, 1e3, 1e4]), np.full(3, 40e-15),
                                np.full(3, 50e-12))
    assert found[0] > found[1] > found[2] > 10e-15


def test_ramp_fractions_take_the_first_slew_threshold_of_each_edge():
    thresholds = delay.Thresholds(50, 50, 50, 50, 20, 80, 30, 70, 1.0)
    assert ceff.ramp_fractions(thresholds, True) == pytest.approx((0.5, 0.2))
    assert ceff.ramp_fractions(thresholds, False) == pytest.approx((0.5, 0.3))


class LumpedStage:
    """Stands in for the lumped stage: the output is a ramp whose 50% point and first slew threshold
    follow a delay of `ohms` times the load, so the iteration's fixed point is known."""

    def __init__(self, ohms, scale=1.0):
        self.ohms, self.scale, self.calls = ohms, scale, 0

    def install(self, monkeypatch):
        def stage(cell, arc, models, vdd, thresholds, transitions, input_rising, near, far=None):
            load = np.asarray(near, float)
            return type("Setup", (), {"t0": np.zeros_like(load), "full": np.zeros_like(load), "load": load})()

        def simulate(setup, vdd, settled=delay.SETTLED):
            self.calls += 1
            return setup

        def crossings(waves, arc, vdd, thresholds, output_rising, node=None):
            span = self.scale * self.ohms * waves.load
            return [2 * span, span, 2.5 * span]

        monkeypatch.setattr(delay, "stage", stage)
        monkeypatch.setattr(delay, "simulate", simulate)
        monkeypatch.setattr(delay, "output_crossings", crossings)
        monkeypatch.setattr(delay, "input_crossing", lambda thresholds, t0, full, rising: 0.0)


class Arc:
    sense = "negative_unate"
    name = "A-Y"


def test_iteration_stops_below_the_change_and_reports_its_delay(monkeypatch):
    stage = LumpedStage(1e3)
    stage.install(monkeypatch)
    thresholds = delay.Thresholds(50, 50, 50, 50, 20, 80, 20, 80, 1.0)
    load = wired.NetLoad("n", 10e-15, 2e3, 40e-15, ())
    found = ceff.effective_capacitance(None, Arc(), None, VDD, thresholds, [1e-10], [load], True)
    assert found.converged[0]
    assert 1 < found.rounds[0] < ceff.ROUNDS
    assert found.delay[0] == pytest.approx(2 * 1e3 * found.capacitance[0])
    # the ramp's 50% point is 5/3 of the 20-50% interval after its start
    to_middle = 0.5 * (2 - 1) * 1e3 * found.capacitance[0] / 0.3
    expected = ceff.charge_matched(np.array([10e-15]), np.array([2e3]), np.array([40e-15]), np.array([to_middle]))
    assert found.capacitance[0] == pytest.approx(expected[0], rel=0.02)


def test_iteration_that_does_not_settle_gets_no_figure(monkeypatch):
    stage = LumpedStage(1e3)
    stage.install(monkeypatch)
    thresholds = delay.Thresholds(50, 50, 50, 50, 20, 80, 20, 80, 1.0)
    loads = [wired.NetLoad("n", 10e-15, 2e3, 40e-15, ()), wired.NetLoad("m", 30e-15, 0.0, 0.0, ())]
    found = ceff.effective_capacitance(None, Arc(), None, VDD, thresholds, [1e-10, 1e-10], loads, True, rounds=2,
                                       change=1e-9)
    assert not found.converged[0] and np.isnan(found.capacitance[0]) and np.isnan(found.delay[0])
    # a lumped net settles in its first round, whatever the others do
    assert found.converged[1] and found.capacitance[1] == pytest.approx(30e-15)


@pytest.mark.parametrize("change", [0.0099, 0.0101])
def test_change_just_either_side_of_the_limit(monkeypatch, change):
    class Fixed(LumpedStage):
        pass

    stage = Fixed(1e3)
    stage.install(monkeypatch)
    following = iter([1e-14 * (1 + change), 1e-14 * (1 + change)])
    monkeypatch.setattr(ceff, "charge_matched", lambda *args: np.array([next(following)]))
    thresholds = delay.Thresholds(50, 50, 50, 50, 20, 80, 20, 80, 1.0)
    load = wired.NetLoad("n", 5e-15, 1e3, 5e-15, ())
    found = ceff.effective_capacitance(None, Arc(), None, VDD, thresholds, [1e-10], [load], True, rounds=2)
    assert found.rounds[0] == (1 if change < ceff.CHANGE else 2)


def test_mismatched_points_fail():
    with pytest.raises(delay.StageError):
        wired.run_wired(type("C", (), {"name": "sg13g2_inv_1"})(), type("A", (), {"name": "A-Y"})(), None, VDD, None, [1e-10, 2e-10],
                        [wired.NetLoad("n", 1e-15, 0.0, 0.0, ())], True)


# STAGE WITH RECEIVERS
# Square-law devices stand in for the fitted models, so that no device step is needed.

THRESHOLDS = delay.Thresholds(50, 50, 50, 50, 20, 80, 20, 80, 1.0)
TWO = [50e-12, 50e-12]


@pytest.fixture(scope="module")
def inverter():
    cell = netlist.read_cell("sg13g2_inv_1")
    (arc,) = delay.arcs(cell)
    models = {d.name: analytic_model(1 if d.geometry.kind == "n" else -1, 4e-4) for d in cell.devices}
    return cell, arc, models


def staged(inverter, far=([1e3] * 2, [5e-15] * 2), **options):
    cell, arc, models = inverter
    setup = delay.stage(cell, arc, models, VDD, THRESHOLDS, TWO, True, [2e-15] * 2, far, **options)
    return setup, delay.simulate(setup, VDD)


def receivers(inverter, counts, at_far, pins=(0.0, 0.0)):
    cell, _, models = inverter
    return delay.ReceiverLoad([delay.ReceiverCell(cell, "A", {}, models, 1e-15)], np.array([counts], float),
                              np.array(at_far), np.array(pins))


def test_receivers_need_a_far_node(inverter):
    with pytest.raises(delay.StageError, match="receivers need"):
        staged(inverter, None, receivers=receivers(inverter, [1, 1], [False, False]))


def test_receivers_of_no_count_leave_the_waveforms_as_they_were(inverter):
    _, plain = staged(inverter)
    setup, none = staged(inverter, receivers=receivers(inverter, [0, 0], [True, False]))
    assert setup.receivers.counts.tolist() == [[0, 0]]
    assert np.array_equal(none.time, plain.time) and np.array_equal(none.voltage, plain.voltage)
    # a point without them keeps its edge beside one with two
    _, mixed = staged(inverter, receivers=receivers(inverter, [0, 2], [True, True]))
    _, arc, _ = inverter
    ours, theirs = (delay.output_crossings(w, arc, VDD, THRESHOLDS, False)[0] for w in (mixed, plain))
    assert ours[0] == pytest.approx(theirs[0], rel=1e-6) and ours[1] > theirs[1]


def test_further_branches_need_a_first_one(inverter):
    with pytest.raises(delay.StageError, match="further branches need a first one"):
        staged(inverter, None, branches=[([1e3] * 2, [5e-15] * 2)])


@pytest.mark.parametrize("far", [([-1.0, 1e3], [5e-15] * 2), ([1e3] * 2, [5e-15, -1e-18])])
def test_a_negative_branch_fails(inverter, far):
    with pytest.raises(delay.StageError, match="negative resistance or capacitance"):
        staged(inverter, far)


def test_a_branch_of_no_resistance_or_capacitance_follows_the_output(inverter):
    _, arc, _ = inverter
    setup, waves = staged(inverter, ([0.0, 1e3], [5e-15] * 2), branches=[([500.0] * 2, [0.0, 3e-15])])
    output = waves.node(arc.output)
    for node in (delay.FAR, delay.BRANCH + "1"):
        assert waves.node(node)[:, 0] == pytest.approx(output[:, 0], abs=1e-5)
        assert np.max(np.abs(waves.node(node)[:, 1] - output[:, 1])) > 0.01
    assert setup.watched == [arc.output, delay.FAR, delay.BRANCH + "1"]


def test_pins_are_taken_back_in_order_and_never_below_nought():
    loads = {"far": np.array([1e-15, 3e-15, -1e-15]), "out": np.array([5e-15, 5e-15, 1e-15])}
    left = delay.take_back(loads, ["far", "out"], [2e-15, 2e-15, 3e-15])
    assert loads["far"] == pytest.approx([0.0, 1e-15, -1e-15], abs=1e-30)
    assert loads["out"] == pytest.approx([4e-15, 5e-15, 0.0], abs=1e-30)
    assert left == pytest.approx([0.0, 0.0, 2e-15], abs=1e-30)


def test_pins_beyond_the_far_node_come_from_the_output_then_the_further_branches(inverter):
    cell, arc, models = inverter
    setup = delay.stage(cell, arc, models, VDD, THRESHOLDS, TWO, True, [2e-15] * 2, ([1e3] * 2, [5e-15] * 2),
                        receivers(inverter, [1, 1], [True, True], (6e-15, 7.5e-15)), [([500.0] * 2, [1e-15] * 2)])
    loads = setup.circuit.loads
    assert loads[delay.FAR] == pytest.approx([0.0, 0.0], abs=1e-30)
    assert loads[arc.output] == pytest.approx([1e-15, 0.0], abs=1e-30)
    assert loads[delay.BRANCH + "1"] == pytest.approx([1e-15, 0.5e-15], abs=1e-30)


def test_pins_beyond_the_whole_net_fail(inverter):
    with pytest.raises(delay.StageError, match="less capacitance than its receivers' pins"):
        staged(inverter, receivers=receivers(inverter, [1, 1], [True, False], (7.1e-15, 1e-15)))
    with pytest.raises(delay.StageError, match="less capacitance than its receivers' pins"):
        staged(inverter, receivers=receivers(inverter, [1, 1], [True, False], (1e-15, 2.1e-15)))


def test_a_mixed_batch_gives_each_net_what_it_gives_alone(inverter):
    cell, arc, models = inverter
    kind = delay.ReceiverCell(cell, "A", {}, models, 1e-15)
    sink = reduce.Response("one-pole", (-1 / 5e-12,), (1 / 5e-12,))
    loads = [wired.NetLoad("two", 1e-15, 2e3, 20e-15, (("s", sink),), ((kind, 1),), 2e-15,
                           (1e-15, ((2.5e3, 16e-15), (800.0, 4e-15)))),
             wired.NetLoad("pi", 3e-15, 500.0, 8e-15, (("s", sink),), ((kind, 2),), 4e-15),
             wired.NetLoad("lumped", 9e-15, 0.0, 0.0, (), ((kind, 1),), 2e-15)]
    together = wired.run_wired(cell, arc, models, VDD, THRESHOLDS, [50e-12] * 3, loads, True)
    for number, load in enumerate(loads):
        alone = wired.run_wired(cell, arc, models, VDD, THRESHOLDS, [50e-12], [load], True)
        assert together.delay[number] == pytest.approx(alone.delay[0], rel=1e-6)
        assert together.slew[number] == pytest.approx(alone.slew[0], rel=1e-6)
        for node, values in alone.sinks[0].items():
            assert together.sinks[number][node] == pytest.approx(values, rel=1e-6)
