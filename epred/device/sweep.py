import csv
from pathlib import Path

import numpy as np

from epred import kit
from epred.spice import runner
from epred.stage import netlist

STEPS = 48                                   # sweep points from 0 to VDD, fit grid every other one
LOW_DRAIN = 0.5                              # the low-drain fit row, in steps (12.5 mV at 1.2 V)
FIT_BULK = (0.0, -0.3, -0.6, -0.9, -1.2)
UNSEEN_BULK = (-0.15, -0.45, -0.75)
# A held-out grid that no setting of the fit was chosen by: odd multiples of VDD/96 from 3 VDD/96
# in Vgs and Vds, at bulk voltages on neither other grid. The unseen grid guided the fit's
# settings, so it counts only as a validation grid.
HELD_BULK = (-0.05, -0.375, -1.05)
HELD_STEPS = 96
STUDY_LENGTHS = (0.13e-6, 0.18e-6, 0.25e-6, 0.5e-6, 1e-6, 2e-6)
STUDY_WIDTH = 1e-6


class SweepError(RuntimeError):
    pass


def iv_key(geometry):
    """Geometry as the I-V sweep sees it: one finger, no junction areas."""
    return netlist.Geometry(geometry.kind, geometry.w / geometry.ng, geometry.l)


def cell_geometries(cells):
    found = set()
    for name in cells:
        for device in netlist.read_cell(name).devices:
            found.add(device.geometry)
    return sorted(found, key=lambda g: (g.kind, g.w, g.l, g.ng, g.ad))


def sweep_geometries(cells):
    """Per-finger cell geometries and the length series, by device kind."""
    result = {}
    for geometry in cell_geometries(cells):
        result.setdefault(geometry.kind, set()).add(iv_key(geometry))
    for kind in ("n", "p"):
        for length in STUDY_LENGTHS:
            result.setdefault(kind, set()).add(netlist.Geometry(kind, STUDY_WIDTH, length))
    return {kind: sorted(found, key=lambda g: (g.w, g.l)) for kind, found in result.items()}


# I-V SWEEP

def iv_deck(corner, kind, geometries):
    sign = 1 if kind == "n" else -1
    lines, currents = [], []
    for index, geometry in enumerate(geometries):
        lines.append(f"vm{index} d d{index} 0")
        lines.append(geometry.instance(f"x{index}", f"d{index}", "g", "0", "b"))
        currents.append(f"vm{index}#branch")
    bulk = [sign * v for v in FIT_BULK + UNSEEN_BULK]
    return runner.render(
        "device_iv.sp", device=geometries[0].model, section=corner.section, temp=corner.temp,
        instances="\n".join(lines), bulk_values=" ".join(f"{v:g}" for v in bulk),
        drain_stop=f"{sign * corner.vdd:g}", step=f"{sign * corner.vdd / STEPS:.6g}",
        low_drain=f"{sign * corner.vdd * LOW_DRAIN / STEPS:.6g}",
        held_values=" ".join(f"{sign * v:g}" for v in HELD_BULK),
        fine_step=f"{sign * corner.vdd / HELD_STEPS:.6g}",
        currents=" ".join(currents))


def iv_job(corner, kind, geometries, folder):
    return iv_deck(corner, kind, geometries), folder, ()


def read_iv_run(folder, kind, geometries):
    """Rows of one kind's sweep, NMOS sign convention, from the tables its run wrote."""
    sign = 1 if kind == "n" else -1
    rows = []
    for vbs in FIT_BULK + UNSEEN_BULK:
        table = runner.read_table(Path(folder) / f"iv_{sign * vbs:g}")
        vgs, vds = sign * table["v(g)"], sign * table["v(d)"]
        if len(vgs) != (STEPS + 1) ** 2:
            raise SweepError(f"{folder}: {len(vgs)} points at Vbs {vbs}, expected {(STEPS + 1) ** 2}")
        low = runner.read_table(Path(folder) / f"low_{sign * vbs:g}")
        if len(low["v(g)"]) != STEPS + 1:
            raise SweepError(f"{folder}: {len(low['v(g)'])} low-drain points at Vbs {vbs}, expected {STEPS + 1}")
        for index, geometry in enumerate(geometries):
            for part in (table, low):
                ids = sign * part[f"vm{index}#branch"]
                for a, b, c in zip(sign * part["v(g)"], sign * part["v(d)"], ids):
                    rows.append((geometry.key, a, b, vbs, c))
    for vbs in HELD_BULK:
        table = runner.read_table(Path(folder) / f"held_{sign * vbs:g}")
        if len(table["v(g)"]) != (HELD_STEPS + 1) ** 2:
            raise SweepError(f"{folder}: {len(table['v(g)'])} held-out points at Vbs {vbs}, "
                             f"expected {(HELD_STEPS + 1) ** 2}")
        vgs, vds = sign * table["v(g)"], sign * table["v(d)"]
        keep = held_position(vgs, vds, float(np.max(vgs)))     # the sweep ends at VDD
        for index, geometry in enumerate(geometries):
            ids = sign * table[f"vm{index}#branch"]
            for a, b, c in zip(vgs[keep], vds[keep], ids[keep]):
                rows.append((geometry.key, a, b, vbs, c))
    return rows


def grid_index(values, step):
    """Nearest multiple of step for each value, and whether the value lies on it."""
    index = np.rint(values / step).astype(int)
    return index, np.isclose(values / step, index, atol=1e-6)


def at_bulk(table, values):
    return np.isin(np.round(table["vbs"], 6), np.round(values, 6))


def held_position(vgs, vds, vdd):
    """Points at odd multiples of VDD/96 from 3 VDD/96 upward in both Vgs and Vds."""
    gate, gate_on = grid_index(vgs, vdd / HELD_STEPS)
    drain, drain_on = grid_index(vds, vdd / HELD_STEPS)
    return gate_on & drain_on & (gate % 2 == 1) & (drain % 2 == 1) & (gate >= 3) & (drain >= 3)


def write_iv(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["geometry", "vgs", "vds", "vbs", "ids"])
        for key, vgs, vds, vbs, ids in rows:
            writer.writerow([key, f"{vgs:.6g}", f"{vds:.6g}", f"{vbs:.6g}", f"{ids:.9g}"])


def read_iv(path):
    """I-V table by geometry key: dict of arrays vgs, vds, vbs, ids."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: sweep file missing")
    data = {}
    with path.open() as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["geometry", "vgs", "vds", "vbs", "ids"]:
            raise SweepError(f"{path}:1: unexpected header {header}")
        for number, row in enumerate(reader, 2):
            try:
                key = row[0]
                values = [float(x) for x in row[1:]]
                if len(values) != 4 or not np.all(np.isfinite(values)):
                    raise ValueError
            except (ValueError, IndexError):
                raise SweepError(f"{path}:{number}: garbled line {','.join(row)[:80]}") from None
            data.setdefault(key, []).append(values)
    if not data:
        raise SweepError(f"{path}: no sweep rows")
    result = {}
    for key, values in data.items():
        array = np.array(values)
        result[key] = {"vgs": array[:, 0], "vds": array[:, 1], "vbs": array[:, 2], "ids": array[:, 3]}
    return result


def split(table, vdd):
    """Masks of the fit grid and the unseen grid of one geometry's sweep.

    The low-drain row belongs to the fit grid at the fit grid's gate and bulk values; it lies
    below the unseen grid's lowest drain voltage and never on it.
    """
    step = vdd / STEPS
    low = np.isclose(table["vds"] / step, LOW_DRAIN, atol=1e-6)
    gate_index, gate_on = grid_index(table["vgs"], step)
    drain_index, drain_on = grid_index(table["vds"], step)
    fit = (at_bulk(table, FIT_BULK) & gate_on & (gate_index % 2 == 0)
           & ((drain_on & (drain_index % 2 == 0)) | low))
    unseen = at_bulk(table, UNSEEN_BULK) & gate_on & (gate_index % 2 == 1) & drain_on & (drain_index % 2 == 1)
    return fit, unseen


def held_out(table, vdd):
    """Mask of the held-out grid of one geometry's sweep."""
    return at_bulk(table, HELD_BULK) & held_position(table["vgs"], table["vds"], vdd)
