from dataclasses import dataclass

import numpy as np

from epred.stage import delay

ROUNDS = 20
CHANGE = 0.01                    # relative change of Ceff under which the iteration stops


@dataclass
class Result:
    """Effective capacitance of each point, with the delay and slew of the lumped stage at it.

    A point that did not converge has NaN in every field and its round count is ROUNDS.
    """
    capacitance: np.ndarray      # F
    delay: np.ndarray            # s
    slew: np.ndarray             # s
    rounds: np.ndarray
    converged: np.ndarray


def ramp_fractions(thresholds, rising):
    """Shares of the swing at the output threshold and at the first slew threshold the edge passes."""
    if rising:
        return thresholds.output_rise / 100, thresholds.lower_rise / 100
    return 1 - thresholds.output_fall / 100, 1 - thresholds.upper_fall / 100


def charge_matched(near, resistance, far, to_middle):
    """Ceff of a pi model under a ramp from its start to the output threshold in `to_middle` s.

    The ramp V t / T charges C1 directly and C2 through R, so up to T the pi model holds
    C1 V + C2 V (1 - tau / T (1 - e^(-T / tau))) with tau = R C2, and Ceff is that charge over V.
    """
    tau = np.asarray(resistance * far, float)
    spans = np.divide(to_middle, tau, out=np.full(tau.shape, np.inf), where=tau > 0)
    shielded = np.where(np.isfinite(spans), 1 + np.expm1(-spans) / np.where(np.isfinite(spans), spans, 1.0), 1.0)
    return near + far * shielded


def effective_capacitance(cell, arc, models, vdd, thresholds, transitions, nets, input_rising,
                          rounds=ROUNDS, change=CHANGE):
    """Ceff of one arc and input edge at each point, point p being transitions[p] into nets[p]."""
    transitions = np.asarray(transitions, float)
    near = np.array([n.near for n in nets])
    resistance = np.array([n.resistance for n in nets])
    far = np.array([n.far for n in nets])
    output_rising = input_rising == (arc.sense == "positive_unate")
    middle, first = ramp_fractions(thresholds, output_rising)

    capacitance = near + far
    delays, slews = np.full(len(nets), np.nan), np.full(len(nets), np.nan)
    counted = np.zeros(len(nets), int)
    converged = np.zeros(len(nets), bool)
    active = np.ones(len(nets), bool)
    for number in range(1, rounds + 1):
        if not active.any():
            break
        setup = delay.stage(cell, arc, models, vdd, thresholds, transitions[active], input_rising,
                            capacitance[active])
        waves = delay.simulate(setup, vdd)
        crossing_in = delay.input_crossing(thresholds, setup.t0, setup.full, input_rising)
        t_mid, t_first, t_second = delay.output_crossings(waves, arc, vdd, thresholds, output_rising)
        full = (t_mid - t_first) / (middle - first)
        indices = np.flatnonzero(active)
        delays[indices] = t_mid - crossing_in
        slews[indices] = (t_second - t_first) / thresholds.derate
        counted[indices] = number
        following = charge_matched(near[active], resistance[active], far[active], middle * full)
        settled = np.abs(following - capacitance[active]) < change * capacitance[active]
        capacitance[indices] = np.where(settled, capacitance[indices], following)
        converged[indices[settled]] = True
        active[indices[settled]] = False
    left = ~converged
    capacitance[left], delays[left], slews[left] = np.nan, np.nan, np.nan
    return Result(capacitance, delays, slews, counted, converged)
