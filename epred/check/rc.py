from pathlib import Path

import numpy as np

from epred import flow, pending
from epred.check import rc_reference
from epred.stage import nets
from epred.wire import step as wire_step

HISTOGRAM_EDGES = np.array([-20, -10, -5, -3, -2, -1, 0, 1, 2, 3, 5, 10, 20])    # %
QUANTITIES = ("delay", "slew")

ACCURACY_HEADER = ["cell", "arc", "design", "net", "class", "edge", "transition_ns", "pin", "model",
                   "ngspice_delay_ps", "epred_delay_ps", "ngspice_slew_ps", "epred_slew_ps", "delay_error_pct",
                   "slew_error_pct", "share_of_bound", "ceff_ff", "ceff_delay_ps", "ceff_delay_error_pct",
                   "ceff_share_of_bound"]


def percent(ours, theirs):
    return 100.0 * (ours - theirs) / theirs if theirs else float("nan")


def point_rows(cell_name, arc_name, design, net_class, point, theirs):
    """Accuracy rows of one stage point, the driver pin first, then each sink."""
    edge = theirs[point["edge"]]
    lumped = point["ceff"]
    rows = []
    pins = [("driver", point["driving"]["order"], point["driver"], edge["driver"])]
    for node, sink in point["sinks"].items():
        if node not in edge["sinks"]:
            continue
        pins.append((node, sink["order"], (sink["delay"], sink["slew"]), edge["sinks"][node]))
    missing = set(edge["sinks"]) - set(point["sinks"])
    if missing:
        raise flow.FlowError(f"{design} net {point['net']}: no stage figure at sink {sorted(missing)[0]}")
    for pin, order, ours, reference in pins:
        share = max(flow.share_of_bound(ours[0], reference[0]), flow.share_of_bound(ours[1], reference[1]))
        ceff = pin == "driver" and lumped is not None
        rows.append(dict(zip(ACCURACY_HEADER, [
            cell_name, arc_name, design, point["net"], net_class, point["edge"], f"{point['transition'] * 1e9:.5g}",
            pin, order, f"{reference[0] * 1e12:.3f}", f"{ours[0] * 1e12:.3f}", f"{reference[1] * 1e12:.3f}",
            f"{ours[1] * 1e12:.3f}", f"{percent(ours[0], reference[0]):+.2f}", f"{percent(ours[1], reference[1]):+.2f}",
            f"{share:.3f}", f"{lumped['capacitance'] * 1e15:.3f}" if ceff else "",
            f"{lumped['delay'] * 1e12:.3f}" if ceff else "",
            f"{percent(lumped['delay'], reference[0]):+.2f}" if ceff else "",
            f"{flow.share_of_bound(lumped['delay'], reference[0]):.3f}" if ceff else ""])))
    return rows


def class_figures(accuracy, unsettled):
    """The worst share of the bound in each net class over every cell, arc, edge, transition and pin.

    A class with no points, or with a net whose Ceff did not converge, gets no figure, so that its
    row fails rather than passes on what was left.
    """
    figures = {}
    for name in wire_step.CLASSES:
        shares = [float(row["share_of_bound"]) for row in accuracy if row["class"] == name]
        if shares and name not in unsettled:
            figures[f"{name}_share"] = max(shares)
    misses = [f"{name} is {value:.3f}, so a driver pin or sink misses 5% or 2 ps against ngspice"
              for name, value in figures.items() if value > 1.0]
    misses += [f"{name} nets: no figure, since a net's Ceff did not converge" for name in sorted(unsettled)]
    misses += [f"{name} nets: no stage point" for name in wire_step.CLASSES
               if name not in unsettled and not any(row["class"] == name for row in accuracy)]
    return figures, misses


def rc_check(corner_name, cells, build="build", rows=None, designs=None):
    """The stage through every test net against ngspice of the kit cell driving its full RC net.

    Returns the accuracy rows, the figures, the problems and the benchmark rows.
    """
    rows = pending.read() if rows is None else rows
    nets.corner_setup(corner_name, rows)
    folder = Path(build) / "check" / corner_name
    accuracy, unsettled, benchmark = [], set(), []
    for design in designs or wire_step.DESIGNS:
        staged, spent = nets.read_nets(corner_name, design, cells, build, rows)
        classes = {name: record["class"] for name, record in wire_step.read_results(corner_name, design, build,
                                                                                     rows).items()}
        for cell_name in cells:
            cell, arcs = nets.cell_arcs(corner_name, cell_name, rows)
            transitions = nets.unseen_transitions(corner_name, cell_name)
            for arc in arcs:
                points = staged.get(cell_name, {}).get(arc.name)
                if not points:
                    raise flow.FlowError(f"{nets.nets_path(corner_name, design, build)}: no points of {cell_name} "
                                         f"{arc.name}")
                jobs = [(cell_name, arc, design, name, transition) for name in classes for transition in transitions]
                found = rc_reference.reference_runs(corner_name, jobs, build)
                theirs = {(job[3], job[4]): result for job, result in zip(jobs, found)}
                for point in points:
                    key = (point["net"], point["transition"])
                    if key not in theirs:
                        raise flow.FlowError(f"{design} {cell_name} {arc.name}: a stage point at net {key[0]}, "
                                             f"{key[1] * 1e9:g} ns has no reference")
                    if point["ceff"] is None:
                        unsettled.add(classes[point["net"]])
                    accuracy += point_rows(cell_name, arc.name, design, classes[point["net"]], point, theirs[key])
                counted = {(p["net"], p["transition"]) for p in points}
                if counted != set(theirs):
                    raise flow.FlowError(f"{design} {cell_name} {arc.name}: {len(set(theirs) - counted)} reference "
                                         "points have no stage point")
                seconds, stage_points = spent.get(cell_name, {}).get(arc.name, [float("nan"), 0])
                spice = sum(result["cpu_seconds"] for result in found)
                benchmark.append([design, cell_name, arc.name, stage_points, seconds, len(jobs), spice])
    figures, misses = class_figures(accuracy, unsettled)
    write_reports(folder, accuracy, benchmark)
    return accuracy, figures, misses, benchmark


# REPORTS

def clipped(rows, column):
    values = np.array([float(row[column]) for row in rows if row[column] != ""])
    return np.clip(values[np.isfinite(values)], HISTOGRAM_EDGES[0], HISTOGRAM_EDGES[-1])


def groups(accuracy):
    """Rows by cell and by net class, the histograms' groups."""
    found = {}
    for row in accuracy:
        found.setdefault(("cell", row["cell"]), []).append(row)
        found.setdefault(("class", row["class"]), []).append(row)
    return found


def write_reports(folder, accuracy, benchmark):
    flow.write_csv(folder / "rc_accuracy.csv", ACCURACY_HEADER, [[row[h] for h in ACCURACY_HEADER] for row in accuracy])
    counts = []
    for (kind, name), rows in sorted(groups(accuracy).items()):
        for quantity in QUANTITIES:
            found, _ = np.histogram(clipped(rows, f"{quantity}_error_pct"), HISTOGRAM_EDGES)
            counts += [[kind, name, quantity, low, high, count]
                       for low, high, count in zip(HISTOGRAM_EDGES[:-1], HISTOGRAM_EDGES[1:], found)]
    flow.write_csv(folder / "rc_histogram.csv", ["group", "name", "quantity", "error_from_pct", "error_to_pct",
                                                 "pins"], counts)
    flow.write_csv(folder / "rc_benchmark.csv",
                   ["design", "cell", "arc", "stage points", "epred_cpu_s", "ngspice decks", "ngspice_cpu_s",
                    "epred_ms_a_point", "ngspice_ms_a_point", "ngspice_over_epred"],
                   [row + benchmark_ratio(row) for row in benchmark])
    plot_histograms(folder, groups(accuracy))


def benchmark_ratio(row):
    """EPRED and ngspice CPU a point and their ratio; each ngspice deck holds both edges, two points."""
    _, _, _, points, seconds, decks, spice = row
    ours = seconds / points if points else float("nan")
    theirs = spice / (2 * decks) if decks else float("nan")
    return [f"{ours * 1e3:.2f}", f"{theirs * 1e3:.1f}", f"{theirs / ours:.1f}" if ours > 0 else ""]


def plot_histograms(folder, grouped):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    for (kind, name), rows in grouped.items():
        figure, axes = pyplot.subplots(figsize=(6, 3.2))
        for quantity in QUANTITIES:
            axes.hist(clipped(rows, f"{quantity}_error_pct"), HISTOGRAM_EDGES, alpha=0.5, label=quantity)
        axes.set_xlabel("error against ngspice (%), clipped at the ends")
        axes.set_ylabel("driver and sink pins")
        axes.set_title(f"{name}, {len(rows)} pin points")
        axes.legend()
        figure.tight_layout()
        figure.savefig(folder / f"rc_histogram_{kind}_{name}.png", dpi=90)
        pyplot.close(figure)
