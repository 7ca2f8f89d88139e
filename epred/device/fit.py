import json
import re
from pathlib import Path

import numpy as np
import lmfit
from scipy.optimize import least_squares

from epred.device import accuracy, bsim3, sweep

# name: (start, lowest, highest, scale); starts that the data give are set in start_values.
# lmfit holds each parameter in units of its scale, so that every variable is of order one.
RANGES = {
    "NCH": (1e18, 1e16, 1e19, 1e17),
    "VTH0": (0.4, -0.5, 1.5, 1.0), "K1": (0.5, 0.0, 3.0, 1.0), "K2": (0.0, -1.0, 1.0, 0.1),
    "DVT0": (1.0, 0.0, 20.0, 1.0), "DVT1": (0.5, 0.05, 3.0, 1.0), "DVT2": (0.0, -0.5, 0.5, 0.1),
    "DSUB": (0.5, 0.05, 3.0, 1.0), "ETA0": (0.05, 0.0, 1.0, 0.1), "ETAB": (0.0, -1.0, 1.0, 0.1),
    "NFACTOR": (1.5, 0.0, 20.0, 1.0), "VOFF": (-0.1, -0.5, 0.3, 0.1),
    "CDSC": (0.0, -1.0, 1.0, 0.001), "CDSCD": (0.0, -1.0, 1.0, 0.001), "CDSCB": (0.0, -1.0, 1.0, 0.001),
    "U0": (300.0, 10.0, 3000.0, 100.0), "UA": (1e-9, -1e-8, 1e-8, 1e-9), "UB": (1e-19, 0.0, 1e-16, 1e-18),
    "UC": (0.0, -1e-9, 1e-9, 1e-10), "VSAT": (1e5, 1e4, 1e6, 1e5),
    "RDSW": (200.0, 0.0, 5000.0, 100.0), "PRWG": (0.0, -2.0, 5.0, 0.1), "PRWB": (0.0, -1.0, 20.0, 0.1),
    "A0": (1.0, 0.0, 20.0, 1.0), "AGS": (0.0, -10.0, 10.0, 0.1), "KETA": (0.0, -1.0, 1.0, 0.1),
    "A1": (2.0, -1.0, 50.0, 1.0), "A2": (0.3, 0.02, 1.0, 0.1),
    "DELTA": (0.01, 1e-4, 0.2, 0.01), "PCLM": (1.0, 0.01, 20.0, 1.0),
    "PDIBLC1": (0.1, 0.0, 5.0, 0.1), "PDIBLC2": (0.01, 0.0, 1.0, 0.01), "PDIBLCB": (0.0, -1.0, 1.0, 0.1),
    "DROUT": (0.5, 0.0, 5.0, 1.0), "PVAG": (0.0, -5.0, 20.0, 1.0),
    "PSCBE1": (4e8, 1e7, 1e10, 1e8), "PSCBE2": (1e-5, 1e-9, 1e-2, 1e-5),
}

# Effects the fit leaves switched off, at the values that switch them off: the width and
# lateral-doping terms, since each geometry is its own bin. PSCBE2 stays above zero in
# RANGES because the card's model warns at zero.
SWITCHED_OFF = {"CIT": 0.0, "B0": 0.0, "B1": 0.0, "WR": 1.0, "K3": 0.0, "K3B": 0.0, "NLX": 0.0,
                "DVT0W": 0.0, "DWG": 0.0, "DWB": 0.0}

# Process constants held in every fit; TOX is an electrical thickness. mobMod 2 takes the
# vertical field from Vgsteff alone, so that body bias reaches the mobility only through UC.
# With mobMod 1 the fits paired a negative UA with a positive UB, and the mobility then rose
# with reverse body bias where PSP's falls.
PROCESS = {"TOX": 3.0e-9, "XJ": 1.5e-7, "MOBMOD": 2}
# Roll-off and DIBL length terms, from the threshold of the length series
SERIES = ["VTH0", "DVT0", "DVT1", "ETA0", "DSUB"]
# Stage 1: threshold, mobility and saturation velocity, UA and UB together with VSAT. A1 and
# A2 belong here: the kit's NMOS threshold falls with drain voltage faster at low Vds than at
# high, which linear DIBL cannot follow, and a small Lambda near threshold rising with Vgsteff
# (A2 well below 1, A1 positive) lets the saturation factor take up the difference.
DRIVE_STAGE = ["VTH0", "K1", "K2", "NCH", "ETA0", "ETAB", "NFACTOR", "VOFF",
               "U0", "UA", "UB", "UC", "VSAT", "RDSW", "A0", "A1", "A2", "DELTA", "PCLM"]
# Stage 2: every bin parameter together, UA and UB with VSAT among them
BIN = ["NCH", "VTH0", "K1", "K2", "DVT2", "ETA0", "ETAB", "NFACTOR", "VOFF", "CDSC", "CDSCD", "CDSCB",
       "U0", "UA", "UB", "UC", "VSAT", "RDSW", "PRWG", "PRWB", "A0", "AGS", "KETA", "A1", "A2",
       "DELTA", "PCLM", "PDIBLC2", "PDIBLCB", "PVAG", "PSCBE1", "PSCBE2"]
STAGE_EVALUATIONS = 200
BIN_EVALUATIONS = 3000
NEAR_DECADES = 0.5               # below-threshold points held in log down to this far under it
NEAR_SHARE = 0.1                 # and their aim
REWEIGHTS = 6                    # rounds that weigh the worst points up; the best round is kept
SERIES_WIDTH = 1e-6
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


class Data:
    """One geometry's fit-grid points with the bound each point is weighed against."""

    def __init__(self, table, width, length, vdd):
        self.width, self.length = width, length
        fit, _ = sweep.split(table, vdd)
        live, above, _ = accuracy.regions(table, width, length, vdd)
        use = fit & live
        saturation = accuracy.idsat(table, vdd)
        self.vgs, self.vds, self.vbs = table["vgs"][use], table["vds"][use], table["vbs"][use]
        self.ids = table["ids"][use]
        self.above = above[use]
        # just below the threshold the current is held in log too, so that the slope it brings
        # into the threshold is right; deeper down the absolute bound alone counts
        target = accuracy.THRESHOLD_CURRENT * width / length
        self.logged = self.above | (np.abs(self.ids) >= target * 10.0 ** -NEAR_DECADES)
        # in log current the aim is log(1 + bound), so that a share of one is never past the bound
        share = np.log1p(np.where(self.above, accuracy.ABOVE_BOUND, NEAR_SHARE))
        self.bound = np.where(self.logged, share * np.abs(self.ids), accuracy.BELOW_BOUND * saturation)

    def residual(self, params, temp_c):
        """Error over the bound: in log current above and just below threshold, in current deeper down."""
        with np.errstate(all="ignore"):
            model = bsim3.drain_current(params, self.width, self.length, self.vgs, self.vds, self.vbs, temp_c)
            result = np.where(self.logged, np.log(np.maximum(model, 1e-30) / self.ids) * np.abs(self.ids),
                              model - self.ids) / self.bound
        return np.where(np.isfinite(result), result, 1e3)


def start_values(data, temp_c):
    """Starting point from the data: threshold from the constant-current point, mobility from the linear slope."""
    p = dict(bsim3.DEFAULTS)
    p.update({name: value[0] for name, value in RANGES.items()})
    p.update(SWITCHED_OFF)
    p.update(PROCESS)
    low = data.vds == data.vds.min()
    flat = low & (data.vbs == 0)
    order = np.argsort(data.vgs[flat])
    gate, current = data.vgs[flat][order], data.ids[flat][order]
    target = accuracy.THRESHOLD_CURRENT * data.width / data.length
    p["VTH0"] = float(np.interp(np.log(target), np.log(np.maximum(current, 1e-30)), gate))
    slope = np.gradient(current, gate).max()
    cox = bsim3.EPS_OX / p["TOX"]
    p["U0"] = float(np.clip(1e4 * slope * data.length / (data.width * cox * data.vds.min()), 20, 2000))
    return p


def solve(datasets, params, names, temp_c, evaluations, rounds=0, masks=None):
    """lmfit least squares over the bounds; each further round weighs the worst points up.

    The round with the least worst share over the points fitted is kept. masks, one a
    dataset, limit a stage to part of the fit grid.
    """
    masks = masks or [np.ones(len(d.ids), bool) for d in datasets]
    start = lmfit.Parameters()
    for n in names:
        _, low, high, scale = RANGES[n]
        value = float(np.clip(params[n], low, high))
        start.add(n, value=value / scale, min=low / scale, max=high / scale)

    def unpack(values):
        p = dict(params)
        p.update({n: values[n] * RANGES[n][3] for n in names})
        return p

    def shares(values):
        return np.concatenate([d.residual(unpack(values), temp_c)[m] for d, m in zip(datasets, masks)])

    weight = np.ones(len(shares(start.valuesdict())))
    best, best_worst, current, evaluations_used = None, np.inf, start, 0
    for _ in range(1 + rounds):
        result = lmfit.minimize(lambda q, w=weight: shares(q.valuesdict()) * w, current,
                                method="least_squares", max_nfev=evaluations)
        if not result.success and result.nfev < evaluations:
            raise FitError(f"least squares stopped: {result.message}")
        evaluations_used += result.nfev
        current = result.params
        share = np.abs(shares(current.valuesdict()))
        if share.max() < best_worst:
            best, best_worst = current, share.max()
        weight = weight * np.sqrt(share / np.sqrt(np.mean(share ** 2)) + 0.3)
    share = np.abs(shares(best.valuesdict()))
    return unpack(best.valuesdict()), {"worst_share": float(share.max()),
                                       "rms_share": float(np.sqrt(np.mean(share ** 2))),
                                       "evaluations": int(evaluations_used)}


def series_threshold(datasets, temp_c):
    """DVT0, DVT1, ETA0 and DSUB from the constant-current threshold of the length series.

    The threshold at the lowest and highest Vds (Vbs = 0) of each length is matched by the
    model's own threshold equation, which sets roll-off and DIBL against the characteristic length.
    """
    rows = []
    for data in datasets:
        target = np.log(accuracy.THRESHOLD_CURRENT * data.width / data.length)
        for vds in (data.vds.min(), data.vds.max()):
            at = (data.vds == vds) & (data.vbs == 0)
            order = np.argsort(data.vgs[at])
            gate = np.interp(target, np.log(np.maximum(data.ids[at][order], 1e-30)), data.vgs[at][order])
            rows.append((data.length, vds, gate))
    rows = np.array(rows)
    base = start_values(datasets[0], temp_c)
    names = SERIES
    lows = np.array([RANGES[n][1] for n in names])
    highs = np.array([RANGES[n][2] for n in names])
    proc = bsim3.Process(base, temp_c)

    def residual(x):
        p = dict(base)
        p.update(dict(zip(names, x)))
        vth = bsim3.threshold(p, proc, SERIES_WIDTH, rows[:, 0], rows[:, 1], 0.0)[0]
        return vth - rows[:, 2]

    start = np.clip([base[n] for n in names], lows + 1e-9, highs - 1e-9)
    result = least_squares(residual, start, bounds=(lows, highs), x_scale=[RANGES[n][3] for n in names])
    return dict(zip(names, result.x)), float(np.max(np.abs(result.fun)))


def fit_kind(tables, vdd, temp_c, mapper=map, progress=None):
    """Parameters of every geometry of one device kind, each geometry its own bin.

    Roll-off and DIBL length terms come from the length series at W = 1 um first; each
    geometry then fits its own bin with those held, in two stages. mapper may be a process
    pool's map; each geometry's fit is independent of the others. progress, when given, is
    called with each geometry's key as its fit comes back.
    """
    datasets = {}
    for key, table in tables.items():
        width, length = geometry_of(key)
        datasets[key] = Data(table, width, length, vdd)
    series = [d for d in datasets.values() if np.isclose(d.width, SERIES_WIDTH)]
    if len(series) < 3:
        raise FitError(f"the length series has {len(series)} geometries, at least 3 are needed")
    shared, series_error = series_threshold(series, temp_c)
    keys = sorted(datasets)
    fitted = mapper(fit_geometry, [datasets[k] for k in keys], [shared] * len(keys), [temp_c] * len(keys))
    result = {}
    for key, (params, record) in zip(keys, fitted):
        record["series_threshold_error_mv"] = 1e3 * series_error
        record["switched_off"] = sorted(SWITCHED_OFF)
        result[key] = {"params": params, "width": datasets[key].width, "length": datasets[key].length,
                       "record": record}
        if progress:
            progress(key)
    return result


def fit_geometry(data, shared, temp_c):
    """One bin: the drive stage, then every bin parameter with the worst points weighed up.

    The length series' roll-off terms (shared) are reported, not used: with one VTH0 for every
    length they cannot follow the kit's reverse short-channel effect (the NMOS threshold rises
    towards short lengths), their fit ends on the bounds, and each bin carries its own VTH0
    and ETA0 instead.
    """
    start = start_values(data, temp_c)
    start, first = solve([data], start, DRIVE_STAGE, temp_c, STAGE_EVALUATIONS)
    params, record = solve([data], start, BIN, temp_c, BIN_EVALUATIONS, REWEIGHTS)
    record["drive_stage"] = first
    return params, record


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
