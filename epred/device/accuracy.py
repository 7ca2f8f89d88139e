import numpy as np

from epred.device import bsim3, sweep

ABOVE_BOUND = 0.05               # relative, above threshold
BELOW_BOUND = 0.01               # of Idsat, below threshold
THRESHOLD_CURRENT = 1e-7         # A, times W/L
DELAY_GATE = 0.4                 # V, delay-setting region starts here
# The device gate's grids: unseen, held-out, and the held-out zero-bias band
GRIDS = ("unseen", "held", "zero")


class AccuracyError(RuntimeError):
    pass


def idsat(table, vdd):
    """|Id| at Vgs = Vds = VDD and Vbs = 0."""
    at = (np.isclose(table["vgs"], vdd) & np.isclose(table["vds"], vdd) & np.isclose(table["vbs"], 0.0))
    if at.sum() != 1:
        raise AccuracyError(f"the sweep has {int(at.sum())} points at Vgs = Vds = VDD, Vbs = 0")
    return float(abs(table["ids"][at][0]))


def threshold(table, width, length, rows=None):
    """Constant-current threshold of the PSP data per point, found per (Vds, Vbs) in log Id.

    rows, when given, limits the search to those points (the others get NaN); Vds <= 0 is
    never searched.
    """
    target = np.log(THRESHOLD_CURRENT * width / length)
    result = np.full(len(table["vgs"]), np.nan)
    rows = np.ones(len(result), bool) if rows is None else np.asarray(rows, bool)
    chosen = np.flatnonzero(rows & (table["vds"] > 1e-9))
    if len(chosen) == 0:
        return result
    pairs = np.stack([np.round(table["vds"][chosen], 9), np.round(table["vbs"][chosen], 9)], axis=1)
    groups, which = np.unique(pairs, axis=0, return_inverse=True)
    which = np.ravel(which)
    for number, (vds, vbs) in enumerate(groups):
        at = chosen[which == number]
        order = np.argsort(table["vgs"][at])
        gate = table["vgs"][at][order]
        current = np.log(np.maximum(np.abs(table["ids"][at][order]), 1e-30))
        if not (current[0] < target < current[-1]):
            raise AccuracyError(f"no threshold crossing at Vds {vds:g}, Vbs {vbs:g}")
        rising = np.maximum.accumulate(current)
        result[at] = np.interp(target, rising, gate)
    return result


def regions(table, width, length, vdd):
    """Masks of live points, of points above threshold and of the delay-setting region.

    Vds = 0 belongs to none. Within the rails a point is above threshold when its gate is
    above the constant-current threshold at its drain and bulk voltages; past the rails,
    where the sweeps do not cross the threshold at every drain voltage, when its current is
    above the constant current.
    """
    box = sweep.inside(table, vdd)
    # the rail sweep steps through zero drain voltage with a rounding remainder
    live = np.abs(table["vds"]) > 1e-9
    vth = threshold(table, width, length, box)
    with np.errstate(invalid="ignore"):
        above = live & np.where(box, table["vgs"] > vth,
                                np.abs(table["ids"]) > THRESHOLD_CURRENT * width / length)
    delay = box & above & (table["vgs"] >= DELAY_GATE - 1e-9) & (table["vds"] >= vdd / 2 - 1e-9)
    return live, above, delay


def worst_point(values, mask):
    """The largest value where mask holds, and its index."""
    k = int(np.argmax(np.where(mask, values, -1.0)))
    return float(values[k]), k


def grid_mask(table, vdd, grid):
    """Mask of one grid of the device gate, or of the fit's gap row ("gap"), which the gate does not judge."""
    if grid == "unseen":
        return sweep.split(table, vdd)[1]
    if grid == "held":
        return sweep.held_out(table, vdd)
    if grid == "zero":
        return sweep.zero_band(table, vdd)
    if grid == "gap":
        return sweep.gap_row(table, vdd)
    raise AccuracyError(f"no grid named {grid}")


def check(table, params, width, length, vdd, temp_c, grid="unseen", currents=None):
    """Model against PSP on one grid of the device gate only (GRIDS), or on the fit's gap row ("gap").

    currents, one per row of the table, stand in for the equations when given (the card's
    currents from its playback).
    """
    for name in ("vgs", "vds", "vbs", "ids"):
        if name not in table or len(table[name]) == 0:
            raise AccuracyError(f"sweep table has no {name}")
    chosen = grid_mask(table, vdd, grid)
    live, above, delay = regions(table, width, length, vdd)
    points = chosen & live
    if not (points & above).any() or not (points & ~above).any():
        raise AccuracyError(f"the {grid} grid holds no points on one side of the threshold")
    saturation = idsat(table, vdd)
    if currents is None:
        model = bsim3.drain_current(params, width, length, table["vgs"][points], table["vds"][points],
                                    table["vbs"][points], temp_c)
    else:
        model = np.asarray(currents, float)[points]
    psp = table["ids"][points]
    if not np.all(np.isfinite(model)):
        raise AccuracyError(f"the model gives no finite current at some points of the {grid} grid")
    relative = np.abs(model - psp) / np.abs(psp)
    absolute = np.abs(model - psp) / saturation
    up, slow = above[points], delay[points]
    where = {name: table[name][points] for name in ("vgs", "vds", "vbs")}

    def worst(values, mask):
        value, k = worst_point(values, mask)
        return value, (float(where["vgs"][k]), float(where["vds"][k]), float(where["vbs"][k]))

    above_error, above_at = worst(relative, up)
    below_error, below_at = worst(absolute, ~up)
    delay_error, delay_at = worst(relative, slow) if slow.any() else (0.0, None)
    passed_above = above_error <= ABOVE_BOUND
    passed_below = below_error <= BELOW_BOUND
    summary = (f"above threshold {100 * above_error:.2f}% at Vgs, Vds, Vbs = {above_at}, "
               f"below {100 * below_error:.3f}% of Idsat at {below_at}")
    return {
        "worst_above_pct": 100 * above_error, "above_at": above_at,
        "worst_below_pct_idsat": 100 * below_error, "below_at": below_at,
        "delay_region_pct": 100 * delay_error, "delay_at": delay_at,
        "idsat": saturation, "passed_above": passed_above, "passed_below": passed_below,
        "passed": passed_above and passed_below, "summary": summary,
    }
