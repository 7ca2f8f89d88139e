import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from epred import flow, kit, liberty, pending
from epred.spice import runner
from epred.stage import delay, netlist
from epred.stage import step as stage_step
from epred.stage.reference import DRIVE_OHMS, RESOLUTION, SELF_LOAD
from epred.wire import spef

CELL = "sg13g2_inv_1"
PIN = "A"
CASE = Path(__file__).resolve().parent.parent.parent / "tests" / "cases" / "receiver"
DESIGN = "receiver_case"
STA_SECONDS = 300

LOAD_KEY = "own:wire:pin-capacitance"
TRANSITION_INDEX = 1             # of the kit's grid, the transition the pin capacitance is taken at
PROBE_INDEXES = (0, -1)          # the smallest and largest transitions, reported against the same share
# The receiver's load is one of the charges of the stage bound's budget, so a capacitor of the pin
# capacitance must stand in for the real receiver to within that share.
LOAD_SHARE = 0.2                 # of the stage bound: 1% or 0.4 ps

EDGES = {"fall": "A ^ -> Y v", "rise": "A v -> Y ^"}      # driver output edge, report_dcalc arc line
HEADER = ["driver output", "quantity", "transition ns", "pin cap fF", "ngspice receiver ps", "ngspice lumped ps",
          "OpenSTA ps", "lumped error %", "OpenSTA error %", "lumped of its share", "OpenSTA of bound"]


class ReceiverError(RuntimeError):
    pass


@dataclass
class Net:
    driver: str                      # SPEF pin names, u1:Y style
    receiver: str
    caps: list                       # (node, F)
    resistors: list                  # (node, node, ohm)


# SPEF

def read_net(path):
    """The case's one net: driver and receiver pins, ground capacitances and resistors."""
    try:
        parsed = spef.read(path)
    except spef.SpefError as error:
        raise ReceiverError(str(error)) from None
    if len(parsed.nets) != 1:
        raise ReceiverError(f"{path}: expected one net, found {len(parsed.nets)}")
    net = next(iter(parsed.nets.values()))
    if len(net.sinks) != 1:
        raise ReceiverError(f"{path}: expected one receiver on net {net.name}")
    ground = spef.ground_capacitance(parsed, net)
    return Net(net.driver.node, net.sinks[0].node, sorted(ground.items()),
               [(first, second, ohms) for first, second, ohms, _ in net.resistors])


def spice_node(name):
    return re.sub(r"[:/]", "_", name).lower()


# NGSPICE

def receiver_deck(corner, thresholds, transition, net, capacitance, lumped):
    """Driver, ladder and far end: a real receiver, or when `lumped` a capacitor of `capacitance` F.

    Both decks get the same run length and time step, from the load of the lumped one.
    """
    cell = netlist.read_cell(CELL)
    driver_pins = {"A": "a", "Y": spice_node(net.driver), "VDD": "vdd", "VSS": "vss"}
    receiver_pins = {"A": spice_node(net.receiver), "Y": "y", "VDD": "vdd", "VSS": "vss"}
    if lumped:
        kind = "lumped"
        receiver = f"crecv {receiver_pins['A']} 0 {capacitance:.6g}"
    else:
        kind = "real"
        receiver = f"xrecv {' '.join(receiver_pins[p] for p in cell.ports)} {CELL}"
    wire = [f"r{k} {spice_node(a)} {spice_node(b)} {value:.9g}" for k, (a, b, value) in enumerate(net.resistors, 1)]
    wire += [f"c{k} {spice_node(node)} 0 {value:.9g}" for k, (node, value) in enumerate(net.caps, 1)]

    vdd = corner.vdd
    load = sum(value for _, value in net.caps) + capacitance
    rise = thresholds.full_swing(transition, True)
    fall = thresholds.full_swing(transition, False)
    settle = max(rise, fall) + 8 * DRIVE_OHMS * (load + SELF_LOAD)
    fall_start = delay.START + settle
    stop = fall_start + settle
    ramp = (f"0 0 {delay.START:.6g} 0 {delay.START + rise:.6g} {vdd} "
            f"{fall_start:.6g} {vdd} {fall_start + fall:.6g} 0")
    return runner.render(
        "receiver_tran.sp", cell=CELL, receiver_kind=kind, corner=corner.name, section=corner.section,
        netlist=str(kit.stdcell_spice()), temp=corner.temp, vdd=vdd, input="a", ramp=ramp,
        driver_pins=" ".join(driver_pins[p] for p in cell.ports), wire="\n".join(wire), receiver=receiver,
        step=f"{stop / RESOLUTION:.4g}", stop=f"{stop:.4g}", max_step=f"{stop / RESOLUTION:.4g}",
        output=spice_node(net.driver), sink=spice_node(net.receiver), derate=f"{thresholds.derate:g}",
        **{f"{name}_level": f"{getattr(thresholds, name) / 100 * vdd:.6g}"
           for name in ("input_rise", "input_fall", "output_rise", "output_fall", "lower_rise", "upper_rise",
                        "lower_fall", "upper_fall")})


# OPENSTA

def parse_dcalc(text):
    """Delay of each driver output edge from report_dcalc, in s (the report is in ns)."""
    delays, edge = {}, None
    arcs = {line: name for name, line in EDGES.items()}
    for line in text.splitlines():
        line = line.strip()
        if line in arcs:
            edge = arcs[line]
            if edge in delays:
                raise ReceiverError(f"report_dcalc: arc {line} reported twice")
            delays[edge] = None
        elif line.startswith("Delay =") and edge is not None:
            if delays[edge] is not None:
                raise ReceiverError(f"report_dcalc: two delays for arc {EDGES[edge]}")
            match = re.fullmatch(r"Delay = ([-+]?\d+\.\d+(?:[eE][-+]?\d+)?)", line)
            if not match:
                raise ReceiverError(f"report_dcalc: unreadable line: {line[:80]}")
            delays[edge] = float(match.group(1)) * 1e-9
    missing = [EDGES[e] for e in EDGES if delays.get(e) is None]
    if missing:
        raise ReceiverError(f"report_dcalc: no delay for {', '.join(missing)}")
    if not all(value > 0 for value in delays.values()):
        raise ReceiverError(f"report_dcalc: delays {delays} are not positive")
    return delays


def run_sta(library, transition, folder):
    """report_dcalc of u1 A to Y on the case net; a warning or error line fails."""
    if shutil.which("sta") is None:
        raise ReceiverError("sta not found on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    environment = {
        "EPRED_LIBERTY": str(Path(library).resolve()),
        "EPRED_NETLIST": str(CASE / f"{DESIGN}.v"),
        "EPRED_SPEF": str(CASE / f"{DESIGN}.spef"),
        "EPRED_TRANSITION": f"{transition:g}",
    }
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(CASE / "dcalc.tcl")], cwd=folder,
                              env={**os.environ, **environment}, capture_output=True, text=True,
                              timeout=STA_SECONDS)
    except subprocess.TimeoutExpired:
        raise ReceiverError(f"{folder}: sta did not finish") from None
    output = done.stdout + done.stderr
    (folder / "sta.out").write_text(output)
    flagged = [line for line in output.splitlines() if re.search(r"warning|error", line, re.IGNORECASE)]
    if flagged:
        raise ReceiverError(f"{folder / 'sta.out'}: {flagged[0].strip()[:120]}")
    if done.returncode != 0:
        raise ReceiverError(f"{folder / 'sta.out'}: sta exit status {done.returncode}")
    return parse_dcalc(done.stdout)


# VERDICT

def worst_edge(shares):
    """The edge (or edge and quantity) with the largest share; the first such on a tie."""
    edge = max(shares, key=lambda name: shares[name])
    return edge, shares[edge]


def judge(real, sta, corner_name, listed):
    """Worst edge, its share, the case's status and the verdict of OpenSTA against ngspice with
    the real receiver."""
    edge, worst = worst_edge({e: flow.share_of_bound(sta[e], real[e]) for e in EDGES})
    error = 100 * (sta[edge] - real[edge]) / real[edge]
    key = f"own:liberty:pin-capacitance:{CELL}/{corner_name}"
    problem = flow.verdict(worst <= 1.0, key, listed,
                           f"{CELL} into a real {CELL} over 20 um of Metal2: OpenSTA is {error:+.2f}% off ngspice "
                           f"on the {edge} edge ({worst:.2f} of the stage bound)")
    return edge, worst, flow.status(worst <= 1.0, key, listed), problem


# STAGE THROUGH WIRES

def through_wires_case(corner_name, transition, build, rows):
    """EPRED's own delays and slews of the case through its net at `transition` (ns), by edge and
    quantity, from the stage through wires with the receiver at transistor level."""
    from epred.stage import nets
    from epred.wire import step as wire_step

    corner, thresholds = nets.corner_setup(corner_name, rows)
    parsed = spef.read(CASE / f"{DESIGN}.spef")
    net = next(iter(parsed.nets.values()))
    record = wire_step.reduce_net(parsed, net, wire_step.pin_capacitance(corner_name, parsed, net, build, rows, {}))
    cell, arcs = nets.cell_arcs(corner_name, CELL, rows)
    models = stage_step.load_models(cell, corner, build)
    found = {}
    # the case's receiver drives nothing, as in its deck
    for point in nets.through_wires(cell, arcs[0], models, corner.vdd, thresholds, [transition * 1e-9],
                                    [(net.name, record)], nets.Receivers(corner_name, build, rows, output_load=0.0)):
        sink = point["sinks"][net.sinks[0].node]
        found.update({(point["edge"], "delay"): point["driver"][0], (point["edge"], "slew"): point["driver"][1],
                      (point["edge"], "sink_delay"): sink["delay"], (point["edge"], "sink_slew"): sink["slew"]})
    return found


# CHECK

QUANTITIES = ("delay", "slew", "sink_delay", "sink_slew")     # at the driver pin and at the receiver pin


def load_judged(real, lumped, key, listed, what):
    """The receiver's load: a capacitor of the pin capacitance against the real receiver, for every
    edge and quantity, judged against the load's share of the stage bound."""
    shares = {point: flow.share_of_bound(lumped[point], real[point]) / LOAD_SHARE for point in real}
    point, worst = worst_edge(shares)
    error = 100 * (lumped[point] - real[point]) / real[point]
    edge, quantity = point
    problem = flow.verdict(worst <= 1.0, key, listed,
                           f"{what}: a capacitor of the pin capacitance puts the {quantity.replace('_', ' ')} "
                           f"{error:+.2f}% off the real receiver on the {edge} edge ({worst:.2f} of the load's share "
                           "of the stage bound)")
    return point, worst, flow.status(worst <= 1.0, key, listed), problem


def receiver_runs(corner, thresholds, transition, net, capacitance, folder):
    """Delays and slews of each edge at the driver and receiver pins with the real receiver, and with a
    capacitor of the edge's own pin capacitance (rise for a rising net) in its place.

    Each run is given the larger capacitance for its length and step, so that all three share them.
    """
    names = [f"{edge}_{quantity}" for edge in EDGES for quantity in QUANTITIES]
    jobs = [(receiver_deck(corner, thresholds, transition * 1e-9, net, value, kind != "real"),
             folder / f"receiver_{kind}_{transition:g}", names)
            for kind, value in (("real", max(capacitance)), ("rise", capacitance[0]), ("fall", capacitance[1]))]
    runs = runner.run_many(jobs, flow.workers())
    for run in runs:
        if isinstance(run, Exception):
            raise run
    real = {(e, q): runs[0].results[f"{e}_{q}"] for e in EDGES for q in QUANTITIES}
    lumped = {(e, q): runs[1 if e == "rise" else 2].results[f"{e}_{q}"] for e in EDGES for q in QUANTITIES}
    for figures in (real, lumped):
        if not all(value > 0 for value in figures.values()):
            raise ReceiverError(f"ngspice delays and slews {figures} are not all positive")
    return real, lumped


def receiver_check(corner_name, build="build", rows=None):
    """The receiver's load on the case net, and OpenSTA with the written Liberty, against ngspice
    with a real receiver at the end of the net.

    The load is judged at the case's transition and probed at the smallest and largest of the
    kit's index. Returns the report rows, the verdict lines and the problems.
    """
    corner = kit.corner(corner_name)
    rows = pending.read() if rows is None else rows
    listed = {r.key for r in rows}
    library = flow.liberty_path(corner_name, build)
    capacitance = stage_step.read_pins(corner_name, CELL, build, rows)[PIN]
    header = liberty.read_header(kit.stdcell_liberty(corner_name))
    thresholds = delay.Thresholds.from_header(header.attributes)
    index = kit.cell_grid(corner_name, CELL)[0]
    net = read_net(CASE / f"{DESIGN}.spef")
    folder = Path(build) / "check" / corner_name

    report, lines, problems, probes = [], [], [], []
    for position in (TRANSITION_INDEX,) + PROBE_INDEXES:
        transition = index[position]
        real, lumped = receiver_runs(corner, thresholds, transition, net, capacitance, folder / "runs")
        sta = run_sta(library, transition, folder / "runs" / "receiver_sta") if position == TRANSITION_INDEX else {}
        for edge in EDGES:
            for quantity in QUANTITIES:
                point = (edge, quantity)
                by_sta = sta.get(edge) if quantity == "delay" else None
                report.append([edge, quantity.replace("_", " "), f"{transition:g}",
                               f"{capacitance[0 if edge == 'rise' else 1] * 1e15:.4f}",
                               f"{real[point] * 1e12:.2f}", f"{lumped[point] * 1e12:.2f}",
                               f"{by_sta * 1e12:.2f}" if by_sta else "",
                               f"{100 * (lumped[point] - real[point]) / real[point]:+.2f}",
                               f"{100 * (by_sta - real[point]) / real[point]:+.2f}" if by_sta else "",
                               f"{flow.share_of_bound(lumped[point], real[point]) / LOAD_SHARE:.3f}",
                               f"{flow.share_of_bound(by_sta, real[point]):.3f}" if by_sta else ""])
        if position == TRANSITION_INDEX:
            point, worst, state, problem = load_judged(real, lumped, LOAD_KEY, listed,
                                                       f"{CELL} into a real {CELL} at {transition:g} ns")
            lines.append(f"Receiver load: {state}, worst {point[1].replace('_', ' ')} on the {point[0]} edge at "
                         f"{worst:.3f} of its share")
            problems += [problem] if problem else []
            ours = through_wires_case(corner_name, transition, build, rows)
            point, worst = worst_edge({p: flow.share_of_bound(ours[p], real[p]) for p in real})
            error = 100 * (ours[point] - real[point]) / real[point]
            passed = worst <= 1.0
            lines.append(f"Receiver case, stage through wires: {'pass' if passed else 'miss'}, worst "
                         f"{point[1].replace('_', ' ')} on the {point[0]} edge {error:+.2f}% ({worst:.3f} of the "
                         "stage bound)")
            if not passed:
                problems.append(f"{CELL} into a real {CELL} over 20 um of Metal2: the stage through wires is "
                                f"{error:+.2f}% off ngspice in {point[1].replace('_', ' ')} on the {point[0]} edge")
            for (edge_name, quantity), value in sorted(ours.items()):
                report.append([edge_name, f"{quantity.replace('_', ' ')} (through wires)", f"{transition:g}",
                               "", f"{real[(edge_name, quantity)] * 1e12:.2f}", f"{value * 1e12:.2f}", "",
                               f"{100 * (value - real[(edge_name, quantity)]) / real[(edge_name, quantity)]:+.2f}",
                               "", f"{flow.share_of_bound(value, real[(edge_name, quantity)]):.3f}", ""])
            edge, worst, state, problem = judge({e: real[(e, "delay")] for e in EDGES}, sta, corner_name, listed)
            lines.append(f"Receiver case: {state}, worst on the {edge} edge at {worst:.3f} of the stage bound")
            problems += [problem] if problem else []
        else:
            probes.append((transition, real, lumped))

    worst_probe = max((worst_edge({p: flow.share_of_bound(lumped[p], real[p]) / LOAD_SHARE for p in real})[1],
                       transition) for transition, real, lumped in probes)
    key = f"{LOAD_KEY}:probe:{corner_name}"
    problem = flow.verdict(worst_probe[0] <= 1.0, key, listed,
                           f"receiver load probe: at {worst_probe[1]:g} ns a capacitor of the pin capacitance is "
                           f"{worst_probe[0]:.2f} of the load's share off the real receiver")
    lines.append(f"Receiver load at the smallest and largest transitions: "
                 f"{flow.status(worst_probe[0] <= 1.0, key, listed)}, worst {worst_probe[0]:.3f} of its share at "
                 f"{worst_probe[1]:g} ns")
    problems += [problem] if problem else []
    flow.write_csv(folder / "receiver.csv",
                   ["driver_output", "quantity", "transition_ns", "pin_capacitance_ff", "ngspice_receiver_ps",
                    "ngspice_lumped_ps", "opensta_ps", "lumped_error_pct", "opensta_error_pct",
                    "lumped_share_of_load_share", "opensta_share_of_bound"], report)
    return report, lines, problems
