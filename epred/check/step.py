import json
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np

from epred import kit, liberty, pending
from epred.device import fit
from epred.device.step import card_path
from epred.flow import (STAGE_BOUND, STAGE_FLOOR, FlowError, child_cpu_seconds, liberty_path, share_of_bound, status,
                        verdict, workers, write_csv)
from epred.spice import runner
from epred.stage import characterize, delay, driver, netlist, reference, switching
from epred.stage.step import load_models

CHECK_SEED = 20261222
CHECK_RANDOM_POINTS = 3


# STAGE CHECK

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


# DRIVER VOLTAGES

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


# SWITCHING POINTS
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

MAP_DESIGN = Path(__file__).resolve().parent.parent.parent / "tests" / "cases" / "map" / "small_logic.v"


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
