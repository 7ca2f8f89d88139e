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
    # the receiver cells as (delay.ReceiverCell, count), and their pin capacitance at this edge (F),
    # which the moments hold; none for a net of ports only
    receivers: tuple = ()
    pin_capacitance: float = 0.0
    # the driving-point model (C0 F, ((R ohm, C F), ...)), largest branch first; none for the pi's
    driving: tuple = ()

    def model(self):
        """The driving-point model the driver runs on: the record's, else the pi model's."""
        if self.driving:
            return self.driving
        if self.resistance > 0 and self.far > 0:
            return self.near, ((self.resistance, self.far),)
        return self.near + self.far, ()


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


def _segments(time, voltage, poles, residues):
    """The piecewise-linear input's segments and the response's weights: slope and step per sample,
    each with a closing zero, weight k/p^2 per pole, and the change of slope at each sample."""
    slope, step = _without_repeats(time, voltage)
    slope = np.vstack([slope, np.zeros((1, slope.shape[1]))])
    step = np.vstack([step, np.zeros((1, step.shape[1]))])
    weight = residues / poles ** 2
    changes = np.diff(np.vstack([np.zeros((1, slope.shape[1])), slope]), axis=0)
    return slope, step, weight, changes


def _walk(time, voltage, poles, segments):
    """The response at each sample in turn, as (j, value, states), where states are the ramps' decaying
    terms that start the interval after sample j; they decay in place once the caller moves on."""
    slope, step, weight, changes = segments
    states = np.zeros(poles.shape)
    for j in range(len(time)):
        states += changes[j][:, None]
        yield j, voltage[j] - np.sum(weight * (slope[j][:, None] - states), axis=1), states
        states *= np.exp(poles * step[j][:, None])


def sampled_response(time, voltage, poles, residues):
    """The response to a sampled driver waveform, taken as piecewise linear, at each of its samples,
    by the same recursion as sink_crossings: (samples, rows)."""
    values = np.empty(voltage.shape)
    for j, value, _ in _walk(time, voltage, poles, _segments(time, voltage, poles, residues)):
        values[j] = value
    return values


def sink_crossings(time, voltage, poles, residues, levels, rising, offset=None):
    """First time at which each sink's response to a sampled driver waveform crosses each level.

    time and voltage are (samples, rows), the driver waveform of each sink's point, taken as
    piecewise linear. poles and residues are (rows, n). The response is exact for the
    piecewise-linear input: every change of slope c at t_j starts a ramp, whose response is the
    ramp less sum k/p^2 c (1 - e^(p (t - t_j))). Returns (levels, rows), NaN where a level is
    never crossed.

    offset, (samples, rows) V, is added to each response, linear between samples.
    """
    offset = np.zeros(voltage.shape) if offset is None else offset
    segments = _segments(time, voltage, poles, residues)
    slope, step, weight, _ = segments
    rows = np.arange(time.shape[1])
    found = np.full((len(levels), time.shape[1]), np.nan)
    start = np.zeros((len(levels), time.shape[1]), int)
    kept = np.zeros((len(levels),) + poles.shape)
    waiting = np.ones((len(levels), time.shape[1]), bool)
    before, earlier = None, None
    for j, value, states in _walk(time, voltage, poles, segments):
        value = value + offset[j]
        if before is not None:
            for number, level in enumerate(levels):
                crossed = waiting[number] & ((before < level) & (value >= level) if rising
                                             else (before > level) & (value <= level))
                start[number, crossed] = j - 1
                kept[number, crossed] = earlier[crossed]
                waiting[number, crossed] = False
        before, earlier = value, states.copy()

    # each crossing refined inside its interval, where the input is one straight segment
    for number, level in enumerate(levels):
        columns = rows[~waiting[number]]
        j = start[number, columns]
        origin, width = time[j, columns], step[j, columns]
        base, rate = voltage[j, columns], slope[j, columns]
        state, w, p = kept[number, columns], weight[columns], poles[columns]
        shift = offset[j, columns]
        shift_rate = (offset[j + 1, columns] - shift) / np.where(width > 0, width, 1.0)

        def beyond(at):
            value = (base + rate * at - np.sum(w * (rate[:, None] - state * np.exp(p * at[:, None])), axis=1)
                     + shift + shift_rate * at)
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

def receiver_load(nets):
    """The receivers of a batch of nets as one delay.ReceiverLoad, or None where no net has any.

    They sit at the node of the driving-point model's largest branch, and at the output of a net
    without branches.
    """
    if not any(n.receivers for n in nets):
        return None
    kinds = []
    for net in nets:
        for kind, _ in net.receivers:
            if not any(kind is known for known in kinds):
                kinds.append(kind)
    counts = np.zeros((len(kinds), len(nets)))
    for point, net in enumerate(nets):
        for kind, count in net.receivers:
            counts[next(k for k, known in enumerate(kinds) if known is kind), point] += count
    at_far = np.array([bool(n.model()[1]) for n in nets])
    return delay.ReceiverLoad(kinds, counts, at_far, np.array([n.pin_capacitance for n in nets]))


def receiver_offset(waves, arc, nets, at_far, samples):
    """How far the receivers at transistor level move the far node from where the driver waveform
    puts it through a linear far capacitance, at each sample of the run and nothing after: (samples,
    points) V. Zero where the receivers sit at the output."""
    first = [n.model()[1][0] if n.model()[1] else (0.0, 0.0) for n in nets]
    ohms = np.array([b[0] for b in first])
    farads = np.array([b[1] for b in first])
    carried = at_far & (ohms > 0) & (farads > 0)
    result = np.zeros((samples, len(nets)))
    if not carried.any():
        return result
    pole = -1.0 / (np.where(carried, ohms, 1.0) * np.where(carried, farads, 1.0))
    linear = sampled_response(waves.time, waves.node(arc.output), pole[:, None], -pole[:, None])
    moved = waves.node(delay.FAR) - linear
    result[:len(waves.time)] = np.where(carried[None, :], moved, 0.0)
    return result


def far_share(net, response):
    """How much of the far node's move by the receivers reaches a sink: its delay constant over the
    far node's, R C of the first branch, between 0 and 1."""
    branches = net.model()[1]
    constant = branches[0][0] * branches[0][1] if branches else 0.0
    if not constant > 0 or not response.poles:
        return 0.0
    return float(np.clip(response.delay_constant() / constant, 0.0, 1.0))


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
    driving = [n.model() for n in nets]
    width = max([len(branches) for _, branches in driving] + [1])
    # a point of fewer branches gets empty ones, which the stage ties to the output
    columns = [[branches[k] if k < len(branches) else (0.0, 0.0) for _, branches in driving] for k in range(width)]
    series = [([b[0] for b in column], [b[1] for b in column]) for column in columns]
    setup = delay.stage(cell, arc, models, vdd, thresholds, transitions, input_rising,
                        [direct for direct, _ in driving], series[0], receiver_load(nets), series[1:])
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
        offset = None
        if setup.receivers is not None:
            offset = receiver_offset(waves, arc, nets, setup.receivers.at_far, len(time))[:, owners] * \
                np.array([far_share(nets[p], response) for p, response in zip(owners, responses)])[None, :]
        found = sink_crossings(time, voltage, poles, residues, sink_levels(thresholds, vdd, rising), rising, offset)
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
