"""Accuracy check, sweep files and the fit, on sweeps made from the project's own equations."""
import json

import numpy as np
import pytest

from epred.device import accuracy, bsim3, fit, sweep

VDD, TEMP = 1.2, 25.0
WIDTH, LENGTH = 1e-6, 0.5e-6


def reference_params():
    p = dict(bsim3.DEFAULTS)
    p.update(fit.SWITCHED_OFF)
    p.update(fit.PROCESS)
    p.update({"NCH": 1e18, "VTH0": 0.35, "K1": 0.5, "K2": -0.05, "U0": 300.0, "UA": 1e-9, "UB": 1e-19,
              "VSAT": 1e5, "RDSW": 200.0, "NFACTOR": 1.2, "VOFF": -0.08, "CDSC": 0.0, "DVT0": 1.0})
    return p


def table_from(params):
    """A sweep on the project's grid whose currents are the equations' own."""
    step = VDD / sweep.STEPS
    values = np.arange(sweep.STEPS + 1) * step
    vgs, vds, vbs = np.meshgrid(values, values, np.array(sweep.FIT_BULK + sweep.UNSEEN_BULK), indexing="ij")
    vgs, vds, vbs = vgs.ravel(), vds.ravel(), vbs.ravel()
    fine = np.arange(sweep.HELD_STEPS + 1) * VDD / sweep.HELD_STEPS
    held = np.meshgrid(fine, fine, np.array(sweep.HELD_BULK), indexing="ij")
    keep = sweep.held_position(held[0].ravel(), held[1].ravel(), VDD)
    vgs, vds, vbs = (np.concatenate([a, b.ravel()[keep]]) for a, b in zip((vgs, vds, vbs), held))
    ids = bsim3.drain_current(params, WIDTH, LENGTH, vgs, vds, vbs, TEMP)
    return {"vgs": vgs, "vds": vds, "vbs": vbs, "ids": np.where(vds == 0, 0.0, ids)}


@pytest.fixture(scope="module")
def table():
    return table_from(reference_params())


def unseen_point(table, above):
    _, unseen = sweep.split(table, VDD)
    live, mask, _ = accuracy.regions(table, WIDTH, LENGTH, VDD)
    pick = unseen & live & (mask if above else ~mask) & (table["vgs"] > 0.3)
    return int(np.flatnonzero(pick)[len(np.flatnonzero(pick)) // 2])


def with_error(table, index, factor=None, offset=None):
    changed = {k: v.copy() for k, v in table.items()}
    if factor is not None:
        changed["ids"][index] = table["ids"][index] / factor     # the model is then off by factor - 1
    if offset is not None:
        changed["ids"][index] = table["ids"][index] - offset
    return changed


def check(table):
    return accuracy.check(table, reference_params(), WIDTH, LENGTH, VDD, TEMP)


def test_identical_currents_pass_with_no_error(table):
    figures = check(table)
    assert figures["passed"]
    assert figures["worst_above_pct"] < 1e-9 and figures["worst_below_pct_idsat"] < 1e-9


@pytest.mark.parametrize("error, passed", [(0.0499, True), (0.0501, False)])
def test_above_threshold_bound_on_either_side(table, error, passed):
    index = unseen_point(table, above=True)
    figures = check(with_error(table, index, factor=1.0 + error))
    assert figures["passed_above"] is passed
    assert figures["worst_above_pct"] == pytest.approx(100 * error, rel=1e-6)


@pytest.mark.parametrize("share, passed", [(0.0099, True), (0.0101, False)])
def test_below_threshold_bound_on_either_side(table, share, passed, monkeypatch):
    """The model, not the data, is moved, so that the data's threshold stays where it was."""
    index = unseen_point(table, above=False)
    saturation = accuracy.idsat(table, VDD)
    own = bsim3.drain_current

    def moved(params, width, length, vgs, vds, vbs, temp_c):
        at = (vgs == table["vgs"][index]) & (vds == table["vds"][index]) & (vbs == table["vbs"][index])
        return own(params, width, length, vgs, vds, vbs, temp_c) + np.where(at, share * saturation, 0.0)

    monkeypatch.setattr(accuracy.bsim3, "drain_current", moved)
    figures = check(table)
    assert figures["passed_below"] is passed
    assert figures["worst_below_pct_idsat"] == pytest.approx(100 * share, rel=1e-6)


def test_fit_grid_errors_are_never_counted(table):
    fit_mask, _ = sweep.split(table, VDD)
    _, above, _ = accuracy.regions(table, WIDTH, LENGTH, VDD)
    index = int(np.flatnonzero(fit_mask & above)[10])
    assert check(with_error(table, index, factor=2.0))["passed"]


@pytest.mark.parametrize("order", [(0.03, 0.045), (0.045, 0.03)])
def test_worst_is_the_greater_error_in_either_order(table, order):
    _, unseen = sweep.split(table, VDD)
    live, above, _ = accuracy.regions(table, WIDTH, LENGTH, VDD)
    first, second = np.flatnonzero(unseen & live & above)[[5, 40]]
    changed = with_error(with_error(table, first, factor=1 + order[0]), second, factor=1 + order[1])
    figures = check(changed)
    worst = first if order[0] > order[1] else second
    assert figures["worst_above_pct"] == pytest.approx(100 * max(order), rel=1e-6)
    assert figures["above_at"] == pytest.approx((table["vgs"][worst], table["vds"][worst], table["vbs"][worst]))


def test_a_sweep_without_the_idsat_point_fails(table):
    keep = ~(np.isclose(table["vgs"], VDD) & np.isclose(table["vds"], VDD) & (table["vbs"] == 0))
    with pytest.raises(accuracy.AccuracyError, match="Vgs = Vds = VDD"):
        check({k: v[keep] for k, v in table.items()})


def test_an_empty_table_fails():
    with pytest.raises(accuracy.AccuracyError, match="no vgs"):
        accuracy.check({"vgs": np.array([]), "vds": np.array([]), "vbs": np.array([]), "ids": np.array([])},
                       reference_params(), WIDTH, LENGTH, VDD, TEMP)


def test_delay_region_lies_above_half_supply():
    table = table_from(reference_params())
    _, above, delay = accuracy.regions(table, WIDTH, LENGTH, VDD)
    assert np.all(above[delay])
    assert np.all(table["vds"][delay] >= VDD / 2 - 1e-9) and np.all(table["vgs"][delay] >= accuracy.DELAY_GATE - 1e-9)


def test_grids_never_share_a_point(table):
    fit_mask, unseen = sweep.split(table, VDD)
    held = sweep.held_out(table, VDD)
    assert not np.any(fit_mask & unseen) and not np.any(held & (fit_mask | unseen))
    assert held.sum() == 3 * 47 * 47 and unseen.sum() == 3 * 24 * 24
    assert set(np.round(table["vbs"][held], 6)) == set(np.round(sweep.HELD_BULK, 6))
    assert table["vgs"][held].min() == pytest.approx(3 * VDD / 96) and table["vds"][held].min() == pytest.approx(3 * VDD / 96)
    assert set(np.round(table["vbs"][unseen], 6)) == set(np.round(sweep.UNSEEN_BULK, 6))
    assert np.all(np.isclose((table["vgs"][unseen] / (VDD / sweep.STEPS)) % 2, 1))


# SWEEP FILES

def write_table(path, key, table):
    rows = [(key, a, b, c, d) for a, b, c, d in zip(table["vgs"], table["vds"], table["vbs"], table["ids"])]
    sweep.write_iv(path, rows)


def test_sweep_file_round_trip(tmp_path, table):
    path = tmp_path / "iv_n.csv"
    write_table(path, "n_w1p000_l0p500_ng1", table)
    read = sweep.read_iv(path)["n_w1p000_l0p500_ng1"]
    assert np.allclose(read["ids"], table["ids"], rtol=1e-8, atol=1e-30)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="sweep file missing"):
        sweep.read_iv(tmp_path / "iv_n.csv")


def test_garbled_sweep_line_fails_with_its_number(tmp_path, table):
    path = tmp_path / "iv_n.csv"
    write_table(path, "n_w1p000_l0p500_ng1", table)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(",", ";", 2)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(sweep.SweepError, match=":6: garbled line"):
        sweep.read_iv(path)


def test_sweep_file_with_a_non_number_fails(tmp_path, table):
    path = tmp_path / "iv_n.csv"
    write_table(path, "n_w1p000_l0p500_ng1", table)
    text = path.read_text().splitlines()
    text[3] = ",".join(text[3].split(",")[:4] + ["nan"])
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(sweep.SweepError, match=":4: garbled"):
        sweep.read_iv(path)


def test_sweep_file_with_a_wrong_header_fails(tmp_path):
    path = tmp_path / "iv_n.csv"
    path.write_text("geometry,vgs,vds,ids\n")
    with pytest.raises(sweep.SweepError, match="unexpected header"):
        sweep.read_iv(path)


# THE FIT

def test_solve_recovers_threshold_and_mobility(table):
    """Two parameters moved off the reference come back from the fit grid alone."""
    data = fit.Data(table, WIDTH, LENGTH, VDD)
    start = dict(reference_params(), VTH0=0.45, U0=200.0)
    params, record = fit.solve([data], start, ["VTH0", "U0"], TEMP, 200)
    assert params["VTH0"] == pytest.approx(0.35, abs=1e-4)
    assert params["U0"] == pytest.approx(300.0, rel=1e-3)
    assert record["worst_share"] < 0.01


def test_fit_residual_is_the_share_of_the_bound(table):
    data = fit.Data(table, WIDTH, LENGTH, VDD)
    scaled = dict(reference_params(), U0=300.0 * 1.05)
    share = data.residual(scaled, TEMP)
    strong = data.above & (data.vds < 0.2) & (data.vgs > 1.0)
    # a 5% higher U0 raises the linear current by a little under 5%, so just under one bound
    assert np.all(share[strong] > 0.8) and np.all(share[strong] <= 1.0)


def test_geometry_key_is_read_and_a_bad_one_fails():
    assert fit.geometry_of("p_w1p120_l0p130_ng1") == pytest.approx((1.12e-6, 0.13e-6))
    with pytest.raises(fit.FitError, match="unreadable geometry"):
        fit.geometry_of("n_w1.12_l0.13")


def test_parameter_file_missing_and_garbled(tmp_path):
    with pytest.raises(fit.FitError, match="parameter file missing"):
        fit.read_params(tmp_path / "params.json")
    path = tmp_path / "params.json"
    path.write_text('{"n_w1p000_l0p130_ng1": {"params": ')
    with pytest.raises(fit.FitError, match="unreadable parameters"):
        fit.read_params(path)
    path.write_text(json.dumps({"n_w1p000_l0p130_ng1": {"params": {"VTH0": 0.4}, "width": 1e-6, "length": 1e-7}}))
    with pytest.raises(fit.FitError, match="lacks"):
        fit.read_params(path)


@pytest.mark.parametrize("name, value", [("VSAT", "abc"), ("UA", None), ("U0", [300.0]), ("MOBMOD", True),
                                         ("VTH0", float("nan")), ("K1", float("inf"))])
def test_parameter_file_with_a_bad_value_names_file_geometry_and_parameter(tmp_path, name, value):
    path = tmp_path / "params.json"
    params = dict(reference_params(), **{name: value})
    path.write_text(json.dumps({"n_w1p000_l0p500_ng1": {"params": params, "width": WIDTH, "length": LENGTH}}))
    with pytest.raises(fit.FitError) as caught:
        fit.read_params(path)
    assert str(path) in str(caught.value)
    assert f"n_w1p000_l0p500_ng1 parameter {name} is" in str(caught.value)


@pytest.mark.parametrize("entry", [{"params": "abc", "width": 1e-6, "length": 5e-7},
                                   {"params": {}, "width": "1u", "length": 5e-7},
                                   {"params": {}, "width": 1e-6, "length": 0.0}])
def test_parameter_file_with_a_bad_geometry_entry_fails(tmp_path, entry):
    if entry["params"] == {}:
        entry = dict(entry, params=reference_params())
    path = tmp_path / "params.json"
    path.write_text(json.dumps({"n_w1p000_l0p500_ng1": entry}))
    with pytest.raises(fit.FitError, match="n_w1p000_l0p500_ng1"):
        fit.read_params(path)


def test_parameter_file_round_trip(tmp_path):
    data = {"n_w1p000_l0p500_ng1": {"params": reference_params(), "width": WIDTH, "length": LENGTH, "record": {}}}
    fit.write_params(tmp_path / "params.json", data)
    assert fit.read_params(tmp_path / "params.json") == data


# THE DEVICE GATE IN THE FLOW

def device_build(tmp_path, table, shift=0.0):
    from epred.check import device as device_checks
    from epred.device import step as device_step

    folder = device_step.device_folder(tmp_path, "typ_1p20V_25C")
    entries = {}
    table = with_zero_sweep(table, reference_params())
    for kind in ("n", "p"):
        key = f"{kind}_w1p000_l0p500_ng1"
        write_table(folder / f"iv_{kind}.csv", key, table)
        entries[key] = {"params": dict(reference_params(), VTH0=0.35 + shift), "width": WIDTH, "length": LENGTH}
    fit.write_params(folder / "params.json", entries)
    return device_checks


def test_device_gate_passes_a_clean_fit(tmp_path, table):
    device_checks = device_build(tmp_path, table)
    report, problems = device_checks.device_check("typ_1p20V_25C", tmp_path, rows=[])
    assert problems == [] and [r[-1] for r in report] == ["pass", "pass"]
    # the printed header has a column for each figure of a row, the zero-bias band's among them
    header = device_checks.gate_header()
    assert all(len(row) == len(header) for row in report)
    assert header[-4:] == ["zero-bias band above Vth %", "below Vth % Idsat", "delay region %", "verdict"]


def test_device_gate_fails_a_miss_even_when_listed(tmp_path, table):
    from epred.pending import Row

    device_checks = device_build(tmp_path, table, shift=0.03)
    listed = [Row("own:device:typ_1p20V_25C/n_w1p000_l0p500_ng1", "listed miss")]
    _, problems = device_checks.device_check("typ_1p20V_25C", tmp_path, rows=listed)
    assert any(p.startswith("n_w1p000_l0p500_ng1 misses") for p in problems)
    assert any("never listed" in p for p in problems)
    assert any(p.startswith("p_w1p000_l0p500_ng1 misses") for p in problems)


def test_device_gate_refuses_a_listed_pass(tmp_path, table):
    from epred.pending import Row

    device_checks = device_build(tmp_path, table)
    listed = [Row("own:device:typ_1p20V_25C/p_w1p000_l0p500_ng1", "listed")]
    _, problems = device_checks.device_check("typ_1p20V_25C", tmp_path, rows=listed)
    assert problems == ["own:device:typ_1p20V_25C/p_w1p000_l0p500_ng1 stands in signoff/pending, "
                        "but the device accuracy gate is never listed"]


# ZERO-BIAS BAND AND GAP ROW

def with_zero_sweep(table, params):
    """The table with the zero-bias band's sweep added, its rows kept as the sweep reader keeps them."""
    step = VDD / sweep.ZERO_DRAIN_STEPS
    drains = np.arange(sweep.ZERO_DRAINS[0], sweep.ZERO_DRAINS[1] + 1) * step
    gates = np.arange(int(round(sweep.BAND_GATE_STOP * sweep.ZERO_GATE_STEPS)) + 1) * VDD / sweep.ZERO_GATE_STEPS
    vgs, vds = (a.ravel() for a in np.meshgrid(gates, drains))
    ids = bsim3.drain_current(params, WIDTH, LENGTH, vgs, vds, np.zeros(len(vgs)), TEMP)
    geometry = sweep.netlist.Geometry("n", WIDTH, LENGTH)
    keep = sweep.band_rows(vgs, vds, ids, geometry) & (sweep.zero_drain(vds, VDD) | sweep.gap_drain(vgs, vds, VDD))
    added = {"vgs": vgs[keep], "vds": vds[keep], "vbs": np.zeros(int(keep.sum())), "ids": ids[keep]}
    return {name: np.concatenate([table[name], added[name]]) for name in table}


@pytest.fixture(scope="module")
def zero_table(table):
    return with_zero_sweep(table, reference_params())


def band_point(table, mask):
    """A point of the mask well above the threshold current, so that a change of its current
    leaves it above."""
    live, above, _ = accuracy.regions(table, WIDTH, LENGTH, VDD)
    strong = table["ids"] > 10 * accuracy.THRESHOLD_CURRENT * WIDTH / LENGTH
    pick = np.flatnonzero(mask & live & above & strong)
    return int(pick[len(pick) // 2])


@pytest.mark.parametrize("error, passed", [(0.0499, True), (0.0501, False)])
def test_zero_band_bound_on_either_side(zero_table, error, passed):
    index = band_point(zero_table, sweep.zero_band(zero_table, VDD))
    changed = with_error(zero_table, index, factor=1.0 + error)
    figures = accuracy.check(changed, reference_params(), WIDTH, LENGTH, VDD, TEMP, "zero")
    assert figures["passed"] is passed
    assert figures["worst_above_pct"] == pytest.approx(100 * error, rel=1e-6)
    assert figures["above_at"][2] == 0.0
    # the other grids hold no point at Vbs = 0
    for grid in ("unseen", "held"):
        assert accuracy.check(changed, reference_params(), WIDTH, LENGTH, VDD, TEMP, grid)["passed"]


def test_the_gate_never_judges_the_gap_row(zero_table):
    index = band_point(zero_table, sweep.gap_row(zero_table, VDD))
    changed = with_error(zero_table, index, factor=2.0)
    for grid in accuracy.GRIDS:
        assert accuracy.check(changed, reference_params(), WIDTH, LENGTH, VDD, TEMP, grid)["passed"], grid
    figures = fit.gap_figures(changed, reference_params(), WIDTH, LENGTH, VDD, TEMP)
    assert not figures["passed"] and figures["worst_above_pct"] == pytest.approx(100.0, rel=1e-6)


def test_the_gap_row_joins_the_fit_points_only_when_asked(zero_table):
    plain = fit.Data(zero_table, WIDTH, LENGTH, VDD)
    joined = fit.Data(zero_table, WIDTH, LENGTH, VDD, gap=True)
    gap = sweep.gap_row(zero_table, VDD)
    assert np.isclose(plain.vds, 3 * VDD / sweep.STEPS).sum() == 0
    assert len(joined.ids) - len(plain.ids) == int((gap & accuracy.regions(zero_table, WIDTH, LENGTH, VDD)[0]).sum()) > 0
    # the band's points never join
    assert not np.isin(np.round(joined.vds, 6), np.round(zero_table["vds"][sweep.zero_band(zero_table, VDD)], 6)).any()


def test_a_grid_of_another_name_fails(table):
    with pytest.raises(accuracy.AccuracyError, match="no grid named gaps"):
        accuracy.check(table, reference_params(), WIDTH, LENGTH, VDD, TEMP, "gaps")


def test_a_table_without_the_zero_sweep_fails_on_the_zero_grid(table):
    with pytest.raises(accuracy.AccuracyError, match="zero grid holds no points"):
        accuracy.check(table, reference_params(), WIDTH, LENGTH, VDD, TEMP, "zero")


def test_a_table_without_the_gap_row_fails_the_fits_gap_check(table):
    with pytest.raises(accuracy.AccuracyError, match="gap grid holds no points"):
        fit.gap_figures(table, reference_params(), WIDTH, LENGTH, VDD, TEMP)
