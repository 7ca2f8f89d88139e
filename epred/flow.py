import csv
import hashlib
import json
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from epred import kit, liberty, pending
from epred.device import accuracy, card, charge, fit, guards, playback, probe, report, sweep
from epred.spice import runner
from epred.stage import characterize, delay, driver, netlist, reference, switching

LIBRARY_CELLS = ["sg13g2_inv_1", "sg13g2_buf_8", "sg13g2_nand3_1", "sg13g2_a21oi_1",
                 "sg13g2_mux2_1", "sg13g2_dfrbp_1", "sg13g2_nand2_1"]
SLICE_CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1"]     # checked at every run, built or listed
LIBRARY_NAME = "epred_sg13g2_{corner}"
CHECK_SEED = 20261222
CHECK_RANDOM_POINTS = 3
STAGE_BOUND = 0.05
STAGE_FLOOR = 2e-12              # s


class FlowError(RuntimeError):
    pass


def cpu_seconds():
    own = time.process_time()
    children = os.times()
    return own + children.children_user + children.children_system


def child_cpu_seconds():
    children = os.times()
    return children.children_user + children.children_system


def workers():
    return int(os.environ.get("EPRED_WORKERS", len(os.sched_getaffinity(0))))


def built_cells(corner_name, cells, rows):
    if corner_name in pending.left_out_corners(rows):
        raise FlowError(f"corner {corner_name} is listed as not built in signoff/pending")
    left_out = pending.left_out_cells(rows, corner_name)
    return [c for c in cells if c not in left_out]


def write_csv(path, header, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def share_of_bound(ours, theirs):
    """Error over the stage bound, 5% or 2 ps, whichever is larger."""
    return abs(ours - theirs) / max(STAGE_BOUND * abs(theirs), STAGE_FLOOR)


def verdict(passed, key, listed, miss):
    """A miss that is not listed fails, and so does a listed item that now passes."""
    if not passed and key not in listed:
        return miss
    if passed and key in listed:
        return f"{key} passes but stands in signoff/pending"
    return None


def status(passed, key, listed):
    """How a result prints, so that a listed miss can be told from a new one."""
    if passed:
        return "pass, but listed in signoff/pending" if key in listed else "pass"
    return f"listed miss ({key})" if key in listed else "miss"


# PREFLIGHT

STEP_TOOLS = {"device": ["ngspice"], "pins": ["ngspice"], "stage": ["ngspice"], "check": ["ngspice", "yosys", "sta"]}


def preflight(step, corner_name):
    """Kit files and tools of a step, checked before any work."""
    kit.corner(corner_name)
    for tool in STEP_TOOLS.get(step, []):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not found on PATH")
    kit.spiceinit()
    kit.mos_lv_lib()
    kit.stdcell_spice()
    if step in ("pins", "stage") or (step == "check" and corner_name in kit.CORNERS):
        kit.stdcell_liberty(corner_name)
        kit.stdcell_lef()


def device_folder(build, corner_name):
    return Path(build) / "devices" / corner_name


# DEVICE STEP

def say(message):
    print(message, flush=True)


def device_step(corner_name, cells, build="build", progress=say, rows=None):
    """Sweeps, C-V runs and fits of every device the cells use, and the corner's card.

    The device gate is not part of this step: it runs in the check step, so that a build
    always runs to the end and shows its effect on the arcs. A section left out in
    signoff/pending gets no card, since its model misses.
    """
    corner = kit.corner(corner_name)
    folder = device_folder(build, corner_name)
    rows = pending.read() if rows is None else rows
    card_path(build, corner_name).unlink(missing_ok=True)
    geometries, instances = device_sweeps(corner, cells, folder, progress)

    # one process a kind: each kind's bins are fitted in turn, each starting from those before it
    fitted = {}
    started = cpu_seconds()
    with ProcessPoolExecutor(max_workers=min(2, workers())) as pool:
        futures = {kind: pool.submit(fit.fit_kind, sweep.read_iv(folder / f"iv_{kind}.csv"), corner.vdd,
                                     corner.temp) for kind in ("n", "p")}
        for kind, future in futures.items():
            fitted.update(future.result())
            progress(f"fitted the {len(geometries[kind])} {kind.upper()}MOS geometries")
    fit_cpu = cpu_seconds() - started
    fit.write_params(folder / "params.json", fitted)
    if not section_left_out(corner, rows):
        card.write_card(card_path(build, corner_name), corner, fitted, sorted({g.ng for g in instances}))
    report = [[key, entry["record"]["bin"], f"{entry['record']['shared_worst_share']:.3f}",
               f"{entry['record']['worst_share']:.3f}"] for key, entry in sorted(fitted.items())]
    return report, fit_cpu


def device_sweeps(corner, cells, folder, progress=say):
    """PSP sweeps of every geometry by kind, and C-V tables of every cell instance's geometry."""
    folder.mkdir(parents=True, exist_ok=True)
    geometries = sweep.sweep_geometries(cells)
    instances = sweep.cell_geometries(cells)
    jobs = [sweep.iv_job(corner, kind, geometries[kind], folder / "runs" / f"iv_{kind}") for kind in ("n", "p")]
    jobs += [charge.cv_job(corner, g, folder / "runs" / f"cv_{g.instance_key}") for g in instances]
    progress(f"{corner.name}: {len(jobs)} ngspice runs (I-V sweeps and C-V tables)")
    runs = runner.run_many(jobs, workers())
    failed = [r for r in runs if isinstance(r, Exception)]
    if failed:
        raise failed[0]
    for kind in ("n", "p"):
        run = folder / "runs" / f"iv_{kind}"
        sweep.write_iv(folder / f"iv_{kind}.csv", sweep.read_iv_run(run, kind, geometries[kind]))
        sweep.write_iv(folder / f"swing_{kind}.csv", sweep.read_swing_run(run, kind, geometries[kind]))
    for g in instances:
        charge.write_cv(folder / f"cv_{g.instance_key}.csv",
                        charge.read_cv_run(corner, g, folder / "runs" / f"cv_{g.instance_key}"))
    return geometries, instances


def card_path(build, corner_name):
    return device_folder(build, corner_name) / "card.lib"


LENGTH_TERMS = "own:device:length-terms"


def section_key(corner):
    return f"own:device:section:{corner.section}"


def section_left_out(corner, rows):
    return section_key(corner) in {r.key for r in rows}


def device_check(corner_name, build="build", rows=None):
    """Every swept geometry against PSP on the unseen and held-out grids; any miss fails.

    The one exception is a section left out as a whole: a section whose Liberty corner is not
    built, or that has none, may stand in signoff/pending by name with its measured errors, and
    its misses are then reported without failing (and its passing all fails, so that the row
    leaves). The section of a built corner is never listed.
    """
    corner = kit.corner(corner_name)
    folder = device_folder(build, corner_name)
    rows = pending.read() if rows is None else rows
    listed = {r.key for r in rows}
    params = fit.read_params(folder / "params.json")
    built = corner_name in kit.CORNERS and corner_name not in pending.left_out_corners(rows)
    left_out = section_key(corner) in listed
    if built and left_out:
        raise FlowError(f"{section_key(corner)} stands in signoff/pending, but {corner_name} is a built corner "
                        "and its device gate is never listed")
    report, problems = [], []
    for kind in ("n", "p"):
        tables = sweep.read_iv(folder / f"iv_{kind}.csv")
        for key, table in sorted(tables.items()):
            if key not in params:
                raise FlowError(f"{key}: swept but not fitted")
            entry = params[key]
            row = [key]
            for grid in ("unseen", "held"):
                figures = accuracy.check(table, entry["params"], entry["width"], entry["length"],
                                         corner.vdd, corner.temp, grid)
                # an accuracy gate: a miss fails whether or not it is listed, and it is never listed
                if not figures["passed"]:
                    problems.append(f"{key} misses on the {grid} grid: {figures['summary']}")
                row += [f"{figures['worst_above_pct']:.2f}", f"{figures['worst_below_pct_idsat']:.3f}",
                        f"{figures['delay_region_pct']:.2f}", "pass" if figures["passed"] else "miss"]
            if f"own:device:{corner_name}/{key}" in listed:
                problems.append(f"own:device:{corner_name}/{key} stands in signoff/pending, "
                                "but the device accuracy gate is never listed")
            report.append(row)
    write_csv(folder / "accuracy.csv", ["geometry"] + [f"{grid}_{name}" for grid in ("unseen", "held") for name in
                                         ("worst_above_threshold_pct", "worst_below_threshold_pct_idsat",
                                          "delay_region_pct", "verdict")], report)
    if left_out:
        problem = verdict(not problems, section_key(corner), listed, None)
        problems = [problem] if problem else []
    return report, problems


def device_report(corner_name, build="build", rows=None):
    """Bins, short-channel figures, swing and off-current, errors past the rails, guard counts
    and parameter ranges of every fitted geometry, each into its own CSV beside the sweeps.

    A bin past a physical guard or a parameter outside the model check's range without a
    written reason is a problem unless own:device:guards:CORNER stands in signoff/pending.
    """
    corner = kit.corner(corner_name)
    folder = device_folder(build, corner_name)
    rows = pending.read() if rows is None else rows
    listed = {r.key for r in rows}
    params = fit.read_params(folder / "params.json")
    bins, rails, counts, ranges, short, swing, problems = [], [], [], [], [], [], []
    for kind in ("n", "p"):
        tables = sweep.read_iv(folder / f"iv_{kind}.csv")
        swings = sweep.read_iv(folder / f"swing_{kind}.csv")
        short += report.short_channel(swings, params, corner.vdd, corner.temp, kind)
        swing += report.swing_and_leakage(swings, params, corner.vdd, corner.temp)
        for key, table in sorted(tables.items()):
            entry = params[key]
            record = entry["record"]
            if "shared_params" not in record:
                raise FlowError(f"{key}: the fit record holds no shared set; run make device again")
            single = accuracy.check(table, record["shared_params"], entry["width"], entry["length"], corner.vdd,
                                    corner.temp)
            bins.append([key, record["bin"], f"{single['worst_above_pct']:.2f}",
                         f"{single['worst_below_pct_idsat']:.3f}", f"{record['worst_share']:.3f}"])
            rails.append([key] + report.rail_errors(table, entry["params"], entry["width"], entry["length"],
                                                    corner.vdd, corner.temp))
            found = report.guard_counts(table, entry["params"], entry["width"], entry["length"], corner.vdd,
                                        corner.temp)
            counts.append([key] + list(found.values()))
            checked, outside = report.parameter_ranges(entry["params"], entry["width"], entry["length"])
            ranges += [[key] + row for row in checked]
            problems += [f"{key}: {text}" for text in outside]
            problems += [f"{key}: {count} points past the guard '{name}'" for name, count in found.items() if count]
    guard_key = f"own:device:guards:{corner_name}"
    clean = not problems
    problem = verdict(clean, guard_key, listed, "; ".join(problems))
    problems = [problem] if problem else []
    sets = {json.dumps(params[k]["params"], sort_keys=True) for k in params}
    # one set over every geometry is the aim; each geometry of its own bin is a listed miss
    own = [row[0] for row in bins if row[1] != "shared"]
    problem = verdict(not own, LENGTH_TERMS, listed,
                      f"{len(own)} of {len(bins)} geometries need a bin of their own: {', '.join(own)}")
    problems += [problem] if problem else []
    write_csv(folder / "bins.csv", ["geometry", "bin", "shared_set_unseen_above_pct",
                                    "shared_set_unseen_below_pct_idsat", "worst_share_of_aim"], bins)
    write_csv(folder / "short_channel.csv", report.SHORT_CHANNEL_HEADER, short)
    write_csv(folder / "swing.csv", report.SWING_HEADER, swing)
    write_csv(folder / "rails.csv", ["geometry"] + report.RAIL_HEADER, rails)
    write_csv(folder / "guards.csv", ["geometry"] + list(guards.GUARDS) + [report.SLOPE_GUARD], counts)
    write_csv(folder / "ranges.csv", ["geometry"] + report.RANGE_HEADER, ranges)
    summary = {"bins": bins, "rails": rails, "guards": counts, "short": short, "swing": swing, "sets": len(sets),
               "guard_status": status(clean, guard_key, listed), "own_bins": len(own),
               "length_status": status(not own, LENGTH_TERMS, listed)}
    return summary, problems


def visited_check(corner_name, cells, build="build"):
    """The terminal voltages the stage step's driver reached, against the region the fit covers.

    Returns report rows (kind, quantity, lowest, highest, covered from, covered to) and problems.
    """
    corner = kit.corner(corner_name)
    folder = Path(build) / "stage" / corner_name
    reached = {}
    for cell_name in cells:
        path = folder / f"{cell_name}.json"
        if not path.is_file():
            raise FlowError(f"{path}: stage result missing")
        record = json.loads(path.read_text()).get("visited")
        if not record:
            raise FlowError(f"{path}: no record of the voltages the driver reached; stage {cell_name} again")
        for kind, values in record.items():
            for name, (low, high) in values.items():
                now = reached.setdefault(kind, {}).setdefault(name, [np.inf, -np.inf])
                now[0], now[1] = min(now[0], low), max(now[1], high)
    covered = {"vgs": (fit.VISITED["vgs"][0], corner.vdd + fit.VISITED["vgs"][1]),
               "vds": (fit.VISITED["vds"][0], corner.vdd + fit.VISITED["vds"][1]),
               "vbs": (-np.inf, fit.VISITED["vbs"])}
    report, problems = [], []
    for kind in sorted(reached):
        for name in ("vgs", "vds", "vbs"):
            low, high = reached[kind][name]
            first, last = covered[name]
            report.append([kind, name, f"{low:.3f}", f"{high:.3f}", f"{first:.3f}", f"{last:.3f}"])
            if low < first or high > last:
                problems.append(f"the driver took {kind.upper()}MOS {name} to {low:.3f} .. {high:.3f} V, past the "
                                f"fitted region {first:.3f} .. {last:.3f} V")
    return report, problems


def visited_key(corner_name):
    return f"own:stage:visited:{corner_name}"


def visited_verdict(corner_name, problems, rows):
    """The visited check's problems as judged against signoff/pending: a listed miss prints
    without failing, and a listed corner whose driver stays inside fails."""
    key = visited_key(corner_name)
    listed = {row.key for row in rows}
    problem = verdict(not problems, key, listed, "; ".join(problems))
    return status(not problems, key, listed), [problem] if problem else []


def by_kind(params):
    """Fitted geometries as sorted (key, entry) pairs of each device kind."""
    return {kind: sorted((k, e) for k, e in params.items() if k.startswith(kind + "_")) for kind in ("n", "p")}


def playback_check(corner_name, build="build", rows=None):
    """The corner's card in ngspice over the unseen and held-out grids: against the equations
    (the same model, so any gap past a fraction of a percent is a transcription fault) and
    against PSP to the device bound."""
    corner = kit.corner(corner_name)
    folder = device_folder(build, corner_name)
    rows = pending.read() if rows is None else rows
    listed = {r.key for r in rows}
    params = fit.read_params(folder / "params.json")
    path = card_path(build, corner_name)
    if not path.is_file():
        raise FlowError(f"{path}: card missing (make device writes it)")
    kinds = by_kind(params)
    runs_folder = Path(build) / "check" / corner_name / "runs"
    jobs = [playback.iv_job(corner, kind, entries, path, runs_folder / f"card_iv_{kind}")
            for kind, entries in kinds.items()]
    started = child_cpu_seconds()
    runs = runner.run_many(jobs, workers())
    cpu = child_cpu_seconds() - started
    report, problems, worst_same = [], [], 0.0
    for (kind, entries), run in zip(kinds.items(), runs):
        if isinstance(run, Exception):
            raise run
        warned = playback.warnings(run)
        if warned:
            raise FlowError(f"{path}: ngspice warns about the card: {warned[0]}")
        currents = playback.read_iv_run(run.folder, kind, [k for k, _ in entries])
        tables = sweep.read_iv(folder / f"iv_{kind}.csv")
        for key, entry in entries:
            for row in playback.geometry_rows(tables[key], entry, currents[key], corner.vdd, corner.temp):
                figures = row["psp"]
                worst_same = max(worst_same, row["same_above_pct"] / (100 * playback.SAME_ABOVE),
                                 row["same_below_pct_idsat"] / (100 * playback.SAME_BELOW))
                if not figures["passed"]:
                    problems.append(f"card {key} misses the device bound on the {row['grid']} grid: "
                                    f"{figures['summary']}")
                report.append([key, row["grid"], f"{row['same_above_pct']:.4f}",
                               f"{row['same_below_pct_idsat']:.5f}", "same" if row["same"] else "differs",
                               f"{figures['worst_above_pct']:.2f}", f"{figures['worst_below_pct_idsat']:.3f}",
                               "pass" if figures["passed"] else "miss"])
    same = all(r[4] == "same" for r in report)
    key = "own:device:card-playback"
    problem = verdict(same, key, listed, "the card differs from the equations (a transcription fault): "
                      + ", ".join(f"{r[0]} {r[1]}" for r in report if r[4] != "same"))
    problems += [problem] if problem else []
    write_csv(Path(build) / "check" / corner_name / "card_playback.csv",
              ["geometry", "grid", "card_vs_equations_above_pct", "card_vs_equations_below_pct_idsat", "same",
               "card_vs_psp_above_pct", "card_vs_psp_below_pct_idsat", "device_bound"], report)
    line = (f"card playback: {status(same, key, listed)}, worst gap to the equations {worst_same:.2g} of its "
            f"allowance ({100 * playback.SAME_ABOVE:g}% above threshold, {100 * playback.SAME_BELOW:g}% of Idsat "
            f"below), {cpu:.1f} s of ngspice CPU")
    return report, line, problems


def probe_check(corner_name, build="build", rows=None):
    """The equations against PSP at bias points off every grid of the device step.

    These points are no grid of the device gate. A geometry past the device bound there is a
    weakness found by a probe and stands in signoff/pending by name until it passes.
    """
    corner = kit.corner(corner_name)
    folder = device_folder(build, corner_name)
    rows = pending.read() if rows is None else rows
    listed = {r.key for r in rows}
    params = fit.read_params(folder / "params.json")
    kinds = by_kind(params)
    jobs = [probe.job(corner, kind, entries, Path(build) / "check" / corner_name / "runs" / f"probe_{kind}")
            for kind, entries in kinds.items()]
    runs = runner.run_many(jobs, workers())
    report, problems = [], []
    for (kind, entries), run in zip(kinds.items(), runs):
        if isinstance(run, Exception):
            raise run
        tables = probe.read_run(run.folder, kind, [k for k, _ in entries])
        sweeps = sweep.read_iv(folder / f"iv_{kind}.csv")
        for key, entry in entries:
            figures = probe.worst(tables[key], entry, accuracy.idsat(sweeps[key], corner.vdd), corner.temp)
            row_key = f"own:device:probe:{corner_name}/{key}"
            problem = verdict(figures["passed"], row_key, listed,
                              f"{key} misses the device bound at the probe's points: {figures['above_pct']:.2f}% "
                              f"at Vgs, Vds = {figures['above_at']}, Vbs = {probe.BULK}")
            problems += [problem] if problem else []
            report.append([key, f"{figures['above_pct']:.2f}", f"{figures['above_at'][0]:.3f}",
                           f"{figures['above_at'][1]:.3f}", f"{figures['model'] * 1e9:.1f}",
                           f"{figures['psp'] * 1e9:.1f}", f"{figures['below_pct_idsat']:.3f}",
                           status(figures["passed"], row_key, listed)])
    write_csv(Path(build) / "check" / corner_name / "probe.csv",
              ["geometry", "above_threshold_pct", "vgs", "vds", "epred_na", "psp_na", "below_threshold_pct_idsat",
               "probe"], report)
    return report, problems


# STAGE STEP

def load_models(cell, corner, build, visited=None):
    folder = device_folder(build, corner.name)
    params = {key: entry["params"] for key, entry in fit.read_params(folder / "params.json").items()}
    charges, models, shared = {}, {}, {}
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


def pin_entry(corner_name, cell_name, build="build"):
    """A cell's entry of the pin step's file as it stands, or None."""
    try:
        return json.loads(pins_path(corner_name, build).read_text()).get(cell_name)
    except (OSError, json.JSONDecodeError, AttributeError):
        return None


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


# PIN STEP

def pins_path(corner_name, build="build"):
    return Path(build) / "pins" / f"{corner_name}.json"


def pin_key(cell_name):
    return f"own:pins:{cell_name}"


def pin_plan(corner_name, cell_name, rows):
    """A cell's arcs for its pin runs, the transition (ns) and load (pF) they run at, and a
    digest of everything the pin capacitances are made from."""
    corner = kit.corner(corner_name)
    cell = netlist.read_cell(cell_name)
    left_out = pending.left_out_arcs(rows, corner_name)
    cell_arcs = [a for a in delay.arcs(cell) if (cell_name, a.name) not in left_out]
    index_1, index_2, _ = kit.cell_grid(corner_name, cell_name)
    inputs = {
        "corner": [corner.name, corner.section, corner.vdd, corner.temp],
        "cell": repr(cell),
        "arcs": [[a.pin, a.output, sorted(a.side.items())] for a in cell_arcs],
        "transition": index_1[1], "load": index_2[0],
    }
    digest = hashlib.sha256(json.dumps(inputs, sort_keys=True, default=str).encode()).hexdigest()
    return cell, cell_arcs, index_1[1], index_2[0], digest


def pins_step(corner_name, cells=LIBRARY_CELLS, build="build", rows=None, progress=say):
    """Rise and fall capacitance of every input pin of every library cell, from ngspice at the
    corner, into build/pins/CORNER.json before the stage step reads it.

    A pin is measured with its side inputs at its arc's state, at the second transition index
    and the lightest load of the cell's grid. A cell whose arcs cannot be found yet stands in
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
            cell, cell_arcs, transition, load, digest = pin_plan(corner_name, cell_name, rows)
        except (delay.StageError, netlist.NetlistError) as error:
            if pin_key(cell_name) not in listed:
                problems.append(f"{cell_name}: no pin capacitance, since {error}")
            continue
        if pin_key(cell_name) in listed:
            problems.append(f"{pin_key(cell_name)} stands in signoff/pending, but the cell's pins can be measured")
        found = reference.pin_capacitances(cell, cell_arcs, corner, transition * 1e-9, load * 1e-12,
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


def liberty_path(corner_name, build="build"):
    return Path(build) / "lib" / f"{LIBRARY_NAME.format(corner=corner_name)}.lib"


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
    result = characterize.characterize(cell, cell_arcs, models, corner.vdd, thresholds, index_1, index_2)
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
        "model_cpu_seconds": model_cpu,
        "visited": {kind: seen.record() for kind, seen in sorted(visited.items())},
        "notes": result.notes,
    }
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell_name}.json").write_text(json.dumps(data, indent=1))
    return data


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


# CHECK STEP

def check_points(index_1, index_2):
    """Stage points for the accuracy check: the slowest slew with the lightest load, and off-grid points."""
    points = [(index_1[-1], index_2[0]), (index_1[0], index_2[-1])]
    points.append((float(np.sqrt(index_1[1] * index_1[2])), float(np.sqrt(index_2[1] * index_2[2]))))
    generator = np.random.default_rng(CHECK_SEED)
    for _ in range(CHECK_RANDOM_POINTS):
        transition = float(np.exp(generator.uniform(np.log(index_1[0]), np.log(index_1[-1]))))
        load = float(np.exp(generator.uniform(np.log(index_2[0]), np.log(index_2[-1]))))
        points.append((round(transition, 5), round(load, 6)))
    return points


def stage_check(corner_name, cells, build="build", rows=None):
    """EPRED's stage delay and transition against direct ngspice runs at the check points."""
    corner = kit.corner(corner_name)
    rows = pending.read() if rows is None else rows
    listed = {r.key for r in rows}
    header = liberty.read_header(kit.stdcell_liberty(corner_name))
    thresholds = delay.Thresholds.from_header(header.attributes)
    folder = Path(build) / "check" / corner_name
    report, problems, benchmark, summary, slowest = [], [], [], [], {}
    for cell_name in cells:
        cell = netlist.read_cell(cell_name)
        models = load_models(cell, corner, build)
        index_1, index_2, _ = kit.cell_grid(corner_name, cell_name)
        points = check_points(index_1, index_2)
        transitions = np.array([p[0] for p in points]) * 1e-9
        loads = np.array([p[1] for p in points]) * 1e-12
        for arc in delay.arcs(cell):
            worst = 0.0
            for input_rising in (True, False):
                try:
                    started = time.process_time()
                    model = delay.run_arc(cell, arc, models, corner.vdd, thresholds, transitions, loads,
                                          input_rising)
                    model_cpu = time.process_time() - started
                except (driver.DriverError, delay.StageError) as error:
                    report.append([cell_name, arc.name, "rise" if input_rising else "fall", "", "", "", "",
                                   "", f"failed: {error}"])
                    worst = float("inf")
                    continue
                started = child_cpu_seconds()
                spice = reference.run_points(cell, arc, corner, thresholds, transitions, loads, input_rising,
                                             folder / "runs" / cell_name, workers())
                spice_cpu = child_cpu_seconds() - started
                benchmark.append([cell_name, arc.name, "rise" if input_rising else "fall", len(points),
                                  f"{1e3 * model_cpu / len(points):.2f}", f"{1e3 * spice_cpu / len(points):.1f}",
                                  f"{spice_cpu / model_cpu:.1f}"])
                groups = characterize.output_groups(arc, input_rising)
                # the first check point is the slowest slew into the lightest load
                slowest.setdefault((cell_name, arc.name), []).append((spice[0][0], transitions[0], input_rising))
                for quantity, ours, theirs in zip(groups, model, spice):
                    for k in range(len(points)):
                        share = share_of_bound(ours[k], theirs[k])
                        worst = max(worst, share)
                        report.append([cell_name, arc.name, quantity, f"{points[k][0]:.5g}", f"{points[k][1]:.5g}",
                                       f"{ours[k] * 1e12:.3f}", f"{theirs[k] * 1e12:.3f}",
                                       f"{100 * (ours[k] - theirs[k]) / theirs[k]:+.2f}", f"{share:.3f}"])
            key = f"own:stage:{cell_name}/{corner_name}/{arc.name}"
            problem = verdict(worst <= 1.0, key, listed,
                              f"{cell_name} {arc.name} misses the stage bound ({worst:.2f} of its allowance)"
                              if np.isfinite(worst) else f"{cell_name} {arc.name}: the stage model did not finish")
            problems += [problem] if problem else []
            summary.append([cell_name, arc.name, f"{worst:.3f}", status(worst <= 1.0, key, listed)])
    write_csv(folder / "stage_accuracy.csv",
              ["cell", "arc", "table", "transition_ns", "load_pf", "epred_ps", "ngspice_ps", "error_pct",
               "share_of_bound"], report)
    write_csv(folder / "benchmark.csv",
              ["cell", "arc", "input", "points", "epred_ms_per_point", "ngspice_ms_per_point", "ngspice_over_epred"],
              benchmark)
    return report, problems, benchmark, summary, slowest


# The DC switching point sets where on a slow input ramp the output starts to move, so a
# fraction of a millivolt there moves a slow-input delay by a percent while the currents stay
# in bound. Each arc's limit is half its stage bound at the slowest slew into the lightest
# load, turned into volts by the input ramp's slope there; the tighter edge sets it.

def switching_limit(delays, vdd, thresholds):
    """delays: (ngspice delay, input transition, input rising) of each edge at that point."""
    if not delays:
        return float("nan")
    limits = []
    for delay_value, transition, input_rising in delays:
        slope = vdd / thresholds.full_swing(transition, input_rising)
        limits.append(0.5 * max(STAGE_BOUND * abs(delay_value), STAGE_FLOOR) * slope)
    return min(limits)


def switching_judged(corner_name, report, rows):
    """Each arc's status and problems, for the equations and for the card against PSP.

    A point that was not found, or a limit that is not known, fails unless listed.
    """
    listed = {r.key for r in rows}
    judged = []
    for cell_name, arc_name, ours, theirs, card_point, limit in report:
        states, problems = [], []
        for source, value, prefix in (("EPRED", ours, "own:switching"), ("card", card_point, "own:card-switching")):
            difference = abs(float(value) - float(theirs))
            passed = bool(np.isfinite(difference) and np.isfinite(float(limit))) and difference <= float(limit)
            key = f"{prefix}:{cell_name}/{corner_name}/{arc_name}"
            states.append(status(passed, key, listed))
            problem = verdict(passed, key, listed, f"{cell_name} {arc_name}: {source} switching point {value} mV "
                                                   f"against PSP {theirs} mV, limit {limit} mV")
            problems += [problem] if problem else []
        judged.append((states, problems))
    return judged


def switching_verdicts(corner_name, report, rows):
    return [problem for _, problems in switching_judged(corner_name, report, rows) for problem in problems]


def switching_report(corner_name, cells, build="build", slowest=None):
    """Each arc's DC switching point in the equations, in PSP and on the card, with its limit."""
    corner = kit.corner(corner_name)
    folder = Path(build) / "check" / corner_name
    header = liberty.read_header(kit.stdcell_liberty(corner_name))
    thresholds = delay.Thresholds.from_header(header.attributes)
    slowest = slowest or {}
    path = card_path(build, corner_name)
    if not path.is_file():
        raise FlowError(f"{path}: card missing (make device writes it)")
    jobs, entries = [], []
    for cell_name in cells:
        cell = netlist.read_cell(cell_name)
        models = load_models(cell, corner, build)
        for arc in delay.arcs(cell):
            try:
                ours = switching.model_point(cell, arc, models, corner.vdd)
            except driver.DriverError:
                ours = float("nan")
            entries.append((cell, arc, ours))
            jobs.append(switching.spice_job(cell, arc, corner, folder / "runs"))
            jobs.append(switching.spice_job(cell, arc, corner, folder / "runs", card=path))
    runs = runner.run_many(jobs, workers())
    report = []
    for k, (cell, arc, ours) in enumerate(entries):
        for run in runs[2 * k:2 * k + 2]:
            if isinstance(run, Exception):
                raise run
        theirs = runs[2 * k].results["switching_point"]
        card_point = runs[2 * k + 1].results["switching_point"]
        limit = switching_limit(slowest.get((cell.name, arc.name), []), corner.vdd, thresholds)
        report.append([cell.name, arc.name, f"{ours * 1e3:.3f}", f"{theirs * 1e3:.3f}", f"{card_point * 1e3:.3f}",
                       f"{limit * 1e3:.3f}"])
    write_csv(folder / "switching.csv", ["cell", "arc", "epred_mv", "psp_mv", "card_mv", "limit_mv"], report)
    return report


# MAPPING CHECK

MAP_DESIGN = Path(__file__).resolve().parent.parent / "tests" / "cases" / "map" / "small_logic.v"


def yosys_map(library, folder):
    """Map a small design with Yosys and abc onto the written library; returns (passed, message)."""
    if shutil.which("yosys") is None:
        raise FlowError("yosys not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist_path = folder / "mapped.v"
    script = (f"read_liberty -lib {library}; read_verilog {MAP_DESIGN}; synth -top small_logic; "
              f"abc -liberty {library}; opt_clean; stat -liberty {library}; write_verilog -noattr {netlist_path}")
    env = dict(os.environ, TMPDIR="/tmp")
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, env=env, cwd=folder)
    log = done.stdout + done.stderr
    (folder / "yosys.out").write_text(log)
    if done.returncode != 0:
        lines = [line for line in log.splitlines() if line.strip()]
        return False, f"yosys failed: {lines[-3:] if lines else 'no output'}"
    cells = set(liberty_cells(library))
    used = set()
    for line in netlist_path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[1].startswith("_") and words[0] != "module":
            used.add(words[0])
    stray = used - cells
    if not used or stray:
        return False, f"mapped netlist uses {sorted(stray) if stray else 'no cells'}"
    return True, f"mapped onto {sorted(used)}"


def liberty_cells(path):
    return re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", Path(path).read_text(), re.MULTILINE)


def mapping_check(corner_name, build="build", rows=None):
    rows = pending.read() if rows is None else rows
    library = liberty_path(corner_name, build)
    if corner_name in pending.left_out_corners(rows):
        passed, message = False, "no Liberty is written at this corner"
    elif not library.is_file():
        raise FlowError(f"{library}: Liberty missing")
    else:
        passed, message = yosys_map(library.resolve(), Path(build) / "check" / corner_name / "map")
    key = f"own:yosys:map:{corner_name}"
    listed = {r.key for r in rows}
    problem = verdict(passed, key, listed, f"Yosys mapping with {library.name}: {message}")
    return f"Yosys mapping: {status(passed, key, listed)}, {message}", problem
