import json
from pathlib import Path

from epred import kit, pending
from epred.device import accuracy, fit, guards, playback, probe, report, sweep
from epred.device.step import card_path, device_folder, section_key
from epred.flow import FlowError, child_cpu_seconds, status, verdict, workers, write_csv
from epred.spice import runner

LENGTH_TERMS = "own:device:length-terms"


def by_kind(params):
    """Fitted geometries as sorted (key, entry) pairs of each device kind."""
    return {kind: sorted((k, e) for k, e in params.items() if k.startswith(kind + "_")) for kind in ("n", "p")}


# DEVICE GATE

GRID_LABELS = {"unseen": "unseen", "held": "held-out", "zero": "zero-bias band"}


def gate_header():
    """Printed header of the device gate's report: a column each of device_check's row."""
    return ["geometry"] + [name for grid in accuracy.GRIDS for name in
                           (f"{GRID_LABELS[grid]} above Vth %", "below Vth % Idsat", "delay region %", "verdict")]


def device_check(corner_name, build="build", rows=None):
    """Every swept geometry against PSP on the unseen and held-out grids and the zero-bias band;
    any miss fails.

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
            for grid in accuracy.GRIDS:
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
    write_csv(folder / "accuracy.csv", ["geometry"] + [f"{grid}_{name}" for grid in accuracy.GRIDS for name in
                                         ("worst_above_threshold_pct", "worst_below_threshold_pct_idsat",
                                          "delay_region_pct", "verdict")], report)
    if left_out:
        problem = verdict(not problems, section_key(corner), listed, None)
        problems = [problem] if problem else []
    return report, problems


# DEVICE REPORT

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


# CARD PLAYBACK

def playback_check(corner_name, build="build", rows=None):
    """The corner's card in ngspice over the grids of the device gate: against the equations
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


# PROBE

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
