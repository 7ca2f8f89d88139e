from dataclasses import dataclass

import numpy as np
import scipy.linalg
from scipy.optimize import brentq

from epred.wire.tree import conductance

ONE_POLE = 1e-6                  # |m2 - m1^2| / m1^2 under which a sink is a single pole
LUMPED = 1e-12                   # |y2| / (y1^2 * 1 ohm) under which a net is one capacitor
SAMPLES = 1000                   # points of the closed-form response searched for a crossing


class ReduceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Pi:
    near: float                      # C1, F, at the driver
    resistance: float                # R, ohm
    far: float                       # C2, F


def pi_model(y1, y2, y3, net=""):
    """O'Brien and Savarino's pi load from the driving-point admittance moments."""
    if not y1 > 0:
        raise ReduceError(f"net {net}: total capacitance {y1:g} F is not positive")
    if abs(y2) <= LUMPED * y1 * y1:
        return Pi(y1, 0.0, 0.0)
    if not (y2 < 0 and y3 > 0):
        raise ReduceError(f"net {net}: admittance moments y2 = {y2:g}, y3 = {y3:g} give no pi model")
    far = y2 * y2 / y3
    resistance = -y3 * y3 / y2 ** 3
    near = y1 - far
    if near < -1e-9 * y1:
        raise ReduceError(f"net {net}: the pi model's near capacitance {near:g} F is negative")
    return Pi(max(near, 0.0), resistance, far)


@dataclass(frozen=True)
class DrivingPoint:
    """The net's driving-point admittance as a capacitance at the driver and series R C branches to
    ground, Y(s) = s C0 + sum s C / (1 + s R C); the branch of the largest capacitance first."""
    direct: float                    # C0, F
    branches: tuple                  # ((R ohm, C F), ...)
    order: str                       # 'two-branch', 'pi' or 'lumped'


SINGLE_BRANCH = 1e-6             # |y3^2 - y2 y4| / y3^2 under which two branches are one


def driving_point(y, net=""):
    """The pi model extended by the admittance moments y4 and y5 to two branches where they are
    positive, else the pi model's one branch, else one capacitor.

    The branches' moments are y_(j+1) = sum C (-tau)^j for j = 1 to 4, a two-term exponential
    sum whose time constants tau = R C are the roots of the Prony recurrence of y2 to y5; C0 takes
    the rest of y1. y1 to y3 are the pi model's own, which holds them exactly; with one term the
    branches are the pi model.
    """
    if not np.all(np.isfinite(np.asarray(y, float))):
        raise ReduceError(f"net {net}: admittance moments {list(y)} are not all finite")
    pi = pi_model(*y[:3], net=net)
    single = DrivingPoint(pi.near, ((pi.resistance, pi.far),), "pi") if pi.resistance > 0 else \
        DrivingPoint(pi.near, (), "lumped")
    if pi.resistance == 0 or len(y) < 5:
        return single
    y1 = pi.near + pi.far
    y2 = -pi.resistance * pi.far ** 2
    y3 = pi.resistance ** 2 * pi.far ** 3
    y4, y5 = float(y[3]), float(y[4])
    # y2 y4 >= y3^2 for every RC net, with equality for one time constant
    if y2 * y4 - y3 * y3 <= SINGLE_BRANCH * y3 * y3:
        return single
    c1, c0 = np.linalg.solve([[y3, y2], [y4, y3]], [-y4, -y5])
    roots = np.roots([1.0, c1, c0])
    if np.any(np.abs(np.imag(roots)) > 1e-9 * np.abs(roots)) or np.any(np.real(roots) >= 0):
        return single
    x = np.real(roots)
    if abs(x[0] - x[1]) <= 1e-9 * max(abs(x[0]), abs(x[1])):
        return single
    weights = np.linalg.solve([[1.0, 1.0], x], [y2, y3])
    capacitance = weights / x
    constants = -x
    direct = y1 - capacitance.sum()
    if np.any(capacitance <= 0) or direct < -1e-9 * y1:
        return single
    branches = sorted(((float(t / c), float(c)) for t, c in zip(constants, capacitance)), key=lambda b: -b[1])
    return DrivingPoint(max(direct, 0.0), tuple(branches), "two-branch")


@dataclass(frozen=True)
class Response:
    """A sink's transfer function as poles and residues, H(s) = sum k / (s - p).

    The order is 'driver' (the sink is the driver node and takes its waveform unchanged),
    'one-pole', 'projection' (the whole net's reduced model), or the Pade approximant it came from
    ('pade12', 'pade02').
    """
    order: str
    poles: tuple = ()
    residues: tuple = ()

    def delay_constant(self):
        """The response's delay to a slow ramp, -m1."""
        return float(sum(k / p ** 2 for k, p in zip(self.residues, self.poles)))


TWO_POLE = (("pade12", 1, 2), ("pade02", 0, 2))


def pade(moments, numerator, denominator, order=None):
    """The [numerator/denominator] Pade approximant of 1 + m1 s + m2 s^2 + ... as a Response, or
    None where a pole is not real and negative or two poles coincide.

    Time is scaled by -m1 to keep the moment matrix well conditioned.
    """
    scale = -moments[0]
    series = np.concatenate([[1.0], [m / scale ** k for k, m in enumerate(moments, 1)]])
    if len(series) < numerator + denominator + 1:
        raise ReduceError(f"[{numerator}/{denominator}] needs {numerator + denominator} moments")

    def term(k):
        return series[k] if k >= 0 else 0.0

    rows = range(numerator + 1, numerator + denominator + 1)
    matrix = np.array([[term(k - j) for j in range(1, denominator + 1)] for k in rows])
    try:
        below = np.concatenate([[1.0], np.linalg.solve(matrix, [-term(k) for k in rows])])
    except np.linalg.LinAlgError:
        return None
    above = np.array([sum(below[j] * term(k - j) for j in range(min(k, denominator) + 1))
                      for k in range(numerator + 1)])
    poles = np.polynomial.polynomial.polyroots(below)
    if not all(abs(np.imag(p)) <= 1e-9 * abs(p) and np.real(p) < 0 for p in poles):
        return None
    poles = np.sort(np.real(poles))
    if np.any(np.diff(poles) <= 1e-9 * np.abs(poles[1:])):
        return None
    slope = np.polynomial.polynomial.polyder(below)
    residues = [np.polynomial.polynomial.polyval(p, above) / np.polynomial.polynomial.polyval(p, slope)
                for p in poles]
    return Response(order or f"pade{numerator}{denominator}", tuple(float(p / scale) for p in poles),
                    tuple(float(k / scale) for k in residues))


def sink_response(moments, net="", sink="", ladder=TWO_POLE):
    """A sink's two-pole response from its transfer moments m1, m2, ...

    The first rung of the ladder whose poles are all real and negative is taken. A sink whose
    m2 equals m1^2 is one pole at -1/m1, and a sink at the driver node (m1 = 0) passes the
    driver waveform. A sink with no stable model raises.
    """
    m1, m2 = moments[0], moments[1]
    if m1 == 0.0:
        return Response("driver")
    if not m1 < 0:
        raise ReduceError(f"net {net}, sink {sink}: m1 = {m1:g} s is positive")
    if abs(m2 - m1 * m1) <= ONE_POLE * m1 * m1:
        return Response("one-pole", (1.0 / m1,), (-1.0 / m1,))
    for order, numerator, denominator in ladder:
        found = pade(moments, numerator, denominator, order)
        if found is not None:
            return found
    raise ReduceError(f"net {net}, sink {sink}: no Pade approximant of {', '.join(o for o, _, _ in ladder)} has "
                      f"real negative poles (m1 = {m1:g}, m2 = {m2:g}, m3 = {moments[2]:g})")


# PROJECTION
# Two poles cannot hold both a near sink's own fast charging and the slow tail of a fanout's far
# branches (its 20-80% slew came out 15% short), and a Pade approximant of higher order can have
# complex poles where its lower rungs miss. The net is therefore projected onto the span of its
# moment vectors m0 to m5, which keeps G and C symmetric and positive, so every pole is real and
# negative and the first six moments of every node are kept.

def projection(moments, net=""):
    """Poles and, for every node but the driver, residues of the net projected onto its moments.

    `moments` is a tree.Moments. Returns the poles (s^-1) and a residue array of one row a node,
    the driver's row zero.
    """
    count = len(moments.nodes)
    matrix = conductance(count, moments.edges)
    inner, source = matrix[1:, 1:], -matrix[1:, 0].toarray().ravel()
    capacitance = moments.capacitance[1:]
    basis = []
    for vector in moments.m[:, 1:]:
        size = np.linalg.norm(vector)
        if size == 0.0:
            break
        remainder = vector / size
        for _ in range(2):
            for unit in basis:
                remainder = remainder - (unit @ remainder) * unit
        if np.linalg.norm(remainder) <= 1e-9:
            break
        basis.append(remainder / np.linalg.norm(remainder))
    if not basis:
        raise ReduceError(f"net {net}: no moment vector to project on")
    basis = np.array(basis).T
    reduced_g = basis.T @ (inner @ basis)
    reduced_c = basis.T @ (capacitance[:, None] * basis)
    try:
        constants, modes = scipy.linalg.eigh(reduced_c, reduced_g)
    except np.linalg.LinAlgError as error:
        raise ReduceError(f"net {net}: the projected network has no modes ({error})") from None
    # a mode far faster than the slowest acts at once and is left to the direct term
    keep = constants > 1e-9 * constants.max()
    if not keep.any() or constants.min() < -1e-9 * constants.max():
        raise ReduceError(f"net {net}: the projected network's time constants {constants} are not positive")
    weights = (modes.T @ (basis.T @ source))[keep] / constants[keep]
    residues = np.zeros((count, int(keep.sum())))
    residues[1:] = (basis @ modes)[:, keep] * weights
    return -1.0 / constants[keep], residues


# CLOSED-FORM RESPONSE

def respond(response, times, voltages, at):
    """The sink voltage at times `at` for a piecewise-linear input through (times, voltages).

    The input holds its first value before the first point and its last after the last. Each
    change of slope starts a ramp, whose response is the ramp less sum k/p^2 (1 - e^(p t)).
    """
    times = np.asarray(times, float)
    voltages = np.asarray(voltages, float)
    at = np.asarray(at, float)
    if times.ndim != 1 or len(times) < 2 or len(times) != len(voltages) or np.any(np.diff(times) <= 0):
        raise ReduceError("an input waveform needs two or more points at rising times")
    source = np.interp(at, times, voltages)
    if response.order == "driver":
        return source
    slopes = np.diff(voltages) / np.diff(times)
    changes = np.diff(np.concatenate([[0.0], slopes, [0.0]]))
    lag = at[:, None] - times[None, :]
    started = lag > 0
    output = source.copy()
    for pole, residue in zip(response.poles, response.residues):
        decay = np.where(started, -np.expm1(pole * np.where(started, lag, 0.0)), 0.0)
        output -= residue / pole ** 2 * (decay @ changes)
    return output


def crossings(response, times, voltages, levels, rising):
    """First time the sink crosses each level in the given direction; raises if it never does.

    The closed form is sampled once on a grid that reaches well past the input's last point,
    and each crossing is then refined between its two samples.
    """
    span = times[-1] - times[0]
    settle = 12 * max((-1.0 / p for p in response.poles), default=0.0)
    grid = np.union1d(np.linspace(times[0], times[-1] + settle + 0.05 * span, SAMPLES), times)
    values = respond(response, times, voltages, grid)
    found = []
    for level in levels:
        offset = values - level
        passed = (offset >= 0) if rising else (offset <= 0)
        hits = np.nonzero(passed[1:] & ~passed[:-1])[0]
        if not len(hits):
            raise ReduceError(f"the response never {'rises' if rising else 'falls'} through {level:g} V")
        first = hits[0]
        if offset[first + 1] == 0.0:
            found.append(float(grid[first + 1]))
            continue
        found.append(float(brentq(lambda t: float(respond(response, times, voltages, [t])[0] - level),
                                  grid[first], grid[first + 1], xtol=1e-18, rtol=1e-14)))
    return found


def levels(thresholds, rising):
    """Percentages of the swing: the driver pin's output threshold, the sink's input threshold,
    and the slew thresholds in the order the edge crosses them."""
    if rising:
        return thresholds.output_rise, thresholds.input_rise, thresholds.lower_rise, thresholds.upper_rise
    return thresholds.output_fall, thresholds.input_fall, thresholds.upper_fall, thresholds.lower_fall


def delay_and_slew(response, times, voltages, vdd, thresholds, rising):
    """Delay from the driver pin to the sink and the sink's Liberty slew, both in s.

    The driver pin is a cell output and the sink a cell input, so the delay runs from the
    output threshold of the driver waveform to the input threshold at the sink. `rising` is
    the edge of the net.
    """
    at_driver, at_sink, first, second = levels(thresholds, rising)
    start, = crossings(Response("driver"), times, voltages, [at_driver / 100 * vdd], rising)
    middle, early, late = crossings(response, times, voltages, [level / 100 * vdd for level in (at_sink, first, second)],
                                    rising)
    return middle - start, (late - early) / thresholds.derate
