import dataclasses
import hashlib
import json
import multiprocessing
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from epred import kit, liberty, pending
from epred.device import charge, fit
from epred.flow import LIBRARY_CELLS, FlowError, cpu_seconds, read_current, workers
from epred.stage import ceff, delay, netlist, wired
from epred.stage import step as stage_step
from epred.wire import step as wire_step

EDGES = wire_step.EDGES          # of the net, which is the driver's output edge


class NetError(RuntimeError):
    pass


def unseen_transitions(corner_name, cell_name):
    """Input transitions (s) that no fit or calibration used: the geometric mean of two neighbouring
    points of the cell's kit index in its first, middle and last interval, and the slowest."""
    index = kit.cell_grid(corner_name, cell_name)[0]
    count = len(index)
    if count < 3:
        raise FlowError(f"{cell_name} at {corner_name}: an index of {count} transitions has no middle interval")
    middle = (count - 1) // 2
    pairs = [(0, 1), (middle, middle + 1), (count - 2, count - 1)]
    return [float(np.sqrt(index[a] * index[b])) * 1e-9 for a, b in pairs] + [index[-1] * 1e-9]


class Receivers:
    """The receiver cells of the nets at transistor level: each cell's pin capacitances from the pin
    step and its devices' fitted models from the device step, read once a cell."""

    def __init__(self, corner_name, build, rows, output_load=None):
        self.corner_name, self.build, self.rows = corner_name, build, rows
        self.output_load = output_load           # F on every receiver output; None for the lightest of its grid
        self.corner = kit.corner(corner_name)
        self.capacitances, self.kinds = {}, {}
        self.shared = {}             # device models by geometry, the driving cells' too

    def pin(self, cell_name, pin):
        """A receiver pin's (rise, fall) capacitance, F."""
        if cell_name not in self.capacitances:
            self.capacitances[cell_name] = stage_step.read_pins(self.corner_name, cell_name, self.build, self.rows)
        if pin not in self.capacitances[cell_name]:
            raise FlowError(f"{cell_name} has no pin {pin} in the pin step's file")
        return self.capacitances[cell_name][pin]

    def kind(self, cell_name, pin):
        """The receiver cell driven at `pin`, in the side state of its first arc from that pin, with
        each output at the lightest load of its kit grid, as the RC reference holds it, unless the
        receivers were given another output load."""
        if (cell_name, pin) not in self.kinds:
            try:
                cell = netlist.read_cell(cell_name)
                found = [a for a in delay.arcs(cell) if a.pin == pin]
            except (netlist.NetlistError, delay.StageError) as error:
                raise FlowError(f"receiver {cell_name}: no arcs ({error})") from None
            if not found:
                raise FlowError(f"receiver {cell_name} has no arc from pin {pin}")
            try:
                models = stage_step.load_models(cell, self.corner, self.build, shared=self.shared)
            except (delay.StageError, charge.ChargeError, fit.FitError) as error:
                raise FlowError(f"receiver {cell_name}: no fitted model of its devices ({error})") from None
            load = self.output_load
            if load is None:
                load = kit.cell_grid(self.corner_name, cell_name)[1][0] * 1e-12
            self.kinds[cell_name, pin] = delay.ReceiverCell(cell, pin, dict(found[0].side), models, load)
        return self.kinds[cell_name, pin]

    def load(self, record, edge):
        """A net's receivers as (ReceiverCell, count) and their pin capacitance at the edge, F."""
        number = EDGES.index(edge)
        counted, pins = {}, 0.0
        for cell_name, pin in record.get("receivers", {}).values():
            counted[cell_name, pin] = counted.get((cell_name, pin), 0) + 1
            pins += self.pin(cell_name, pin)[number]
        return tuple((self.kind(*key), count) for key, count in sorted(counted.items())), pins


def net_load(name, record, edge):
    """A net's pi model and sink responses at one edge from its wire record, with no receiver
    charge; a net or sink the wire step gave no model raises."""
    entry = record["edges"][edge]
    for key in ("pi_failed", "failed"):
        if key in entry:
            raise NetError(f"net {name} ({edge}): {entry[key]}")
    sinks = []
    for node, sink in entry["sinks"].items():
        if "response" not in sink:
            raise NetError(f"net {name} ({edge}), sink {node}: {sink.get('failed', 'no response')}")
        sinks.append((node, wire_step.as_response(sink["response"])))
    near, resistance, far = entry["pi"]
    driving = entry.get("driving")
    try:
        model = (float(driving["direct"]), tuple((float(r), float(c)) for r, c in driving["branches"]))
    except (KeyError, TypeError, ValueError):
        raise NetError(f"net {name} ({edge}): the wire record has no driving-point model") from None
    return wired.NetLoad(name, near, resistance, far, tuple(sinks), driving=model)


def through_wires(cell, arc, models, vdd, thresholds, transitions, records, receivers):
    """Both output edges of one arc at every (net, transition) point, all points of an edge together.

    records is a list of (net name, wire record); receivers a Receivers. Returns one dict a point
    and edge, in net, edge and transition order.
    """
    result = []
    for input_rising in (True, False):
        output_rising = input_rising == (arc.sense == "positive_unate")
        edge = "rise" if output_rising else "fall"
        points = [(number, transition) for number in range(len(records)) for transition in transitions]
        if not points:
            continue
        plain = [net_load(name, record, edge) for name, record in records]
        lumped = ceff.effective_capacitance(cell, arc, models, vdd, thresholds, [t for _, t in points],
                                            [plain[n] for n, _ in points], input_rising)
        wired_loads = []
        for load, (_, record) in zip(plain, records):
            kinds, pins = receivers.load(record, edge)
            wired_loads.append(dataclasses.replace(load, receivers=kinds, pin_capacitance=pins))
        loads = [wired_loads[n] for n, _ in points]
        figures = wired.run_wired(cell, arc, models, vdd, thresholds, [t for _, t in points], loads, input_rising)
        for number, (n, transition) in enumerate(points):
            load = loads[number]
            orders = {node: response.order for node, response in load.sinks}
            result.append({
                "net": load.name, "edge": edge, "transition": transition,
                "pi": [load.near, load.resistance, load.far],
                "driving": dict(records[n][1]["edges"][edge]["driving"]),
                "driver": [float(figures.delay[number]), float(figures.slew[number])],
                "sinks": {node: {"delay": values[0], "slew": values[1], "wire_delay": values[2],
                                 "order": orders[node]}
                          for node, values in figures.sinks[number].items()},
                "ceff": None if not lumped.converged[number] else {
                    "capacitance": float(lumped.capacitance[number]), "delay": float(lumped.delay[number]),
                    "slew": float(lumped.slew[number]), "rounds": int(lumped.rounds[number])},
            })
    order = {name: k for k, (name, _) in enumerate(records)}
    result.sort(key=lambda row: (order[row["net"]], EDGES.index(row["edge"]), row["transition"]))
    return result


def corner_setup(corner_name, rows):
    if corner_name in pending.left_out_corners(rows):
        raise FlowError(f"corner {corner_name} is listed as not built in signoff/pending")
    corner = kit.corner(corner_name)
    header = liberty.read_header(kit.stdcell_liberty(corner_name))
    return corner, delay.Thresholds.from_header(header.attributes)


def cell_arcs(corner_name, cell_name, rows):
    left_out = pending.left_out_arcs(rows, corner_name)
    cell = netlist.read_cell(cell_name)
    return cell, [a for a in delay.arcs(cell) if (cell_name, a.name) not in left_out]


# NETS STEP

def nets_path(corner_name, design, build="build"):
    return Path(build) / "stage" / corner_name / "nets" / f"{design}.json"


def nets_digest(corner_name, design, cells, build, rows):
    """The wire results and the stage inputs of every driving and receiving cell that a design's
    stage results are made from."""
    results = wire_step.read_results(corner_name, design, build, rows)
    receiving = {cell for record in results.values() for cell, _ in record.get("receivers", {}).values()}
    inputs = {"wire": wire_step.inputs_digest(corner_name, design, build, rows),
              "cells": {cell: stage_step.stage_digest(corner_name, cell, build, rows) for cell in sorted(cells)},
              "receivers": {cell: stage_step.stage_digest(corner_name, cell, build, rows) for cell in sorted(receiving)},
              "receiver_model": "cells at transistor level, at the far node or the output",
              "transitions": {cell: unseen_transitions(corner_name, cell) for cell in sorted(cells)}}
    return hashlib.sha256(json.dumps(inputs, sort_keys=True, default=str).encode()).hexdigest()


def nets_step(corner_name, cells, build="build", rows=None, only_cells=None, only_nets=None, designs=None):
    """Every built cell's arcs through every net of the test designs at the unseen transitions, into
    build/stage/CORNER/nets/DESIGN.json.

    With only_cells or only_nets, those are staged again and the rest of each file is kept, which
    needs a file made from the current inputs. Each design, cell and arc is one job of a pool of
    processes, whose results are the same as one process's. Returns report rows, the problems
    (nets whose Ceff did not converge) and the CPU of the model and its point count.
    """
    rows = pending.read() if rows is None else rows
    corner_setup(corner_name, rows)
    unknown = set(only_cells or []) - set(cells)
    if unknown:
        raise FlowError(f"not built at {corner_name}: {', '.join(sorted(unknown))}")
    found_nets, files, jobs = set(), [], []
    for design in designs or wire_step.DESIGNS:
        results = wire_step.read_results(corner_name, design, build, rows)
        path = nets_path(corner_name, design, build)
        digest = nets_digest(corner_name, design, cells, build, rows)
        data = {"corner": corner_name, "design": design, "inputs": digest, "cells": {}}
        if only_cells or only_nets:
            if not path.is_file() or json.loads(path.read_text()).get("inputs") != digest:
                raise FlowError(f"{path}: missing or made from other inputs; run the nets step on every cell "
                                "and net first")
            data = json.loads(path.read_text())
        records = [(name, record) for name, record in results.items() if not only_nets or name in only_nets]
        found_nets |= {name for name, _ in records}
        for cell_name in cells:
            if not only_cells or cell_name in only_cells:
                _, arcs = cell_arcs(corner_name, cell_name, rows)
                jobs += [(len(files), cell_name, arc.name) for arc in arcs]
        files.append((design, path, data, records))
    missing = set(only_nets or []) - found_nets
    if missing:
        raise FlowError(f"no such net in the test designs: {', '.join(sorted(missing))}")
    found = run_arcs(corner_name, build, rows, [records for *_, records in files], jobs)

    report, problems, spent, counted = [], [], 0.0, 0
    for (number, cell_name, arc_name), (points, used) in zip(jobs, found):
        design, _, data, records = files[number]
        spent += used
        counted += len(points)
        data.setdefault("cpu", {}).setdefault(cell_name, {})[arc_name] = [used, len(points)]
        kept = data["cells"].setdefault(cell_name, {}).setdefault(arc_name, [])
        kept[:] = [row for row in kept if row["net"] not in {name for name, _ in records}] + points
        unsettled = sorted({row["net"] for row in points if row["ceff"] is None})
        problems += [f"{design} {cell_name} {arc_name}: Ceff did not converge in {ceff.ROUNDS} rounds on "
                     f"net {name}" for name in unsettled]
        report.append([design, cell_name, arc_name, len(records), len(points),
                       f"{max((p['ceff']['rounds'] for p in points if p['ceff']), default=0)}", len(unsettled)])
    for _, path, data, _ in files:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(data, indent=1))
    return report, problems, spent, counted


# what the pool's processes read, set before they are forked
_ARC_JOBS = None


def run_arcs(corner_name, build, rows, records, jobs):
    """(points, CPU seconds) of each job (design number, cell, arc name), in the jobs' order."""
    global _ARC_JOBS
    _ARC_JOBS = (corner_name, build, rows, records)
    processes = min(workers(), len(jobs))
    if processes <= 1:
        return [_run_arc(job) for job in jobs]
    with ProcessPoolExecutor(max_workers=processes, mp_context=multiprocessing.get_context("fork")) as pool:
        return list(pool.map(_run_arc, jobs))


def _run_arc(job):
    """One arc through one design's nets, with its own receivers and device models."""
    corner_name, build, rows, records = _ARC_JOBS
    number, cell_name, arc_name = job
    corner, thresholds = corner_setup(corner_name, rows)
    receivers = Receivers(corner_name, build, rows)
    cell, arcs = cell_arcs(corner_name, cell_name, rows)
    arc = next(a for a in arcs if a.name == arc_name)
    models = stage_step.load_models(cell, corner, build, shared=receivers.shared)
    started = cpu_seconds()
    points = through_wires(cell, arc, models, corner.vdd, thresholds, unseen_transitions(corner_name, cell_name),
                           records[number], receivers)
    return points, cpu_seconds() - started


def read_nets(corner_name, design, cells, build="build", rows=None):
    """A design's stage results through its nets and the CPU of each arc, which must be made from the
    current inputs."""
    rows = pending.read() if rows is None else rows
    data = read_current(nets_path(corner_name, design, build), nets_digest(corner_name, design, cells, build, rows),
                        "stage results", f"the nets step (epred nets --corner {corner_name})")
    return data["cells"], data.get("cpu", {})


# USER'S COMMAND

DELAY_HEADER = ["net", "edge", "pin", "model", "delay ps", "slew ps", "wire delay ps", "Ceff fF", "Ceff delay ps",
                "Ceff slew ps", "pi C1 fF", "R ohm", "C2 fF", "driving point C0 fF; R ohm C fF of each branch"]


def user_delay(corner_name, spef_path, cell_name, pin, slew_ns, net_names=None, build="build", rows=None):
    """Both output edges of one arc through nets of a SPEF file at one input transition, as table rows.

    Everything is checked before any net is staged, so that a refusal writes nothing.
    """
    from epred.wire import reduce, spef

    rows = pending.read() if rows is None else rows
    if corner_name not in kit.CORNERS:
        raise FlowError(f"unknown corner {corner_name}; the Liberty corners are {', '.join(kit.CORNERS)}")
    corner, thresholds = corner_setup(corner_name, rows)
    try:
        cell = netlist.read_cell(cell_name)
    except netlist.NetlistError:
        raise FlowError(f"unknown cell {cell_name}: the kit netlist has no such subcircuit") from None
    if cell_name not in stage_step.built_cells(corner_name, [c for c in LIBRARY_CELLS if c == cell_name], rows):
        raise FlowError(f"{cell_name} is not built at {corner_name} (signoff/pending or not a library cell)")
    state = stage_step.stage_state(corner_name, cell_name, build, rows)
    if state:
        raise FlowError(f"{cell_name} at {corner_name}: {state}; run the stage step (make stage CORNER={corner_name})")
    _, arcs = cell_arcs(corner_name, cell_name, rows)
    chosen = [a for a in arcs if a.pin == pin]
    if pin not in cell.inputs:
        raise FlowError(f"{cell_name} has no input pin {pin}; its inputs are {', '.join(cell.inputs)}")
    if not chosen:
        raise FlowError(f"{cell_name} pin {pin} has no built arc at {corner_name} (signoff/pending)")
    index = kit.cell_grid(corner_name, cell_name)[0]
    if not (np.isfinite(slew_ns) and index[0] <= slew_ns <= index[-1]):
        raise FlowError(f"slew {slew_ns:g} ns is outside {cell_name}'s characterised range, {index[0]:g} to "
                        f"{index[-1]:g} ns")

    parsed = spef.read(spef_path)
    names = list(net_names or parsed.nets)
    unknown = [name for name in names if name not in parsed.nets]
    if unknown:
        raise FlowError(f"{spef_path}: no net {', '.join(unknown)}")
    records, cache = [], {}
    for name in names:
        net = parsed.nets[name]
        try:
            record = wire_step.reduce_net(parsed, net, wire_step.pin_capacitance(corner_name, parsed, net, build,
                                                                                 rows, cache))
            for edge in EDGES:
                net_load(name, record, edge)
        except (NetError, reduce.ReduceError) as error:
            raise FlowError(f"{spef_path}: net {name} fails the wire step: {error}") from None
        records.append((name, record))

    receivers = Receivers(corner_name, build, rows)
    models = stage_step.load_models(cell, corner, build, shared=receivers.shared)
    table = []
    for arc in chosen:
        for point in through_wires(cell, arc, models, corner.vdd, thresholds, [slew_ns * 1e-9], records,
                                   receivers):
            lumped = point["ceff"]
            near, resistance, far = point["pi"]
            common = [f"{lumped['capacitance'] * 1e15:.3f}" if lumped else "no convergence",
                      f"{lumped['delay'] * 1e12:.2f}" if lumped else "",
                      f"{lumped['slew'] * 1e12:.2f}" if lumped else "",
                      f"{near * 1e15:.3f}", f"{resistance:.1f}", f"{far * 1e15:.3f}",
                      "; ".join([f"{point['driving']['direct'] * 1e15:.3f}"] +
                                [f"{r:.1f} {c * 1e15:.3f}" for r, c in point["driving"]["branches"]])]
            table.append([point["net"], point["edge"], f"driver {arc.output}", point["driving"]["order"],
                          f"{point['driver'][0] * 1e12:.2f}", f"{point['driver'][1] * 1e12:.2f}", ""] + common)
            for node, sink in point["sinks"].items():
                table.append([point["net"], point["edge"], node, sink["order"], f"{sink['delay'] * 1e12:.2f}",
                              f"{sink['slew'] * 1e12:.2f}", f"{sink['wire_delay'] * 1e12:.2f}"] + [""] * 7)
    return table

