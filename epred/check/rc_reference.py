import functools
import hashlib
import json
import math
import re
from pathlib import Path

from epred import flow, kit, liberty
from epred.check.wire import SETTLE, network_lines
from epred.spice import runner
from epred.stage import delay, netlist
from epred.stage.reference import DRIVE_OHMS, SELF_LOAD
from epred.wire import spef
from epred.wire import step as wire_step

EDGES = ("rise", "fall")                 # driver output edge
INPUT = "in"                             # deck node of the switching input
# Least time points of a run. Against 20000 points, 5000 moved no figure by more than 0.007% and
# 2000 by 0.037% on four nets from short to shielded at typ, at a quarter and an eighth of the CPU.
RESOLUTION = 2500
# A receiver pin is counted at this much for the run length only. It is above every pin the
# pin step measures for the cells of the test designs (buf_8 A, 7.3 fF at typ, 6.8 fF at slow).
RECEIVER_LOAD = 10e-15                   # F
ANALYSIS_TIME = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*(\S+)\s*$", re.MULTILINE)


class _Names(dict):
    """SPEF node to deck node, n0 at the driver and then in order of first use."""

    def add(self, node):
        return self.setdefault(node, f"n{len(self)}")


def result_names(net):
    names = []
    for edge in EDGES:
        names += [f"{edge}_driver_delay", f"{edge}_driver_slew"]
        for k in range(len(net.sinks)):
            names += [f"{edge}_sink_delay_{k}", f"{edge}_sink_slew_{k}"]
    return names


# DECK

@functools.lru_cache(maxsize=None)
def receiver_arc(cell_name, pin):
    """The receiver's netlist, its arc from `pin` and how many arcs leave that pin."""
    try:
        cell = netlist.read_cell(cell_name)
        found = [arc for arc in delay.arcs(cell) if arc.pin == pin]
    except (netlist.NetlistError, delay.StageError) as error:
        raise flow.FlowError(f"receiver {cell_name}: no arcs ({error})") from None
    if not found:
        raise flow.FlowError(f"receiver {cell_name} has no arc from pin {pin}")
    return cell, found[0], len(found)


@functools.lru_cache(maxsize=None)
def lightest_load(corner_name, cell_name):
    """The smallest load of the cell's kit grid, in F."""
    return kit.cell_grid(corner_name, cell_name)[1][0] * 1e-12


def connections(cell, wired, side, sides, spare):
    """Deck nodes of a cell's ports in port order. A held input goes to the node of its level
    and an output that is not wired goes to a node of its own, named from `spare`."""
    nodes = []
    for port in cell.ports:
        if port in wired:
            nodes.append(wired[port])
        elif port in netlist.RAILS:
            nodes.append(port.lower())
        elif port in side:
            level = side[port]
            nodes.append(sides.setdefault(level, f"side_{level:g}".replace(".", "p")))
        elif port in cell.outputs:
            nodes.append(f"{spare}_{port.lower()}")
        else:
            raise flow.FlowError(f"{cell.name}: input {port} is neither switched nor held")
    return nodes


def edge_levels(thresholds, rising):
    """Output threshold and the earlier and later slew thresholds of an edge, in %."""
    if rising:
        return thresholds.output_rise, thresholds.lower_rise, thresholds.upper_rise
    return thresholds.output_fall, thresholds.upper_fall, thresholds.lower_fall


def edge_measures(edge, arc, thresholds, vdd, sinks):
    """Delay and slew at the driver pin (n0) and at each sink node for one driver output edge."""
    rising = edge == "rise"
    if arc.sense not in ("positive_unate", "negative_unate"):
        raise flow.FlowError(f"{arc.cell} {arc.name}: {arc.sense} arcs are not run")
    input_rising = rising == (arc.sense == "positive_unate")
    input_level = thresholds.input_rise if input_rising else thresholds.input_fall
    middle, early, late = edge_levels(thresholds, rising)
    sink_level = thresholds.input_rise if rising else thresholds.input_fall

    def volts(percent):
        return f"{percent / 100 * vdd:.6g}"

    lines = [f"meas tran {edge}_t_in when v({INPUT})={volts(input_level)} {'rise' if input_rising else 'fall'}=1"]
    # (measure label, delay name, slew name, node, threshold of the delay)
    points = [("driver", f"{edge}_driver_delay", f"{edge}_driver_slew", "n0", middle)]
    points += [(f"sink_{k}", f"{edge}_sink_delay_{k}", f"{edge}_sink_slew_{k}", node, sink_level)
               for k, node in enumerate(sinks)]
    for label, delay_name, slew_name, node, level in points:
        for name, percent in (("mid", level), ("early", early), ("late", late)):
            lines.append(f"meas tran {edge}_t_{label}_{name} when v({node})={volts(percent)} {edge}=1")
        lines.append(f"let {delay_name} = {edge}_t_{label}_mid - {edge}_t_in")
        lines.append(f"let {slew_name} = ({edge}_t_{label}_late - {edge}_t_{label}_early) / {thresholds.derate:g}")
    return lines


def reference_deck(corner, thresholds, cell, arc, parsed, net, transition):
    """The kit cell, switched on `arc` by an ideal ramp that rises and later falls, driving the
    whole RC network of a SPEF net into a kit receiver at every sink that is not a port.

    A receiver is held in the side state of its own arc from the pin it is wired by, and each
    of its outputs is loaded by the lightest load of its kit grid. Coupling capacitors are
    grounded at this net's end. A port sink takes no load and is measured like any other sink.
    """
    vdd = corner.vdd
    ground = spef.ground_capacitance(parsed, net)
    names = _Names()
    names.add(net.driver.node)
    for first, second, _, _ in net.resistors:
        names.add(first)
        names.add(second)
    for node in list(ground) + [pin.node for pin in net.sinks]:
        names.add(node)
    sides = {}
    driver_pins = connections(cell, {arc.pin: INPUT, arc.output: "n0"}, arc.side, sides, "drv")

    # receivers
    receivers, load = [], sum(ground.values())
    for k, pin in enumerate(net.sinks):
        if pin.port:
            continue
        if not pin.cell:
            raise flow.FlowError(f"{parsed.path}: net {net.name}, sink {pin.node} names no cell (*D)")
        port = pin.node.rsplit(parsed.delimiter, 1)[-1]
        receiver, held, count = receiver_arc(pin.cell, port)
        lightest = lightest_load(corner.name, pin.cell)
        instance = f"xr{k}"
        if count > 1:
            # a pin with arcs to several outputs is held in the side state of the first
            receivers.append(f"* {instance}: first of {count} arcs from {port}, {held.name}")
        nodes = connections(receiver, {port: names[pin.node]}, held.side, sides, instance)
        receivers.append(f"{instance} {' '.join(nodes)} {pin.cell}")
        receivers += [f"c{instance}_{output.lower()} {instance}_{output.lower()} 0 {lightest:.6g}"
                      for output in receiver.outputs]
        load += RECEIVER_LOAD

    # run length
    rise = thresholds.full_swing(transition, True)
    fall = thresholds.full_swing(transition, False)
    # long nets settle on their own R times C well after the driver has switched
    wire_settle = SETTLE * sum(ohms for _, _, ohms, _ in net.resistors) * load
    settle = max(rise, fall) + 8 * DRIVE_OHMS * (load + SELF_LOAD) + wire_settle
    fall_start = delay.START + settle
    stop = fall_start + settle
    ramp = (f"0 0 {delay.START:.6g} 0 {delay.START + rise:.6g} {vdd:g} "
            f"{fall_start:.6g} {vdd:g} {fall_start + fall:.6g} 0")

    # measures
    measures = []
    for edge in EDGES:
        measures += edge_measures(edge, arc, thresholds, vdd, [names[pin.node] for pin in net.sinks])
    printed = result_names(net)
    for start in range(0, len(printed), 8):
        measures.append("print " + " ".join(printed[start:start + 8]))

    return runner.render(
        "rc_tran.sp", cell=cell.name, arc=arc.name, net=net.name, corner=corner.name, transition=f"{transition:.6g}",
        section=corner.section, netlist=str(kit.stdcell_spice()), temp=corner.temp, vdd=f"{vdd:g}",
        input=INPUT, ramp=ramp, sides="\n".join(f"v{node} {node} 0 {vdd * level:g}" for level, node in sides.items()),
        driver_pins=" ".join(driver_pins), network=network_lines("", net, ground, {}, names),
        receivers="\n".join(receivers), step=f"{stop / RESOLUTION:.4g}", stop=f"{stop:.4g}",
        max_step=f"{stop / RESOLUTION:.4g}", measures="\n".join(measures))


# CACHE

def cache_path(corner_name, build):
    return Path(build) / "check" / corner_name / "rc_reference.json"


def read_cache(path):
    """Deck digest to its printed results and ngspice CPU; a garbled file raises."""
    if not path.is_file():
        return {}
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise flow.FlowError(f"{path}: unreadable RC reference cache ({error})") from None
    if not isinstance(data, dict):
        raise flow.FlowError(f"{path}: the RC reference cache is not a table of decks")
    for digest, entry in data.items():
        if not (isinstance(entry, dict) and isinstance(entry.get("results"), dict)
                and isinstance(entry.get("cpu_seconds"), (int, float))
                and all(isinstance(value, (int, float)) for value in entry["results"].values())):
            raise flow.FlowError(f"{path}: entry {digest[:12]} is garbled")
    return data


def analysis_seconds(run):
    found = ANALYSIS_TIME.findall(run.stdout)
    if len(found) != 1 or not runner.NUMBER.match(found[0]):
        raise runner.SpiceError(f"{run.folder}: no single analysis time in the ngspice output")
    return float(found[0])


def fresh_runs(jobs):
    """Run (deck, folder, names) jobs and charge each its own ngspice analysis time plus an
    equal share of the rest of the batch's child CPU, the reading of deck and models that the
    analysis time leaves out. The share is never taken below zero."""
    started = flow.child_cpu_seconds()
    runs = runner.run_many(jobs, flow.workers())
    spent = flow.child_cpu_seconds() - started
    timed = []
    for run in runs:
        if not isinstance(run, Exception):
            try:
                run = (run, analysis_seconds(run))
            except runner.SpiceError as error:
                run = error
        timed.append(run)
    measured = sum(pair[1] for pair in timed if not isinstance(pair, Exception))
    overhead = max(spent - measured, 0.0) / len(runs)
    return [pair if isinstance(pair, Exception) else (pair[0], pair[1] + overhead) for pair in timed]


# RUNS

def resolve_arc(cell, arc):
    if isinstance(arc, delay.Arc):
        return arc
    for found in delay.arcs(cell):
        if found.name == arc:
            return found
    raise flow.FlowError(f"{cell.name} has no arc {arc}")


def job_folder(corner_name, build, cell_name, arc, design, net_name, transition):
    def safe(text):
        return re.sub(r"[^\w.-]", "_", text)

    return (Path(build) / "check" / corner_name / "runs" / "rc" / design / safe(net_name)
            / f"{cell_name}_{arc.name}_{transition * 1e12:.5g}ps")


class _Decks:
    """Decks of (cell_name, arc, design, net_name, transition) jobs at one corner, with each
    design's SPEF and each cell's netlist read once."""

    def __init__(self, corner_name, build):
        self.corner = kit.corner(corner_name)
        self.build = build
        self.thresholds = delay.Thresholds.from_header(
            liberty.read_header(kit.stdcell_liberty(corner_name)).attributes)
        self.designs, self.cells = {}, {}

    def net(self, design, net_name):
        if design not in wire_step.DESIGNS:
            raise flow.FlowError(f"no test design {design}; known: {', '.join(wire_step.DESIGNS)}")
        if design not in self.designs:
            self.designs[design] = spef.read(wire_step.DESIGNS[design][0])
        parsed = self.designs[design]
        if net_name not in parsed.nets:
            raise flow.FlowError(f"{parsed.path}: no net {net_name}")
        return parsed, parsed.nets[net_name]

    def job(self, job):
        """The job's deck, its digest, its net, the names it prints and its run folder."""
        cell_name, arc, design, net_name, transition = job
        parsed, net = self.net(design, net_name)
        if cell_name not in self.cells:
            self.cells[cell_name] = netlist.read_cell(cell_name)
        cell = self.cells[cell_name]
        arc = resolve_arc(cell, arc)
        deck = reference_deck(self.corner, self.thresholds, cell, arc, parsed, net, transition)
        folder = job_folder(self.corner.name, self.build, cell_name, arc, design, net_name, transition)
        return deck, hashlib.sha256(deck.encode()).hexdigest(), net, result_names(net), folder


def reference_runs(corner_name, jobs, build="build"):
    """ngspice of each (cell_name, arc, design, net_name, transition) job: the cell driving the
    net's full RC network into real receivers.

    `arc` is a delay.Arc or its name (A-Y). Returns, in job order,
    {"rise": {"driver": (delay, slew), "sinks": {node: (delay, slew)}}, "fall": {...},
    "cpu_seconds": s}, with the edges named by the driver output and every sink (ports too) by
    its SPEF node. Results are cached by the digest of the deck text in
    build/check/CORNER/rc_reference.json, so a deck seen before is not run again and reports the
    CPU of the run that made it. A fresh run's CPU is its own ngspice analysis time plus an equal
    share of the batch's remaining child CPU. A failed run, a missing name or a result that is
    not positive raises.
    """
    decks = _Decks(corner_name, build)
    path = cache_path(corner_name, build)
    cache = read_cache(path)
    points, fresh = [], {}
    for job in jobs:
        deck, digest, net, names, folder = decks.job(job)
        points.append((net, digest, names))
        if digest not in cache and digest not in fresh:
            fresh[digest] = (deck, folder, names)

    # fresh runs
    digests = list(fresh)
    runs = fresh_runs([fresh[digest] for digest in digests]) if digests else []
    broken = []
    for digest, run in zip(digests, runs):
        if isinstance(run, Exception):
            broken.append(str(run))
            continue
        found, seconds = run
        cache[digest] = {"results": {name: found.results[name] for name in fresh[digest][2]},
                         "cpu_seconds": seconds}
    if digests:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(cache, indent=1, sort_keys=True))
    if broken:
        raise runner.SpiceError(f"{len(broken)} of {len(digests)} RC reference runs failed; first: {broken[0]}")

    return [job_result(path, net, digest, names, cache[digest]) for net, digest, names in points]


def cpu_of(corner_name, job, build="build"):
    """The ngspice CPU in s of a job's deck, from the cache that reference_runs wrote."""
    path = cache_path(corner_name, build)
    _, digest, net, _, _ = _Decks(corner_name, build).job(job)
    cache = read_cache(path)
    if digest not in cache:
        raise flow.FlowError(f"{path}: no run of net {net.name} with {job[0]} at {job[4] * 1e9:g} ns")
    return cache[digest]["cpu_seconds"]


def job_result(path, net, digest, names, entry):
    results = entry["results"]
    missing = [name for name in names if name not in results]
    if missing:
        raise flow.FlowError(f"{path}: entry {digest[:12]} (net {net.name}) has no {', '.join(missing[:4])}")
    low = [name for name in names if not results[name] > 0]
    if low:
        raise runner.SpiceError(f"net {net.name}: {', '.join(f'{n} = {results[n]:.4g}' for n in low[:4])} "
                                "not positive")
    found = {"cpu_seconds": entry["cpu_seconds"]}
    for edge in EDGES:
        found[edge] = {"driver": (results[f"{edge}_driver_delay"], results[f"{edge}_driver_slew"]),
                       "sinks": {pin.node: (results[f"{edge}_sink_delay_{k}"], results[f"{edge}_sink_slew_{k}"])
                                 for k, pin in enumerate(net.sinks)}}
    return found
