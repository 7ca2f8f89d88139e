from pathlib import Path

import numpy as np

from epred import kit
from epred.spice import runner
from epred.stage import netlist
from epred.stage.delay import START

DRIVE_OHMS = 6e3                 # weakest pull of the cells, for the run length only
SELF_LOAD = 5e-15                # F
RESOLUTION = 20000               # least time points of a reference run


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


def run_each(cell, arc, corner, thresholds, transitions, loads, input_rising, folder, workers=None):
    """Direct ngspice delay and transition at each point, NaN where a run failed, and the failures
    as (point number, message)."""
    jobs = []
    for index, (transition, load) in enumerate(zip(transitions, loads)):
        deck = stage_deck(cell, arc, corner, thresholds, transition, load, input_rising)
        edge = "rise" if input_rising else "fall"
        jobs.append((deck, Path(folder) / f"{arc.pin}_{edge}_{index}", ("delay", "transition")))
    runs = runner.run_many(jobs, workers)
    failed = [(k, str(r)) for k, r in enumerate(runs) if isinstance(r, Exception)]
    delay = np.array([np.nan if isinstance(r, Exception) else r.results["delay"] for r in runs])
    transition = np.array([np.nan if isinstance(r, Exception) else r.results["transition"] for r in runs])
    return delay, transition / thresholds.derate, failed


def run_points(cell, arc, corner, thresholds, transitions, loads, input_rising, folder, workers=None):
    """Direct ngspice delay and transition at each point; a failed run raises."""
    delay, transition, failed = run_each(cell, arc, corner, thresholds, transitions, loads, input_rising, folder,
                                         workers)
    if failed:
        raise runner.SpiceError(f"{len(failed)} reference runs failed; first: {failed[0][1]}")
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


def pin_capacitances(cell, cell_arcs, corner, thresholds, transition, load, folder, workers=None):
    """Rise and fall capacitance of every input pin, in F, from one ngspice run each at `transition`:
    {pin: (rise, fall)}."""
    names = ["rise_capacitance", "fall_capacitance"]
    jobs = [(pin_capacitance_deck(cell, arc, corner, thresholds, transition, load), Path(folder) / f"pin_{arc.pin}",
             names) for arc in cell_arcs]
    runs = runner.run_many(jobs, workers)
    for run in runs:
        if isinstance(run, Exception):
            raise run
    result = {}
    for run, arc in zip(runs, cell_arcs):
        rise, fall = run.results["rise_capacitance"], run.results["fall_capacitance"]
        if not (rise > 0 and fall > 0):
            raise runner.SpiceError(f"{cell.name} pin {arc.pin}: capacitance {rise}, {fall} is not positive")
        result[arc.pin] = (rise, fall)
    return result
