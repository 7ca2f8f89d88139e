from dataclasses import dataclass

import numpy as np

from epred.stage import delay

SETTLED = 0.002                  # share of the swing from the final rail that ends a wired run
TAIL_SAMPLES = 80                # log-spaced samples of the held driver waveform after a run
TAIL_CONSTANTS = 40              # slowest sink time constants that the held waveform is followed for
BISECTIONS = 48


@dataclass(frozen=True)
class NetLoad:
    """One net as the stage sees it at one edge: its pi model and each sink's response."""
    name: str
    near: float                      # C1, F
    resistance: float                # R, ohm
    far: float                       # C2, F
    sinks: tuple                     # (node, reduce.Response)
    # receivers' charge beyond their pin capacitance (C) at every tenth of the swing, from the
    # edge's start, and the pin capacitance it is beyond (F); none for a net of ports only
    excess: tuple = ()
    pin_capacitance: float = 0.0


@dataclass
class Figures:
    """Delays and slews of one arc and output edge at each point, in s.

    `sinks[p]` maps a sink node of point p's net to (stage delay, slew, wire delay).
    """
    delay: np.ndarray
    slew: np.ndarray
    sinks: list
    output_rising: bool


# SINK RESPONSES

def _without_repeats(time, voltage):
    """Segment slopes of a sampled waveform, columns apart; a repeated time keeps the slope before it."""
    step = np.diff(time, axis=0)
    rise = np.diff(voltage, axis=0)
    slope = np.where(step > 0, rise / np.where(step > 0, step, 1.0), np.nan)
    slope[0] = np.where(np.isnan(slope[0]), 0.0, slope[0])
    index = np.where(np.isnan(slope), 0, np.arange(len(slope))[:, None])
    np.maximum.accumulate(index, axis=0, out=index)
    return np.take_along_axis(slope, index, axis=0), step


def with_tail(time, voltage, final, longest):
    """The sampled waveform with one more step to `final` and then a hold, sampled on a log scale
    for `longest` seconds per column."""
    last_step = np.max(np.diff(time, axis=0), axis=0)
    reach = time[-1] + last_step
    offsets = np.geomspace(1e-3, 1.0, TAIL_SAMPLES)[:, None] * np.maximum(longest, last_step)[None, :]
    tail_time = np.vstack([reach[None, :], reach[None, :] + offsets])
    tail_voltage = np.broadcast_to(final, tail_time.shape)
    return np.vstack([time, tail_time]), np.vstack([voltage, tail_voltage])


def padded(responses):
    """Poles and residues of several responses as arrays of one row each, padded with zero residues."""
    width = max([len(r.poles) for r in responses] + [1])
    poles = np.full((len(responses), width), -1.0)
    residues = np.zeros((len(responses), width))
    for row, response in enumerate(responses):
        poles[row, :len(response.poles)] = response.poles
        residues[row, :len(response.residues)] = response.residues
    return poles, residues


def sink_crossings(time, voltage, poles, residues, levels, rising):
    """First time at which each sink's response to a sampled driver waveform crosses each level.

    time and voltage are (samples, rows), the driver waveform of each sink's point, taken as
    piecewise linear. poles and residues are (rows, n). The response is exact for the
    piecewise-linear input: every change of slope c at t_j starts a ramp, whose response is the
    ramp less sum k/p^2 c (1 - e^(p (t - t_j))). Returns (levels, rows), NaN where a level is
    never crossed.
    """
    slope, step = _without_repeats(time, voltage)
    slope = np.vstack([slope, np.zeros((1, slope.shape[1]))])
    step = np.vstack([step, np.zeros((1, step.shape[1]))])
    weight = residues / poles ** 2
    changes = np.diff(np.vstack([np.zeros((1, slope.shape[1])), slope]), axis=0)
    rows = np.arange(time.shape[1])
    found = np.full((len(levels), time.shape[1]), np.nan)
    start = np.zeros((len(levels), time.shape[1]), int)
    kept = np.zeros((len(levels),) + poles.shape)
    waiting = np.ones((len(levels), time.shape[1]), bool)
    states = np.zeros(poles.shape)
    before, earlier = None, None
    for j in range(len(time)):
        states += changes[j][:, None]
        value = voltage[j] - np.sum(weight * (slope[j][:, None] - states), axis=1)
        if before is not None:
            for number, level in enumerate(levels):
                crossed = waiting[number] & ((before < level) & (value >= level) if rising
                                             else (before > level) & (value <= level))
                start[number, crossed] = j - 1
                kept[number, crossed] = earlier[crossed]
                waiting[number, crossed] = False
        before, earlier = value, states.copy()
        states *= np.exp(poles * step[j][:, None])

    # each crossing refined inside its interval, where the input is one straight segment
    for number, level in enumerate(levels):
        columns = rows[~waiting[number]]
        j = start[number, columns]
        origin, width = time[j, columns], step[j, columns]
        base, rate = voltage[j, columns], slope[j, columns]
        state, w, p = kept[number, columns], weight[columns], poles[columns]

        def beyond(offset):
            value = base + rate * offset - np.sum(w * (rate[:, None] - state * np.exp(p * offset[:, None])), axis=1)
            return value >= level if rising else value <= level

        low, high = np.zeros(len(j)), width.copy()
        for _ in range(BISECTIONS):
            middle = 0.5 * (low + high)
            past = beyond(middle)
            high = np.where(past, middle, high)
            low = np.where(past, low, middle)
        found[number, columns] = origin + 0.5 * (low + high)
    return found


# DRIVER ON THE PI MODEL

def receiver_charge(nets, vdd, rising):
    """The receivers' charge beyond their pin capacitance as a function of the net's voltage, and
    where it goes: the far node, unless the far capacitance cannot carry the negative part of it.

    A net's excess is counted from its edge's start, so on a falling edge the charge at a voltage
    is minus the excess at the swing down to it.
    """
    if not any(n.excess for n in nets):
        return None
    steps = max(len(n.excess) for n in nets)
    shares = np.linspace(0.0, 1.0, steps + 1)
    values = np.zeros((steps + 1, len(nets)))
    for point, net in enumerate(nets):
        if net.excess:
            if len(net.excess) != steps:
                raise delay.StageError(f"net {net.name}: a receiver charge curve of {len(net.excess)} points, not {steps}")
            values[1:, point] = net.excess
    at_far = np.array([n.resistance > 0 and n.far >= n.pin_capacitance for n in nets])
    if rising:
        return delay.ReceiverCharge(shares * vdd, values), at_far
    return delay.ReceiverCharge((1.0 - shares[::-1]) * vdd, -values[::-1]), at_far


def sink_levels(thresholds, vdd, rising):
    """Input threshold and the slew thresholds in the order the edge passes them, in V."""
    if rising:
        return [thresholds.input_rise / 100 * vdd, thresholds.lower_rise / 100 * vdd,
                thresholds.upper_rise / 100 * vdd]
    return [thresholds.input_fall / 100 * vdd, thresholds.upper_fall / 100 * vdd,
            thresholds.lower_fall / 100 * vdd]


def run_wired(cell, arc, models, vdd, thresholds, transitions, nets, input_rising, settled=SETTLED):
    """Delay and slew at the driver pin and every sink of one arc and input edge, point p being
    transitions[p] (s) into nets[p] (a NetLoad of the output edge), all points integrated together."""
    if len(transitions) != len(nets):
        raise delay.StageError(f"{cell.name} {arc.name}: {len(transitions)} transitions for {len(nets)} nets")
    setup = delay.stage(cell, arc, models, vdd, thresholds, transitions, input_rising,
                        [n.near for n in nets], ([n.resistance for n in nets], [n.far for n in nets]),
                        receiver_charge(nets, vdd, input_rising == (arc.sense == "positive_unate")))
    waves = delay.simulate(setup, vdd, settled)
    rising = setup.output_rising
    crossing_in = delay.input_crossing(thresholds, setup.t0, setup.full, input_rising)
    t_mid, t_first, t_second = delay.output_crossings(waves, arc, vdd, thresholds, rising)
    slew = (t_second - t_first) / thresholds.derate

    owners = [p for p, net in enumerate(nets) for _ in net.sinks]
    responses = [response for net in nets for _, response in net.sinks]
    sinks = [dict() for _ in nets]
    if owners:
        poles, residues = padded(responses)
        longest = TAIL_CONSTANTS * np.max(-1.0 / poles, axis=1)
        time, voltage = with_tail(waves.time[:, owners], waves.node(arc.output)[:, owners],
                                  vdd if rising else 0.0, longest)
        found = sink_crossings(time, voltage, poles, residues, sink_levels(thresholds, vdd, rising), rising)
        missed = ~np.all(np.isfinite(found), axis=0)
        if missed.any():
            row = int(np.argmax(missed))
            raise delay.StageError(f"{cell.name} {arc.name}: net {nets[owners[row]].name} sink "
                                   f"{[n for net in nets for n, _ in net.sinks][row]} never crossed its thresholds")
        names = [node for net in nets for node, _ in net.sinks]
        for row, (point, node) in enumerate(zip(owners, names)):
            middle, early, late = found[:, row]
            sinks[point][node] = (middle - crossing_in[point], (late - early) / thresholds.derate,
                                  middle - t_mid[point])
    return Figures(t_mid - crossing_in, slew, sinks, rising)
