from dataclasses import dataclass

import numpy as np

from epred.device import bsim3, sweep
from epred.stage import driver, netlist

START = 5e-12                    # s, ramp start after the DC state
SETTLED = 0.02                   # share of the swing from the final rail that ends a run


class StageError(RuntimeError):
    pass


@dataclass(frozen=True)
class Thresholds:
    """Percentages and derate as the Liberty header gives them."""
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    upper_rise: float
    lower_fall: float
    upper_fall: float
    derate: float

    @classmethod
    def from_header(cls, attributes):
        try:
            return cls(*(float(attributes[name]) for name in (
                "input_threshold_pct_rise", "input_threshold_pct_fall",
                "output_threshold_pct_rise", "output_threshold_pct_fall",
                "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
                "slew_derate_from_library")))
        except KeyError as missing:
            raise StageError(f"Liberty header has no {missing}") from None

    def full_swing(self, transition, rising):
        """Ramp time from rail to rail for a Liberty transition value."""
        lower, upper = (self.lower_rise, self.upper_rise) if rising else (self.lower_fall, self.upper_fall)
        return transition * self.derate / ((upper - lower) / 100.0)


@dataclass
class Arc:
    """One timing arc: the pin that switches, the output, and the side inputs held."""
    cell: str
    pin: str
    output: str
    side: dict
    sense: str

    @property
    def name(self):
        return f"{self.pin}-{self.output}"


def arcs(cell):
    """The arcs of a cell, each with the side state it is measured in."""
    result = []
    for output in cell.outputs:
        for pin in cell.inputs:
            states = netlist.sensitizing_states(cell, pin, output)
            if not states:
                continue
            if len(states) > 1:
                raise StageError(f"{cell.name} {pin}-{output}: several side states; 'when' arcs are not built yet")
            side, sense = states[0]
            result.append(Arc(cell.name, pin, output, side, sense))
    return result


# DEVICE MODELS

class Visited:
    """Extremes of the terminal voltages the driver evaluates one device kind at, NMOS convention.

    Newton's trial voltages count too, so the extremes are never narrower than the converged waveforms.
    """

    def __init__(self):
        self.low = {name: np.inf for name in ("vgs", "vds", "vbs")}
        self.high = {name: -np.inf for name in ("vgs", "vds", "vbs")}

    def add(self, **values):
        for name, value in values.items():
            self.low[name] = min(self.low[name], float(np.min(value)))
            self.high[name] = max(self.high[name], float(np.max(value)))

    def record(self):
        return {name: [self.low[name], self.high[name]] for name in self.low}


def device_model(device, params, charges, temp_c, shared=None, visited=None):
    """Model of one transistor; devices of one geometry share it when `shared` is given.

    visited, a dict by device kind, collects the terminal voltages the model is evaluated at.
    """
    geometry = device.geometry
    if shared is not None and geometry in shared:
        return shared[geometry]
    key = sweep.iv_key(geometry).key
    if key not in params:
        raise StageError(f"no fitted parameters for {key} ({device.name})")
    if geometry.instance_key not in charges:
        raise StageError(f"no charge table for {geometry.instance_key} ({device.name})")
    p = params[key]
    width, length, fingers = geometry.w / geometry.ng, geometry.l, geometry.ng

    seen = visited.setdefault(geometry.kind, Visited()) if visited is not None else None

    def current(vgs, vds, vbs):
        if seen is not None:
            seen.add(vgs=vgs, vds=vds, vbs=vbs)
        return fingers * bsim3.drain_current(p, width, length, vgs, vds, vbs, temp_c)

    sign = 1 if geometry.kind == "n" else -1
    model = driver.DeviceModel(sign, current, charges[geometry.instance_key])
    if shared is not None:
        shared[geometry] = model
    return model


# STAGE RUNS

@dataclass
class Stage:
    """One arc and input edge set up for a batch of points, ready for driver.simulate."""
    circuit: driver.Circuit
    guess: np.ndarray
    t0: np.ndarray
    full: np.ndarray
    input_rising: bool
    output_rising: bool
    output: str
    watched: list                # nodes that must settle before a point's run ends
    receivers: object = None     # ReceiverLoad


FAR = "pi_far"                   # the pi model's far node, or a driving-point model's first branch
BRANCH = "branch_"               # a driving-point model's further branches, numbered from 1


RECEIVER_FLOOR = 1e-18           # F at every receiver node, so that a kind absent at a point stays solvable


@dataclass(frozen=True, eq=False)
class ReceiverCell:
    """One kind of receiver: its cell, the input pin a net drives, the side inputs' levels (share of
    VDD) of its arc from that pin, its devices' fitted models and the load on each of its outputs (F)."""
    cell: object
    pin: str
    side: dict
    models: dict
    output_load: float


@dataclass
class ReceiverLoad:
    """The receivers of a batch of nets: the kinds, how many of each sit on each point's net, where
    they sit, and the pin capacitance of them all that the net's moments already hold."""
    kinds: list                  # ReceiverCell
    counts: np.ndarray           # (kinds, points)
    at_far: np.ndarray           # bool per point: at the far node, else at the output
    pin_capacitance: np.ndarray  # F per point


def take_back(loads, order, pins):
    """The receivers' pin capacitance taken back from the linear loads of `order`'s nodes, each
    giving what it holds before the next is asked, so that none goes below nought."""
    left = np.array(pins, float)
    for node in order:
        given = np.minimum(left, np.maximum(loads[node], 0.0))
        loads[node] = loads[node] - given
        left = left - given
    return left


def add_receivers(cell, arc, receivers, points, vdd, net_rising, unknown, fixed, loads, guess):
    """The receiver cells at transistor level, each kind once at the far node and once at the output
    with its count per point (zero where it sits at the other). Their pin capacitance, which the
    net's moments hold already, is taken back from the node they sit at, and what that node cannot
    give from the output and then the further branches. Returns the devices."""
    counts = np.asarray(receivers.counts, float).reshape(len(receivers.kinds), points)
    at_far = np.broadcast_to(np.asarray(receivers.at_far, bool), (points,))
    pins = np.broadcast_to(np.asarray(receivers.pin_capacitance, float), (points,))
    if np.any(counts < 0) or np.any(pins < 0):
        raise StageError(f"{cell.name} {arc.name}: a receiver count or pin capacitance below zero")
    further = [node for node in loads if node.startswith(BRANCH)]
    left = np.where(at_far, take_back(loads, [FAR, arc.output] + further, np.where(at_far, pins, 0.0)), 0.0)
    left = left + take_back(loads, [arc.output], np.where(at_far, 0.0, pins))
    if np.any(left > 1e-6 * np.maximum(pins, 1e-18)):
        raise StageError(f"{cell.name} {arc.name}: the net holds less capacitance than its receivers' pins")
    devices = []
    for node, chosen in ((FAR, at_far), (arc.output, ~at_far)):
        if not chosen.any():
            continue
        for number, kind in enumerate(receivers.kinds):
            count = np.where(chosen, counts[number], 0.0)
            if not count.any():
                continue
            prefix = f"rx_{node}_{number}_"
            names = {kind.pin: node, "VDD": "VDD", "VSS": "VSS"}
            for pin, level in kind.side.items():
                names[pin] = prefix + pin
                fixed[names[pin]] = vdd * level
            # the net starts at the rail it leaves
            state = netlist.evaluate(kind.cell, dict(kind.side, **{kind.pin: 0 if net_rising else 1}))
            for device in kind.cell.devices:
                for inner in (device.drain, device.gate, device.source, device.bulk):
                    if inner not in names:
                        names[inner] = prefix + inner
                        unknown.append(names[inner])
                        loads[names[inner]] = np.full(points, RECEIVER_FLOOR)
                        level = state.get(inner)
                        guess.append([vdd * level if level is not None else 0.5 * vdd] * points)
                devices.append((names[device.drain], names[device.gate], names[device.source], names[device.bulk],
                                kind.models[device.name], count))
            for output in kind.cell.outputs:
                loads[names[output]] = loads[names[output]] + kind.output_load * count
    return devices


def stage(cell, arc, models, vdd, thresholds, transitions, input_rising, near, far=None, receivers=None,
          branches=()):
    """The arc's component under its input ramp, loaded at each point by `near` farads at the
    output, and with `far` = (ohms, farads) per point by a series R C branch to ground behind it,
    the rest of a pi model or the first branch of a driving-point model, whose further branches
    are `branches`, a list of (ohms, farads) per point.

    receivers, a ReceiverLoad, puts the receiver cells at transistor level on the far node or the
    output (add_receivers).
    """
    transitions = np.asarray(transitions, float)
    points = len(transitions)
    output_rising = input_rising == (arc.sense == "positive_unate")
    full = thresholds.full_swing(transitions, input_rising)
    t0 = np.full(points, START)
    ramp = driver.Ramp(0.0 if input_rising else vdd, vdd if input_rising else 0.0, t0, full)

    fixed = {"VDD": vdd, "VSS": 0.0, arc.pin: ramp}
    for pin, level in arc.side.items():
        fixed[pin] = vdd * level
    ordered = netlist.order(cell)
    if len(ordered) != 1:
        raise StageError(f"{cell.name}: cells of several stages are not built yet")
    nodes, devices = ordered[0]
    start = netlist.evaluate(cell, dict(arc.side, **{arc.pin: 0 if input_rising else 1}))
    unknown = list(nodes)
    guess = [[vdd * start[n] if start[n] is not None else 0.5 * vdd] * points for n in nodes]
    loads = {arc.output: np.broadcast_to(np.asarray(near, float), (points,))}
    resistors, watched = [], [arc.output]
    if branches and far is None:
        raise StageError(f"{cell.name} {arc.name}: further branches need a first one")
    for node, branch in ([(FAR, far)] if far is not None else []) + \
            [(f"{BRANCH}{k}", b) for k, b in enumerate(branches, 1)]:
        ohms, farads = (np.broadcast_to(np.asarray(value, float), (points,)) for value in branch)
        if np.any(ohms < 0) or np.any(farads < 0):
            raise StageError(f"{cell.name} {arc.name}: a branch with negative resistance or capacitance")
        # a point without this branch: its node follows the output through one ohm
        lumped = (ohms == 0) | (farads == 0)
        unknown.append(node)
        loads[node] = np.where(lumped, 0.0, farads)
        resistors.append((arc.output, node, np.where(lumped, 1.0, ohms)))
        guess.append(list(guess[nodes.index(arc.output)]))
        watched.append(node)
    extra = []
    if receivers is not None:
        if far is None:
            raise StageError(f"{cell.name} {arc.name}: receivers need a pi model")
        extra = add_receivers(cell, arc, receivers, points, vdd, output_rising, unknown, fixed, loads, guess)
    circuit = driver.Circuit([(d.drain, d.gate, d.source, d.bulk, models[d.name]) for d in devices] + extra,
                             unknown, fixed, loads, resistors)
    return Stage(circuit, np.array(guess), t0, full, input_rising, output_rising, arc.output, watched, receivers)


def simulate(setup, vdd, settled=SETTLED):
    """Waveforms of a stage until its ramp has ended and every watched node is within `settled`
    of the swing from its final rail."""
    final = vdd if setup.output_rising else 0.0
    rows = [setup.circuit.unknown.index(node) for node in setup.watched]

    def finished(time, state):
        near = np.all(np.abs(state[rows] - final) < settled * vdd, axis=0)
        return (time > setup.t0 + setup.full) & near

    return driver.simulate(setup.circuit, len(setup.t0), setup.guess, [setup.t0, setup.t0 + setup.full], finished,
                           first_step=setup.full / 400, max_step=setup.full / 10 + 1e-12)


def run_arc(cell, arc, models, vdd, thresholds, transitions, loads, input_rising):
    """Delay and output transition of one arc and input edge at each (transition, load) point."""
    setup = stage(cell, arc, models, vdd, thresholds, transitions, input_rising, loads)
    waves = simulate(setup, vdd)
    return measure(waves, arc, vdd, thresholds, setup.t0, setup.full, input_rising, setup.output_rising)


def input_crossing(thresholds, t0, full, input_rising):
    level_in = (thresholds.input_rise if input_rising else thresholds.input_fall) / 100.0
    return t0 + full * (level_in if input_rising else 1.0 - level_in)


def output_crossings(waves, arc, vdd, thresholds, output_rising, node=None):
    """Times at which a node (the output by default) crosses the output threshold and the two slew
    thresholds, in the order the edge passes them; a point that never crosses raises."""
    voltage = waves.node(node or arc.output)
    mid = (thresholds.output_rise if output_rising else thresholds.output_fall) / 100.0 * vdd
    if output_rising:
        first, second = thresholds.lower_rise / 100.0 * vdd, thresholds.upper_rise / 100.0 * vdd
    else:
        first, second = thresholds.upper_fall / 100.0 * vdd, thresholds.lower_fall / 100.0 * vdd
    after = np.zeros(voltage.shape[1])
    found = [driver.crossing(waves.time, voltage, level, output_rising, after) for level in (mid, first, second)]
    bad = ~np.all(np.isfinite(found), axis=0)
    if bad.any():
        raise StageError(f"{arc.cell} {arc.name}: output never crossed its thresholds at {int(bad.sum())} points")
    return found


def measure(waves, arc, vdd, thresholds, t0, full, input_rising, output_rising):
    crossing_in = input_crossing(thresholds, t0, full, input_rising)
    t_mid, t_first, t_second = output_crossings(waves, arc, vdd, thresholds, output_rising)
    delay = t_mid - crossing_in
    transition = (t_second - t_first) / thresholds.derate
    bad = ~(np.isfinite(delay) & np.isfinite(transition) & (transition > 0))
    if bad.any():
        raise StageError(f"{arc.cell} {arc.name}: output never crossed its thresholds at {int(bad.sum())} points")
    return delay, transition
