import json
from types import SimpleNamespace

import numpy as np
import pytest

from epred import flow, kit
from epred.check import device as device_checks
from epred.check import step as check_step
from epred.device import accuracy, bsim3, fit, guards, report, sweep
from epred.pending import Row

from test_device_fit import LENGTH, TEMP, VDD, WIDTH, reference_params, table_from

CORNER = "typ_1p20V_25C"


def sized(width, length):
    return SimpleNamespace(width=width, length=length)


def table_of(params, width, length):
    """The fit and unseen grids of one geometry, currents from the equations."""
    values = np.arange(sweep.STEPS + 1) * VDD / sweep.STEPS
    grid = np.meshgrid(values, values, np.array(sweep.FIT_BULK + sweep.UNSEEN_BULK), indexing="ij")
    vgs, vds, vbs = (a.ravel() for a in grid)
    ids = bsim3.drain_current(params, width, length, vgs, vds, vbs, TEMP)
    return {"vgs": vgs, "vds": vds, "vbs": vbs, "ids": np.where(vds == 0, 0.0, ids)}


@pytest.fixture(scope="module")
def data():
    return fit.Data(table_from(reference_params()), WIDTH, LENGTH, VDD)


# FITTING ORDER

def test_chain_starts_at_the_short_micron_device_and_takes_the_nearest_next():
    sizes = {"w0p74_l0p13": (0.74e-6, 0.13e-6), "w1_l2": (1e-6, 2e-6), "w10_l0p13": (10e-6, 0.13e-6),
             "w1_l0p5": (1e-6, 0.5e-6), "w0p15_l0p13": (0.15e-6, 0.13e-6), "w1_l0p18": (1e-6, 0.18e-6),
             "w1_l0p13": (1e-6, 0.13e-6)}
    datasets = {key: sized(*size) for key, size in sizes.items()}

    # nearest in log width and log length, worked out from the sizes
    assert fit.chain(datasets) == ["w1_l0p13", "w0p74_l0p13", "w1_l0p18", "w1_l0p5", "w1_l2", "w0p15_l0p13",
                                   "w10_l0p13"]


def test_chain_takes_the_shortest_length_of_the_micron_width_only():
    datasets = {"narrow_short": sized(0.15e-6, 0.13e-6), "micron_long": sized(1e-6, 0.5e-6),
                "micron_mid": sized(1e-6, 0.25e-6)}
    assert fit.chain(datasets) == ["micron_mid", "micron_long", "narrow_short"]


# START OF A BIN

@pytest.mark.parametrize("good_first", [True, False])
def test_a_bin_starts_from_the_set_with_the_lower_objective(monkeypatch, data, good_first):
    good = reference_params()
    bad = dict(reference_params(), VTH0=0.40)
    own = dict(reference_params(), VTH0=0.50)
    assert fit.objective_share(data, good, TEMP) < fit.objective_share(data, bad, TEMP)
    assert fit.objective_share(data, bad, TEMP) < fit.objective_share(data, own, TEMP)

    starts = []

    def solve(datasets, params, names, temp_c, evaluations, rounds=0, masks=None, processes=1):
        if names == fit.fitted(fit.DRIVE_STAGE, False):
            return own, {}
        starts.append(params)
        return dict(params), {"worst_share": fit.RETRY_AT / 2}

    monkeypatch.setattr(fit, "start_values", lambda data, temp_c, pocket=True: reference_params())
    monkeypatch.setattr(fit, "solve", solve)
    fit.fit_bin(data, [good, bad] if good_first else [bad, good], TEMP)
    assert len(starts) == 1 and starts[0] is good


def test_a_bin_past_the_retry_share_tries_the_next_starts_and_keeps_the_best(monkeypatch, data):
    good = reference_params()
    bad = dict(reference_params(), VTH0=0.40)
    own = dict(reference_params(), VTH0=0.50)
    shares = [fit.RETRY_AT + 0.6, fit.RETRY_AT + 0.05, fit.RETRY_AT + 1.1]
    results = iter(shares)
    starts = []

    def solve(datasets, params, names, temp_c, evaluations, rounds=0, masks=None, processes=1):
        if names == fit.fitted(fit.DRIVE_STAGE, False):
            return own, {}
        starts.append(params)
        return {"from": len(starts)}, {"worst_share": next(results)}

    monkeypatch.setattr(fit, "start_values", lambda data, temp_c, pocket=True: reference_params())
    monkeypatch.setattr(fit, "solve", solve)
    params, record = fit.fit_bin(data, [bad, good], TEMP, pocket=False)
    assert starts == [good, bad, own]
    assert params == {"from": 2} and record["attempts"] == shares


# SECOND PASS

def test_second_pass_refits_bins_past_the_bound_and_keeps_the_better(monkeypatch):
    """Keys in chain order; first-pass and second-pass shares by key."""
    first = {"n_w1p000_l0p130_ng1": fit.SECOND_PASS_AT + 0.2, "n_w1p000_l0p500_ng1": fit.SECOND_PASS_AT,
             "n_w1p000_l2p000_ng1": fit.SECOND_PASS_AT + 0.3}
    second = {"n_w1p000_l0p130_ng1": fit.SECOND_PASS_AT - 0.2, "n_w1p000_l2p000_ng1": fit.SECOND_PASS_AT + 0.5}
    calls = []

    def fit_bin(data, others, temp_c, own_start=True, pocket=True, processes=1):
        key = data.key
        calls.append((key, own_start, len(others)))
        share = first[key] if own_start else second[key]
        return {"from": (key, own_start)}, {"worst_share": share, "rms_share": 0.0, "guard_penalty": 0.0,
                                            "evaluations": 1, "attempts": [share], "start_scores": [0.0]}

    def data(table, width, length, vdd):
        return SimpleNamespace(key=table, width=width, length=length)

    monkeypatch.setattr(fit, "Data", data)
    monkeypatch.setattr(fit, "fit_shared", lambda datasets, temp_c, pocket, processes=1: ({"shared": True}, {}))
    monkeypatch.setattr(fit, "worst_share", lambda data, params, temp_c: fit.BIN_AT + 1.0)
    monkeypatch.setattr(fit, "fit_bin", fit_bin)
    monkeypatch.setattr(fit, "gap_figures", lambda *args: {"passed": True})
    result = fit.fit_kind({key: key for key in first}, VDD, TEMP)

    assert calls[3:] == [("n_w1p000_l0p130_ng1", False, 2), ("n_w1p000_l2p000_ng1", False, 2)]
    short, middle, long = (result[key] for key in first)
    assert short["params"] == {"from": ("n_w1p000_l0p130_ng1", False)}
    assert short["record"]["worst_share"] == second["n_w1p000_l0p130_ng1"]
    assert "second_pass" not in middle["record"]
    assert long["params"] == {"from": ("n_w1p000_l2p000_ng1", True)}
    assert long["record"]["worst_share"] == first["n_w1p000_l2p000_ng1"]
    assert long["record"]["second_pass"] == second["n_w1p000_l2p000_ng1"]


# GAP PASS

@pytest.mark.parametrize("after", [0.6, 0.9])
def test_a_geometry_past_the_bound_on_the_gap_row_is_fitted_again_with_it(monkeypatch, after):
    """Keys in chain order. The middle one misses on the gap row; its refit on the fit points
    with the gap row scores `after` against 0.8 for its own set there, and is kept only if lower."""
    keys = ["n_w1p000_l0p130_ng1", "n_w1p000_l0p500_ng1", "n_w1p000_l2p000_ng1"]
    missing = "n_w1p000_l0p500_ng1"
    calls = []

    def data(table, width, length, vdd, gap=False):
        return SimpleNamespace(key=table, width=width, length=length, gap=gap)

    def fit_bin(data, others, temp_c, own_start=True, pocket=True, processes=1):
        calls.append((data.key, data.gap, [o.get("from") for o in others]))
        share = after if data.gap else 0.5
        return {"from": (data.key, data.gap)}, {"worst_share": share, "rms_share": 0.1, "guard_penalty": 0.0,
                                                 "evaluations": 7, "attempts": [share], "start_scores": [0.2]}

    def gap_figures(table, params, width, length, vdd, temp_c):
        passed = table != missing
        return {"passed": passed, "worst_above_pct": 4.0 if passed else 5.3, "worst_below_pct_idsat": 0.01}

    def worst_share(data, params, temp_c):
        if not getattr(data, "gap", False):
            return fit.BIN_AT + 1.0          # every geometry gets a bin of its own
        assert params == {"from": (data.key, False)}
        return 0.8

    monkeypatch.setattr(fit, "Data", data)
    monkeypatch.setattr(fit, "fit_shared", lambda datasets, temp_c, pocket, processes=1: ({"shared": True}, {}))
    monkeypatch.setattr(fit, "worst_share", worst_share)
    monkeypatch.setattr(fit, "fit_bin", fit_bin)
    monkeypatch.setattr(fit, "gap_figures", gap_figures)
    result = fit.fit_kind({key: key for key in keys}, VDD, TEMP)

    # its own set first, then every other bin in chain order; no other geometry is fitted again
    assert calls[3:] == [(missing, True, [(missing, False), (keys[0], False), (keys[2], False)])]
    record = result[missing]["record"]
    assert record["gap_pass"] == {"missed_above_pct": 5.3, "missed_below_pct_idsat": 0.01, "worst_share_before": 0.8,
                                  "worst_share": after, "kept": after < 0.8}
    if after < 0.8:
        assert result[missing]["params"] == {"from": (missing, True)}
        assert record["worst_share"] == after and record["evaluations"] == 7
    else:
        assert result[missing]["params"] == {"from": (missing, False)}
        assert record["worst_share"] == 0.5
    for key in (keys[0], keys[2]):
        assert "gap_pass" not in result[key]["record"]
        assert result[key]["params"] == {"from": (key, False)}


def test_a_geometry_of_the_shared_set_past_the_bound_on_the_gap_row_gets_a_bin(monkeypatch):
    keys = ["n_w1p000_l0p130_ng1", "n_w1p000_l0p500_ng1", "n_w1p000_l2p000_ng1"]

    def fit_bin(data, others, temp_c, own_start=True, pocket=True, processes=1):
        return {"from": data.key}, {"worst_share": 0.4, "rms_share": 0.1, "guard_penalty": 0.0, "evaluations": 3,
                                    "attempts": [0.4], "start_scores": [0.2]}

    monkeypatch.setattr(fit, "Data", lambda table, width, length, vdd, gap=False: SimpleNamespace(
        key=table, width=width, length=length, gap=gap))
    monkeypatch.setattr(fit, "fit_shared", lambda datasets, temp_c, pocket, processes=1: ({"shared": True}, {}))
    monkeypatch.setattr(fit, "worst_share", lambda data, params, temp_c: 0.9 if data.gap else 0.5)
    monkeypatch.setattr(fit, "fit_bin", fit_bin)
    monkeypatch.setattr(fit, "gap_figures", lambda table, *args: {"passed": table != keys[1], "worst_above_pct": 6.0,
                                                                 "worst_below_pct_idsat": 0.0})
    result = fit.fit_kind({key: key for key in keys}, VDD, TEMP)
    assert [result[k]["record"]["bin"] for k in keys] == ["shared", keys[1], "shared"]
    assert result[keys[1]]["params"] == {"from": keys[1]}


# POCKET SHIFT

def test_the_pocket_terms_are_fitted_for_the_nmos_only(data):
    assert set(fit.POCKET) <= set(fit.fitted(fit.BIN, True))
    assert not set(fit.POCKET) & set(fit.fitted(fit.BIN, False))
    assert set(fit.fitted(fit.BIN, False)) | set(fit.POCKET) == set(fit.BIN)
    assert fit.start_values(data, TEMP, pocket=False)["DITS0"] == 0.0
    assert fit.start_values(data, TEMP)["DITS0"] == fit.RANGES["DITS0"][0] > 0.0


@pytest.mark.parametrize("kind, pocket", [("n", True), ("p", False)])
def test_a_kind_passes_its_pocket_choice_to_every_stage(monkeypatch, kind, pocket):
    seen = []

    def fit_shared(datasets, temp_c, pocket, processes=1):
        seen.append(pocket)
        return {"shared": True}, {}

    def fit_bin(data, others, temp_c, own_start=True, pocket=True, processes=1):
        seen.append(pocket)
        return {}, {"worst_share": 0.5}

    monkeypatch.setattr(fit, "Data", lambda table, width, length, vdd: SimpleNamespace(width=width, length=length))
    monkeypatch.setattr(fit, "fit_shared", fit_shared)
    monkeypatch.setattr(fit, "worst_share", lambda data, params, temp_c: fit.BIN_AT + 1.0)
    monkeypatch.setattr(fit, "fit_bin", fit_bin)
    monkeypatch.setattr(fit, "gap_figures", lambda *args: {"passed": True})
    keys = [f"{kind}_w1p000_l{length}_ng1" for length in ("0p130", "0p500", "2p000")]
    fit.fit_kind({key: None for key in keys}, VDD, TEMP)
    assert seen == [pocket] * 4


@pytest.mark.parametrize("without, shifted, tries", [(fit.RETRY_AT - 0.01, fit.RETRY_AT - 0.3, 1),
                                                      (fit.RETRY_AT + 0.01, fit.RETRY_AT - 0.3, 2),
                                                      (fit.RETRY_AT + 0.3, fit.RETRY_AT + 0.2, fit.ATTEMPTS)])
def test_a_bin_tries_the_pocket_shift_only_past_the_retry_share(monkeypatch, data, without, shifted, tries):
    calls = []

    def solve(datasets, params, names, temp_c, evaluations, rounds=0, masks=None, processes=1):
        if names == fit.fitted(fit.DRIVE_STAGE, False):
            return dict(reference_params()), {}
        pocket = "DITS0" in names
        calls.append((pocket, params["DITS0"]))
        return {"pocket": pocket}, {"worst_share": shifted if pocket else without}

    monkeypatch.setattr(fit, "solve", solve)
    others = [dict(reference_params(), DITS0=0.03, VTH0=0.35 + 0.01 * k) for k in range(fit.ATTEMPTS)]
    params, record = fit.fit_bin(data, others, TEMP)
    assert len(calls) == tries
    assert [pocket for pocket, _ in calls] == [False, True] * (tries // 2) + [False] * (tries % 2)
    assert all(dits == 0.0 for pocket, dits in calls if not pocket)
    assert all(dits > 0.0 for pocket, dits in calls if pocket)
    assert params == {"pocket": tries > 1 and shifted < without}


# BATCH

def test_batch_residual_is_each_datasets_own_residual_in_turn():
    first = fit.Data(table_of(reference_params(), 1e-6, 0.5e-6), 1e-6, 0.5e-6, VDD)
    second = fit.Data(table_of(reference_params(), 0.74e-6, 0.13e-6), 0.74e-6, 0.13e-6, VDD)
    moved = dict(reference_params(), VTH0=0.37, U0=320.0)

    joined = fit.Batch([first, second]).residual(moved, TEMP)
    own = np.concatenate([first.residual(moved, TEMP), second.residual(moved, TEMP)])
    assert np.abs(own).max() > 0.1
    assert joined == pytest.approx(own, rel=1e-12, abs=1e-15)

    masks = [np.arange(len(first.ids)) % 3 == 0, np.arange(len(second.ids)) % 2 == 1]
    sampled = fit.Batch([first, second], masks).residual(moved, TEMP)
    own = np.concatenate([first.residual(moved, TEMP)[masks[0]], second.residual(moved, TEMP)[masks[1]]])
    assert sampled == pytest.approx(own, rel=1e-12, abs=1e-15)


def test_an_exact_fit_survives_the_reweighting_rounds(data):
    params, record = fit.solve([data], reference_params(), ["VTH0", "U0"], TEMP, 50, rounds=1)
    assert params["VTH0"] == pytest.approx(0.35) and record["worst_share"] < 1e-9


# GUARDS

def clean_terms(points):
    terms = bsim3.drain_terms(reference_params(), WIDTH, LENGTH, np.full(points, 0.8), np.full(points, 0.6),
                              np.zeros(points), TEMP)
    assert all((values <= 0).all() for values in guards.violations(terms).values())
    return terms


@pytest.mark.parametrize("name, term, values", [("n below 1", "n", (1.001, 0.999)),
                                                ("mobility denominator bent", "mobility_excess", (-0.799, -0.801))])
def test_a_guard_on_either_side_of_its_knot(name, term, values):
    terms = dict(clean_terms(2), **{term: np.array(values)})
    found = guards.violations(terms)
    assert found[name] == pytest.approx([-0.001, 0.001])
    assert all((v <= 0).all() for other, v in found.items() if other != name)


@pytest.mark.parametrize("t5, bent", [(-0.79, False), (-0.81, True)])
def test_the_mobility_guard_knot_is_where_the_equations_bend(t5, bent):
    # mobMod 2 with UB and UC at zero: t5 = UA Vgsteff / TOX
    p = dict(reference_params(), UA=t5 * 3e-9 / 0.3, UB=0.0, UC=0.0, TOX=3e-9)
    ueff, excess = bsim3.mobility(p, np.array([0.3]), np.array([0.4]), np.array([0.0]))
    assert excess[0] == pytest.approx(t5)
    straight = p["U0"] * 1e-4 / (1.0 + excess[0])
    assert (ueff[0] != pytest.approx(straight, rel=1e-9)) == bent
    found = guards.violations(dict(clean_terms(1), mobility_excess=excess))
    assert bool(found["mobility denominator bent"][0] > 0) == bent


# VISITED VOLTAGES

def covered():
    return {"vgs": (fit.VISITED["vgs"][0], VDD + fit.VISITED["vgs"][1]),
            "vds": (fit.VISITED["vds"][0], VDD + fit.VISITED["vds"][1]),
            "vbs": (-1.0, fit.VISITED["vbs"])}


def middle():
    return {name: [-0.2, 0.05] if name == "vbs" else [0.1, 1.0] for name in ("vgs", "vds", "vbs")}


def write_stage(build, cell_name, visited):
    folder = build / "stage" / CORNER
    folder.mkdir(parents=True, exist_ok=True)
    record = {"cell": cell_name}
    if visited is not None:
        record["visited"] = visited
    (folder / f"{cell_name}.json").write_text(json.dumps(record))


def reached(kind, name, end, value):
    values = middle()
    values[name] = [value, values[name][1]] if end == 0 else [values[name][0], value]
    return {kind: values, "n" if kind == "p" else "p": middle()}


ENDS = [("vgs", 0), ("vgs", 1), ("vds", 0), ("vds", 1), ("vbs", 1)]


@pytest.mark.parametrize("name, end", ENDS)
@pytest.mark.parametrize("kind", ["n", "p"])
def test_a_visited_voltage_just_inside_its_end_passes_and_just_past_fails(tmp_path, kind, name, end):
    edge = covered()[name][end]
    outward = -1e-4 if end == 0 else 1e-4
    write_stage(tmp_path, "sg13g2_inv_1", reached(kind, name, end, edge - outward))
    rows, problems = check_step.visited_check(CORNER, ["sg13g2_inv_1"], tmp_path)
    assert problems == [] and len(rows) == 6

    write_stage(tmp_path, "sg13g2_inv_1", reached(kind, name, end, edge + outward))
    _, problems = check_step.visited_check(CORNER, ["sg13g2_inv_1"], tmp_path)
    assert len(problems) == 1 and f"{kind.upper()}MOS {name} to " in problems[0]


@pytest.mark.parametrize("order", [(1.25, 1.35), (1.35, 1.25)])
def test_the_visited_extremes_over_two_cells_in_either_order(tmp_path, order):
    for cell_name, high in zip(("sg13g2_inv_1", "sg13g2_nand2_1"), order):
        values = middle()
        values["vgs"] = [-0.03 if high > 1.3 else -0.01, high]
        write_stage(tmp_path, cell_name, {"n": values, "p": middle()})
    rows, problems = check_step.visited_check(CORNER, ["sg13g2_inv_1", "sg13g2_nand2_1"], tmp_path)
    assert ["n", "vgs", "-0.030", "1.350", "-0.050", "1.300"] in rows
    assert len(problems) == 1 and "NMOS vgs to -0.030 .. 1.350 V" in problems[0]


@pytest.mark.parametrize("inside, listed, fails", [(True, False, False), (False, False, True),
                                                   (False, True, False), (True, True, True)])
def test_the_visited_verdict_follows_its_row(inside, listed, fails):
    problems = [] if inside else ["the driver took NMOS vbs to -1.113 .. 0.100 V"]
    rows = [Row(check_step.visited_key(CORNER), "not met")] if listed else []
    line, found = check_step.visited_verdict(CORNER, problems, rows)
    assert bool(found) is fails
    assert line.startswith("listed miss" if listed and not inside else "pass" if inside else "miss")


def test_a_stage_result_without_visited_voltages_fails(tmp_path):
    write_stage(tmp_path, "sg13g2_inv_1", {"n": middle(), "p": middle()})
    write_stage(tmp_path, "sg13g2_nand2_1", None)
    with pytest.raises(flow.FlowError, match="sg13g2_nand2_1.json: no record of the voltages"):
        check_step.visited_check(CORNER, ["sg13g2_inv_1", "sg13g2_nand2_1"], tmp_path)


def test_a_missing_stage_result_fails(tmp_path):
    write_stage(tmp_path, "sg13g2_inv_1", {"n": middle(), "p": middle()})
    with pytest.raises(flow.FlowError, match="sg13g2_nand2_1.json: stage result missing"):
        check_step.visited_check(CORNER, ["sg13g2_inv_1", "sg13g2_nand2_1"], tmp_path)


# GUARD VERDICT OF THE DEVICE REPORT

GUARD_KEY = f"own:device:guards:{CORNER}"


def stub_report(monkeypatch, counts, own_bin=False):
    key = "n_w1p000_l0p500_ng1"
    entry = {"params": reference_params(), "width": WIDTH, "length": LENGTH,
             "record": {"bin": key if own_bin else "shared", "worst_share": 0.7,
                        "shared_params": reference_params()}}
    monkeypatch.setattr(fit, "read_params", lambda path: {key: entry})
    monkeypatch.setattr(sweep, "read_iv", lambda path: {key: {}} if path.name.startswith("iv_n") else {})
    monkeypatch.setattr(report, "short_channel", lambda *args: [])
    monkeypatch.setattr(report, "swing_and_leakage", lambda *args: [])
    monkeypatch.setattr(accuracy, "check", lambda *args: {"worst_above_pct": 1.0, "worst_below_pct_idsat": 0.1})
    monkeypatch.setattr(report, "rail_errors", lambda *args: [10, 2.0, -0.2, 0.6, 0.0, 0.1, 1.4, 0.0, 0.2])
    monkeypatch.setattr(report, "guard_counts", lambda *args: counts)
    monkeypatch.setattr(report, "parameter_ranges", lambda *args: ([["VSAT", 1e5, ">= 1e3", "inside"]], []))


def guard_counts(**found):
    counts = {name: 0 for name in guards.GUARDS}
    counts[report.SLOPE_GUARD] = 0
    counts.update(found)
    return counts


def test_a_clean_set_listed_for_its_guards_fails(monkeypatch, tmp_path):
    stub_report(monkeypatch, guard_counts())
    summary, problems = device_checks.device_report(CORNER, tmp_path, rows=[Row(GUARD_KEY, "listed")])
    assert problems == [f"{GUARD_KEY} passes but stands in signoff/pending"]
    assert summary["guard_status"] == "pass, but listed in signoff/pending"


def test_an_unlisted_guard_violation_fails_naming_the_guard(monkeypatch, tmp_path):
    stub_report(monkeypatch, guard_counts(**{"n below 1": 3}))
    summary, problems = device_checks.device_report(CORNER, tmp_path, rows=[])
    assert problems == ["n_w1p000_l0p500_ng1: 3 points past the guard 'n below 1'"]
    assert summary["guard_status"] == "miss"


def test_a_listed_guard_violation_stands_and_a_clean_unlisted_set_passes(monkeypatch, tmp_path):
    stub_report(monkeypatch, guard_counts(**{report.SLOPE_GUARD: 2}))
    summary, problems = device_checks.device_report(CORNER, tmp_path, rows=[Row(GUARD_KEY, "listed")])
    assert problems == [] and summary["guard_status"] == f"listed miss ({GUARD_KEY})"
    stub_report(monkeypatch, guard_counts())
    summary, problems = device_checks.device_report(CORNER, tmp_path, rows=[])
    assert problems == [] and summary["guard_status"] == "pass"


# DEVICE CORNERS

@pytest.mark.parametrize("name, section", [("sf_1p20V_25C", "mos_sf"), ("fs_1p20V_25C", "mos_fs")])
def test_a_skewed_section_is_a_corner_at_the_typical_supply(name, section):
    corner = kit.corner(name)
    assert (corner.name, corner.section, corner.vdd, corner.temp) == (name, section, 1.2, 25.0)


def test_an_unknown_corner_fails_listing_the_known_ones():
    with pytest.raises(kit.KitError) as caught:
        kit.corner("nokit_1p20V_25C")
    assert "'nokit_1p20V_25C'" in str(caught.value)
    for name in list(kit.CORNERS) + ["sf_1p20V_25C", "fs_1p20V_25C"]:
        assert name in str(caught.value)


def test_a_geometry_of_its_own_bin_fails_unless_the_length_terms_are_listed(monkeypatch, tmp_path):
    stub_report(monkeypatch, guard_counts(), own_bin=True)
    summary, problems = device_checks.device_report(CORNER, tmp_path, rows=[])
    assert problems == ["1 of 1 geometries need a bin of their own: n_w1p000_l0p500_ng1"]
    summary, problems = device_checks.device_report(CORNER, tmp_path, rows=[Row(device_checks.LENGTH_TERMS, "listed")])
    assert problems == [] and summary["length_status"] == f"listed miss ({device_checks.LENGTH_TERMS})"


def test_one_shared_set_listed_for_its_length_terms_fails(monkeypatch, tmp_path):
    stub_report(monkeypatch, guard_counts())
    summary, problems = device_checks.device_report(CORNER, tmp_path, rows=[Row(device_checks.LENGTH_TERMS, "listed")])
    assert problems == [f"{device_checks.LENGTH_TERMS} passes but stands in signoff/pending"]
