import itertools
from types import SimpleNamespace
import shutil

import numpy as np
import pytest

from epred.device import accuracy, bsim3, sweep
from epred.stage import netlist
from epred.stage.netlist import Geometry

from test_device_fit import reference_params as params

VDD, TEMP = 1.2, 25.0
DEVICE = Geometry("n", 1e-6, 0.5e-6)
LIMIT = accuracy.THRESHOLD_CURRENT * DEVICE.w / DEVICE.l


# FAKE NGSPICE TABLES

def swept(start, stop, step):
    """Sweep values as ngspice makes them from the deck's numbers."""
    start, stop, step = (float(f"{v:.6g}") for v in (start, stop, step))
    # ngspice adds the step once per point, so a sweep from below 0 reaches 0 as -1.4e-17.
    # The values are accumulated the same way here.
    values = [start]
    for _ in range(int(round((stop - start) / step))):
        values.append(values[-1] + step)
    return np.array(values)


def write_table(path, scale, vgs, vds, vbs):
    ids = bsim3.drain_current(params(), DEVICE.w, DEVICE.l, vgs, vds, vbs, TEMP)
    lines = [" v-sweep           v(g)              v(d)              vm0#branch"]
    lines += [" ".join(f"{v:.10e}" for v in row) for row in zip(scale, vgs, vds, ids)]
    path.write_text("\n".join(lines) + "\n")


def write_grid(path, drains, gates, vbs):
    vds, vgs = (a.ravel() for a in np.meshgrid(drains, gates))      # Vds is the inner sweep
    write_table(path, vds, vgs, vds, vbs)


def write_run(folder):
    step = VDD / sweep.STEPS
    full = swept(0, VDD, step)
    for vbs in sweep.FIT_BULK + sweep.UNSEEN_BULK:
        write_grid(folder / f"iv_{vbs:g}", full, full, vbs)
        write_table(folder / f"low_{vbs:g}", full, full, np.full(len(full), sweep.LOW_DRAIN * step), vbs)

    gates = swept(0, sweep.BAND_GATE_STOP * VDD, VDD / sweep.FIT_BAND_STEPS)
    for vbs in sweep.FIT_BULK:
        write_grid(folder / f"fitband_{vbs:g}", swept(2 * step, VDD - 2 * step, 4 * step), gates, vbs)

    fine = swept(0, VDD, VDD / sweep.HELD_STEPS)
    for vbs in sweep.HELD_BULK:
        write_grid(folder / f"held_{vbs:g}", fine, fine, vbs)

    gates = swept(0, sweep.BAND_GATE_STOP * VDD, VDD / sweep.BAND_STEPS)
    for vbs in sweep.BAND_BULK:
        write_grid(folder / f"band_{vbs:g}", swept(step, VDD - step, 2 * step), gates, vbs)

    zero_step = VDD / sweep.ZERO_DRAIN_STEPS
    write_grid(folder / "zero", swept(sweep.ZERO_DRAINS[0] * zero_step, sweep.ZERO_DRAINS[1] * zero_step, zero_step),
               swept(0, sweep.BAND_GATE_STOP * VDD, VDD / sweep.ZERO_GATE_STEPS), sweep.ZERO_BULK)

    past = sweep.rail_past(VDD) * VDD / sweep.RAIL_STEPS
    rail = swept(-past, VDD + past, VDD / sweep.RAIL_STEPS)
    for vbs in sweep.RAIL_BULK:
        write_grid(folder / f"rail_{vbs:g}", rail, rail, vbs)

    swing = swept(-sweep.SWING_BELOW * VDD / sweep.BAND_STEPS, VDD, VDD / sweep.BAND_STEPS)
    for vds in sweep.swing_drains(VDD):
        write_table(folder / f"swing_{vds:g}", swing, swing, np.full(len(swing), vds), 0.0)


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("run")
    write_run(folder)
    return folder


@pytest.fixture(scope="module")
def table(run):
    path = run.parent / "iv_n.csv"
    sweep.write_iv(path, sweep.read_iv_run(run, "n", [DEVICE]))
    return sweep.read_iv(path)[DEVICE.key]


def at(table, vbs):
    return np.isclose(table["vbs"], vbs)


# GRIDS

def test_grids_and_rail_never_share_a_point(table):
    fit_grid, unseen = sweep.split(table, VDD)
    masks = {"fit": fit_grid, "unseen": unseen, "held": sweep.held_out(table, VDD),
             "zero": sweep.zero_band(table, VDD), "gap": sweep.gap_row(table, VDD), "rail": sweep.rail(table, VDD)}
    for name, mask in masks.items():
        assert mask.any(), name
    for (first, a), (second, b) in itertools.combinations(masks.items(), 2):
        assert not (a & b).any(), f"{first} and {second}"

    band = sweep.band(table, VDD)
    assert band.any() and not (band & ~masks["held"]).any()

    vgs, vds, vbs = (table[name][masks["rail"]] for name in ("vgs", "vds", "vbs"))
    assert np.all((vgs < 0) | (vgs > VDD) | (vds < 0) | (vds > VDD) | (vbs > 0))


def test_band_keeps_the_rows_about_each_curves_threshold():
    thresholds = {0.3: 0.4213, 0.9: 0.3671}          # Vds, V; off the 5 mV gate grid
    probes = np.array([-sweep.BAND_BELOW - 1e-4, -sweep.BAND_BELOW + 1e-4,
                       sweep.BAND_ABOVE - 1e-4, sweep.BAND_ABOVE + 1e-4])
    vgs, vds, vth = [], [], []
    for drain, level in thresholds.items():
        gates = np.concatenate([np.arange(181) * 0.005, level + probes])
        vgs.append(gates)
        vds.append(np.full(len(gates), drain))
        vth.append(np.full(len(gates), level))
    vgs, vds, vth = (np.concatenate(a) for a in (vgs, vds, vth))
    ids = LIMIT * np.exp((vgs - vth) / 0.03)        # log Id is straight, so the threshold is exact

    keep = sweep.band_rows(vgs, vds, ids, DEVICE)

    assert np.array_equal(keep, (vgs >= vth - sweep.BAND_BELOW) & (vgs <= vth + sweep.BAND_ABOVE))
    for end in (185, len(vgs)):
        assert keep[end - 4:end].tolist() == [False, True, True, False]


# READING A RUN

def test_run_rows_by_table(table):
    box = sweep.inside(table, VDD)
    grid = (sweep.STEPS + 1) ** 2 + sweep.STEPS + 1
    held = (sweep.HELD_STEPS // 2 - 1) ** 2
    side = sweep.RAIL_STEPS + 2 * sweep.rail_past(VDD) + 1
    past = side ** 2 - (sweep.RAIL_STEPS + 1) ** 2

    # in-box rail points would add to the fit grid at 0 and -0.6 V
    _, gate_on = sweep.grid_index(table["vgs"], VDD / sweep.STEPS)
    for vbs in sweep.FIT_BULK + sweep.UNSEEN_BULK:
        assert (at(table, vbs) & box & gate_on & ~sweep.zero_band(table, VDD)).sum() == grid, vbs
    assert not (at(table, sweep.UNSEEN_BULK[0]) & ~gate_on).any()

    # fit band, off the fit grid's gate steps
    fit_grid, _ = sweep.split(table, VDD)
    fit_band = 0
    for vbs in sweep.FIT_BULK:
        inside_band = at(table, vbs) & box & ~gate_on & ~sweep.zero_band(table, VDD) & ~sweep.gap_row(table, VDD)
        assert not (inside_band & ~fit_grid).any(), vbs
        drains, counts = np.unique(np.round(table["vds"][inside_band], 6), return_counts=True)
        assert drains == pytest.approx((4 * np.arange(sweep.STEPS // 4) + 2) * VDD / sweep.STEPS)
        assert set(counts) <= {16, 17}, vbs      # 0.2 V of 10 mV gate steps, less every fifth
        fit_band += counts.sum()
    for vbs in sweep.HELD_BULK:
        assert at(table, vbs).sum() == held, vbs
    for vbs in (0.2, 0.1):
        assert at(table, vbs).sum() == side ** 2, vbs
    assert (at(table, 0.0) & ~box).sum() == (at(table, -0.6) & ~box).sum() == past

    band = 0
    for vbs in sweep.BAND_BULK:
        drains, counts = np.unique(np.round(table["vds"][at(table, vbs)], 6), return_counts=True)
        assert len(drains) == sweep.STEPS // 2
        assert set(counts) <= {50, 51}, vbs        # 0.25 V of 5 mV gate steps
        band += counts.sum()

    # the zero-bias band: eight drain voltages from 55 to 95 mV, 75 mV being the gap row's
    zero = sweep.zero_band(table, VDD)
    drains, counts = np.unique(np.round(table["vds"][zero], 6), return_counts=True)
    assert drains == pytest.approx(np.array([11, 12, 13, 14, 16, 17, 18, 19]) * VDD / 240)
    assert set(counts) <= {125, 126}             # 0.25 V of 2 mV gate steps
    gap = sweep.gap_row(table, VDD)
    assert set(np.round(table["vds"][gap], 6)) == {0.075}
    assert 100 <= gap.sum() <= 126 and not (gap & gate_on).any()   # less every twelfth and a half

    total = 8 * grid + fit_band + 3 * held + band + zero.sum() + gap.sum() + 2 * side ** 2 + 2 * past
    assert len(table["vgs"]) == total


@pytest.mark.parametrize("name, kind", [("fitband_-0.3", "fit band"), ("band_-0.1", "band"), ("zero", "zero-bias band"),
                                        ("rail_0.2", "rail"), ("swing_0.05", "swing")])
def test_a_short_table_fails_naming_its_kind(run, tmp_path, name, kind):
    folder = tmp_path / "short"
    shutil.copytree(run, folder)
    lines = (folder / name).read_text().splitlines()
    (folder / name).write_text("\n".join(lines[:-1]) + "\n")

    read = sweep.read_swing_run if kind == "swing" else sweep.read_iv_run
    with pytest.raises(sweep.SweepError, match=f" {kind} points at "):
        read(folder, "n", [DEVICE])


def test_swing_rows(run):
    rows = sweep.read_swing_run(run, "n", [DEVICE])
    assert len(rows) == 2 * (sweep.BAND_STEPS + sweep.SWING_BELOW + 1)
    assert {row[2] for row in rows} == {sweep.SWING_DRAIN, VDD}
    assert {row[3] for row in rows} == {0.0}


# GEOMETRIES

def test_fingers_share_the_single_finger_key():
    # "3.36u" reads as 3.3599999999999996e-06, a third of which falls just short of 1.12e-06
    width = netlist.value("3.36u", "test")
    three = Geometry("p", width, 0.13e-6, ng=3, ad=1e-12, as_=1e-12, pd=4e-6, ps=4e-6)
    assert width / 3 != 1.12e-6
    assert sweep.iv_key(three) == Geometry("p", 1.12e-6, 0.13e-6)


def test_sweep_geometries_hold_the_width_series(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    found = sweep.sweep_geometries(["sg13g2_inv_1"])

    assert set(found) == {"n", "p"}
    for kind, geometries in found.items():
        keys = [g.key for g in geometries]
        assert len(keys) == len(set(keys)), kind
        for width in ("0p150", "1p000", "10p000"):
            assert f"{kind}_w{width}_l0p130_ng1" in keys
    assert "n_w0p740_l0p130_ng1" in [g.key for g in found["n"]]
    assert "p_w1p120_l0p130_ng1" in [g.key for g in found["p"]]


# REGIONS AND THRESHOLD

def box_table(extra):
    values = np.arange(sweep.STEPS + 1) * VDD / sweep.STEPS
    vgs, vds = (a.ravel() for a in np.meshgrid(values, values))
    vbs = np.zeros(len(vgs))
    ids = bsim3.drain_current(params(), DEVICE.w, DEVICE.l, vgs, vds, vbs, TEMP)
    base = {"vgs": vgs, "vds": vds, "vbs": vbs, "ids": ids}
    return {name: np.concatenate([base[name], np.asarray(extra[name], float)]) for name in base}


def test_past_the_rails_the_current_decides():
    extra = {"vgs": [-0.2, 1.4, 0.6, 0.6], "vds": [0.6, 0.6, 0.0, 0.0], "vbs": [0.0, 0.0, 0.0, 0.2],
             "ids": [1.01 * LIMIT, 0.99 * LIMIT, 1e-3, 1e-3]}
    table = box_table(extra)

    live, above, delay = accuracy.regions(table, DEVICE.w, DEVICE.l, VDD)

    assert live[-4:].tolist() == [True, True, False, False]
    assert above[-4:].tolist() == [True, False, False, False]
    assert not (delay & ~sweep.inside(table, VDD)).any()


def test_rail_rows_at_zero_drain_are_not_live(table):
    zero = np.abs(table["vds"]) < 1e-9
    live, _, _ = accuracy.regions(table, DEVICE.w, DEVICE.l, VDD)
    assert zero.any() and not (live & zero).any()


def test_threshold_needs_a_crossing_in_the_rows_searched():
    gates = np.arange(sweep.STEPS + 1) * VDD / sweep.STEPS
    rising = LIMIT * np.exp((gates - 0.4) / 0.03)
    table = {"vgs": np.tile(gates, 2), "vds": np.repeat([0.3, 0.6], len(gates)),
             "vbs": np.zeros(2 * len(gates)), "ids": np.concatenate([rising, np.full(len(gates), 0.5 * LIMIT)])}

    with pytest.raises(accuracy.AccuracyError, match="no threshold crossing at Vds 0.6"):
        accuracy.threshold(table, DEVICE.w, DEVICE.l)

    vth = accuracy.threshold(table, DEVICE.w, DEVICE.l, rows=table["vds"] == 0.3)
    assert vth[:len(gates)] == pytest.approx(0.4)
    assert np.isnan(vth[len(gates):]).all()


# RAIL REACH

@pytest.mark.parametrize("vdd, steps, reach", [(1.2, 4, 0.2), (1.08, 5, 0.225), (1.32, 4, 0.22)])
def test_rail_reach(vdd, steps, reach):
    assert sweep.rail_past(vdd) == steps
    assert steps * vdd / sweep.RAIL_STEPS == pytest.approx(reach)
    assert steps * vdd / sweep.RAIL_STEPS >= sweep.RAIL_PAST - 1e-12


# ZERO-BIAS BAND

@pytest.mark.parametrize("vdd, sign, expected", [
    (1.2, 1, ("0", "0.055", "0.095", "0.005", "0.9", "0.002")),
    (1.2, -1, ("-0", "-0.055", "-0.095", "-0.005", "-0.9", "-0.002")),
    (1.08, 1, ("0", "0.0495", "0.0855", "0.0045", "0.81", "0.0018"))])
def test_zero_band_deck_fields(vdd, sign, expected):
    corner = SimpleNamespace(vdd=vdd)
    fields = sweep.zero_fields(corner, sign)
    assert tuple(fields[name] for name in ("zero_bulk", "zero_drain_start", "zero_drain_stop", "zero_drain_step",
                                           "zero_gate_stop", "zero_gate_step")) == expected
    assert sweep.zero_table_points(vdd) == 9 * 451


def test_zero_band_drains_lie_between_the_fit_rows_and_off_them():
    vds = np.arange(0, 25) * VDD / 240
    kept = np.flatnonzero(sweep.zero_drain(vds, VDD))
    assert kept.tolist() == [11, 12, 13, 14, 16, 17, 18, 19]
    gap = sweep.gap_drain(np.full(len(vds), 0.3 + VDD / 600), vds, VDD)
    assert np.flatnonzero(gap).tolist() == [15]
    # on the fit grid's gate steps the gap row holds no point
    assert not sweep.gap_drain(np.full(len(vds), 0.3), vds, VDD).any()
