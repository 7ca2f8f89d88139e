import csv
from pathlib import Path

import numpy as np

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
# A band of the held-out grid just above the constant-current threshold, where the fit and
# unseen grids step coarsely: gate steps of VDD/240 at bulk voltages between the fit grid's,
# drain voltages at odd multiples of VDD/48. Kept from BAND_BELOW under the threshold to
# BAND_ABOVE over it.
BAND_BULK = (-0.1, -0.25, -0.7)
BAND_STEPS = 240
BAND_GATE_STOP = 0.75            # of VDD
BAND_BELOW = 0.1                 # V
BAND_ABOVE = 0.15                # V
# The fit grid's own band near threshold: gate steps of VDD/120 at the fit grid's bulk
# voltages and every other of its drain voltages from VDD/24, kept from FIT_BAND_BELOW under
# the constant-current threshold to BAND_ABOVE over it, off the fit grid's own gate steps.
FIT_BAND_STEPS = 120
FIT_BAND_BELOW = 0.05            # V
# A held-out band at Vbs = 0 between the fit's drain rows at 2 VDD/48 and 4 VDD/48 (50 and
# 100 mV at 1.2 V), where the fit grid steps the gate coarsely and the other grids hold no point:
# drain voltages at multiples of VDD/240 strictly between them and off the fit grid's drain
# steps, gate steps of VDD/600, kept from BAND_BELOW under the constant-current threshold to
# BAND_ABOVE over it. The same sweep's row at 3 VDD/48, off the fit grid's gate steps, is the
# gap row: no grid of the device gate, and a fit point only of a bin that misses there.
ZERO_BULK = 0.0
ZERO_DRAINS = (11, 19)           # first and last drain voltage, in steps of VDD/240
ZERO_DRAIN_STEPS = 240
ZERO_GATE_STEPS = 600
GAP_DRAIN = 3                    # in steps of VDD/48
# Past the rails: Vgs and Vds from at least RAIL_PAST under 0 to as far over VDD in steps of
# VDD/24, at RAIL_BULK, which reaches RAIL_PAST into forward body bias. Only the points outside
# the box of the other grids are kept.
RAIL_PAST = 0.2                  # V
RAIL_STEPS = 24
RAIL_BULK = (0.2, 0.1, 0.0, -0.6)
SWING_DRAIN = 0.05               # V; the swing sweep runs at this Vds and at VDD, Vbs = 0
# The swing sweep starts VDD/4 under 0 V, so that the decade under the threshold current lies
# within it even where the off-current is high (125 C).
SWING_BELOW = 60                 # steps of VDD/240
STUDY_LENGTHS = (0.13e-6, 0.18e-6, 0.25e-6, 0.5e-6, 1e-6, 2e-6)
STUDY_WIDTH = 1e-6
STUDY_WIDTHS = (0.15e-6, 1e-6, 10e-6)          # the width series, at the shortest length


class SweepError(RuntimeError):
    pass


def iv_key(geometry):
    """Geometry as the I-V sweep sees it: one finger, no junction areas, sizes to the picometre
    (3.36 um over three fingers is the 1.12 um finger)."""
    return netlist.Geometry(geometry.kind, round(geometry.w / geometry.ng, 12), round(geometry.l, 12))


def cell_geometries(cells):
    found = set()
    for name in cells:
        for device in netlist.read_cell(name).devices:
            found.add(device.geometry)
    return sorted(found, key=lambda g: (g.kind, g.w, g.l, g.ng, g.ad))


def sweep_geometries(cells):
    """Per-finger cell geometries, the length series and the width series, by device kind."""
    result = {}
    for geometry in cell_geometries(cells):
        result.setdefault(geometry.kind, set()).add(iv_key(geometry))
    for kind in ("n", "p"):
        for length in STUDY_LENGTHS:
            result.setdefault(kind, set()).add(netlist.Geometry(kind, STUDY_WIDTH, length))
        for width in STUDY_WIDTHS:
            result.setdefault(kind, set()).add(netlist.Geometry(kind, width, STUDY_LENGTHS[0]))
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
        bulk_fit_values=" ".join(f"{sign * v:g}" for v in FIT_BULK),
        fit_band_drain_start=f"{sign * 2 * corner.vdd / STEPS:.6g}",
        fit_band_drain_step=f"{sign * 4 * corner.vdd / STEPS:.6g}",
        fit_band_gate_step=f"{sign * corner.vdd / FIT_BAND_STEPS:.6g}",
        **band_fields(corner, sign), **zero_fields(corner, sign),
        rail_values=" ".join(f"{sign * v:g}" for v in RAIL_BULK),
        rail_start=f"{-sign * rail_past(corner.vdd) * corner.vdd / RAIL_STEPS:.6g}",
        rail_stop=f"{sign * (RAIL_STEPS + rail_past(corner.vdd)) * corner.vdd / RAIL_STEPS:.6g}",
        rail_step=f"{sign * corner.vdd / RAIL_STEPS:.6g}",
        swing_drains=" ".join(f"{sign * v:g}" for v in swing_drains(corner.vdd)),
        swing_start=f"{-sign * SWING_BELOW * corner.vdd / BAND_STEPS:.6g}",
        currents=" ".join(currents))


def band_fields(corner, sign):
    """Deck fields of the held-out band's sweep, shared by the PSP deck and the card's playback."""
    return {"band_values": " ".join(f"{sign * v:g}" for v in BAND_BULK),
            "band_drain_start": f"{sign * corner.vdd / STEPS:.6g}", "band_drain_stop": f"{sign * corner.vdd:.6g}",
            "band_drain_step": f"{sign * 2 * corner.vdd / STEPS:.6g}",
            "band_gate_stop": f"{sign * BAND_GATE_STOP * corner.vdd:.6g}",
            "band_gate_step": f"{sign * corner.vdd / BAND_STEPS:.6g}"}


def zero_fields(corner, sign):
    """Deck fields of the held-out zero-bias band's sweep, shared by the PSP deck and the card's playback."""
    step = corner.vdd / ZERO_DRAIN_STEPS
    return {"zero_bulk": f"{sign * ZERO_BULK:g}", "zero_drain_start": f"{sign * ZERO_DRAINS[0] * step:.6g}",
            "zero_drain_stop": f"{sign * ZERO_DRAINS[1] * step:.6g}", "zero_drain_step": f"{sign * step:.6g}",
            "zero_gate_stop": f"{sign * BAND_GATE_STOP * corner.vdd:.6g}",
            "zero_gate_step": f"{sign * corner.vdd / ZERO_GATE_STEPS:.6g}"}


def zero_table_points(vdd):
    """Points of the zero-bias band's sweep: every drain voltage of the deck times every gate step."""
    return (ZERO_DRAINS[1] - ZERO_DRAINS[0] + 1) * (int(round(BAND_GATE_STOP * ZERO_GATE_STEPS)) + 1)


def zero_drain(vds, vdd):
    """Drain voltages of the zero-bias band: a multiple of VDD/240 within ZERO_DRAINS and off
    the fit grid's drain steps of VDD/48."""
    index, on = grid_index(vds, vdd / ZERO_DRAIN_STEPS)
    _, on_fit = grid_index(vds, vdd / STEPS)
    return on & (index >= ZERO_DRAINS[0]) & (index <= ZERO_DRAINS[1]) & ~on_fit


def gap_drain(vgs, vds, vdd):
    """Points of the gap row: Vds at GAP_DRAIN steps of VDD/48, Vgs off the fit grid's gate steps."""
    drain, drain_on = grid_index(vds, vdd / STEPS)
    _, gate_on = grid_index(vgs, vdd / STEPS)
    return drain_on & (drain == GAP_DRAIN) & ~gate_on


def rail_past(vdd):
    """Rail-sweep steps beyond each rail: the fewest that reach RAIL_PAST."""
    return int(np.ceil(RAIL_PAST / (vdd / RAIL_STEPS) - 1e-9))


def swing_drains(vdd):
    return (SWING_DRAIN, vdd)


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
    vdd = float(np.max(sign * runner.read_table(Path(folder) / f"iv_{sign * FIT_BULK[0]:g}")["v(d)"]))
    for vbs in HELD_BULK:
        rows += table_rows(folder, f"held_{sign * vbs:g}", (HELD_STEPS + 1) ** 2, "held-out", vbs, sign, geometries,
                           lambda vgs, vds, ids, geometry: held_position(vgs, vds, vdd))
    for vbs in FIT_BULK:
        # the fit band's points on the fit grid's own gate steps are that grid's already
        rows += table_rows(folder, f"fitband_{sign * vbs:g}",
                           (int(round(BAND_GATE_STOP * FIT_BAND_STEPS)) + 1) * STEPS // 4, "fit band", vbs, sign,
                           geometries, lambda vgs, vds, ids, geometry: band_rows(vgs, vds, ids, geometry, FIT_BAND_BELOW)
                           & ~grid_index(vgs, vdd / STEPS)[1])
    for vbs in BAND_BULK:
        rows += table_rows(folder, f"band_{sign * vbs:g}", (int(round(BAND_GATE_STOP * BAND_STEPS)) + 1) * STEPS // 2,
                           "band", vbs, sign, geometries, band_rows)
    rows += table_rows(folder, "zero", zero_table_points(vdd), "zero-bias band", ZERO_BULK,
                       sign, geometries,
                       lambda vgs, vds, ids, geometry: band_rows(vgs, vds, ids, geometry)
                       & (zero_drain(vds, vdd) | gap_drain(vgs, vds, vdd)))
    side = RAIL_STEPS + 2 * rail_past(vdd) + 1
    for vbs in RAIL_BULK:
        rows += table_rows(folder, f"rail_{sign * vbs:g}", side * side, "rail", vbs, sign, geometries,
                           lambda vgs, vds, ids, geometry: ~inside_box(vgs, vds, np.full(len(vgs), vbs), vdd))
    return rows


def table_rows(folder, name, expected, what, vbs, sign, geometries, keep):
    """Rows of one table of a sweep run, after checking its point count; keep(vgs, vds, ids,
    geometry) picks each geometry's points."""
    table = runner.read_table(Path(folder) / name)
    if len(table["v(g)"]) != expected:
        raise SweepError(f"{folder}: {len(table['v(g)'])} {what} points at Vbs {vbs}, expected {expected}")
    vgs, vds = sign * table["v(g)"], sign * table["v(d)"]
    rows = []
    for index, geometry in enumerate(geometries):
        ids = sign * table[f"vm{index}#branch"]
        chosen = keep(vgs, vds, ids, geometry)
        rows += [(geometry.key, a, b, vbs, c) for a, b, c in zip(vgs[chosen], vds[chosen], ids[chosen])]
    return rows


def band_rows(vgs, vds, ids, geometry, below=BAND_BELOW):
    """Points of one geometry's band sweep from `below` under its constant-current threshold
    to BAND_ABOVE over it, at each drain voltage."""
    from epred.device import accuracy
    table = {"vgs": vgs, "vds": vds, "vbs": np.zeros(len(vgs)), "ids": ids}
    vth = accuracy.threshold(table, geometry.w, geometry.l)
    return (vgs >= vth - below) & (vgs <= vth + BAND_ABOVE)


def read_swing_run(folder, kind, geometries):
    """Rows of the swing sweep (Vbs = 0, Vds at SWING_DRAIN and VDD), NMOS convention."""
    sign = 1 if kind == "n" else -1
    vdd = float(np.max(sign * runner.read_table(Path(folder) / f"iv_{sign * FIT_BULK[0]:g}")["v(d)"]))
    rows = []
    for vds in swing_drains(vdd):
        table = runner.read_table(Path(folder) / f"swing_{sign * vds:g}")
        if len(table["v(g)"]) != BAND_STEPS + SWING_BELOW + 1:
            raise SweepError(f"{folder}: {len(table['v(g)'])} swing points at Vds {vds:g}, "
                             f"expected {BAND_STEPS + SWING_BELOW + 1}")
        for index, geometry in enumerate(geometries):
            ids = sign * table[f"vm{index}#branch"]
            for a, c in zip(sign * table["v(g)"], ids):
                rows.append((geometry.key, a, vds, 0.0, c))
    return rows


def inside_box(vgs, vds, vbs, vdd):
    """Points with Vgs and Vds within the rails and no forward body bias."""
    tolerance = 1e-6 * vdd
    return ((vgs >= -tolerance) & (vgs <= vdd + tolerance) & (vds >= -tolerance) & (vds <= vdd + tolerance)
            & (vbs <= tolerance))


def inside(table, vdd):
    return inside_box(table["vgs"], table["vds"], table["vbs"], vdd)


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
    below the unseen grid's lowest drain voltage and never on it. So does the fit band, whose
    gate steps lie off the fit grid's and whose drain voltages are every other of its own.
    """
    step = vdd / STEPS
    low = np.isclose(table["vds"] / step, LOW_DRAIN, atol=1e-6)
    gate_index, gate_on = grid_index(table["vgs"], step)
    drain_index, drain_on = grid_index(table["vds"], step)
    box = inside(table, vdd)
    fit = (box & at_bulk(table, FIT_BULK)
           & ((gate_on & (gate_index % 2 == 0) & ((drain_on & (drain_index % 2 == 0)) | low))
              | (~gate_on & drain_on & (drain_index % 4 == 2))))
    unseen = (box & at_bulk(table, UNSEEN_BULK) & gate_on & (gate_index % 2 == 1) & drain_on
              & (drain_index % 2 == 1))
    return fit, unseen


def held_out(table, vdd):
    """Mask of the held-out grid of one geometry's sweep, its band above threshold included."""
    box = inside(table, vdd)
    return box & ((at_bulk(table, HELD_BULK) & held_position(table["vgs"], table["vds"], vdd))
                  | at_bulk(table, BAND_BULK))


def band(table, vdd):
    return inside(table, vdd) & at_bulk(table, BAND_BULK)


def zero_band(table, vdd):
    """Mask of the held-out zero-bias band of one geometry's sweep."""
    return inside(table, vdd) & at_bulk(table, (ZERO_BULK,)) & zero_drain(table["vds"], vdd)


def gap_row(table, vdd):
    """Mask of the gap row of one geometry's sweep."""
    return inside(table, vdd) & at_bulk(table, (ZERO_BULK,)) & gap_drain(table["vgs"], table["vds"], vdd)


def rail(table, vdd):
    """Mask of the points past the rails or in forward body bias."""
    return ~inside(table, vdd)
