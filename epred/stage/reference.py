from pathlib import Path

import numpy as np

from epred import kit
from epred.spice import runner
from epred.stage import netlist
from epred.stage.delay import START

DRIVE_OHMS = 6e3                 # weakest pull of the cells, for the run length only
SELF_LOAD = 5e-15                # F
RESOLUTION = 20000               # least time points of a reference run
CURVE_STEPS = 10                 # points of a pin's charge curve over the swing
CURVE_DRIVER = "sg13g2_inv_1"    # the cell that drives a pin for its charge curves
# Least time points of a curve run. Against 20000, 4000 moved no slew or charge of inv_1's and nand2_1's
# curves at typ by more than 0.3%, at a quarter of the CPU.
CURVE_RESOLUTION = 4000
CURVE_LOADS = (0.0, 3e-15, 8e-15, 20e-15, 50e-15, 120e-15, 300e-15, 700e-15)     # F, beside the driver


def stage_deck(cell, arc, corner, thresholds, transition, load, input_rising):
    vdd = corner.vdd
    output_rising = input_rising == (arc.sense == "positive_unate")
    full = thresholds.full_swing(transition, input_rising)
    start, end = (0.0, vdd) if input_rising else (vdd, 0.0)
    sources = [f"v{arc.pin.lower()} {arc.pin.lower()} 0 pwl(0 {start} {START:.6g} {start} "
               f"{START + full:.6g} {end})"]
    for pin, level in arc.side.items():
        sources.append(f"v{pin.lower()} {pin.lower()} 0 {vdd * level:g}")
    pins = " ".join("vdd" if p == "VDD" else "vss" if p == "VSS" else p.lower() for p in cell.ports)
    stop = START + full + 8 * DRIVE_OHMS * (load + SELF_LOAD)
    level_in = (thresholds.input_rise if input_rising else thresholds.input_fall) / 100.0
    if output_rising:
        mid = thresholds.output_rise / 100.0
        first, second = thresholds.lower_rise / 100.0, thresholds.upper_rise / 100.0
    else:
        mid = thresholds.output_fall / 100.0
        first, second = thresholds.upper_fall / 100.0, thresholds.lower_fall / 100.0
    return runner.render(
        "stage_tran.sp", cell=cell.name, arc=arc.name, corner=corner.name, section=corner.section,
        netlist=str(kit.stdcell_spice()), temp=corner.temp, vdd=vdd, sources="\n".join(sources),
        pins=pins, load=f"cload {arc.output.lower()} 0 {load:.6g}",
        step=f"{stop / RESOLUTION:.4g}", stop=f"{stop:.4g}", max_step=f"{stop / RESOLUTION:.4g}",
        input=arc.pin.lower(), input_level=f"{level_in * vdd:.6g}",
        input_edge="rise" if input_rising else "fall",
        output=arc.output.lower(), mid_level=f"{mid * vdd:.6g}",
        output_edge="rise" if output_rising else "fall",
        first_level=f"{first * vdd:.6g}", second_level=f"{second * vdd:.6g}")


def run_points(cell, arc, corner, thresholds, transitions, loads, input_rising, folder, workers=None):
    """Direct ngspice delay and transition at each point; a failed run raises."""
    jobs = []
    for index, (transition, load) in enumerate(zip(transitions, loads)):
        deck = stage_deck(cell, arc, corner, thresholds, transition, load, input_rising)
        edge = "rise" if input_rising else "fall"
        jobs.append((deck, Path(folder) / f"{arc.pin}_{edge}_{index}", ("delay", "transition")))
    runs = runner.run_many(jobs, workers)
    failed = [str(r) for r in runs if isinstance(r, Exception)]
    if failed:
        raise runner.SpiceError(f"{len(failed)} reference runs failed; first: {failed[0]}")
    delay = np.array([r.results["delay"] for r in runs])
    transition = np.array([r.results["transition"] for r in runs]) / thresholds.derate
    return delay, transition


def pin_capacitance_deck(cell, arc, corner, thresholds, transition, load):
    """Charge over swing at the input pin up to the input threshold, for a rising then a falling edge.

    The charge stops where the input crosses the threshold, because that is the load a
    receiver puts on its net while the driver's delay is set. Most of its Miller charge comes
    later, as its own output swings, and a fully settled edge counts all of it, which makes a
    driver into a real receiver look slow.
    """
    vdd = corner.vdd
    rise = thresholds.full_swing(transition, True)
    fall = thresholds.full_swing(transition, False)
    settle = max(rise, fall) + 8 * DRIVE_OHMS * (load + SELF_LOAD)
    rise_start, fall_start = START, START + settle
    stop = fall_start + settle
    rise_share, fall_share = thresholds.input_rise / 100.0, 1.0 - thresholds.input_fall / 100.0
    sources = [f"v{pin.lower()} {pin.lower()} 0 {vdd * level:g}" for pin, level in arc.side.items()]
    pins = " ".join("vdd" if p == "VDD" else "vss" if p == "VSS" else p.lower() for p in cell.ports)
    return runner.render(
        "pin_cap.sp", cell=cell.name, pin=arc.pin.lower(), corner=corner.name, section=corner.section,
        netlist=str(kit.stdcell_spice()), temp=corner.temp, vdd=vdd,
        rise_start=f"{rise_start:.6g}", rise_end=f"{rise_start + rise:.6g}",
        fall_start=f"{fall_start:.6g}", fall_end=f"{fall_start + fall:.6g}",
        rise_middle=f"{rise_start + rise_share * rise:.6g}", fall_middle=f"{fall_start + fall_share * fall:.6g}",
        rise_swing=f"{rise_share * vdd:.6g}", fall_swing=f"{fall_share * vdd:.6g}",
        sources="\n".join(sources), pins=pins, load=f"cload {arc.output.lower()} 0 {load:.6g}",
        step=f"{stop / RESOLUTION:.4g}", stop=f"{stop:.4g}", max_step=f"{stop / RESOLUTION:.4g}")


def pin_curve_deck(cell, arc, corner, thresholds, drive_load, load):
    """Charge drawn by the input pin at every tenth of its swing, and the pin's slew, for a rising
    then a falling edge, with the pin driven by the curve driver into `drive_load` F.

    A receiver's Miller charge depends on the shape of its input edge as well as its slew, and a
    cell output slows towards the rail, which an ideal ramp does not, so the pin is driven by a
    cell whose own input switches at the fastest transition of its grid.
    """
    vdd = corner.vdd
    driver = netlist.read_cell(CURVE_DRIVER)
    fast = thresholds.full_swing(kit.cell_grid(corner.name, CURVE_DRIVER)[0][0] * 1e-9, True)
    settle = fast + 8 * DRIVE_OHMS * (drive_load + load + 2 * SELF_LOAD)
    rise_start, fall_start = START, START + settle
    stop = fall_start + settle
    # the driver inverts: its input falls for the pin's rising edge
    ramp = (f"0 {vdd} {rise_start:.6g} {vdd} {rise_start + fast:.6g} 0 {fall_start:.6g} 0 "
            f"{fall_start + fast:.6g} {vdd}")
    named = {"A": "drive_in", "Y": "drive_out", "VDD": "vdd", "VSS": "vss"}
    measures = []
    for edge, start, end in (("rise", rise_start, fall_start), ("fall", fall_start, stop)):
        sign = "" if edge == "rise" else "-"
        for step in range(1, CURVE_STEPS + 1):
            share = step / CURVE_STEPS
            level = share if edge == "rise" else 1 - share
            # the last point takes the charge drawn until the next edge, as the cell's output settles
            if step < CURVE_STEPS:
                measures.append(f"meas tran t_{edge}_{step} when v({arc.pin.lower()})={level * vdd:.6g} {edge}=1")
                until = f"t_{edge}_{step}"
            else:
                until = f"{end:.6g}"
            measures += [f"meas tran q_{edge}_{step} integ i(vmeter) from={start:.6g} to={until}",
                         f"let {edge}_charge_{step} = {sign}q_{edge}_{step}"]
        low, high = (thresholds.lower_rise, thresholds.upper_rise) if edge == "rise" else \
            (thresholds.upper_fall, thresholds.lower_fall)
        measures += [f"meas tran s_{edge}_a when v({arc.pin.lower()})={low / 100 * vdd:.6g} {edge}=1",
                     f"meas tran s_{edge}_b when v({arc.pin.lower()})={high / 100 * vdd:.6g} {edge}=1",
                     f"let {edge}_slew = (s_{edge}_b - s_{edge}_a) / {thresholds.derate:g}",
                     f"print {edge}_slew " + " ".join(f"{edge}_charge_{k}" for k in range(1, CURVE_STEPS + 1))]
    sources = [f"v{pin.lower()} {pin.lower()} 0 {vdd * level:g}" for pin, level in arc.side.items()]
    pins = " ".join("vdd" if p == "VDD" else "vss" if p == "VSS" else p.lower() for p in cell.ports)
    return runner.render(
        "pin_curve.sp", cell=cell.name, pin=arc.pin.lower(), corner=corner.name, section=corner.section,
        netlist=str(kit.stdcell_spice()), temp=corner.temp, vdd=vdd, driver=CURVE_DRIVER,
        driver_pins=" ".join(named[p] for p in driver.ports), drive_load=f"{drive_load:.6g}", ramp=ramp,
        sources="\n".join(sources), pins=pins, load=f"cload {arc.output.lower()} 0 {load:.6g}",
        step=f"{stop / CURVE_RESOLUTION:.4g}", stop=f"{stop:.4g}", max_step=f"{stop / CURVE_RESOLUTION:.4g}",
        measures="\n".join(measures))


def pin_capacitances(cell, cell_arcs, corner, thresholds, transition, load, folder, workers=None, curve_at=()):
    """Rise and fall capacitance of every input pin, in F, from one ngspice run each at `transition`,
    and the charge (C) drawn at every tenth of each edge's swing with the pin driven into each
    load of `curve_at` (F), from one more run each, keyed by the pin's slew (s):
    {pin: ((rise, fall), {"rise": {"transitions": [...], "charge": [[...], ...]}, "fall": ...})}."""
    steps = range(1, CURVE_STEPS + 1)
    curve_names = [f"{edge}_{name}" for edge in ("rise", "fall")
                   for name in ["slew"] + [f"charge_{k}" for k in steps]]
    names = ["rise_capacitance", "fall_capacitance"]
    jobs = [(pin_capacitance_deck(cell, arc, corner, thresholds, transition, load), Path(folder) / f"pin_{arc.pin}",
             names) for arc in cell_arcs]
    jobs += [(pin_curve_deck(cell, arc, corner, thresholds, drive_load, load), Path(folder) / f"curve_{arc.pin}_{k}",
              curve_names) for arc in cell_arcs for k, drive_load in enumerate(curve_at)]
    runs = runner.run_many(jobs, workers)
    for run in runs:
        if isinstance(run, Exception):
            raise run
    result = {}
    for number, arc in enumerate(cell_arcs):
        run = runs[number]
        rise, fall = run.results["rise_capacitance"], run.results["fall_capacitance"]
        if not (rise > 0 and fall > 0):
            raise runner.SpiceError(f"{cell.name} pin {arc.pin}: capacitance {rise}, {fall} is not positive")
        curves = {}
        for edge in ("rise", "fall"):
            found = [runs[len(cell_arcs) + number * len(curve_at) + k].results for k in range(len(curve_at))]
            curves[edge] = {"transitions": [f[f"{edge}_slew"] for f in found],
                            "charge": [[f[f"{edge}_charge_{step}"] for step in steps] for f in found]}
        result[arc.pin] = ((rise, fall), curves)
    return result
