import numpy as np

from epred.device import accuracy, bsim3, fit, guards, sweep

SWING_DECADES = (1.5, 0.5)       # the swing decade, in decades under the constant current
SLOPE_STEP = 1e-3                # V, the drain step of the output-conductance count
SLOPE_FLOOR = 1e-15              # A, a fall in current smaller than this is rounding
COLUMNS = ("vgs", "vds", "vbs", "ids")
SHORT_CHANNEL_HEADER = ["geometry", "length_um", "kit_vth_low_drain_v", "epred_vth_low_drain_v", "vth_error_mv",
                        "kit_rolloff_mv", "epred_rolloff_mv", "rolloff_error_mv", "kit_dibl_mv", "epred_dibl_mv",
                        "dibl_error_mv"]
SWING_HEADER = ["geometry", "kit_swing_low_drain_mv_dec", "epred_swing_low_drain_mv_dec", "kit_swing_vdd_mv_dec",
                "epred_swing_vdd_mv_dec", "kit_ioff_a", "epred_ioff_a", "ioff_ratio"]
RAIL_HEADER = ["points", "worst_above_pct", "above_vgs", "above_vds", "above_vbs", "worst_below_pct_idsat",
               "below_vgs", "below_vds", "below_vbs"]
RANGE_HEADER = ["parameter", "value", "range", "verdict"]
SLOPE_GUARD = "dId/dVds negative"

# Parameters outside the check's range that stand for a reason
REASONS = {
    "CDSCD": "below zero the swing falls with drain voltage as the kit's does; the n guard holds n at 1 or "
             "more, and ngspice checks the sign only with paramChk set",
}


class ReportError(RuntimeError):
    pass


# TABLES

def checked(table, what):
    """The four columns of a table as float arrays; a missing, empty, uneven or non-finite one stops."""
    for name in COLUMNS:
        if name not in table or len(table[name]) == 0:
            raise ReportError(f"{what}: the table has no {name}")
    columns = {name: np.asarray(table[name], float) for name in COLUMNS}
    sizes = {len(values) for values in columns.values()}
    if len(sizes) != 1:
        raise ReportError(f"{what}: the columns have unequal lengths {sorted(sizes)}")
    for name, values in columns.items():
        bad = int(np.sum(~np.isfinite(values)))
        if bad:
            raise ReportError(f"{what}: {name} is not a finite number at {bad} points")
    return columns


def model_current(params, width, length, table, temp_c, what):
    """The equations' current at every point of a table; a point without a finite current stops."""
    with np.errstate(all="ignore"):
        ids = bsim3.drain_current(params, width, length, table["vgs"], table["vds"], table["vbs"], temp_c)
    ids = np.broadcast_to(np.asarray(ids, float), table["vgs"].shape)
    bad = int(np.sum(~np.isfinite(ids)))
    if bad:
        raise ReportError(f"{what}: the model gives no finite current at {bad} points")
    return ids


def entry_of(params, key):
    if key not in params:
        raise ReportError(f"{key}: swept but not fitted")
    return params[key]


# SWING SWEEP

def drains(table, what):
    """The two drain voltages of a swing sweep: SWING_DRAIN and one above it, at Vbs = 0 throughout."""
    if np.any(table["vbs"] != 0):
        raise ReportError(f"{what}: the swing sweep has points at Vbs other than 0")
    found = np.unique(np.round(table["vds"], 9))
    if len(found) != 2 or not np.isclose(found[0], sweep.SWING_DRAIN) or found[1] <= found[0]:
        raise ReportError(f"{what}: the swing sweep has drain voltages {', '.join(f'{v:g}' for v in found)}, "
                          f"not {sweep.SWING_DRAIN:g} V and one above it")
    return found


def crossings(table, width, length, decades, what):
    """Gate voltage by drain voltage where |Id| crosses the constant current times 10^-decades.

    The current is scaled by 10^decades and handed to accuracy.threshold, so that every level
    is found by the one interpolation in log current that the gate uses.
    """
    table = checked(table, what)
    found = drains(table, what)
    scaled = dict(table, ids=table["ids"] * 10.0 ** decades)
    try:
        gate = accuracy.threshold(scaled, width, length)
    except accuracy.AccuracyError as error:
        raise ReportError(f"{what}, {decades:g} decades under the constant current: {error}") from None
    return {float(v): float(gate[np.isclose(table["vds"], v, rtol=0, atol=1e-9)][0]) for v in found}


def thresholds(swing_table, width, length, what="swing sweep"):
    """Constant-current threshold by drain voltage of a swing sweep: {Vds: Vth}, both in V."""
    return crossings(swing_table, width, length, 0.0, what)


def swings(swing_table, width, length, what="swing sweep"):
    """Subthreshold swing in mV per decade by drain voltage, over the decade centred one decade
    under the constant current."""
    low, high = (crossings(swing_table, width, length, d, what) for d in SWING_DECADES)
    decades = SWING_DECADES[0] - SWING_DECADES[1]
    return {v: 1e3 * (high[v] - low[v]) / decades for v in low}


def at_drains(values, vdd, what):
    """The figures at SWING_DRAIN and at VDD from a figure by drain voltage."""
    result = []
    for drain in (sweep.SWING_DRAIN, vdd):
        match = [v for k, v in values.items() if np.isclose(k, drain, rtol=0, atol=1e-9)]
        if not match:
            raise ReportError(f"{what}: no swing sweep at Vds {drain:g} V")
        result.append(match[0])
    return result


def off_current(table, ids, vdd, what):
    """|Id| at Vgs = 0, Vds = VDD and Vbs = 0."""
    at = np.isclose(table["vgs"], 0.0, rtol=0, atol=1e-9) & np.isclose(table["vds"], vdd) & (table["vbs"] == 0)
    if at.sum() != 1:
        raise ReportError(f"{what}: the swing sweep has {int(at.sum())} points at Vgs = 0, Vds = VDD, Vbs = 0")
    return float(abs(ids[at][0]))


def with_model(table, entry, temp_c, what):
    """A swing table of the model's currents at the table's bias points."""
    table = checked(table, what)
    ids = model_current(entry["params"], entry["width"], entry["length"], table, temp_c, what)
    return dict(table, ids=ids)


def short_channel(swing_tables, params, vdd, temp_c, kind):
    """Threshold, roll-off and DIBL of the length series (width STUDY_WIDTH), kit beside EPRED.

    params are the fitted sets by geometry key. Roll-off is the longest length's threshold at
    SWING_DRAIN less this length's, positive where the threshold falls at short length; DIBL
    is the threshold at SWING_DRAIN less the one at VDD. Rows follow SHORT_CHANNEL_HEADER,
    shortest length first; errors are EPRED less kit.
    """
    series = []
    for key in sorted(swing_tables):
        width, length = fit.geometry_of(key)
        if key.startswith(f"{kind}_") and np.isclose(width, sweep.STUDY_WIDTH):
            series.append((length, key))
    if len(series) < 2:
        raise ReportError(f"the {kind} swing sweeps hold {len(series)} geometries of the length series, "
                          "at least 2 are needed")
    figures = {}
    for length, key in sorted(series):
        entry = entry_of(params, key)
        kit = thresholds(swing_tables[key], entry["width"], entry["length"], f"{key} kit")
        model = thresholds(with_model(swing_tables[key], entry, temp_c, f"{key} EPRED"), entry["width"],
                           entry["length"], f"{key} EPRED")
        figures[key] = (entry["length"], at_drains(kit, vdd, key), at_drains(model, vdd, key))
    longest = max(series)[1]
    _, kit_long, model_long = figures[longest]
    rows = []
    for _, key in sorted(series):
        length, (kit_low, kit_high), (model_low, model_high) = figures[key]
        kit_rolloff, model_rolloff = 1e3 * (kit_long[0] - kit_low), 1e3 * (model_long[0] - model_low)
        kit_dibl, model_dibl = 1e3 * (kit_low - kit_high), 1e3 * (model_low - model_high)
        rows.append([key, 1e6 * length, kit_low, model_low, 1e3 * (model_low - kit_low),
                     kit_rolloff, model_rolloff, model_rolloff - kit_rolloff,
                     kit_dibl, model_dibl, model_dibl - kit_dibl])
    return rows


def swing_and_leakage(swing_tables, params, vdd, temp_c):
    """Swing at SWING_DRAIN and at VDD and the off current at VDD of every geometry, kit beside
    EPRED, the kit's and the model's curves read by the same code. Rows follow SWING_HEADER."""
    rows = []
    for key in sorted(swing_tables):
        entry = entry_of(params, key)
        table = checked(swing_tables[key], f"{key} kit")
        model = with_model(table, entry, temp_c, f"{key} EPRED")
        kit_swing = at_drains(swings(table, entry["width"], entry["length"], f"{key} kit"), vdd, key)
        model_swing = at_drains(swings(model, entry["width"], entry["length"], f"{key} EPRED"), vdd, key)
        kit_off = off_current(table, table["ids"], vdd, f"{key} kit")
        model_off = off_current(model, model["ids"], vdd, f"{key} EPRED")
        if kit_off == 0.0:
            raise ReportError(f"{key}: the kit's off current is zero")
        rows.append([key, kit_swing[0], model_swing[0], kit_swing[1], model_swing[1], kit_off, model_off,
                     model_off / kit_off])
    return rows


# I-V SWEEP

def rail_errors(iv_table, params, width, length, vdd, temp_c):
    """The model against PSP on the points past the rails only, reported and never gated: the
    device bound applies within the rails.

    Above the constant current the error is relative, below it a share of Idsat. One row, after
    RAIL_HEADER: the point count, then each worst error in % with its Vgs, Vds and Vbs.
    """
    table = checked(iv_table, "I-V sweep")
    past = sweep.rail(table, vdd)
    if not past.any():
        raise ReportError("I-V sweep: no points past the rails")
    saturation = accuracy.idsat(table, vdd)
    psp = table["ids"][past]
    model = model_current(params, width, length, {k: v[past] for k, v in table.items()}, temp_c,
                          "I-V sweep past the rails")
    above = np.abs(psp) > accuracy.THRESHOLD_CURRENT * width / length
    if not above.any() or above.all():
        raise ReportError("I-V sweep: the points past the rails lie on one side of the constant current only")
    gap = np.abs(model - psp)
    row = [int(past.sum())]
    for values, mask in ((gap / np.where(above, np.abs(psp), 1.0), above), (gap / saturation, ~above)):
        value, k = accuracy.worst_point(values, mask)
        row += [100 * value] + [float(table[name][past][k]) for name in ("vgs", "vds", "vbs")]
    return row


def guard_counts(iv_table, params, width, length, vdd, temp_c):
    """Points of the whole swept box, rails included, past each guard, and points where the
    model's current falls as the drain voltage rises by SLOPE_STEP (Vds >= 0 only).

    Returns {guard name: count} in the order of guards.GUARDS, SLOPE_GUARD last. vdd is not
    needed, since every point counts, and is taken for a call like rail_errors'.
    """
    table = checked(iv_table, "I-V sweep")
    with np.errstate(all="ignore"):
        terms = bsim3.drain_terms(params, width, length, table["vgs"], table["vds"], table["vbs"], temp_c)
    if not np.all(np.isfinite(terms["ids"])):
        raise ReportError(f"I-V sweep: the model gives no finite current at "
                          f"{int(np.sum(~np.isfinite(terms['ids'])))} points")
    counts = {}
    for name, values in guards.violations(terms).items():
        values = np.broadcast_to(values, table["vgs"].shape)
        if not np.all(np.isfinite(values)):
            raise ReportError(f"I-V sweep: the guard {name} is not a finite number at "
                              f"{int(np.sum(~np.isfinite(values)))} points")
        counts[name] = int(np.sum(values > 0))
    forward = table["vds"] >= 0
    near = {k: v[forward] for k, v in table.items()}
    base = model_current(params, width, length, near, temp_c, "I-V sweep")
    stepped = model_current(params, width, length, dict(near, vds=near["vds"] + SLOPE_STEP), temp_c,
                            f"I-V sweep {SLOPE_STEP * 1e3:g} mV up in Vds")
    counts[SLOPE_GUARD] = int(np.sum(stepped - base < -SLOPE_FLOOR))
    return counts


# PARAMETER RANGES
# ngspice's BSIM3v3.2 parameter check (b3v32check.c): the range past which its Warning lines
# warn, as a test that holds inside, and the test past which its Fatal lines stop the run
# (None where it only warns). Weff and Leff are W - 2 WINT and L - 2 LINT.

CHECKS = [
    ("NLX", ">= 0 (stops below -Leff)", lambda v, w, l: v >= 0, lambda v, w, l: v < -l),
    ("TOX", ">= 1e-9 (stops at 0 or below)", lambda v, w, l: v >= 1e-9, lambda v, w, l: v <= 0),
    ("NCH", "(1e15, 1e21) (stops at 0 or below)", lambda v, w, l: 1e15 < v < 1e21, lambda v, w, l: v <= 0),
    ("DVT0", ">= 0", lambda v, w, l: v >= 0, None),
    ("DVT1", ">= 0", lambda v, w, l: v >= 0, lambda v, w, l: v < 0),
    ("DVT1W", ">= 0", lambda v, w, l: v >= 0, lambda v, w, l: v < 0),
    ("DSUB", ">= 0", lambda v, w, l: v >= 0, lambda v, w, l: v < 0),
    ("NFACTOR", ">= 0", lambda v, w, l: v >= 0, None),
    ("CDSC", ">= 0", lambda v, w, l: v >= 0, None),
    ("CDSCD", ">= 0", lambda v, w, l: v >= 0, None),
    ("ETA0", ">= 0", lambda v, w, l: v >= 0, None),
    ("A2", "[0.01, 1] (set to the nearer end outside)", lambda v, w, l: 0.01 <= v <= 1, None),
    ("RDSW", ">= 0 (set to 0 below)", lambda v, w, l: v >= 0, None),
    ("VSAT", ">= 1e3 (stops at 0 or below)", lambda v, w, l: v >= 1e3, lambda v, w, l: v <= 0),
    ("PDIBLC1", ">= 0", lambda v, w, l: v >= 0, None),
    ("PDIBLC2", ">= 0", lambda v, w, l: v >= 0, None),
    ("PCLM", "> 0", lambda v, w, l: v > 0, lambda v, w, l: v <= 0),
    ("DROUT", ">= 0", lambda v, w, l: v >= 0, lambda v, w, l: v < 0),
    ("DELTA", ">= 0", lambda v, w, l: v >= 0, lambda v, w, l: v < 0),
    ("PSCBE2", "> 0", lambda v, w, l: v > 0, None),
    ("W0", "1e-6 / |W0 + Weff| <= 10 (stops at W0 = -Weff)",
     lambda v, w, l: v + w != 0 and abs(1e-6 / (v + w)) <= 10, lambda v, w, l: v + w == 0),
]


def parameter_ranges(params, width, length):
    """One parameter set against the ranges of ngspice's BSIM3v3.2 check, at the drawn width and
    length of its geometry (W0 is judged with Weff, NLX with Leff).

    Returns rows after RANGE_HEADER and the problems: each parameter outside its range that
    REASONS gives no reason for.
    """
    weff, leff = bsim3.effective_size(params, width, length)
    rows, problems = [], []
    for name, text, inside, stops in CHECKS:
        if name not in params:
            raise ReportError(f"the parameter set has no {name}")
        value = params[name]
        if not np.isfinite(value):
            raise ReportError(f"{name} is {value!r}, not a finite number")
        holds = bool(inside(value, weff, leff))
        rows.append([name, value, text, "inside" if holds else "outside"])
        if not holds and name not in REASONS:
            action = "stops" if stops is not None and stops(value, weff, leff) else "warns"
            problems.append(f"{name} = {value:g} lies outside {text}; ngspice's BSIM3v3.2 check {action}")
    return rows, problems
