import hashlib
import json
from pathlib import Path

import numpy as np

from epred import kit, liberty, pending
from epred.device import charge, fit, sweep
from epred.device.step import device_folder
from epred.flow import LIBRARY_CELLS, LIBRARY_NAME, FlowError, cpu_seconds, liberty_path, say, workers
from epred.stage import characterize, delay, netlist, reference


# PIN STEP

def pins_path(corner_name, build="build"):
    return Path(build) / "pins" / f"{corner_name}.json"


def pin_key(cell_name):
    return f"own:pins:{cell_name}"


def pin_plan(corner_name, cell_name, rows):
    """A cell's arcs for its pin runs, the header's thresholds, the transition (ns) and load (pF)
    they run at, and a digest of everything the pin capacitances are made from."""
    corner = kit.corner(corner_name)
    header = liberty.read_header(kit.stdcell_liberty(corner_name))
    thresholds = delay.Thresholds.from_header(header.attributes)
    cell = netlist.read_cell(cell_name)
    left_out = pending.left_out_arcs(rows, corner_name)
    cell_arcs = [a for a in delay.arcs(cell) if (cell_name, a.name) not in left_out]
    index_1, index_2, _ = kit.cell_grid(corner_name, cell_name)
    inputs = {
        "corner": [corner.name, corner.section, corner.vdd, corner.temp],
        "cell": repr(cell),
        "arcs": [[a.pin, a.output, sorted(a.side.items())] for a in cell_arcs],
        "transition": index_1[1], "load": index_2[0],
        "charge": ["to the input threshold", thresholds.input_rise, thresholds.input_fall],
    }
    digest = hashlib.sha256(json.dumps(inputs, sort_keys=True, default=str).encode()).hexdigest()
    return cell, cell_arcs, thresholds, index_1[1], index_2[0], digest


def pins_step(corner_name, cells=LIBRARY_CELLS, build="build", rows=None, progress=say):
    """Rise and fall capacitance of every input pin of every library cell, from ngspice at the
    corner, into build/pins/CORNER.json before the stage step reads it.

    A pin is measured with its side inputs at its arc's state, at the second transition index
    and the lightest load of the cell's grid, as the charge drawn until the input crosses the
    header's input threshold over the swing to that point. A cell whose arcs cannot be found yet stands in
    signoff/pending as own:pins:CELL, and a cell so listed that can be measured fails.
    """
    corner = kit.corner(corner_name)
    rows = pending.read() if rows is None else rows
    listed = {row.key for row in rows}
    path = pins_path(corner_name, build)
    path.unlink(missing_ok=True)
    result, problems = {}, []
    for cell_name in cells:
        try:
            cell, cell_arcs, thresholds, transition, load, digest = pin_plan(corner_name, cell_name, rows)
        except (delay.StageError, netlist.NetlistError) as error:
            if pin_key(cell_name) not in listed:
                problems.append(f"{cell_name}: no pin capacitance, since {error}")
            continue
        if pin_key(cell_name) in listed:
            problems.append(f"{pin_key(cell_name)} stands in signoff/pending, but the cell's pins can be measured")
        found = reference.pin_capacitances(cell, cell_arcs, corner, thresholds, transition * 1e-9, load * 1e-12,
                                           Path(build) / "pins" / "runs" / corner_name / cell_name, workers())
        result[cell_name] = {"inputs": digest, "capacitance": {pin: list(c) for pin, c in found.items()}}
        progress(f"{cell_name}: " + ", ".join(f"{pin} {1e15 * (rise + fall) / 2:.3f} fF" for pin, (rise, fall)
                                               in found.items()))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1, sort_keys=True))
    return result, problems


def read_pins(corner_name, cell_name, build="build", rows=None):
    """A cell's pin capacitances {pin: (rise, fall)} in F from the pin step, which must be made
    from the current inputs."""
    rows = pending.read() if rows is None else rows
    path = pins_path(corner_name, build)
    if not path.is_file():
        raise FlowError(f"{path}: missing; the pin step (epred pins) runs before the stage step")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}:{error.lineno}: unreadable pin capacitances") from None
    entry = data.get(cell_name)
    if not isinstance(entry, dict) or not isinstance(entry.get("capacitance"), dict) or not entry["capacitance"]:
        raise FlowError(f"{path}: no pin capacitances of {cell_name}")
    if entry.get("inputs") != pin_plan(corner_name, cell_name, rows)[-1]:
        raise FlowError(f"{path}: {cell_name}'s pin capacitances were made from other inputs; run the pin step again")
    result = {}
    for pin, values in entry["capacitance"].items():
        if (not isinstance(values, list) or len(values) != 2
                or not all(isinstance(v, (int, float)) and np.isfinite(v) and v > 0 for v in values)):
            raise FlowError(f"{path}: {cell_name} pin {pin} has capacitance {values!r}, not two positive numbers")
        result[pin] = tuple(float(v) for v in values)
    return result


def pin_entry(corner_name, cell_name, build="build"):
    """A cell's entry of the pin step's file as it stands, or None."""
    try:
        return json.loads(pins_path(corner_name, build).read_text()).get(cell_name)
    except (OSError, json.JSONDecodeError, AttributeError):
        return None


# STAGE STEP

def built_cells(corner_name, cells, rows):
    if corner_name in pending.left_out_corners(rows):
        raise FlowError(f"corner {corner_name} is listed as not built in signoff/pending")
    left_out = pending.left_out_cells(rows, corner_name)
    return [c for c in cells if c not in left_out]


def load_models(cell, corner, build, visited=None, shared=None):
    """The fitted model of each device of a cell by device name; devices of one geometry share one,
    also across the cells given the same `shared` dict, so that they are evaluated together."""
    folder = device_folder(build, corner.name)
    params = {key: entry["params"] for key, entry in fit.read_params(folder / "params.json").items()}
    charges, models = {}, {}
    shared = {} if shared is None else shared
    for device in cell.devices:
        key = device.geometry.instance_key
        if key not in charges:
            charges[key] = charge.ChargeModel.read(folder / f"cv_{key}.csv")
        models[device.name] = delay.device_model(device, params, charges, corner.temp, shared, visited)
    return models


def file_digest(path):
    path = Path(path)
    return hashlib.sha256(path.read_bytes()).hexdigest() if path.is_file() else "missing"


def stage_digest(corner_name, cell_name, build="build", rows=None):
    """Digest of everything a cell's stage result is made from.

    That is the fitted parameters and charge tables of the cell's devices, the cell as read
    from the kit netlist, the kit Liberty header and the cell's grid, the arcs that
    signoff/pending leaves out, and the cell's pin capacitances.
    """
    corner = kit.corner(corner_name)
    rows = pending.read() if rows is None else rows
    cell = netlist.read_cell(cell_name)
    params = fit.read_params(device_folder(build, corner_name) / "params.json")
    header = liberty.read_header(kit.stdcell_liberty(corner_name))
    inputs = {
        "corner": [corner.name, corner.section, corner.vdd, corner.temp],
        "cell": repr(cell),
        "params": {key: params.get(key) for key in sorted({sweep.iv_key(d.geometry).key for d in cell.devices})},
        "charges": {key: file_digest(device_folder(build, corner_name) / f"cv_{key}.csv")
                    for key in sorted({d.geometry.instance_key for d in cell.devices})},
        "header": [header.library, header.attributes, header.operating_conditions],
        "grid": kit.cell_grid(corner_name, cell_name),
        "left_out": sorted(arc for name, arc in pending.left_out_arcs(rows, corner_name) if name == cell_name),
        "pins": pin_entry(corner_name, cell_name, build),
    }
    return hashlib.sha256(json.dumps(inputs, sort_keys=True, default=str).encode()).hexdigest()


def stage_state(corner_name, cell_name, build="build", rows=None):
    """None for a stage result made from the current inputs, otherwise why it is not."""
    path = Path(build) / "stage" / corner_name / f"{cell_name}.json"
    if not path.is_file():
        return "no stage result"
    try:
        recorded = json.loads(path.read_text()).get("inputs")
    except json.JSONDecodeError:
        return "unreadable stage result"
    if recorded != stage_digest(corner_name, cell_name, build, rows):
        return "stage result made from other inputs"
    return None


def stage_plan(corner_name, requested, built, build="build", rows=None):
    """Cells to stage: those requested, then every other built cell whose result is not current."""
    plan = [(cell, "requested") for cell in requested]
    for cell in built:
        if cell not in requested:
            reason = stage_state(corner_name, cell, build, rows)
            if reason:
                plan.append((cell, reason))
    return plan


def stage_cell(corner_name, cell_name, build="build", rows=None):
    """Tables and pin capacitances of one cell, written as JSON for the Liberty assembly."""
    corner = kit.corner(corner_name)
    rows = pending.read() if rows is None else rows
    header = liberty.read_header(kit.stdcell_liberty(corner_name))
    thresholds = delay.Thresholds.from_header(header.attributes)
    cell = netlist.read_cell(cell_name)
    left_out = pending.left_out_arcs(rows, corner_name)
    cell_arcs = [a for a in delay.arcs(cell) if (cell_name, a.name) not in left_out]
    visited = {}
    models = load_models(cell, corner, build, visited)
    index_1, index_2, max_capacitance = kit.cell_grid(corner_name, cell_name)
    inputs = stage_digest(corner_name, cell_name, build, rows)

    started = cpu_seconds()
    result = characterize.characterize(cell, cell_arcs, models, corner.vdd, thresholds, index_1, index_2,
                                       processes=workers(), visited=visited)
    model_cpu = cpu_seconds() - started
    folder = Path(build) / "stage" / corner_name
    capacitances = read_pins(corner_name, cell_name, build, rows)
    data = {
        "cell": cell_name,
        "inputs": inputs,
        "area": kit.cell_area(cell_name),
        "function": {out: netlist.function(cell, out) for out in cell.outputs},
        "max_capacitance": max_capacitance,
        "max_transition": max(index_1),
        "index_1": result.index_1,
        "index_2": result.index_2,
        "capacitance": {pin: list(c) for pin, c in capacitances.items()},
        "arcs": [{"pin": a.arc.pin, "output": a.arc.output, "sense": a.arc.sense, "side": a.arc.side,
                  "worst_midpoint": a.worst_midpoint,
                  "tables": {group: table.values for group, table in a.tables.items()}}
                 for a in result.arcs],
        "points": result.points,
        "rounds": result.rounds,
        "visited": {kind: seen.record() for kind, seen in sorted(visited.items())},
        "notes": result.notes,
    }
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell_name}.json").write_text(json.dumps(data, indent=1))
    # the CPU beside the tables, which stay the same from run to run and are committed
    (folder / f"{cell_name}.cpu.json").write_text(json.dumps({"model_cpu_seconds": model_cpu,
                                                              "points": result.points}))
    return data, model_cpu


def take_committed(corner_name, cells, build="build", models="models"):
    """Each cell's committed tables, copied into the build folder where it has no stage result.

    Returns (cell, source) for each cell copied and (cell, None) for each cell with neither a
    result nor committed tables; the stage plan then stages again any cell whose tables are
    missing or were made from other inputs.
    """
    taken = []
    for cell_name in cells:
        target = Path(build) / "stage" / corner_name / f"{cell_name}.json"
        if target.is_file():
            continue
        source = Path(models) / "cells" / corner_name / f"{cell_name}.json"
        if source.is_file():
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_bytes(source.read_bytes())
            taken.append((cell_name, source))
        else:
            taken.append((cell_name, None))
    return taken


def assemble_liberty(corner_name, cells, build="build", rows=None):
    """The corner's Liberty from the stage results, each of which must be made from the current inputs."""
    header = liberty.read_header(kit.stdcell_liberty(corner_name))
    folder = Path(build) / "stage" / corner_name
    written = []
    for cell_name in cells:
        path = folder / f"{cell_name}.json"
        state = stage_state(corner_name, cell_name, build, rows)
        if state:
            raise FlowError(f"{path}: {state}; stage {cell_name} again")
        data = json.loads(path.read_text())
        pins = []
        for pin, (rise, fall) in data["capacitance"].items():
            pins.append(liberty.Pin(pin, "input", capacitance=0.5 * (rise + fall) * 1e12,
                                    rise_capacitance=rise * 1e12, fall_capacitance=fall * 1e12,
                                    max_transition=data["max_transition"]))
        for output, function in data["function"].items():
            arcs = []
            for arc in (a for a in data["arcs"] if a["output"] == output):
                tables = {group: liberty.Table(data["index_1"], data["index_2"], values)
                          for group, values in arc["tables"].items()}
                arcs.append(liberty.Arc(arc["pin"], arc["sense"], **tables))
            pins.append(liberty.Pin(output, "output", function=function,
                                    max_capacitance=data["max_capacitance"], arcs=arcs))
        written.append(liberty.Cell(cell_name, data["area"], pins))
    path = liberty_path(corner_name, build)
    path.parent.mkdir(parents=True, exist_ok=True)
    liberty.write_liberty(path, LIBRARY_NAME.format(corner=corner_name), header, written)
    return path
