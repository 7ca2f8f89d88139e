import json
import re
from pathlib import Path

import numpy as np
import lmfit

from epred.device import accuracy, ahead, bsim3, guards, sweep

# name: (start, lowest, highest, scale); starts that the data give are set in start_values.
# lmfit holds each parameter in units of its scale, so that every variable is of order one.
# DITS1 stops at 40 /V, so that the pocket shift fades over no less than twice the low-drain row
# (12.5 mV at 1.2 V) and most of its change lies where the fit has points. Lower limits of zero
# on NFACTOR, CDSC, ETA0, DVT0, NLX, PDIBLC1, PDIBLC2 and DROUT are where the model code's
# parameter check warns or stops. CDSCD may fall below zero, so that the swing
# can fall with drain voltage as the kit's does; the n guard keeps n at 1 or more.
RANGES = {
    "NCH": (1e18, 1e16, 1e19, 1e17),
    "VTH0": (0.4, -0.5, 1.5, 1.0), "K1": (0.5, 0.0, 3.0, 1.0), "K2": (0.0, -1.0, 1.0, 0.1),
    "NLX": (1.74e-7, 0.0, 1e-6, 1e-7), "K3": (0.0, -100.0, 200.0, 10.0), "K3B": (0.0, -50.0, 50.0, 1.0),
    "W0": (2.5e-6, 1e-8, 1e-5, 1e-6),
    "DVT0": (1.0, 0.0, 20.0, 1.0), "DVT1": (0.5, 0.05, 3.0, 1.0), "DVT2": (0.0, -0.5, 0.5, 0.1),
    "DVT0W": (0.0, 0.0, 20.0, 1.0), "DVT1W": (5.3e6, 1e5, 1e8, 1e6), "DVT2W": (-0.032, -0.5, 0.5, 0.1),
    "DSUB": (0.5, 0.05, 3.0, 1.0), "ETA0": (0.05, 0.0, 1.0, 0.1), "ETAB": (0.0, -1.0, 1.0, 0.1),
    "NFACTOR": (1.5, 0.0, 20.0, 1.0), "VOFF": (-0.1, -0.5, 0.3, 0.1),
    "CDSC": (0.0, 0.0, 1.0, 0.001), "CDSCD": (0.0, -1.0, 1.0, 0.001), "CDSCB": (0.0, -1.0, 1.0, 0.001),
    "U0": (300.0, 10.0, 3000.0, 100.0), "UA": (1e-9, -1e-8, 1e-8, 1e-9), "UB": (1e-19, 0.0, 1e-16, 1e-18),
    "UC": (0.0, -1e-9, 1e-9, 1e-10), "VSAT": (1e5, 1e4, 1e6, 1e5),
    "RDSW": (200.0, 0.0, 5000.0, 100.0), "PRWG": (0.0, -2.0, 5.0, 0.1), "PRWB": (0.0, -1.0, 20.0, 0.1),
    "A0": (1.0, 0.0, 20.0, 1.0), "AGS": (0.0, -10.0, 10.0, 0.1), "KETA": (0.0, -1.0, 1.0, 0.1),
    "A1": (2.0, -1.0, 50.0, 1.0), "A2": (0.3, 0.02, 1.0, 0.1),
    "DELTA": (0.01, 1e-4, 0.2, 0.01), "PCLM": (1.0, 0.01, 20.0, 1.0),
    "PDIBLC1": (0.1, 0.0, 5.0, 0.1), "PDIBLC2": (0.01, 0.0, 1.0, 0.01), "PDIBLCB": (0.0, -1.0, 1.0, 0.1),
    "DROUT": (0.5, 0.0, 5.0, 1.0), "PVAG": (0.0, -5.0, 20.0, 1.0),
    "PSCBE1": (4e8, 1e7, 1e10, 1e8), "PSCBE2": (1e-5, 1e-9, 1e-2, 1e-5),
    "LINT": (0.0, -2e-8, 3e-8, 1e-8), "WINT": (0.0, -3e-8, 4e-8, 1e-8),
    "DWG": (0.0, -2e-8, 2e-8, 1e-9), "DWB": (0.0, -2e-8, 2e-8, 1e-9),
    "DITS0": (0.02, 0.0, 0.3, 0.01), "DITS1": (3.0, 0.5, 40.0, 1.0),
}

# Effects the fit leaves switched off, at the values that switch them off. PSCBE2 stays above
# zero in RANGES because the card's model warns at zero.
SWITCHED_OFF = {"CIT": 0.0, "B0": 0.0, "B1": 0.0, "WR": 1.0}

# Process constants held in every fit; TOX is an electrical thickness. mobMod 2 takes the
# vertical field from Vgsteff alone, so that body bias reaches the mobility only through UC.
# With mobMod 1 the fits paired a negative UA with a positive UB, and the mobility then rose
# with reverse body bias where PSP's falls.
PROCESS = {"TOX": 3.0e-9, "XJ": 1.5e-7, "MOBMOD": 2}
# The geometry terms, which only the set shared by every geometry of a kind carries
GEOMETRY = ["NLX", "K3", "K3B", "W0", "DVT0W", "DVT1W", "DVT2W", "DSUB", "LINT", "WINT", "DWG", "DWB",
            "PDIBLC1", "DROUT"]
# Stage 1: threshold, mobility and saturation velocity, UA and UB together with VSAT. The kit's
# NMOS threshold falls with drain voltage faster at low Vds than at high, which linear DIBL
# cannot follow. The pocket shift (DITS0, DITS1) carries that bend, and A1 and A2 belong here
# too: a small Lambda near threshold rising with Vgsteff (A2 well below 1, A1 positive) lets the
# saturation factor take up what is left.
DRIVE_STAGE = ["VTH0", "K1", "K2", "NCH", "ETA0", "ETAB", "NFACTOR", "VOFF",
               "U0", "UA", "UB", "UC", "VSAT", "RDSW", "A0", "A1", "A2", "DELTA", "PCLM", "DITS0", "DITS1"]
# Stage 2: every parameter of a bin together, UA and UB with VSAT among them
BIN = ["NCH", "VTH0", "K1", "K2", "DVT2", "ETA0", "ETAB", "NFACTOR", "VOFF", "CDSC", "CDSCD", "CDSCB",
       "U0", "UA", "UB", "UC", "VSAT", "RDSW", "PRWG", "PRWB", "A0", "AGS", "KETA", "A1", "A2",
       "DELTA", "PCLM", "PDIBLC2", "PDIBLCB", "PVAG", "PSCBE1", "PSCBE2", "DVT0", "DVT1", "DITS0", "DITS1"]
SHARED = BIN + GEOMETRY
SHARED_DRIVE = DRIVE_STAGE + ["NLX", "K3", "W0", "DVT0", "DVT1", "DSUB", "LINT", "WINT"]
# The pocket shift is fitted for the NMOS only, and a bin tries it only where its fit without the
# shift passes RETRY_AT. The kit's PMOS threshold has no such bend: fitted with it, no PMOS bin
# took more than 8 mV of DITS0, and the chain settled in other minima, one of them past the bound
# at mos_fs.
POCKET = ["DITS0", "DITS1"]
STAGE_EVALUATIONS = 200
SHARED_EVALUATIONS = 400
BIN_EVALUATIONS = 1200
NEAR_DECADES = 0.5               # below-threshold points held in log down to this far under it
NEAR_SHARE = 0.1                 # and their aim
REWEIGHTS = 3                    # rounds that weigh the worst points up; the best round is kept
REWEIGHT_POWER = 0.5             # each round multiplies a point's weight by (share / rms + floor) ** power
REWEIGHT_FLOOR = 0.3
BIN_AT = 0.8                     # a geometry gets its own bin where the shared set's worst share passes this
SHARED_SAMPLE = 3                # the shared set is fitted on every third fit point
ATTEMPTS = 4                     # solves a bin may take, from its starts with and without the pocket shift
RETRY_AT = 0.9                   # a bin whose worst share passes this is fitted again from the next start
SECOND_PASS_AT = 1.0             # and one that passes this after the chain, from the other bins
# Past the rails the fit takes the rail sweep's points within the region the stage step
# visits (Vgs, Vds and Vbs past the rails, V), at RAIL_AIM times the bound, so that they shape
# the model there without pulling it off inside. The check step holds the visited voltages
# to this region.
VISITED = {"vgs": (-0.05, 0.1), "vds": (-0.2, 0.2), "vbs": 0.1}
RAIL_AIM = 4.0
# Guard margins and scales of the fit's penalties: a point this far short of a knot is clear
GUARD_MARGIN = {"n below 1": 0.0, "mobility denominator bent": 0.1, "Abulk bent": 0.05}
GUARD_SCALE = 0.01
SERIES_WIDTH = 1e-6
# The entries of a bin's record that a later pass's refit replaces when it is kept
REFIT_RECORD = ("worst_share", "rms_share", "guard_penalty", "evaluations", "attempts", "start_scores")
KEY = re.compile(r"^([np])_w(\d+p\d+)_l(\d+p\d+)_ng(\d+)$")


class FitError(RuntimeError):
    pass


def geometry_of(key):
    match = KEY.match(key)
    if not match:
        raise FitError(f"unreadable geometry key {key}")
    width = float(match.group(2).replace("p", ".")) * 1e-6
    length = float(match.group(3).replace("p", ".")) * 1e-6
    return width, length


def visited(table, vdd):
    """Points within the region past the rails that the fit covers."""
    tolerance = 1e-6
    return ((table["vgs"] >= VISITED["vgs"][0] - tolerance) & (table["vgs"] <= vdd + VISITED["vgs"][1] + tolerance)
            & (table["vds"] >= VISITED["vds"][0] - tolerance) & (table["vds"] <= vdd + VISITED["vds"][1] + tolerance)
            & (table["vbs"] <= VISITED["vbs"] + tolerance))


class Data:
    """One geometry's fit points with the bound each point is weighed against.

    The fit points are the fit grid within the rails and every other point of the rail sweep
    past them, so that the fit covers the region the driver visits; only the former are gated.
    With gap, the gap row (sweep.gap_row) joins the fit grid.
    """

    def __init__(self, table, width, length, vdd, gap=False):
        self.width, self.length = width, length
        fit, _ = sweep.split(table, vdd)
        if gap:
            fit = fit | sweep.gap_row(table, vdd)
        live, above, _ = accuracy.regions(table, width, length, vdd)
        past = sweep.rail(table, vdd)
        step = 2 * vdd / sweep.RAIL_STEPS
        _, gate_on = sweep.grid_index(table["vgs"], step)
        _, drain_on = sweep.grid_index(table["vds"], step)
        use = live & (fit | (past & visited(table, vdd) & gate_on & drain_on))
        saturation = accuracy.idsat(table, vdd)
        self.vgs, self.vds, self.vbs = table["vgs"][use], table["vds"][use], table["vbs"][use]
        self.ids = table["ids"][use]
        self.above = above[use]
        self.gated = ~past[use]
        # just below the threshold the current is held in log too, so that the slope it brings
        # into the threshold is right; deeper down the absolute bound alone counts
        target = accuracy.THRESHOLD_CURRENT * width / length
        self.logged = self.above | (np.abs(self.ids) >= target * 10.0 ** -NEAR_DECADES)
        # in log current the aim is log(1 + bound), so that a share of one is never past the bound
        share = np.log1p(np.where(self.above, accuracy.ABOVE_BOUND, NEAR_SHARE))
        self.bound = np.where(self.logged, share * np.abs(self.ids), accuracy.BELOW_BOUND * saturation)
        self.bound = np.where(self.gated, 1.0, RAIL_AIM) * self.bound

    def residual(self, params, temp_c):
        return Batch([self]).residual(params, temp_c)


class Batch:
    """The fit points of several geometries, evaluated in one call of the equations."""

    def __init__(self, datasets, masks=None):
        masks = masks or [np.ones(len(d.ids), bool) for d in datasets]
        self.parts = datasets

        def joined(name):
            return np.concatenate([getattr(d, name)[m] for d, m in zip(datasets, masks)])

        for name in ("vgs", "vds", "vbs", "ids", "logged", "bound", "gated"):
            setattr(self, name, joined(name))
        self.width = np.concatenate([np.full(m.sum(), d.width) for d, m in zip(datasets, masks)])
        self.length = np.concatenate([np.full(m.sum(), d.length) for d, m in zip(datasets, masks)])
        self.sizes = [int(m.sum()) for m in masks]

    def terms(self, params, temp_c):
        with np.errstate(all="ignore"):
            return bsim3.drain_terms(params, self.width, self.length, self.vgs, self.vds, self.vbs, temp_c)

    def residual(self, params, temp_c, terms=None):
        """Error over the bound: in log current above and just below threshold, in current deeper down."""
        terms = terms or self.terms(params, temp_c)
        model = terms["ids"]
        with np.errstate(all="ignore"):
            ratio = np.log(np.maximum(model / self.ids, 1e-30)) * np.abs(self.ids)
            result = np.where(self.logged, ratio, model - self.ids) / self.bound
        return np.where(np.isfinite(result), result, 1e3)

    def penalties(self, terms):
        """One residual a guard: the root sum of squares of how far points lie past it."""
        found = guards.violations(terms)
        result = []
        for name, values in found.items():
            past = np.maximum(values + GUARD_MARGIN.get(name, 0.0), 0.0) / GUARD_SCALE
            result.append(np.sqrt(np.sum(np.where(np.isfinite(past), past, 1e3) ** 2)))
        return np.array(result)


def fitted(names, pocket):
    return list(names) if pocket else [n for n in names if n not in POCKET]


def start_values(data, temp_c, pocket=True):
    """Starting point from the data: threshold from the constant-current point, mobility from the linear slope."""
    p = dict(bsim3.DEFAULTS)
    p.update({name: value[0] for name, value in RANGES.items()})
    if not pocket:
        p["DITS0"] = 0.0
    p.update(SWITCHED_OFF)
    p.update(PROCESS)
    inside = data.gated
    low = inside & (data.vds == data.vds[inside].min())
    flat = low & (data.vbs == 0)
    order = np.argsort(data.vgs[flat])
    gate, current = data.vgs[flat][order], data.ids[flat][order]
    target = accuracy.THRESHOLD_CURRENT * data.width / data.length
    p["VTH0"] = float(np.interp(np.log(target), np.log(np.maximum(current, 1e-30)), gate))
    slope = np.gradient(current, gate).max()
    cox = bsim3.EPS_OX / p["TOX"]
    p["U0"] = float(np.clip(1e4 * slope * data.length / (data.width * cox * data.vds[inside].min()), 20, 2000))
    return p


def solve(datasets, params, names, temp_c, evaluations, rounds=0, masks=None, processes=1):
    """lmfit least squares over the bounds; each further round weighs the worst points up.

    The round with the least worst share over the gated points is kept. masks, one a
    dataset, limit a stage to part of the fit points. The guards' penalties join the residual.
    With processes above one, each Jacobian's columns are shared with processes - 1 helper
    processes (epred.device.ahead), which leaves the result the same to the last bit.
    """
    batch = Batch(datasets, masks)
    start = lmfit.Parameters()
    for n in names:
        _, low, high, scale = RANGES[n]
        value = float(np.clip(params[n], low, high))
        start.add(n, value=value / scale, min=low / scale, max=high / scale)

    def unpack(values):
        p = dict(params)
        p.update({n: values[n] * RANGES[n][3] for n in names})
        return p

    def evaluate(values):
        p = unpack(values)
        terms = batch.terms(p, temp_c)
        return batch.residual(p, temp_c, terms), batch.penalties(terms)

    def evaluate_at(x):
        return evaluate(dict(zip(names, (float(v) for v in x))))

    weight = np.ones(len(batch.ids))
    lower = [start[n].min for n in names]
    upper = [start[n].max for n in names]
    best, best_worst, current, evaluations_used = None, np.inf, start, 0
    with ahead.Ahead(evaluate_at, lower, upper, processes) as columns:

        def objective(q, w):
            shares, penalties = columns([q[n].value for n in names])
            return np.concatenate([shares * w, penalties])

        for _ in range(1 + rounds):
            result = lmfit.minimize(objective, current, method="least_squares", max_nfev=evaluations,
                                    kws={"w": weight})
            if not result.success and result.nfev < evaluations:
                raise FitError(f"least squares stopped: {result.message}")
            evaluations_used += result.nfev
            current = result.params
            share = np.abs(evaluate(current.valuesdict())[0])
            worst = share[batch.gated].max()
            if worst < best_worst:
                best, best_worst = current, worst
            rms = max(float(np.sqrt(np.mean(share ** 2))), 1e-12)
            weight = weight * (share / rms + REWEIGHT_FLOOR) ** REWEIGHT_POWER
    share, penalties = evaluate(best.valuesdict())
    share = np.abs(share)
    return unpack(best.valuesdict()), {"worst_share": float(share[batch.gated].max()),
                                       "rms_share": float(np.sqrt(np.mean(share[batch.gated] ** 2))),
                                       "guard_penalty": float(np.sum(penalties ** 2)),
                                       "evaluations": int(evaluations_used)}


def worst_share(data, params, temp_c):
    """The worst share of a parameter set over one geometry's gated fit points."""
    return float(np.abs(data.residual(params, temp_c))[data.gated].max())


def fit_kind(tables, vdd, temp_c, progress=None, processes=1):
    """Parameters of every geometry of one device kind.

    One set is fitted over every geometry together, with the geometry terms. A geometry where
    that set's worst share over the fit points passes BIN_AT gets a bin of its own. The bins
    are fitted in turn, shortest length and narrowest width first, each from whichever start
    scores best on its own fit points: a start of its own from the drive stage, the shared
    set, or a bin fitted before it. Neighbouring widths at one length start each other well,
    which the shared set alone does not. A bin that still passes SECOND_PASS_AT is fitted once
    more from the other bins, the later ones among them, and keeps the better result. Last, a
    geometry that misses the device bound on the gap row, between the fit grid's drain rows at
    Vbs = 0, is fitted once more with that row among its fit points, and keeps the result with
    the lower worst share over those points. progress,
    when given, is called with each key. Each solve shares its Jacobians' columns among
    `processes` processes, which changes the wall time and not the result.
    """
    datasets = {}
    for key, table in tables.items():
        width, length = geometry_of(key)
        datasets[key] = Data(table, width, length, vdd)
    series = [d for d in datasets.values() if np.isclose(d.width, SERIES_WIDTH)]
    if len(series) < 3:
        raise FitError(f"the length series has {len(series)} geometries, at least 3 are needed")
    keys = chain(datasets)
    pocket = all(key.startswith("n_") for key in keys)
    shared, shared_record = fit_shared([datasets[k] for k in keys], temp_c, pocket, processes)
    result, finished = {}, []
    for key in keys:
        data = datasets[key]
        single = worst_share(data, shared, temp_c)
        if single <= BIN_AT:
            params, record = shared, {"worst_share": single, "bin": "shared"}
        else:
            params, record = fit_bin(data, [shared] + finished, temp_c, pocket=pocket, processes=processes)
            record["bin"] = key
            finished.append(params)
        record["shared_worst_share"] = single
        record["shared"] = shared_record
        record["shared_params"] = shared
        record["switched_off"] = sorted(SWITCHED_OFF)
        result[key] = {"params": params, "width": data.width, "length": data.length, "record": record}
        if progress:
            progress(key)

    # second pass: a bin past the bound on its own fit points starts again from the other bins
    for key in keys:
        entry = result[key]
        if entry["record"]["bin"] != key or entry["record"]["worst_share"] <= SECOND_PASS_AT:
            continue
        others = [result[k]["params"] for k in keys if k != key and result[k]["record"]["bin"] == k]
        params, record = fit_bin(datasets[key], others, temp_c, own_start=False, pocket=pocket,
                                 processes=processes)
        entry["record"]["second_pass"] = record["worst_share"]
        if record["worst_share"] < entry["record"]["worst_share"]:
            entry["params"] = params
            entry["record"].update({name: record[name] for name in REFIT_RECORD})

    # third pass: a geometry that misses the device bound on the gap row is fitted again with the
    # gap row among its fit points, from its own set and every other bin
    for key in keys:
        entry = result[key]
        figures = gap_figures(tables[key], entry["params"], entry["width"], entry["length"], vdd, temp_c)
        if figures["passed"]:
            continue
        data = Data(tables[key], entry["width"], entry["length"], vdd, gap=True)
        starts = [entry["params"]] + [result[k]["params"] for k in keys if k != key and result[k]["record"]["bin"] == k]
        before = worst_share(data, entry["params"], temp_c)
        params, record = fit_bin(data, starts, temp_c, pocket=pocket, processes=processes)
        entry["record"]["gap_pass"] = {"missed_above_pct": figures["worst_above_pct"],
                                       "missed_below_pct_idsat": figures["worst_below_pct_idsat"],
                                       "worst_share_before": before, "worst_share": record["worst_share"],
                                       "kept": record["worst_share"] < before}
        if record["worst_share"] < before:
            entry["params"] = params
            entry["record"]["bin"] = key
            entry["record"].update({name: record[name] for name in REFIT_RECORD})
    return result


def gap_figures(table, params, width, length, vdd, temp_c):
    """The device gate's figures of one parameter set on the gap row, which the gate does not judge."""
    return accuracy.check(table, params, width, length, vdd, temp_c, "gap")


def chain(datasets):
    """Geometry keys in fitting order: the W = 1 um device at the shortest length, then each
    time the unfitted geometry nearest in log width and log length to any fitted one."""
    sizes = {k: np.log([d.width, d.length]) for k, d in datasets.items()}
    series = [k for k, d in datasets.items() if np.isclose(d.width, SERIES_WIDTH)]
    order = [min(series, key=lambda k: datasets[k].length)]
    while len(order) < len(datasets):
        left = sorted(k for k in datasets if k not in order)
        order.append(min(left, key=lambda k: min(np.sum((sizes[k] - sizes[j]) ** 2) for j in order)))
    return order


def fit_shared(datasets, temp_c, pocket=True, processes=1):
    """One set over every geometry of a kind: the drive stage with the size terms, then every
    parameter with the worst points weighed up, on every SHARED_SAMPLE-th fit point. It starts
    from the W = 1 um device at the shortest length."""
    reference = min((d for d in datasets if np.isclose(d.width, SERIES_WIDTH)), key=lambda d: d.length)
    start = start_values(reference, temp_c, pocket)
    masks = [np.arange(len(d.ids)) % SHARED_SAMPLE == 0 for d in datasets]
    start, first = solve(datasets, start, fitted(SHARED_DRIVE, pocket), temp_c, STAGE_EVALUATIONS, masks=masks,
                         processes=processes)
    params, record = solve(datasets, start, fitted(SHARED, pocket), temp_c, SHARED_EVALUATIONS, REWEIGHTS,
                           masks=masks, processes=processes)
    record["drive_stage"] = first
    return params, record


def fit_bin(data, others, temp_c, own_start=True, pocket=True, processes=1):
    """A bin of one geometry: every bin parameter from the best-scoring start.

    The starts are the geometry's own drive stage, unless own_start is false, and the given
    sets, in order of their score. Each start is fitted without the pocket shift and then,
    where pocket is true, with it. While the result passes RETRY_AT on the fit points, the
    next attempt is made, up to ATTEMPTS solves in all, and the best result is kept.
    """
    starts = list(others)
    if own_start:
        own = start_values(data, temp_c, pocket=False)
        own, _ = solve([data], own, fitted(DRIVE_STAGE, False), temp_c, STAGE_EVALUATIONS, processes=processes)
        starts.insert(0, own)
    scores = [objective_share(data, p, temp_c) for p in starts]
    plan = [(k, shifted) for k in np.argsort(scores) for shifted in ((False, True) if pocket else (False,))]
    best, tried = None, []
    for k, shifted in plan[:ATTEMPTS]:
        start = starts[k]
        if not shifted and start.get("DITS0", 0.0) != 0.0:
            start = dict(start, DITS0=0.0)
        elif shifted and start.get("DITS0", 0.0) == 0.0:
            start = dict(start, DITS0=RANGES["DITS0"][0], DITS1=RANGES["DITS1"][0])
        params, record = solve([data], start, fitted(BIN, shifted), temp_c, BIN_EVALUATIONS, REWEIGHTS,
                               processes=processes)
        tried.append(record["worst_share"])
        if best is None or record["worst_share"] < best[1]["worst_share"]:
            best = params, record
        if record["worst_share"] <= RETRY_AT:
            break
    params, record = best
    record["start_scores"] = sorted(float(s) for s in scores)[:ATTEMPTS]
    record["attempts"] = tried
    return params, record


def objective_share(data, params, temp_c):
    """Root mean square share over a geometry's fit points, guards included: how good a start is."""
    batch = Batch([data])
    terms = batch.terms(params, temp_c)
    shares = batch.residual(params, temp_c, terms)
    return float(np.sqrt((np.sum(shares ** 2) + np.sum(batch.penalties(terms) ** 2)) / len(shares)))


def write_params(path, fitted):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(fitted, indent=1, sort_keys=True))


def _real(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and bool(np.isfinite(value))


def read_params(path):
    """Fitted parameters, every value checked: a bad one stops with file, geometry and name."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: parameter file missing (make device writes it)")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FitError(f"{path}:{error.lineno}: unreadable parameters") from None
    if not isinstance(data, dict) or not data:
        raise FitError(f"{path}: no geometries")
    for key, entry in data.items():
        if not isinstance(entry, dict) or not isinstance(entry.get("params"), dict):
            raise FitError(f"{path}: {key} has no parameter set")
        for name in ("width", "length"):
            if not _real(entry.get(name)) or entry[name] <= 0:
                raise FitError(f"{path}: {key} {name} is {entry.get(name)!r}, not a positive number")
        params = entry["params"]
        missing = [n for n in bsim3.DEFAULTS if n not in params]
        if missing:
            raise FitError(f"{path}: {key} lacks {', '.join(missing)}")
        for name, value in params.items():
            if not _real(value):
                raise FitError(f"{path}: {key} parameter {name} is {value!r}, not a finite number")
    return data
