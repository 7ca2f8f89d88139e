import time
from pathlib import Path

import numpy as np

from epred import flow, kit, liberty, pending
from epred.spice import runner
from epred.stage import delay
from epred.wire import reduce, spef, tree
from epred.wire import step as wire_step

TRANSITION_CELL = "sg13g2_inv_1"     # whose kit index gives the input transitions
NEAR_SINK = ("nets", "fanout_3_near", "r1_fanout_3_near:A")
ELMORE_DEPARTURE = (0.10, 2e-12)     # share and floor past which the report names a departure
START = 10e-12                       # s, ramp start
SETTLE = 10                          # products of the net's whole R and C after the ramp that end a run
RESOLUTION = 20000                   # least time points of a reference run
HISTOGRAM_SERIES = (("Elmore", "elmore_error_pct"), ("two-pole", "two_pole_delay_error_pct"),
                    ("EPRED", "delay_error_pct"))
HISTOGRAM_EDGES = np.array([-60, -40, -30, -20, -15, -10, -5, -2, 0, 2, 5, 10, 15, 20, 30, 40, 60])   # %

ACCURACY_HEADER = ["design", "net", "class", "sink", "edge", "transition_ns", "order", "ngspice_delay_ps",
                   "epred_delay_ps", "elmore_ps", "ngspice_slew_ps", "epred_slew_ps", "delay_error_pct",
                   "slew_error_pct", "elmore_error_pct", "two_pole_delay_error_pct", "two_pole_slew_error_pct",
                   "share_of_bound", "elmore_share_of_bound"]


def transitions(corner_name):
    """The smallest, a middle and the largest input transition of inv_1's kit index, in s."""
    index = kit.cell_grid(corner_name, TRANSITION_CELL)[0]
    return [index[0] * 1e-9, index[len(index) // 2] * 1e-9, index[-1] * 1e-9]


def ramp(thresholds, vdd, transition, rising):
    """A straight ramp whose time between the slew thresholds is the Liberty transition."""
    full = thresholds.full_swing(transition, rising)
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return np.array([0.0, START, START + full]), np.array([low, low, high])


# REFERENCE

def network_lines(prefix, net, ground, capacitance, names):
    lines = [f"r{prefix}{k} {prefix}{names[a]} {prefix}{names[b]} {ohms:.9g}"
             for k, (a, b, ohms, _) in enumerate(net.resistors, 1)]
    totals = dict(ground)
    for node, value in capacitance.items():
        totals[node] = totals.get(node, 0.0) + value
    lines += [f"c{prefix}{k} {prefix}{names[node]} 0 {value:.9g}"
              for k, (node, value) in enumerate(sorted(totals.items()), 1) if value > 0]
    return "\n".join(lines)


def reference_deck(net, ground, capacitance, thresholds, vdd, transition, longest):
    """Both edges of one net in one run, each on its own copy of the network with its own pin
    capacitances, driven at the driver pin by an ideal ramp. `longest` is a time constant no
    shorter than the net's slowest, which sets the run's length."""
    names = {net.driver.node: "n0"}
    for first, second, _, _ in net.resistors:
        for node in (first, second):
            names.setdefault(node, f"n{len(names)}")
    stop = START + max(thresholds.full_swing(transition, True), thresholds.full_swing(transition, False)) \
        + SETTLE * longest + 20e-12
    measures, printed = [], []
    for edge, prefix in (("rise", "r"), ("fall", "f")):
        middle_in, middle_out, first, second = reduce.levels(thresholds, edge == "rise")
        driver = f"{prefix}{names[net.driver.node]}"
        measures.append(f"meas tran {prefix}_in when v({driver})={middle_in / 100 * vdd:.6g} {edge}=1")
        for k, pin in enumerate(net.sinks):
            node = f"{prefix}{names[pin.node]}"
            for name, level in (("mid", middle_out), ("early", first), ("late", second)):
                measures.append(f"meas tran {prefix}_{name}_{k} when v({node})={level / 100 * vdd:.6g} {edge}=1")
            measures.append(f"let {edge}_delay_{k} = {prefix}_mid_{k} - {prefix}_in")
            measures.append(f"let {edge}_slew_{k} = ({prefix}_late_{k} - {prefix}_early_{k}) / {thresholds.derate:g}")
            printed += [f"{edge}_delay_{k}", f"{edge}_slew_{k}"]
    for start in range(0, len(printed), 8):
        measures.append("print " + " ".join(printed[start:start + 8]))
    rise_times, rise_values = ramp(thresholds, vdd, transition, True)
    fall_times, fall_values = ramp(thresholds, vdd, transition, False)
    return runner.render(
        "wire_tran.sp", net=net.name, transition=f"{transition:.6g}",
        rise_driver=f"r{names[net.driver.node]}", fall_driver=f"f{names[net.driver.node]}",
        rise_ramp=" ".join(f"{t:.6g} {v:.6g}" for t, v in zip(rise_times, rise_values)),
        fall_ramp=" ".join(f"{t:.6g} {v:.6g}" for t, v in zip(fall_times, fall_values)),
        rise_network=network_lines("r", net, ground, {n: c[0] for n, c in capacitance.items()}, names),
        fall_network=network_lines("f", net, ground, {n: c[1] for n, c in capacitance.items()}, names),
        step=f"{stop / RESOLUTION:.4g}", stop=f"{stop:.4g}", max_step=f"{stop / RESOLUTION:.4g}",
        measures="\n".join(measures))


# JUDGEMENT

def share(ours, theirs):
    return flow.share_of_bound(ours, theirs)


def elmore_reason(sink, transition, sinks):
    """Why Elmore departs from the simulated 50% delay at a sink, from its moments."""
    m1, m2 = sink["m"][0], sink["m"][1]
    shape = m2 / (m1 * m1)
    if transition >= 10 * -m1:
        return f"slew-dominated: the input transition is {transition / -m1:.0f} times -m1"
    if shape > 1.05 and sinks > 1:
        return (f"near sink of a fanout: -m1 counts the charge of the other branches, which reaches this sink "
                f"late (m2/m1^2 = {shape:.2f})")
    if shape > 1.05:
        return f"slow tail behind the sink (m2/m1^2 = {shape:.2f})"
    if shape < 0.95:
        return (f"resistive shielding: the far capacitance sits behind the wire's resistance, so under a fast "
                f"input the 50% point comes before -m1 (m2/m1^2 = {shape:.2f})")
    return "one dominant pole: under a fast input the 50% point comes at ln 2 of -m1"


def judge_sink(ours, theirs, elmore):
    """Error shares of delay and slew and the Elmore departure of one sink at one point."""
    delay_share = share(ours[0], theirs[0])
    slew_share = share(ours[1], theirs[1])
    departs = abs(elmore - theirs[0]) > max(ELMORE_DEPARTURE[0] * abs(theirs[0]), ELMORE_DEPARTURE[1])
    return max(delay_share, slew_share), departs


def percent(ours, theirs):
    return 100.0 * (ours - theirs) / theirs if theirs else float("nan")


def wire_check(corner_name, build="build", rows=None, designs=None):
    """The sink responses' delay and slew at every sink against ngspice of its full RC net.

    Returns the accuracy rows, the Elmore departures, the figures (class_figures), the problems
    and the CPU by class.
    """
    corner = kit.corner(corner_name)
    rows = pending.read() if rows is None else rows
    if corner_name in pending.left_out_corners(rows):
        raise flow.FlowError(f"{corner_name} is not built (signoff/pending), so it has no wire results")
    header = liberty.read_header(kit.stdcell_liberty(corner_name))
    thresholds = delay.Thresholds.from_header(header.attributes)
    folder = Path(build) / "check" / corner_name
    inputs = transitions(corner_name)
    accuracy, departures, problems, failed = [], [], [], set()
    cpu = {}
    for design in designs or wire_step.DESIGNS:
        for name, points, spice_cpu in reference_runs(corner_name, design, thresholds, inputs, folder, build, rows):
            started = time.process_time()
            for net, record, transition, results in points:
                for edge in wire_step.EDGES:
                    times, voltages = ramp(thresholds, corner.vdd, transition, edge == "rise")
                    for k, pin in enumerate(net.sinks):
                        sink = record["edges"][edge]["sinks"][pin.node]
                        theirs = (results[f"{edge}_delay_{k}"], results[f"{edge}_slew_{k}"])
                        if "response" not in sink:
                            failed.add(name)
                            failed.add((design, net.name, pin.node))
                            problem = f"{design} {edge}: {sink['failed']}"
                            problems += [] if problem in problems else [problem]
                            continue
                        row, departure = judge_point(design, net, record, pin, edge, transition, times, voltages,
                                                     theirs, corner.vdd, thresholds,
                                                     transition == inputs[-1])
                        accuracy.append(row)
                        departures += [departure] if departure else []
            reduced = {p[0].name: p[1]["cpu_seconds"] for p in points}
            model = time.process_time() - started + sum(reduced.values())
            entry = cpu.setdefault(name, [0, 0, 0.0, 0.0])
            entry[0] += len(reduced)
            entry[1] += sum(2 * len(p[0].sinks) for p in points)
            entry[2] += model
            entry[3] += spice_cpu
    figures, misses = class_figures(accuracy, failed)
    write_reports(folder, accuracy, departures, cpu)
    return accuracy, departures, figures, problems + misses, cpu


def class_figures(accuracy, failed):
    """The worst share of the bound in each net class, of Elmore at the slowest input over every
    class, and at the near sink (its response and its Elmore delay), and the misses.

    A class with a sink that has no model, or with no sink points at all, gets no figure, so
    that its rows fail rather than pass on what was left.
    """
    figures = {}
    for name in wire_step.CLASSES:
        shares = [float(row["share_of_bound"]) for row in accuracy if row["class"] == name]
        if shares and name not in failed:
            figures[f"{name}_share"] = max(shares)
    elmore = [float(row["elmore_share_of_bound"]) for row in accuracy if row["elmore_share_of_bound"]]
    if elmore:
        figures["elmore_share"] = max(elmore)
    near = [float(row[column]) for row in accuracy if (row["design"], row["net"], row["sink"]) == NEAR_SINK
            for column in ("share_of_bound", "elmore_share_of_bound") if row[column]]
    if near and NEAR_SINK not in failed:
        figures["near_sink_share"] = max(near)
    misses = [f"{name} is {value:.3f}, so a sink misses 5% or 2 ps against ngspice"
              for name, value in figures.items() if value > 1.0]
    return figures, misses


def reference_runs(corner_name, design, thresholds, inputs, folder, build, rows):
    """ngspice of every net of a design at each input transition, one batch a net class.

    Yields the class, its points (net, wire record, transition, printed results) and the
    batch's ngspice CPU. A run that fails stops the check.
    """
    corner = kit.corner(corner_name)
    parsed = spef.read(wire_step.DESIGNS[design][0])
    results = wire_step.read_results(corner_name, design, build, rows)
    cache, batches = {}, {}
    for net in parsed.nets.values():
        if net.name not in results:
            raise flow.FlowError(f"{wire_step.wire_path(corner_name, design, build)}: no result for net {net.name}")
        record = results[net.name]
        ground = spef.ground_capacitance(parsed, net)
        capacitance = wire_step.pin_capacitance(corner_name, parsed, net, build, rows, cache)
        # the run length comes from the net itself: R times C of the whole net bounds every Elmore delay
        longest = sum(ohms for _, _, ohms, _ in net.resistors) * (sum(ground.values()) +
                                                                  sum(max(c) for c in capacitance.values()))
        for number, transition in enumerate(inputs):
            job = (reference_deck(net, ground, capacitance, thresholds, corner.vdd, transition, longest),
                   folder / "runs" / "wire" / design / f"{net.name.replace('/', '_')}_{number}",
                   [f"{edge}_{kind}_{k}" for edge in wire_step.EDGES for kind in ("delay", "slew")
                    for k in range(len(net.sinks))])
            batches.setdefault(record["class"], []).append((job, (net, record, transition)))
    for name, batch in batches.items():
        started = flow.child_cpu_seconds()
        runs = runner.run_many([job for job, _ in batch], flow.workers())
        spice_cpu = flow.child_cpu_seconds() - started
        broken = [str(run) for run in runs if isinstance(run, Exception)]
        if broken:
            raise runner.SpiceError(f"{len(broken)} wire reference runs failed; first: {broken[0]}")
        yield name, [point + (run.results,) for (_, point), run in zip(batch, runs)], spice_cpu


def judge_point(design, net, record, pin, edge, transition, times, voltages, theirs, vdd, thresholds, slowest):
    """One sink at one transition and edge: its accuracy row and, where Elmore departs, its report row."""
    sink = record["edges"][edge]["sinks"][pin.node]
    rising = edge == "rise"
    response = wire_step.as_response(sink["response"])
    ours = reduce.delay_and_slew(response, times, voltages, vdd, thresholds, rising)
    two = (reduce.delay_and_slew(wire_step.as_response(sink["two_pole"]), times, voltages, vdd, thresholds, rising)
           if "two_pole" in sink else (float("nan"), float("nan")))
    worst_share, departs = judge_sink(ours, theirs, sink["elmore"])
    # under an input this slow the 50% delay is -m1 itself, so Elmore is held to the same bound
    elmore = share(sink["elmore"], theirs[0]) if slowest else None
    row = dict(zip(ACCURACY_HEADER, [
        design, net.name, record["class"], pin.node, edge, f"{transition * 1e9:.5g}", response.order,
        f"{theirs[0] * 1e12:.3f}", f"{ours[0] * 1e12:.3f}", f"{sink['elmore'] * 1e12:.3f}",
        f"{theirs[1] * 1e12:.3f}", f"{ours[1] * 1e12:.3f}", f"{percent(ours[0], theirs[0]):+.2f}",
        f"{percent(ours[1], theirs[1]):+.2f}", f"{percent(sink['elmore'], theirs[0]):+.2f}",
        f"{percent(two[0], theirs[0]):+.2f}", f"{percent(two[1], theirs[1]):+.2f}", f"{worst_share:.3f}",
        f"{elmore:.3f}" if slowest else ""]))
    departure = None
    if departs:
        departure = [design, net.name, record["class"], pin.node, edge, f"{transition * 1e9:.5g}",
                     f"{sink['elmore'] * 1e12:.3f}", f"{theirs[0] * 1e12:.3f}",
                     f"{percent(sink['elmore'], theirs[0]):+.1f}", elmore_reason(sink, transition, len(net.sinks))]
    return row, departure


def tree_benchmark(sizes=(1000, 10000), seed=20261223):
    """CPU of the moment pass on random trees of each size, which must grow linearly."""
    generator = np.random.default_rng(seed)
    result = []
    for size in sizes:
        parents = [int(generator.integers(0, k)) for k in range(1, size)]
        edges = [(parent, child, float(generator.uniform(1, 50))) for child, parent in enumerate(parents, 1)]
        capacitance = generator.uniform(0.1e-15, 2e-15, size)
        started = time.process_time()
        tree.path_tracing(size, capacitance, edges)
        result.append((size, time.process_time() - started))
    return result


# REPORTS

def write_reports(folder, accuracy, departures, cpu):
    flow.write_csv(folder / "wire_accuracy.csv", ACCURACY_HEADER, [[row[h] for h in ACCURACY_HEADER]
                                                                   for row in accuracy])
    flow.write_csv(folder / "wire_elmore.csv", ["design", "net", "class", "sink", "edge", "transition_ns",
                                                "elmore_ps", "ngspice_delay_ps", "elmore_error_pct", "reason"],
                   departures)
    by_class = {}
    for row in accuracy:
        by_class.setdefault(row["class"], []).append(row)
    counts = []
    for name, rows in sorted(by_class.items()):
        for label, column in HISTOGRAM_SERIES:
            found, _ = np.histogram(clipped(rows, column), HISTOGRAM_EDGES)
            counts += [[name, label, low, high, count]
                       for low, high, count in zip(HISTOGRAM_EDGES[:-1], HISTOGRAM_EDGES[1:], found)]
    flow.write_csv(folder / "wire_benchmark.csv", ["class", "nets", "sink points", "epred_cpu_s", "ngspice_cpu_s",
                                                   "ngspice_over_epred"],
                   [[name, nets, points, f"{model:.4f}", f"{spice:.3f}", f"{spice / model:.1f}" if model else ""]
                    for name, (nets, points, model, spice) in sorted(cpu.items())])
    flow.write_csv(folder / "wire_histogram.csv", ["class", "model", "error_from_pct", "error_to_pct", "sinks"],
                   counts)
    plot_histograms(folder, by_class)


def clipped(rows, column):
    values = np.array([float(row[column]) for row in rows])
    return np.clip(values[np.isfinite(values)], HISTOGRAM_EDGES[0], HISTOGRAM_EDGES[-1])


def plot_histograms(folder, by_class):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    for name, rows in by_class.items():
        figure, axes = pyplot.subplots(figsize=(6, 3.2))
        for label, column in HISTOGRAM_SERIES:
            axes.hist(clipped(rows, column), HISTOGRAM_EDGES, alpha=0.5, label=label)
        axes.set_xlabel("50% delay error against ngspice (%), clipped at the ends")
        axes.set_ylabel("sink points")
        axes.set_title(f"{name} nets, {len(rows)} sink points")
        axes.legend()
        figure.tight_layout()
        figure.savefig(folder / f"wire_histogram_{name}.png", dpi=90)
        pyplot.close(figure)
