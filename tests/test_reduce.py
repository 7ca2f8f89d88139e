import numpy as np
import pytest
import scipy.linalg
from scipy import signal
from scipy.optimize import brentq

from epred.stage.delay import Thresholds
from epred.wire import reduce, tree
from epred.wire.reduce import ReduceError, Response
from epred.wire.spef import Net, Pin

FF, PS = 1e-15, 1e-12


def admittance(near, resistance, far):
    """y1, y2 and y3 of a pi load: Y = s C1 + s C2 / (1 + s R C2)."""
    return near + far, -resistance * far ** 2, resistance ** 2 * far ** 3


def moments_of(weights, poles, count=5):
    """m1.. of H(s) = sum w / (1 - s / p), a response with DC gain sum w = 1."""
    return [float(sum(w * p ** -n for w, p in zip(weights, poles))) for n in range(1, count + 1)]


# PI MODEL

@pytest.mark.parametrize("near, far", [(10 * FF, 30 * FF), (30 * FF, 10 * FF)])
def test_pi_model_returns_its_own_load_in_both_orders(near, far):
    found = reduce.pi_model(*admittance(near, 100.0, far))
    assert (found.near, found.resistance, found.far) == pytest.approx((near, 100.0, far), rel=1e-12)


def test_pi_model_of_a_capacitor_is_lumped():
    assert reduce.pi_model(20 * FF, 0.0, 0.0) == reduce.Pi(20 * FF, 0.0, 0.0)


@pytest.mark.parametrize("y", [(20 * FF, -1e-25, -1e-36), (20 * FF, 1e-25, 1e-36), (-FF, -1e-25, 1e-36)])
def test_pi_model_refuses_impossible_moments(y):
    with pytest.raises(ReduceError, match="net nokit"):
        reduce.pi_model(*y, net="nokit")


# DRIVING POINT

def driving_moments(direct, branches):
    """y1 to y5 of Y = s C0 + sum s C / (1 + s R C)."""
    return [direct + sum(c for _, c in branches)] + [sum(c * (-r * c) ** j for r, c in branches) for j in range(1, 5)]


FAST, SLOW = (100.0, 40 * FF), (2000.0, 10 * FF)          # the larger capacitance the faster
HEAVY, LIGHT = (500.0, 40 * FF), (400.0, 10 * FF)         # the larger capacitance the slower


@pytest.mark.parametrize("branches, larger, smaller", [((FAST, SLOW), FAST, SLOW), ((SLOW, FAST), FAST, SLOW),
                                                       ((HEAVY, LIGHT), HEAVY, LIGHT), ((LIGHT, HEAVY), HEAVY, LIGHT)])
def test_driving_point_returns_its_own_branches_largest_first(branches, larger, smaller):
    found = reduce.driving_point(driving_moments(5 * FF, branches))
    assert found.order == "two-branch"
    assert found.direct == pytest.approx(5 * FF, rel=1e-12)
    assert len(found.branches) == 2
    assert found.branches[0] == pytest.approx(larger, rel=1e-12)
    assert found.branches[1] == pytest.approx(smaller, rel=1e-12)


def test_one_time_constant_falls_back_to_the_pi_model():
    y = driving_moments(5 * FF, (SLOW,))
    found = reduce.driving_point(y)
    pi = reduce.pi_model(*y[:3])
    assert found == reduce.DrivingPoint(pi.near, ((pi.resistance, pi.far),), "pi")
    assert found.branches[0] == pytest.approx(SLOW, rel=1e-9)


def test_driving_point_of_a_capacitor_is_lumped():
    assert reduce.driving_point([20 * FF, 0.0, 0.0, 0.0, 0.0]) == reduce.DrivingPoint(20 * FF, (), "lumped")


def test_complex_time_constants_fall_back_to_the_pi_model():
    # two 5 fF branches of conjugate time constants 10 +- 3j ps
    tau = complex(10 * PS, 3 * PS)
    y = [15 * FF] + [float(2 * (5 * FF * (-tau) ** j).real) for j in range(1, 5)]
    assert abs(y[2] ** 2 - y[1] * y[3]) > 1e3 * reduce.SINGLE_BRANCH * y[2] ** 2
    pi = reduce.pi_model(*y[:3])
    assert reduce.driving_point(y) == reduce.DrivingPoint(pi.near, ((pi.resistance, pi.far),), "pi")


def test_a_negative_time_constant_falls_back_to_the_pi_model():
    # 40 fF at 20 ps beside -2 fF at -5 ps: y2 y4 > y3^2, but one Prony root is positive
    y = driving_moments(10 * FF, ((500.0, 40 * FF), (2500.0, -2 * FF)))
    pi = reduce.pi_model(*y[:3])
    assert reduce.driving_point(y) == reduce.DrivingPoint(pi.near, ((pi.resistance, pi.far),), "pi")


@pytest.mark.parametrize("share, order", [(1.01, "pi"), (0.99, "two-branch")])
def test_direct_capacitance_either_side_of_its_floor(share, order):
    # C0 = -share 1e-9 y1, where y1 is C0 and the branches' own capacitance
    y1 = (FAST[1] + SLOW[1]) / (1 - share * 1e-9)
    found = reduce.driving_point(driving_moments(-share * 1e-9 * y1, (FAST, SLOW)))
    assert found.order == order
    if order == "two-branch":
        assert found.direct == 0.0


@pytest.mark.parametrize("share, order", [(0.99, "pi"), (1.01, "two-branch")])
def test_hankel_determinant_either_side_of_a_single_branch(share, order):
    # equal branches of time constants tau and tau (1 + e) give (y2 y4 - y3^2) / y3^2 = (1 + e) e^2 / (1 + (1 + e)^2)^2
    spread = brentq(lambda e: (1 + e) * e * e / (1 + (1 + e) ** 2) ** 2 - share * reduce.SINGLE_BRANCH, 1e-6, 0.1)
    found = reduce.driving_point(driving_moments(2 * FF, ((1e3, 10 * FF), (1e3 * (1 + spread), 10 * FF))))
    assert found.order == order


@pytest.mark.parametrize("y1", [0.0, -FF])
def test_driving_point_refuses_no_capacitance(y1):
    with pytest.raises(ReduceError, match="net nokit: total capacitance"):
        reduce.driving_point([y1, -1e-25, 1e-36, -1e-47, 1e-58], net="nokit")


@pytest.mark.parametrize("position, value", [(3, float("inf")), (4, float("nan"))])
def test_driving_point_refuses_moments_that_are_not_finite(position, value):
    y = driving_moments(5 * FF, (FAST, SLOW))
    y[position] = value
    with pytest.raises(ReduceError, match="net nokit"):
        reduce.driving_point(y, net="nokit")


def test_driving_point_of_an_rc_line_keeps_five_moments():
    # ten 100 ohm segments of 2 fF, with a 3 fF pin at the far end
    nodes = ["u1:Y"] + [f"line:{k}" for k in range(1, 10)] + ["u2:A"]
    resistors = [(a, b, 100.0, k) for k, (a, b) in enumerate(zip(nodes, nodes[1:]))]
    net = Net("line", 1, 0.0, [Pin("u1:Y", "O", False), Pin("u2:A", "I", False)], set(), [], [], resistors)
    found = tree.moments(net, {node: 2 * FF for node in nodes[:-1]} | {"u2:A": FF}, {"u2:A": 3 * FF})
    model = reduce.driving_point(found.y, net="line")
    assert model.order == "two-branch"
    assert driving_moments(model.direct, model.branches) == pytest.approx(found.y, rel=1e-12)


# SINK RESPONSES

def test_a_sink_on_the_driver_node_takes_the_driver_waveform():
    assert reduce.sink_response([0.0, 0.0, 0.0, 0.0, 0.0]).order == "driver"


def test_a_single_rc_is_one_pole():
    tau = 5 * PS
    found = reduce.sink_response([-tau, tau ** 2, -tau ** 3, tau ** 4, -tau ** 5])
    assert found.order == "one-pole"
    assert found.poles == pytest.approx((-1 / tau,)) and found.residues == pytest.approx((1 / tau,))


def test_two_poles_come_back_from_their_moments():
    poles = (-1 / (40 * PS), -1 / (4 * PS))
    found = reduce.sink_response(moments_of((0.8, 0.2), poles))
    assert found.order == "pade12"
    assert sorted(found.poles) == pytest.approx(sorted(poles), rel=1e-9)
    assert found.delay_constant() == pytest.approx(0.8 * 40 * PS + 0.2 * 4 * PS, rel=1e-9)


def test_complex_poles_fall_back_and_then_fail_with_net_and_sink():
    # m2 thirty times m1^2 gives no real negative poles at any rung
    with pytest.raises(ReduceError, match="net n7, sink u3:A: no Pade approximant"):
        reduce.sink_response([-1 * PS, 30 * PS ** 2, -900 * PS ** 3, 27000 * PS ** 4, -810000 * PS ** 5],
                             net="n7", sink="u3:A")


def test_a_positive_m1_fails():
    with pytest.raises(ReduceError, match="is positive"):
        reduce.sink_response([PS, PS ** 2, PS ** 3, PS ** 4, PS ** 5])


# PROJECTION

def random_tree(generator, size):
    parents = [int(generator.integers(0, k)) for k in range(1, size)]
    edges = [(parent, child, float(generator.uniform(1, 300))) for child, parent in enumerate(parents, 1)]
    return edges, generator.uniform(0.1 * FF, 5 * FF, size)


def exact_modes(capacitance, edges):
    """Every pole and residue of the full network, by its generalised eigenproblem."""
    matrix = tree.conductance(len(capacitance), edges).toarray()
    constants, modes = scipy.linalg.eigh(np.diag(capacitance[1:]), matrix[1:, 1:])
    weights = modes.T @ -matrix[1:, 0] / constants
    return -1 / constants, modes * weights


def net_moments(capacitance, edges):
    m = tree.path_tracing(len(capacitance), capacitance, edges)
    return tree.Moments(list(range(len(capacitance))), m, None, capacitance, edges, False)


def test_projection_of_a_small_net_is_the_net_itself():
    generator = np.random.default_rng(5)
    edges, capacitance = random_tree(generator, 5)
    poles, residues = reduce.projection(net_moments(capacitance, edges))
    exact_poles, exact_residues = exact_modes(capacitance, edges)
    assert np.sort(poles) == pytest.approx(np.sort(exact_poles), rel=1e-8)
    times = np.array([0.0, 5 * PS, 25 * PS])
    at = np.linspace(0, 300 * PS, 7)[1:]
    for node in range(1, 5):
        ours = reduce.respond(Response("projection", tuple(poles), tuple(residues[node])), times, [0, 0, 1.0], at)
        theirs = reduce.respond(Response("exact", tuple(exact_poles), tuple(exact_residues[node - 1])), times,
                                [0, 0, 1.0], at)
        assert ours == pytest.approx(theirs, rel=1e-7, abs=1e-9)


def test_projection_of_a_large_net_keeps_six_moments_and_stable_poles():
    generator = np.random.default_rng(6)
    edges, capacitance = random_tree(generator, 400)
    m = tree.path_tracing(len(capacitance), capacitance, edges)
    poles, residues = reduce.projection(net_moments(capacitance, edges))
    assert len(poles) == 6 and np.all(poles < 0)
    for order in range(6):
        # H = sum k / (s - p), so m(order) = -sum k / p^(order + 1)
        kept = -(residues / poles ** (order + 1)).sum(axis=1)
        assert kept[1:] == pytest.approx(m[order, 1:], rel=1e-6)


# CLOSED FORM

def test_closed_form_equals_a_numerical_convolution():
    response = Response("pade12", (-1 / (40 * PS), -1 / (4 * PS)), (0.8 / (40 * PS), 0.2 / (4 * PS)))
    times = np.array([0.0, 10 * PS, 30 * PS, 70 * PS, 80 * PS])
    voltages = np.array([0.0, 0.0, 0.9, 1.2, 1.2])
    grid = np.linspace(0.0, 400 * PS, 40001)
    numerator, denominator = signal.invres(response.residues, response.poles, [])
    _, numerical, _ = signal.lsim((numerator, denominator), np.interp(grid, times, voltages), grid)
    at = np.array([37.3 * PS, 123.4 * PS])
    assert reduce.respond(response, times, voltages, at) == pytest.approx(np.interp(at, grid, numerical), rel=1e-4)


THRESHOLDS = Thresholds(50, 50, 50, 50, 10, 90, 20, 80, 1.0)


def test_one_pole_under_a_step_by_hand():
    # a step through 1 / (1 + s tau): 50% at tau ln 2, rising 10-90% in tau ln 9, falling 80-20% in tau ln 4
    tau = 10 * PS
    one = Response("one-pole", (-1 / tau,), (1 / tau,))
    times = np.array([0.0, 5 * PS, 5 * PS + 1e-18])
    delay, rise = reduce.delay_and_slew(one, times, np.array([0.0, 0.0, 1.2]), 1.2, THRESHOLDS, True)
    assert delay == pytest.approx(tau * np.log(2), rel=1e-6)
    assert rise == pytest.approx(tau * np.log(9), rel=1e-6)
    delay, fall = reduce.delay_and_slew(one, times, np.array([1.2, 1.2, 0.0]), 1.2, THRESHOLDS, False)
    assert delay == pytest.approx(tau * np.log(2), rel=1e-6)
    assert fall == pytest.approx(tau * np.log(4), rel=1e-6)


def test_a_slow_ramp_is_delayed_by_minus_m1():
    response = Response("pade12", (-1 / (40 * PS), -1 / (4 * PS)), (0.8 / (40 * PS), 0.2 / (4 * PS)))
    times = np.array([0.0, 100 * PS, 100 * PS + 100000 * PS])
    delay, _ = reduce.delay_and_slew(response, times, np.array([0.0, 0.0, 1.2]), 1.2, THRESHOLDS, True)
    assert delay == pytest.approx(response.delay_constant(), rel=1e-3)
    assert response.delay_constant() == pytest.approx(32.8 * PS, rel=1e-12)


def test_a_response_that_never_crosses_fails():
    one = Response("one-pole", (-1 / PS,), (1 / PS,))
    with pytest.raises(ReduceError, match="never rises through 1.3 V"):
        reduce.crossings(one, np.array([0.0, PS, 2 * PS]), np.array([0.0, 0.0, 1.2]), [1.3], True)


@pytest.mark.parametrize("times", [[0.0], [0.0, 0.0, 1.0], [1.0, 0.0]])
def test_a_garbled_waveform_fails(times):
    with pytest.raises(ReduceError, match="rising times"):
        reduce.respond(Response("driver"), times, [0.0] * len(times), [0.5])


def test_projection_on_random_fanout_trees():
    # branches of Metal2 or Metal3 from the trunk or from an earlier branch end, inv_1 pins at every end
    layers = ((2.53519, 0.169121 * FF), (1.54329, 0.182832 * FF))    # ohm and F per um
    generator = np.random.default_rng(11)
    thresholds = Thresholds(50, 50, 50, 50, 20, 80, 20, 80, 1.0)
    worst = 0.0
    for _ in range(60):
        capacitance, edges, ends = [0.0], [], []

        def wire(start, length, layer):
            ohms, farads = layer
            pieces = max(1, round(length / 10))
            node = start
            for _ in range(pieces):
                capacitance.append(0.0)
                edges.append((node, len(capacitance) - 1, ohms * length / pieces))
                capacitance[node] += farads * length / pieces / 2
                capacitance[-1] += farads * length / pieces / 2
                node = len(capacitance) - 1
            return node

        hubs = [wire(0, float(generator.uniform(1, 60)), layers[0])]
        for _ in range(int(generator.integers(2, 7))):
            layer = layers[0] if generator.random() < 0.6 else layers[1]
            end = wire(hubs[generator.integers(len(hubs))], float(10 ** generator.uniform(0.3, 3.1)), layer)
            ends.append(end)
            if generator.random() < 0.3:
                hubs.append(end)
        capacitance = np.array(capacitance)
        capacitance[sorted(set(ends))] += 2.77 * FF
        poles, residues = reduce.projection(net_moments(capacitance, edges))
        exact_poles, exact_residues = exact_modes(capacitance, edges)
        for node in sorted(set(ends)):
            ours = Response("projection", tuple(poles), tuple(residues[node]))
            theirs = Response("exact", tuple(exact_poles), tuple(exact_residues[node - 1]))
            for transition in (18.6 * PS, 329.4 * PS, 2507.4 * PS):
                times = np.array([0.0, 10 * PS, 10 * PS + transition / 0.6])
                found = reduce.delay_and_slew(ours, times, [0, 0, 1.2], 1.2, thresholds, True)
                expected = reduce.delay_and_slew(theirs, times, [0, 0, 1.2], 1.2, thresholds, True)
                worst = max(worst, max(abs(a - b) / max(0.05 * b, 2 * PS) for a, b in zip(found, expected)))
    print(f"worst share of the bound over 60 random trees: {worst:.3f}")
    assert worst < 1.0
