import argparse
import sys

from epred import flow, kit, liberty, models, pending
from epred.check import device as device_checks
from epred.check import step as check_step
from epred.check import rc as rc_check
from epred.check import wire as wire_check
from epred.device import accuracy, charge, fit, playback
from epred.device import step as device_step
from epred.spice import runner
from epred.stage import delay as delay_errors
from epred.stage import benchmark as stage_benchmark
from epred.stage import nets, netlist, receiver
from epred.stage import step as stage_step
from epred.wire import reduce, spef, tree
from epred.wire import step as wire_step

# Errors of input, kit or tools: one line and a non-zero exit. Anything else is a fault in
# the code and keeps its traceback.
USER_ERRORS = (kit.KitError, fit.FitError, flow.FlowError, pending.PendingError, liberty.LibertyError,
               runner.SpiceError, netlist.NetlistError, charge.ChargeError, receiver.ReceiverError,
               accuracy.AccuracyError, playback.PlaybackError, spef.SpefError, tree.TreeError,
               reduce.ReduceError, nets.NetError, delay_errors.StageError)

STEPS = {
    "device": "sweep and fit the devices of the built cells at a corner and write its card",
    "pins": "measure the pin capacitance of every library cell's input pins at a corner",
    "wire": "reduce every net of the test designs to moments, a pi model and sink responses at a corner",
    "stage": "stage the built cells against their loads and write the corner's Liberty",
    "check": "check devices and card against PSP, compare stage delays, switching points and a receiver "
             "case with ngspice, and map with Yosys",
    "wire-check": "compare every sink's two-pole delay and slew with ngspice of its RC net, and report "
                  "where Elmore departs from it",
    "nets": "drive every net of the test designs with every built cell at the unseen transitions, and "
            "iterate each net's Ceff",
    "rc-check": "compare the stage through every test net with ngspice of the kit cell driving the full RC "
                "net into its real receivers",
    "grid-benchmark": "run ngspice at every point of every built cell's written tables, compare, and set its CPU "
                      "against the stage step's (a benchmark of make run)",
    "pending": "print the unmet items of signoff/pending",
    "models": "copy make run's parameters, cards, cell tables and Liberty files from the build folder into "
              "the models folder, with a manifest of the command and commit that made them",
}


def table(header, rows):
    widths = [max(len(str(x)) for x in column) for column in zip(header, *rows)]
    lines = ["  ".join(str(x).ljust(w) for x, w in zip(header, widths))]
    lines += ["  ".join(str(x).ljust(w) for x, w in zip(row, widths)) for row in rows]
    return "\n".join(lines)


def parser():
    top = argparse.ArgumentParser(
        prog="python -m epred",
        description="EPRED: stage delays of the IHP SG13G2 standard cells from fitted device sweeps.")
    steps = top.add_subparsers(dest="step", required=True, metavar="STEP")
    for step, description in STEPS.items():
        sub = steps.add_parser(step, help=description, description=description[0].upper() + description[1:] + ".",
                               formatter_class=argparse.ArgumentDefaultsHelpFormatter)
        if step == "pending":
            continue
        if step == "models":
            sub.add_argument("--build", default="build", help="build folder of make run")
            sub.add_argument("--models", default="models", help="folder of the committed models")
            sub.add_argument("--compare", nargs="+", metavar="FILE",
                             help="write nothing; compare these committed files (paths under the models folder) "
                                  "with the ones just built, byte for byte, and fail on any difference")
            continue
        corners = list(kit.CORNERS) + (list(kit.DEVICE_CORNERS) if step in ("device", "check") else [])
        sub.add_argument("--corner", default=kit.DEFAULT_CORNER, choices=corners,
                         help="Liberty corner, or for device and check a device-only section")
        sub.add_argument("--build", default="build", help="build folder")
        if step == "check":
            sub.add_argument("--device-only", action="store_true",
                             help="check the devices and the card only (a section with no built cells)")
        if step == "wire":
            sub.add_argument("--nets", nargs="+", metavar="NET",
                             help="reduce these nets again and keep the rest of the current results")
        if step == "nets":
            sub.add_argument("--cells", nargs="+", metavar="CELL", choices=flow.LIBRARY_CELLS,
                             help="stage these cells again and keep the rest of the current results")
            sub.add_argument("--nets", nargs="+", metavar="NET",
                             help="stage these nets again and keep the rest of the current results")
        if step in ("wire-check", "rc-check"):
            sub.add_argument("--figures-only", action="store_true",
                             help="exit 0 once every run has given its figures, misses included, for signoff's "
                                  "spec rows to judge")
        if step == "stage":
            sub.add_argument("--cells", nargs="+", metavar="CELL", choices=flow.LIBRARY_CELLS,
                             help="stage these library cells (and any built cell whose result is stale), "
                                  "then rewrite the Liberty; default every built cell")
            sub.add_argument("--sample", nargs="+", metavar="CELL", choices=flow.LIBRARY_CELLS,
                             help="stage these cells afresh where they are built, and take each other built "
                                  "cell's tables from the models folder where they were made from the current "
                                  "inputs (CI's sample)")
            sub.add_argument("--models", default="models", help="folder of the committed models")
        if step == "device":
            sub.add_argument("--params", metavar="FILE",
                             help="take the parameters from this file of an earlier fit (models/devices/CORNER/"
                                  "params.json) in place of fitting; the sweeps and C-V runs are made as always")
    delay = steps.add_parser(
        "delay", help="delay and slew of a cell through nets of a SPEF file, at the driver pin and every sink",
        description="Delay and slew of a built cell's arc through nets of a SPEF file, for both output edges, at "
                    "the driver pin and at every sink, with Ceff, the pi model and each sink's model order.",
        formatter_class=argparse.ArgumentDefaultsHelpFormatter)
    delay.add_argument("--corner", required=True, help="Liberty corner")
    delay.add_argument("--spef", required=True, help="SPEF file whose receivers are library cells (*D)")
    delay.add_argument("--cell", required=True, help="driving cell")
    delay.add_argument("--pin", required=True, help="the driving cell's switching input")
    delay.add_argument("--slew", required=True, type=float, help="input transition, ns")
    delay.add_argument("--net", nargs="+", metavar="NET", help="nets of the file; default every net")
    delay.add_argument("--csv", help="write the table to this CSV file too")
    delay.add_argument("--build", default="build", help="build folder")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return run(args)
    except USER_ERRORS as error:
        print(f"epred {args.step}: {error}", file=sys.stderr)
        return 1


def run(args):
    rows = pending.read()
    if args.step == "pending":
        print(f"signoff/pending: {len(rows)} rows")
        for row in rows:
            print(f"  {row.key}  {row.reason}")
        return 0
    if args.step == "delay":
        return user_delay(args, rows)
    if args.step == "models":
        return write_models(args, rows)

    flow.preflight(args.step, args.corner)
    corner_built = args.corner in kit.CORNERS and args.corner not in pending.left_out_corners(rows)
    cells = stage_step.built_cells(args.corner, flow.LIBRARY_CELLS, rows) if corner_built else []
    problems = []
    if args.step == "device":
        report, fit_cpu = device_step.device_step(args.corner, flow.LIBRARY_CELLS, args.build, rows=rows,
                                                  params=args.params)
        print(table(["geometry", "bin", "shared set worst of aim", "worst of aim"], report))
        if args.params:
            print(f"parameters from {args.params}, not fitted")
        if device_step.section_left_out(kit.corner(args.corner), rows):
            print(f"fits: {fit_cpu:.0f} s CPU; no card, since {device_step.section_key(kit.corner(args.corner))} "
                  "stands in signoff/pending")
        else:
            print(f"fits: {fit_cpu:.0f} s CPU; wrote {device_step.card_path(args.build, args.corner)}")
    elif args.step == "pins" and not corner_built:
        stage_step.pins_path(args.corner, args.build).unlink(missing_ok=True)
        print(f"{args.corner} is not built (signoff/pending), so no pin capacitance is measured")
    elif args.step == "pins":
        _, problems = stage_step.pins_step(args.corner, flow.LIBRARY_CELLS, args.build, rows)
        print(f"wrote {stage_step.pins_path(args.corner, args.build)}")
    elif args.step == "wire" and not corner_built:
        for design in wire_step.DESIGNS:
            wire_step.wire_path(args.corner, design, args.build).unlink(missing_ok=True)
        print(f"{args.corner} is not built (signoff/pending), so no net is reduced")
    elif args.step == "wire":
        wire(args, rows)
    elif args.step == "wire-check":
        problems = check_wire(args, rows)
    elif args.step in ("nets", "rc-check") and not corner_built:
        for design in wire_step.DESIGNS:
            nets.nets_path(args.corner, design, args.build).unlink(missing_ok=True)
        print(f"{args.corner} is not built (signoff/pending), so no cell is staged through its nets")
    elif args.step == "nets":
        problems = stage_nets(args, cells, rows)
    elif args.step == "rc-check":
        problems = check_rc(args, cells, rows)
    elif args.step == "stage":
        problems = stage(args, cells, rows)
    elif args.step == "grid-benchmark" and not corner_built:
        print(f"{args.corner} is not built (signoff/pending), so it has no written tables")
    elif args.step == "grid-benchmark":
        found, failures = stage_benchmark.grid_benchmark(args.corner, cells, args.build, rows)
        print(table(stage_benchmark.HEADER, found))
        for cell, arc, edge, transition, load, message in failures:
            print(f"ngspice failed, no value: {cell} {arc} input {edge} at {transition:g} ns, {load:g} pF: {message}")
        print(f"wrote {args.build}/check/{args.corner}/grid_benchmark.csv and grid_failed.csv")
    elif args.step == "check":
        problems = check(args, rows)
    for problem in problems:
        print(f"FAIL {problem}", file=sys.stderr)
    return 1 if problems else 0


def wire(args, rows):
    report, failures = wire_step.wire_step(args.corner, args.build, rows, args.nets)
    print(table(["design", "net", "class", "sinks", "C fF", "pi C1 F, R ohm, C2 F", "largest Elmore ps",
                 "sink models", "solve"], report))
    for failure in failures:
        print(f"no model: {failure}")
    print(f"wrote {wire_step.wire_path(args.corner, '*', args.build)}"
          + (f"; {len(failures)} nets or sinks have no model, which wire-check fails" if failures else ""))


def check_wire(args, rows):
    accuracy, departures, figures, problems, cpu = wire_check.wire_check(args.corner, args.build, rows)
    summary = {}
    for row in accuracy:
        entry = summary.setdefault(row["class"], [0, 0.0, 0.0, 0.0, 0.0, 0.0, set()])
        entry[0] += 1
        for k, column in enumerate(("delay_error_pct", "slew_error_pct", "two_pole_delay_error_pct",
                                    "two_pole_slew_error_pct"), 1):
            entry[k] = max(entry[k], abs(float(row[column])))
        entry[5] = max(entry[5], float(row["share_of_bound"]))
        entry[6].add(row["order"])
    print(table(["class", "sink points", "worst delay error %", "slew %", "two-pole delay %", "two-pole slew %",
                 "worst of bound", "models"],
                [[name, e[0], f"{e[1]:.2f}", f"{e[2]:.2f}", f"{e[3]:.2f}", f"{e[4]:.2f}", f"{e[5]:.3f}",
                  "/".join(sorted(e[6]))] for name, e in sorted(summary.items())]))
    print(table(["net", "sink", "edge", "transition ns", "Elmore ps", "ngspice ps", "Elmore error %", "reason"],
                [row[1:2] + row[3:] for row in departures if row[2] != "routed"] or [["none"] + [""] * 7]))
    print(f"{len(departures)} sink points where Elmore departs from ngspice by more than 10% or 2 ps "
          f"({sum(1 for row in departures if row[2] == 'routed')} routed); every one in "
          f"{args.build}/check/{args.corner}/wire_elmore.csv")
    print(table(["class", "nets", "sink points", "EPRED CPU s", "ngspice CPU s", "ratio"],
                [[name, nets, points, f"{model:.3f}", f"{spice:.2f}", f"{spice / model:.0f}" if model else ""]
                 for name, (nets, points, model, spice) in sorted(cpu.items())]))
    sizes = wire_check.tree_benchmark()
    print("moment pass on random trees: " + ", ".join(f"{size} nodes {seconds * 1e3:.1f} ms" for size, seconds in sizes)
          + f", {sizes[-1][1] / sizes[0][1]:.1f} times for {sizes[-1][0] // sizes[0][0]} times the nodes")
    for problem in problems:
        print(f"miss: {problem}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return [] if args.figures_only else problems


def user_delay(args, rows):
    found = nets.user_delay(args.corner, args.spef, args.cell, args.pin, args.slew, args.net, args.build, rows)
    print(f"{args.cell} pin {args.pin} at {args.slew:g} ns, {args.corner}; delays from the input's threshold")
    print(table(nets.DELAY_HEADER, found))
    if args.csv:
        flow.write_csv(args.csv, nets.DELAY_HEADER, found)
        print(f"wrote {args.csv}")
    return 0


def check_rc(args, cells, rows):
    accuracy, figures, problems, benchmark = rc_check.rc_check(args.corner, cells, args.build, rows)
    summary = {}
    for row in accuracy:
        entry = summary.setdefault((row["class"], row["cell"]), [0, 0.0, 0.0, 0.0, 0.0])
        entry[0] += 1
        entry[1] = max(entry[1], abs(float(row["delay_error_pct"])))
        entry[2] = max(entry[2], abs(float(row["slew_error_pct"])))
        entry[3] = max(entry[3], float(row["share_of_bound"]))
        if row["ceff_share_of_bound"]:
            entry[4] = max(entry[4], abs(float(row["ceff_delay_error_pct"])))
    print(table(["class", "cell", "pin points", "worst delay error %", "slew %", "worst of bound",
                 "Ceff delay error %"],
                [[name, cell, e[0], f"{e[1]:.2f}", f"{e[2]:.2f}", f"{e[3]:.3f}", f"{e[4]:.2f}"]
                 for (name, cell), e in sorted(summary.items())]))
    print(table(["design", "cell", "arc", "stage points", "EPRED CPU s", "ngspice decks", "ngspice CPU s",
                 "EPRED ms a point", "ngspice ms a point", "ratio"],
                [row[:4] + [f"{row[4]:.2f}", row[5], f"{row[6]:.1f}"] + rc_check.benchmark_ratio(row)
                 for row in benchmark]))
    for problem in problems:
        print(f"miss: {problem}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return [] if args.figures_only else problems


def stage_nets(args, cells, rows):
    report, problems, spent, counted = nets.nets_step(args.corner, cells, args.build, rows, args.cells, args.nets)
    print(table(["design", "cell", "arc", "nets", "points", "most Ceff rounds", "Ceff not converged"], report))
    if counted:
        print(f"{counted} points, {spent:.1f} s CPU, {spent / counted * 1e3:.1f} ms a point")
    print(f"wrote {nets.nets_path(args.corner, '*', args.build)}")
    return problems


def stage(args, cells, rows):
    if args.cells and args.sample:
        raise flow.FlowError("give --cells or --sample, not both")
    not_built = [cell for cell in args.cells or [] if cell not in cells]
    if not_built:
        raise flow.FlowError(f"not built at {args.corner} (signoff/pending): {', '.join(not_built)}")
    liberty_path = flow.liberty_path(args.corner, args.build)
    liberty_path.unlink(missing_ok=True)
    if not cells:
        print(f"no cell is built at {args.corner} (signoff/pending), so no Liberty is written")
        return []

    requested = args.cells or cells
    if args.sample:
        requested = [cell for cell in cells if cell in args.sample]
        for cell, source in stage_step.take_committed(args.corner, [c for c in cells if c not in args.sample],
                                                      args.build, args.models):
            print(f"{cell}: tables from {source}" if source else f"{cell}: no committed tables in {args.models}")
    plan = stage_step.stage_plan(args.corner, requested, cells, args.build, rows)
    for number, (cell, reason) in enumerate(plan, 1):
        if reason != "requested":
            print(f"{cell}: {reason}, staged again", flush=True)
        data, spent = stage_step.stage_cell(args.corner, cell, args.build, rows)
        print(f"{cell} ({number} of {len(plan)}): {len(data['index_1'])}x{len(data['index_2'])} grid, "
              f"{data['points']} points, {spent:.1f} s CPU, {spent / data['points'] * 1e3:.1f} ms a point",
              flush=True)
        for note in data["notes"]:
            print(f"  note: {note}")
    path = stage_step.assemble_liberty(args.corner, cells, args.build, rows)
    print(f"wrote {path}")
    return []


def write_models(args, rows):
    if args.compare:
        found = models.compare(args.build, args.models, args.compare)
        for target, difference in found:
            print(f"{target}: {difference or 'equal to the one just built'}")
        return 1 if any(difference for _, difference in found) else 0
    written, manifest = models.write_models(args.build, args.models, rows)
    print(f"wrote {len(written)} files into {args.models}/, listed in {manifest}")
    return 0


def check(args, rows):
    report, problems = device_checks.device_check(args.corner, args.build, rows)
    print(table(device_checks.gate_header(), report))
    summary, report_problems = device_checks.device_report(args.corner, args.build, rows)
    left_out = device_step.section_left_out(kit.corner(args.corner), rows)
    # a section left out as a whole is measured for its row of signoff/pending, not judged
    problems += [] if left_out else report_problems
    print(table(["geometry", "bin", "shared set unseen above Vth %", "below % Idsat", "fit worst of aim"],
                summary["bins"]))
    print(f"{summary['sets']} parameter sets, {summary['own_bins']} geometries of their own bin "
          f"({summary['length_status']}); physical guards: {summary['guard_status']}")
    print(table(["geometry", "points past the rails", "above Vth %", "Vgs", "Vds", "Vbs", "below Vth % Idsat",
                 "Vgs", "Vds", "Vbs"], [[r[0]] + [f"{x:.3g}" if isinstance(x, float) else x for x in r[1:]]
                                         for r in summary["rails"]]))
    print(table(["geometry", "kit Vth V", "EPRED Vth V", "error mV", "kit roll-off mV", "EPRED", "error mV",
                 "kit DIBL mV", "EPRED", "error mV"],
                [[r[0]] + [f"{x:.4g}" for x in r[2:]] for r in summary["short"]]))
    print(table(["geometry", "kit swing 50 mV", "EPRED", "kit swing VDD", "EPRED", "kit Ioff A", "EPRED",
                 "ratio"], [[r[0]] + [f"{x:.4g}" for x in r[1:]] for r in summary["swing"]]))
    if left_out:
        print(f"{device_step.section_key(kit.corner(args.corner))} stands in signoff/pending: no card was written, so "
              "the card playback, the probe and every later check are not run at this section")
        return problems
    playback_report, line, playback_problems = device_checks.playback_check(args.corner, args.build, rows)
    print(table(["geometry", "grid", "card to equations above %", "below % Idsat", "same",
                 "card to PSP above %", "below % Idsat", "device bound"], playback_report))
    print(line)
    problems += playback_problems
    probe_report, probe_problems = device_checks.probe_check(args.corner, args.build, rows)
    print(table(["geometry", "probe above Vth %", "at Vgs", "Vds", "EPRED nA", "PSP nA", "below Vth % Idsat",
                 "probe"], probe_report))
    problems += probe_problems
    if args.device_only or args.corner not in kit.CORNERS:
        return problems

    report, stage_problems, benchmark, summary, slowest = check_step.stage_check(args.corner, flow.SLICE_CELLS,
                                                                                 args.build, rows)
    problems += stage_problems
    print(table(["cell", "arc", "table", "ns", "pF", "EPRED ps", "ngspice ps", "error %", "of bound"], report))
    print(table(["cell", "arc", "worst of bound", "stage check"], summary))
    print(table(["cell", "arc", "input", "points", "EPRED ms a point", "ngspice ms a point", "ratio"], benchmark))
    visited, visited_problems = check_step.visited_check(args.corner, flow.SLICE_CELLS, args.build)
    print(table(["kind", "voltage", "driver lowest V", "highest V", "fitted from V", "to V"], visited))
    line, visited_problems = check_step.visited_verdict(args.corner, visited_problems, rows)
    print(f"Driver voltages: {line}")
    problems += visited_problems

    switching = check_step.switching_report(args.corner, flow.SLICE_CELLS, args.build, slowest)
    judged = check_step.switching_judged(args.corner, switching, rows)
    print(table(["cell", "arc", "EPRED mV", "PSP mV", "card mV", "limit mV", "EPRED", "card"],
                [row + states for row, (states, _) in zip(switching, judged)]))
    problems += [problem for _, found in judged for problem in found]

    receiver_report, lines, receiver_problems = receiver.receiver_check(args.corner, args.build, rows)
    print(table(receiver.HEADER, receiver_report))
    print("\n".join(lines))
    problems += receiver_problems

    line, problem = check_step.mapping_check(args.corner, args.build, rows)
    print(line)
    problems += [problem] if problem else []
    return problems
