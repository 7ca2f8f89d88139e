from pathlib import Path

import numpy as np

from epred.device import accuracy, bsim3
from epred.spice import runner
from epred.stage import netlist

# Off every grid of the device step: a body bias between the fit grid's first two, in steps
# of 5 mV in Vgs and Vds.
BULK = -0.2
STEP = 0.005


def job(corner, kind, entries, folder):
    sign = 1 if kind == "n" else -1
    lines, currents = [], []
    for index, (_, entry) in enumerate(entries):
        geometry = netlist.Geometry(kind, entry["width"], entry["length"])
        lines.append(f"vm{index} d d{index} 0")
        lines.append(geometry.instance(f"x{index}", f"d{index}", "g", "0", "b"))
        currents.append(f"vm{index}#branch")
    deck = runner.render("device_probe.sp", device=geometry.model, section=corner.section, temp=corner.temp,
                         bulk=f"{sign * BULK:g}", instances="\n".join(lines), drain_stop=f"{sign * corner.vdd:g}",
                         step=f"{sign * STEP:g}", currents=" ".join(currents))
    return deck, Path(folder), ()


def read_run(folder, kind, keys):
    """PSP tables by geometry at the probe's bias points, NMOS convention."""
    sign = 1 if kind == "n" else -1
    table = runner.read_table(Path(folder) / "probe")
    result = {}
    for index, key in enumerate(keys):
        column = f"vm{index}#branch"
        if column not in table:
            raise accuracy.AccuracyError(f"{folder}/probe: no current of {key}")
        vgs = sign * table["v(g)"]
        result[key] = {"vgs": vgs, "vds": sign * table["v(d)"], "vbs": np.full(len(vgs), BULK),
                       "ids": sign * table[column]}
    return result


def worst(table, entry, saturation, temp_c):
    """The equations against PSP at the probe's points, with the device gate's bounds."""
    live = table["vds"] > 0
    above = live & (table["vgs"] > accuracy.threshold(table, entry["width"], entry["length"]))
    model = bsim3.drain_current(entry["params"], entry["width"], entry["length"], table["vgs"], table["vds"],
                                table["vbs"], temp_c)
    if not np.all(np.isfinite(model[live])):
        raise accuracy.AccuracyError("the model gives no finite current at some probe points")
    gap = np.abs(model - table["ids"])
    above_error, k = accuracy.worst_point(gap / np.maximum(np.abs(table["ids"]), 1e-30), above)
    below_error, _ = accuracy.worst_point(gap / saturation, live & ~above)
    return {"above_pct": 100 * above_error, "above_at": (float(table["vgs"][k]), float(table["vds"][k])),
            "model": float(model[k]), "psp": float(table["ids"][k]), "below_pct_idsat": 100 * below_error,
            "passed": bool(above_error <= accuracy.ABOVE_BOUND and below_error <= accuracy.BELOW_BOUND)}
