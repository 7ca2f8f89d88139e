import numpy as np
import pytest

from epred.device import accuracy, bsim3, report, sweep

from test_device_fit import TEMP, VDD, reference_params

GATES = np.arange(sweep.BAND_STEPS + 1) * VDD / sweep.BAND_STEPS
SHORT, LONG = "n_w1p000_l0p130_ng1", "n_w1p000_l2p000_ng1"


def swing_table(current, width, length):
    """A swing sweep: Vbs = 0, gate steps of VDD/240 at SWING_DRAIN and VDD."""
    vgs, vds = (a.ravel() for a in np.meshgrid(GATES, sweep.swing_drains(VDD), indexing="ij"))
    vbs = np.zeros(len(vgs))
    return {"vgs": vgs, "vds": vds, "vbs": vbs, "ids": current(width, length, vgs, vds, vbs)}


def exponential(params, width, length, vgs, vds, vbs, temp_c=TEMP):
    """Id = I0 10^((Vgs - V1) / S), I0 the constant current: V1 is the threshold at SWING_DRAIN,
    and it falls by DIBL at VDD. Stands in for the equations, params being V1, DIBL and S."""
    v1 = params["V1"] - params["DIBL"] * (np.asarray(vds) > sweep.SWING_DRAIN + 1e-9)
    return accuracy.THRESHOLD_CURRENT * width / length * 10.0 ** ((np.asarray(vgs) - v1) / params["S"])


def synthetic(monkeypatch, sets):
    """Swing tables and entries of exponential curves by key; the model is the same curve."""
    monkeypatch.setattr(report.bsim3, "drain_current", exponential)
    tables, entries = {}, {}
    for key, params in sets.items():
        width, length = report.fit.geometry_of(key)
        tables[key] = swing_table(lambda *a: exponential(params, *a), width, length)
        entries[key] = {"params": params, "width": width, "length": length}
    return tables, entries


def equations(width, length, vgs, vds, vbs):
    return bsim3.drain_current(reference_params(), width, length, vgs, vds, vbs, TEMP)


def own_sweeps():
    """Swing tables and entries of the length series from the equations with the reference set."""
    tables, entries = {}, {}
    for key in (SHORT, "n_w1p000_l0p500_ng1", LONG):
        width, length = report.fit.geometry_of(key)
        tables[key] = swing_table(equations, width, length)
        entries[key] = {"params": reference_params(), "width": width, "length": length}
    return tables, entries


def rail_table():
    """A box from 0.2 V under each rail to 0.2 V over it at forward, zero and reverse body bias."""
    values = np.arange(-4, 29) * 0.05
    vgs, vds, vbs = (a.ravel() for a in np.meshgrid(values, values, np.array([0.2, 0.0, -0.6]), indexing="ij"))
    return {"vgs": vgs, "vds": vds, "vbs": vbs, "ids": equations(1e-6, 0.5e-6, vgs, vds, vbs)}


def rails(table, params=None):
    return dict(zip(report.RAIL_HEADER, report.rail_errors(table, params or reference_params(), 1e-6, 0.5e-6,
                                                           VDD, TEMP)))


# HAND CALCULATIONS

def test_swing_and_off_current_of_an_exponential_curve(monkeypatch):
    params = {"V1": 0.4, "DIBL": 0.03, "S": 0.08}
    tables, entries = synthetic(monkeypatch, {SHORT: params})
    row = dict(zip(report.SWING_HEADER, report.swing_and_leakage(tables, entries, VDD, TEMP)[0]))
    for name in ("kit_swing_low_drain_mv_dec", "epred_swing_low_drain_mv_dec", "kit_swing_vdd_mv_dec"):
        assert row[name] == pytest.approx(80.0, abs=0.5)
    off = exponential(params, 1e-6, 0.13e-6, 0.0, VDD, 0.0)
    assert row["kit_ioff_a"] == off and row["ioff_ratio"] == 1.0


@pytest.mark.parametrize("dibl", [0.03, -0.03])
def test_dibl_is_the_threshold_at_low_drain_less_the_one_at_vdd(monkeypatch, dibl):
    tables, entries = synthetic(monkeypatch, {SHORT: {"V1": 0.40, "DIBL": dibl, "S": 0.08},
                                              LONG: {"V1": 0.45, "DIBL": 0.0, "S": 0.08}})
    assert report.thresholds(tables[SHORT], 1e-6, 0.13e-6) == pytest.approx({0.05: 0.40, VDD: 0.40 - dibl})
    rows = {r[0]: dict(zip(report.SHORT_CHANNEL_HEADER, r))
            for r in report.short_channel(tables, entries, VDD, TEMP, "n")}
    assert rows[SHORT]["kit_dibl_mv"] == pytest.approx(1e3 * dibl, abs=1e-6)
    # the longer device has the higher threshold: the roll-off at the short one is positive
    assert rows[SHORT]["kit_rolloff_mv"] == pytest.approx(50.0, abs=1e-6)
    assert rows[LONG]["kit_rolloff_mv"] == 0.0 and rows[LONG]["length_um"] == pytest.approx(2.0)
    assert all(rows[k][n] == pytest.approx(0.0, abs=1e-9) for k in rows
               for n in ("vth_error_mv", "rolloff_error_mv", "dibl_error_mv"))


# THE MODEL AGAINST ITS OWN SWEEPS

def test_the_equations_against_their_own_sweeps_show_no_error():
    tables, entries = own_sweeps()
    for row in report.short_channel(tables, entries, VDD, TEMP, "n"):
        assert row[2] == pytest.approx(row[3], abs=1e-12) and max(map(abs, row[4::3])) < 1e-9
    for row in report.swing_and_leakage(tables, entries, VDD, TEMP):
        assert row[1:5:2] == pytest.approx(row[2:6:2], rel=1e-9) and row[7] == pytest.approx(1.0, rel=1e-12)
    figures = rails(rail_table())
    assert figures["points"] == int(sweep.rail(rail_table(), VDD).sum())
    assert figures["worst_above_pct"] < 1e-9 and figures["worst_below_pct_idsat"] < 1e-9


@pytest.mark.parametrize("order", [(0.02, 0.04), (0.04, 0.02)])
def test_rail_errors_report_the_greater_error_in_either_order(order):
    table = rail_table()
    past = sweep.rail(table, VDD) & (np.abs(table["ids"]) > accuracy.THRESHOLD_CURRENT * 2)
    first, second = np.flatnonzero(past)[[3, 300]]
    for index, error in zip((first, second), order):
        table["ids"][index] /= 1 + error
    worst = first if order[0] > order[1] else second
    figures = rails(table)
    assert figures["worst_above_pct"] == pytest.approx(100 * max(order), rel=1e-6)
    assert (figures["above_vgs"], figures["above_vds"], figures["above_vbs"]) == \
        (table["vgs"][worst], table["vds"][worst], table["vbs"][worst])


# GUARDS AND RANGES

def test_guard_counts_of_a_bent_mobility_and_of_a_clean_set():
    table = rail_table()
    clean = report.guard_counts(table, reference_params(), 1e-6, 0.5e-6, VDD, TEMP)
    assert list(clean)[-1] == report.SLOPE_GUARD and set(clean.values()) == {0}
    bent = report.guard_counts(table, dict(reference_params(), UA=-1e-8, MOBMOD=2), 1e-6, 0.5e-6, VDD, TEMP)
    assert bent["mobility denominator bent"] > 0


def test_a_current_falling_with_drain_voltage_is_counted(monkeypatch):
    table = rail_table()
    monkeypatch.setattr(report.bsim3, "drain_current", lambda p, w, l, vgs, vds, vbs, t: -1e-6 * vds)
    counts = report.guard_counts(table, reference_params(), 1e-6, 0.5e-6, VDD, TEMP)
    assert counts[report.SLOPE_GUARD] == int(np.sum(table["vds"] >= 0))


@pytest.mark.parametrize("name, value, inside", [("CDSC", -1e-9, False), ("CDSC", 0.0, True),
                                                 ("A2", 0.0099, False), ("A2", 0.01, True)])
def test_parameter_range_on_either_side_of_its_limit(name, value, inside):
    rows, problems = report.parameter_ranges(dict(reference_params(), **{name: value}), 1e-6, 0.5e-6)
    assert [r[3] for r in rows if r[0] == name] == ["inside" if inside else "outside"]
    assert [p.split(" =")[0] for p in problems] == ([] if inside else [name])


def test_a_reason_clears_a_parameter_outside_its_range(monkeypatch):
    monkeypatch.setitem(report.REASONS, "PSCBE2", "switched off")
    rows, problems = report.parameter_ranges(dict(reference_params(), PSCBE2=0.0), 1e-6, 0.5e-6)
    assert ["PSCBE2", 0.0, "> 0", "outside"] in rows and problems == []


def test_nlx_below_minus_leff_stops_and_a_narrow_w0_warns():
    _, problems = report.parameter_ranges(dict(reference_params(), NLX=-1e-6, W0=-0.95e-6), 1e-6, 0.5e-6)
    assert problems[0].startswith("NLX") and problems[0].endswith("stops")
    assert problems[1].startswith("W0") and problems[1].endswith("warns")


# REFUSALS

def test_missing_column_drain_voltage_and_garbled_input_fail():
    tables, entries = own_sweeps()
    without_ids = {k: v for k, v in tables[SHORT].items() if k != "ids"}
    with pytest.raises(report.ReportError, match="no ids"):
        report.thresholds(without_ids, 1e-6, 0.13e-6)
    low_only = {k: v[tables[SHORT]["vds"] < 0.1] for k, v in tables[SHORT].items()}
    with pytest.raises(report.ReportError, match="drain voltages 0.05,"):
        report.swing_and_leakage({SHORT: low_only}, entries, VDD, TEMP)
    with pytest.raises(report.ReportError, match="no swing sweep at Vds 1.3"):
        report.short_channel(tables, entries, 1.3, TEMP, "n")
    garbled = dict(tables[SHORT], ids=np.where(np.arange(len(GATES) * 2) == 7, np.nan, tables[SHORT]["ids"]))
    with pytest.raises(report.ReportError, match="ids is not a finite number at 1 points"):
        report.swing_and_leakage({SHORT: garbled}, entries, VDD, TEMP)
    with pytest.raises(report.ReportError, match="no vgs"):
        report.rail_errors({"vds": np.ones(3)}, reference_params(), 1e-6, 0.5e-6, VDD, TEMP)


def test_a_curve_without_a_crossing_and_a_model_without_current_fail():
    tables, entries = own_sweeps()
    flat = dict(tables[SHORT], ids=np.full(len(GATES) * 2, 1e-12))
    with pytest.raises(report.ReportError, match="no threshold crossing"):
        report.short_channel(dict(tables, **{SHORT: flat}), entries, VDD, TEMP, "n")
    broken = {k: dict(e, params=dict(e["params"], TOX=float("nan"))) for k, e in entries.items()}
    with pytest.raises(report.ReportError, match="no finite current"):
        report.swing_and_leakage(tables, broken, VDD, TEMP)
    with pytest.raises(report.ReportError, match="no finite current"):
        report.rail_errors(rail_table(), broken[SHORT]["params"], 1e-6, 0.5e-6, VDD, TEMP)
    with pytest.raises(report.ReportError, match="no finite current"):
        report.guard_counts(rail_table(), broken[SHORT]["params"], 1e-6, 0.5e-6, VDD, TEMP)
