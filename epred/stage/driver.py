from dataclasses import dataclass, field

import numpy as np

MAX_STEPS = 6000                 # attempted steps for all points together
NEWTON_ITERATIONS = 12
NEWTON_TOLERANCE = 1e-6          # V
STEP_TOLERANCE = 1e-3            # V, predictor against corrector
DERIVATIVE_STEP = 1e-5           # V, for the current derivatives
SETTLE_STEPS = 60


class DriverError(RuntimeError):
    pass


@dataclass
class DeviceModel:
    """Current and charge of one transistor instance, in NMOS convention."""
    sign: int                    # +1 NMOS, -1 PMOS
    current: object              # f(vgs, vds, vbs) -> drain current, mirrored for PMOS
    charge: object               # ChargeModel, voltages to bulk, mirrored for PMOS


@dataclass
class Ramp:
    """A straight input edge per point: from `start` to `end` volts over [t0, t0 + duration]."""
    start: float
    end: float
    t0: np.ndarray
    duration: np.ndarray

    def __call__(self, time, mask):
        fraction = np.clip((time - self.t0[mask]) / self.duration[mask], 0.0, 1.0)
        return self.start + (self.end - self.start) * fraction

    def breakpoints(self):
        return [self.t0, self.t0 + self.duration]


@dataclass
class Circuit:
    """One channel-connected component and its loads, solved for every point at once.

    `fixed` maps a node to a constant or to a waveform callable of time (per point).
    `loads` maps an unknown node to its grounded capacitance per point.
    `resistors` are (node, node, ohms per point) branches, used for a net's driving-point model.
    A device may carry a sixth entry, its count per point: that many equal devices in parallel,
    none where it is zero, as for the receivers of a net.
    """
    devices: list                # (drain, gate, source, bulk, DeviceModel[, count per point])
    unknown: list
    fixed: dict
    loads: dict = field(default_factory=dict)
    resistors: list = field(default_factory=list)


@dataclass
class Waveforms:
    time: np.ndarray             # (steps, points)
    voltage: np.ndarray          # (steps, nodes, points)
    nodes: list

    def node(self, name):
        return self.voltage[:, self.nodes.index(name), :]


class Solver:
    def __init__(self, circuit, points):
        self.circuit = circuit
        self.points = points
        self.names = list(circuit.unknown) + [n for n in circuit.fixed if n not in circuit.unknown]
        index = {name: i for i, name in enumerate(self.names)}
        self.count = len(circuit.unknown)
        groups = {}
        for entry in circuit.devices:
            drain, gate, source, bulk, model = entry[:5]
            count = np.ones(points) if len(entry) == 5 else np.broadcast_to(np.asarray(entry[5], float), (points,))
            if np.any(count < 0):
                raise DriverError(f"a device count below zero at {drain} {gate} {source}")
            for node in (drain, gate, source, bulk):
                if node not in index:
                    raise DriverError(f"node {node} is neither unknown nor fixed")
            group = groups.setdefault(id(model), (model, [], []))
            group[1].append((index[drain], index[gate], index[source], index[bulk]))
            group[2].append(count)
        # devices that share a model are evaluated in one call
        self.groups = [(model, np.array(members), np.array(counts)) for model, members, counts in groups.values()]
        self.load = np.zeros((self.count, points))
        for node, value in circuit.loads.items():
            self.load[index[node]] += np.broadcast_to(value, (points,))
        self.resistors = [(index[a], index[b], np.broadcast_to(np.asarray(r, float), (points,)))
                          for a, b, r in circuit.resistors]

    def voltages(self, unknown, time, mask):
        """Every node's voltage for the points in `mask`, unknowns first."""
        rows = [unknown]
        for name in self.names[self.count:]:
            source = self.circuit.fixed[name]
            value = source(time, mask) if callable(source) else source
            rows.append(np.broadcast_to(np.asarray(value, float), (int(mask.sum()),))[None, :])
        return np.concatenate(rows, axis=0)

    def evaluate(self, voltages, mask):
        """Node charges, conduction currents leaving each unknown node, and their Jacobians."""
        count = self.count
        points = int(mask.sum())
        charge = self.load[:, mask] * voltages[:count]
        current = np.zeros((count, points))
        charge_jac = np.zeros((points, count, count))
        current_jac = np.zeros((points, count, count))
        for i in range(count):
            charge_jac[:, i, i] = self.load[i, mask]

        h = DERIVATIVE_STEP
        for model, members, counts in self.groups:
            drain, gate, source, bulk = members.T
            many = counts[:, mask]                        # (devices, points)
            s = model.sign
            vb = voltages[bulk]
            ug, ud, us = s * (voltages[gate] - vb), s * (voltages[drain] - vb), s * (voltages[source] - vb)

            # channel current and its derivatives by finite difference
            probes = np.repeat(np.stack([ug, ud, us])[:, None], 4, axis=1)    # (3, 4, devices, points)
            for j in range(3):
                probes[j, j + 1] += h
            g, d, src = probes
            values = model.current(g - src, d - src, -src)
            ids = s * values[0] * many
            slope = (values[1:] - values[0]) / h * many   # dI'/du for g, d, s; equals dI/dV

            q, dq = model.charge.charges(ug, ud, us)      # (3, devices, points), (3, 3, devices, points)
            q = s * q * many                              # dq needs no sign: s * s = 1
            dq = dq * many

            for k in range(len(members)):
                nodes = (gate[k], drain[k], source[k])
                for t, node in enumerate(nodes):
                    if node >= count:
                        continue
                    charge[node] += q[t, k]
                    for j, other in enumerate(nodes):
                        if other < count:
                            charge_jac[:, node, other] += dq[t, j, k]
                for node, direction in ((drain[k], 1.0), (source[k], -1.0)):
                    if node >= count:
                        continue
                    current[node] += direction * ids[k]
                    for j, other in enumerate(nodes):
                        if other < count:
                            current_jac[:, node, other] += direction * slope[j, k]

        for a, b, resistance in self.resistors:
            r = resistance[mask]
            flow = (voltages[a] - voltages[b]) / r
            for node, direction in ((a, 1.0), (b, -1.0)):
                if node >= count:
                    continue
                current[node] += direction * flow
                if a < count:
                    current_jac[:, node, a] += direction / r
                if b < count:
                    current_jac[:, node, b] -= direction / r
        return charge, current, charge_jac, current_jac

    def newton(self, guess, time, mask, alpha, history, step):
        """Solve one implicit step: alpha Q(V) + history = -step I(V).

        Returns the node voltages, the node charges at them and whether each point converged.
        The charges come from the last evaluation plus its Jacobian times the last update,
        which is exact to the square of an update below NEWTON_TOLERANCE.
        """
        unknown = guess.copy()
        for _ in range(NEWTON_ITERATIONS):
            voltages = self.voltages(unknown, time, mask)
            charge, current, charge_jac, current_jac = self.evaluate(voltages, mask)
            residual = alpha * charge + history + step * current
            jac = alpha[:, None, None] * charge_jac + step[:, None, None] * current_jac
            delta = np.linalg.solve(jac, -residual.T[:, :, None])[:, :, 0].T
            delta = np.clip(delta, -0.2, 0.2)
            unknown = unknown + delta
            converged = np.max(np.abs(delta), axis=0) < NEWTON_TOLERANCE
            if converged.all():
                break
        charge = charge + np.einsum("pij,jp->ip", charge_jac, delta)
        return unknown, charge, converged


def settle(solver, guess):
    """DC state at t = 0 by backward Euler steps of growing length."""
    everyone = np.ones(solver.points, bool)
    zero = np.zeros(solver.points)
    state = np.array(guess, float)
    charge = solver.evaluate(solver.voltages(state, zero, everyone), everyone)[0]
    for step in np.geomspace(1e-12, 1e-3, SETTLE_STEPS):
        steps = np.full(solver.points, step)
        state, charge, converged = solver.newton(state, zero, everyone, np.ones(solver.points), -charge, steps)
        if not converged.all():
            raise DriverError(f"no DC state for the first input value at {int((~converged).sum())} points")
    return state, charge


def simulate(circuit, points, guess, breakpoints, finished, first_step, max_step):
    """Integrate every point with its own adaptive step (variable-step BDF2).

    `finished(time, unknown)` says per point when its run may stop; `breakpoints` is a
    list of per-point times that a step must land on, after which the method restarts
    at first order. A point that has not finished within MAX_STEPS attempts is a failure.
    """
    solver = Solver(circuit, points)
    state, charge = settle(solver, guess)
    everyone = np.ones(points, bool)
    time = np.zeros(points)
    step = np.broadcast_to(np.asarray(first_step, float), (points,)).copy()
    max_step = np.broadcast_to(np.asarray(max_step, float), (points,))
    previous_state, previous_charge = state.copy(), charge.copy()
    previous_step = np.ones(points)
    first_order = np.ones(points, bool)
    done = np.zeros(points, bool)
    marks = np.array([np.broadcast_to(b, (points,)) for b in breakpoints]).reshape(-1, points)
    times = [time.copy()]
    history = [solver.voltages(state, time, everyone)]

    for _ in range(MAX_STEPS):
        if done.all():
            break
        active = ~done
        ahead = np.where(marks > time + 1e-18, marks, np.inf).min(axis=0, initial=np.inf)
        h = np.minimum(step, max_step)
        landing = ahead - time <= h * 1.0001
        h = np.where(landing, ahead - time, h)

        # variable-step BDF2 coefficients, first order after a breakpoint
        a = active
        ratio = np.where(first_order[a], 0.0, h[a] / previous_step[a])
        alpha0 = (1 + 2 * ratio) / (1 + ratio)
        alpha1 = -(1 + ratio)
        alpha2 = ratio * ratio / (1 + ratio)
        memory = alpha1 * charge[:, a] + alpha2 * previous_charge[:, a]
        predictor = state[:, a] + ratio * (state[:, a] - previous_state[:, a])
        new_time = time[a] + h[a]
        solution, solution_charge, converged = solver.newton(predictor, new_time, a, alpha0, memory, h[a])

        error = np.max(np.abs(solution - predictor), axis=0)
        error = np.where(first_order[a], 0.0, error)
        accept = (error <= STEP_TOLERANCE) & converged
        indices = np.flatnonzero(a)
        taken = indices[accept]
        if len(taken):
            new_charge = solution_charge[:, accept]
            previous_state[:, taken] = state[:, taken]
            previous_charge[:, taken] = charge[:, taken]
            previous_step[taken] = h[taken]
            state[:, taken] = solution[:, accept]
            charge[:, taken] = new_charge
            time[taken] = new_time[accept]
            first_order[taken] = landing[taken]
        grow = np.clip(0.9 * np.sqrt(STEP_TOLERANCE / np.maximum(error, 1e-12)), 0.3, 2.0)
        grow = np.where(converged, grow, 0.25)
        step[indices] = h[indices] * np.where(accept, grow, np.minimum(grow, 0.5))

        times.append(time.copy())
        history.append(solver.voltages(state, time, everyone))
        done |= finished(time, state)
    if not done.all():
        raise DriverError(f"{int((~done).sum())} of {points} points did not finish in {MAX_STEPS} steps")
    return Waveforms(np.array(times), np.array(history), solver.names)


def crossing(time, values, level, rising, after):
    """First time after `after` at which `values` crosses `level` in the given direction, per point."""
    result = np.full(values.shape[1], np.nan)
    for p in range(values.shape[1]):
        t, v = time[:, p], values[:, p]
        keep = np.concatenate([[True], np.diff(t) > 0])
        t, v = t[keep], v[keep]
        beyond = v >= level if rising else v <= level
        for k in np.flatnonzero(beyond[1:] & ~beyond[:-1]) + 1:
            moment = t[k - 1] + (level - v[k - 1]) * (t[k] - t[k - 1]) / (v[k] - v[k - 1])
            if moment >= after[p]:
                result[p] = moment
                break
    return result
