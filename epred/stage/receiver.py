import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from epred import flow, kit, liberty, pending
from epred.spice import runner
from epred.stage import delay, netlist
from epred.stage.reference import DRIVE_OHMS, RESOLUTION, SELF_LOAD

CELL = "sg13g2_inv_1"
PIN = "A"
CASE = Path(__file__).resolve().parent.parent.parent / "tests" / "cases" / "receiver"
DESIGN = "receiver_case"
STA_SECONDS = 300

TRANSITION_INDEX = 1             # of the kit's grid, the transition the pin capacitance is taken at

EDGES = {"fall": "A ^ -> Y v", "rise": "A v -> Y ^"}      # driver output edge, report_dcalc arc line
HEADER = ["driver output", "transition ns", "pin cap fF", "ngspice receiver ps", "ngspice lumped ps",
          "OpenSTA ps", "lumped error %", "OpenSTA error %", "OpenSTA of bound"]
SPEF_UNITS = {"*C_UNIT": {"FF": 1e-15, "PF": 1e-12}, "*R_UNIT": {"OHM": 1.0, "KOHM": 1e3}}


class ReceiverError(RuntimeError):
    pass


@dataclass
class Net:
    driver: str                      # SPEF pin names, u1:Y style
    receiver: str
    caps: list                       # (node, F)
    resistors: list                  # (node, node, ohm)


# LIBERTY

def pin_capacitance(path, cell=CELL, pin=PIN):
    """The capacitance attribute of one input pin of a written Liberty, in pF."""
    from liberty.parser import parse_liberty

    path = Path(path)
    if not path.is_file():
        raise ReceiverError(f"{path}: Liberty missing")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise ReceiverError(f"{path}: unreadable Liberty: {error}") from None
    for group in library.get_groups("cell"):
        if str(group.args[0]).strip('"') != cell:
            continue
        for entry in group.get_groups("pin"):
            if str(entry.args[0]).strip('"') == pin and "capacitance" in entry:
                value = float(entry["capacitance"])
                if not value > 0:
                    raise ReceiverError(f"{path}: {cell} pin {pin} has capacitance {value}")
                return value
    raise ReceiverError(f"{path}: no capacitance for pin {pin} of {cell}")


# SPEF

def read_spef(path):
    """The one net of a SPEF file with ground capacitances and resistors only."""
    path = Path(path)
    if not path.is_file():
        raise ReceiverError(f"{path}: SPEF missing")
    scale = {}
    nets, section = [], None
    conn = {"O": [], "I": []}
    caps, resistors = [], []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        words = raw.split("//")[0].split()
        if not words:
            continue
        if words[0] in SPEF_UNITS:
            factor = SPEF_UNITS[words[0]].get(words[2].upper()) if len(words) == 3 else None
            if factor is None:
                raise ReceiverError(f"{where}: unreadable unit line")
            scale[words[0]] = float(words[1]) * factor
        elif words[0] == "*D_NET":
            nets.append(words[1])
        elif words[0] in ("*CONN", "*CAP", "*RES", "*END"):
            section = words[0]
        elif section == "*CONN" and words[0] == "*I" and len(words) >= 3 and words[2] in conn:
            conn[words[2]].append(words[1])
        elif section == "*CAP" and len(words) == 3:
            caps.append((words[1], float(words[2])))
        elif section == "*RES" and len(words) == 4:
            resistors.append((words[1], words[2], float(words[3])))
        elif words[0].startswith("*") and section is None:
            continue
        else:
            raise ReceiverError(f"{where}: line not read: {raw.strip()[:80]}")
    if len(nets) != 1 or len(conn["O"]) != 1 or len(conn["I"]) != 1:
        raise ReceiverError(f"{path}: expected one net with one driver and one receiver")
    if set(scale) != set(SPEF_UNITS) or not caps or not resistors:
        raise ReceiverError(f"{path}: units, *CAP or *RES missing")
    farads, ohms = scale["*C_UNIT"], scale["*R_UNIT"]
    return Net(conn["O"][0], conn["I"][0], [(node, value * farads) for node, value in caps],
               [(first, second, value * ohms) for first, second, value in resistors])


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
        output=spice_node(net.driver),
        input_rise_level=f"{thresholds.input_rise / 100 * vdd:.6g}",
        input_fall_level=f"{thresholds.input_fall / 100 * vdd:.6g}",
        output_rise_level=f"{thresholds.output_rise / 100 * vdd:.6g}",
        output_fall_level=f"{thresholds.output_fall / 100 * vdd:.6g}")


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
    """The edge with the largest share; the first such edge on a tie."""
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


# CHECK

def receiver_check(corner_name, build="build", rows=None):
    """OpenSTA with the written Liberty against ngspice with a real receiver at the end of the case net.

    Returns the report rows, a verdict line and the problems.
    """
    corner = kit.corner(corner_name)
    rows = pending.read() if rows is None else rows
    library = flow.liberty_path(corner_name, build)
    capacitance = pin_capacitance(library) * 1e-12
    header = liberty.read_header(kit.stdcell_liberty(corner_name))
    thresholds = delay.Thresholds.from_header(header.attributes)
    transition = kit.cell_grid(corner_name, CELL)[0][TRANSITION_INDEX]
    net = read_spef(CASE / f"{DESIGN}.spef")
    folder = Path(build) / "check" / corner_name

    jobs = [(receiver_deck(corner, thresholds, transition * 1e-9, net, capacitance, kind == "lumped"),
             folder / "runs" / f"receiver_{kind}", ("fall_delay", "rise_delay")) for kind in ("real", "lumped")]
    runs = runner.run_many(jobs, flow.workers())
    for run in runs:
        if isinstance(run, Exception):
            raise run
    real, lumped = ({e: run.results[f"{e}_delay"] for e in EDGES} for run in runs)
    for delays in (real, lumped):
        if not all(value > 0 for value in delays.values()):
            raise ReceiverError(f"ngspice delays {delays} are not positive")
    sta = run_sta(library, transition, folder / "runs" / "receiver_sta")

    report = []
    for edge in EDGES:
        report.append([edge, f"{transition:g}", f"{capacitance * 1e15:.4f}", f"{real[edge] * 1e12:.2f}",
                       f"{lumped[edge] * 1e12:.2f}", f"{sta[edge] * 1e12:.2f}",
                       f"{100 * (lumped[edge] - real[edge]) / real[edge]:+.2f}",
                       f"{100 * (sta[edge] - real[edge]) / real[edge]:+.2f}",
                       f"{flow.share_of_bound(sta[edge], real[edge]):.3f}"])
    flow.write_csv(folder / "receiver.csv",
                   ["driver_output", "transition_ns", "pin_capacitance_ff", "ngspice_receiver_ps", "ngspice_lumped_ps",
                    "opensta_ps", "lumped_error_pct", "opensta_error_pct", "opensta_share_of_bound"], report)
    edge, worst, state, problem = judge(real, sta, corner_name, {r.key for r in rows})
    line = f"Receiver case: {state}, worst on the {edge} edge at {worst:.3f} of the stage bound"
    return report, line, [problem] if problem else []
