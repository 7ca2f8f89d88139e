import re
from pathlib import Path

import numpy as np

from epred.device import accuracy, bsim3, card, sweep
from epred.spice import runner

# The card and the equations are the same model, so a larger gap is a transcription fault.
# Held to 0.05%, not 0.5%: the stage integrates the equations while the switching-point gate runs
# on the card, and 0.5% in both devices can move inv_1's switching point at mos_ff past its 0.4 mV
# limit.
SAME_ABOVE = 0.0005              # relative, above threshold
SAME_BELOW = 0.0001              # of Idsat, below threshold


WARNING = re.compile(r"^\s*warning\b", re.IGNORECASE)


class PlaybackError(RuntimeError):
    pass


def iv_job(corner, kind, entries, card_path, folder):
    """One ngspice run of every fitted geometry of a kind on the card, over the unseen and
    held-out bulk voltages, the held-out band and the zero-bias band at the steps of the PSP sweep. The devices go
    through the kit names, so that the pocket shift's gate source takes part."""
    sign = 1 if kind == "n" else -1
    lines, currents = [], []
    for index, (key, entry) in enumerate(entries):
        lines.append(f"vm{index} d d{index} 0")
        lines.append(f"x{index} d{index} g 0 b {card.KIT_NAMES[kind]} "
                     f"w={entry['width']:.6g} l={entry['length']:.6g} ng=1")
        currents.append(f"vm{index}#branch")
    deck = runner.render(
        "card_iv.sp", kind=card.TYPES[kind], section=corner.section, temp=corner.temp,
        card=str(Path(card_path).resolve()), instances="\n".join(lines),
        bulk_values=" ".join(f"{sign * v:g}" for v in sweep.UNSEEN_BULK),
        held_values=" ".join(f"{sign * v:g}" for v in sweep.HELD_BULK),
        drain_stop=f"{sign * corner.vdd:g}", step=f"{sign * corner.vdd / sweep.STEPS:.6g}",
        fine_step=f"{sign * corner.vdd / sweep.HELD_STEPS:.6g}", currents=" ".join(currents),
        **sweep.band_fields(corner, sign), **sweep.zero_fields(corner, sign))
    return deck, Path(folder), ()


def warnings(run):
    """ngspice's warnings about the card, which fail it as a refusal would."""
    return [line.strip() for line in run.stdout.splitlines() if WARNING.match(line)]


def read_iv_run(folder, kind, keys):
    """Card currents by geometry, keyed by (Vgs, Vds, Vbs) rounded to 0.1 mV, NMOS convention."""
    sign = 1 if kind == "n" else -1
    result = {key: {} for key in keys}
    names = ([(f"iv_{sign * v:g}", v) for v in sweep.UNSEEN_BULK]
             + [(f"held_{sign * v:g}", v) for v in sweep.HELD_BULK]
             + [(f"band_{sign * v:g}", v) for v in sweep.BAND_BULK] + [("zero", sweep.ZERO_BULK)])
    for name, vbs in names:
        table = runner.read_table(Path(folder) / name)
        for index, key in enumerate(keys):
            column = f"vm{index}#branch"
            if column not in table:
                raise PlaybackError(f"{folder}/{name}: no current of {key}")
            for vgs, vds, ids in zip(sign * table["v(g)"], sign * table["v(d)"], sign * table[column]):
                result[key][bias_key(vgs, vds, vbs)] = ids
    return result


def bias_key(vgs, vds, vbs):
    return (round(float(vgs), 4), round(float(vds), 4), round(float(vbs), 4))


def aligned(table, currents):
    """The card's current at every point of a PSP table, NaN where the playback has none."""
    return np.array([currents.get(bias_key(g, d, b), np.nan)
                     for g, d, b in zip(table["vgs"], table["vds"], table["vbs"])])


def sameness(ours, theirs, above, saturation):
    """Worst gap between the card and the equations: relative above threshold, as a share of
    Idsat below. A point with no card current counts as an infinite gap."""
    ours, theirs = np.asarray(ours, float), np.asarray(theirs, float)
    gap = np.where(np.isfinite(theirs), np.abs(theirs - ours), np.inf)
    relative = np.where(above, gap / np.abs(ours), 0.0)
    absolute = np.where(above, 0.0, gap / saturation)
    worst_above = float(relative.max()) if above.any() else 0.0
    worst_below = float(absolute.max()) if (~above).any() else 0.0
    return worst_above, worst_below, worst_above <= SAME_ABOVE and worst_below <= SAME_BELOW


def geometry_rows(table, entry, card_currents, vdd, temp_c):
    """For each grid of the device gate: the card against the equations and against PSP."""
    rows = []
    saturation = accuracy.idsat(table, vdd)
    live, above, _ = accuracy.regions(table, entry["width"], entry["length"], vdd)
    currents = aligned(table, card_currents)
    for grid in accuracy.GRIDS:
        chosen = accuracy.grid_mask(table, vdd, grid) & live
        ours = bsim3.drain_current(entry["params"], entry["width"], entry["length"], table["vgs"][chosen],
                                   table["vds"][chosen], table["vbs"][chosen], temp_c)
        missing = int((~np.isfinite(currents[chosen])).sum())
        if missing:
            raise PlaybackError(f"the card playback has no current at {missing} points of the {grid} grid")
        worst_above, worst_below, same = sameness(ours, currents[chosen], above[chosen], saturation)
        figures = accuracy.check(table, entry["params"], entry["width"], entry["length"], vdd, temp_c, grid,
                                 currents=currents)
        rows.append({"grid": grid, "same_above_pct": 100 * worst_above, "same_below_pct_idsat": 100 * worst_below,
                     "same": same, "psp": figures})
    return rows
