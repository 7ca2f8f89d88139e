"""The probe at bias points off every grid, and where the device gate runs."""
import numpy as np
import pytest

from epred import cli, pending
from epred.check import device as device_checks
from epred.check import step as check_step
from epred.device import step as device_step
from epred.device import accuracy, bsim3, probe
from epred.spice import runner

from test_device_fit import LENGTH, TEMP, VDD, WIDTH, reference_params

ENTRY = {"params": reference_params(), "width": WIDTH, "length": LENGTH}
SATURATION = float(bsim3.drain_current(reference_params(), WIDTH, LENGTH, VDD, VDD, 0.0, TEMP))


def probe_table():
    values = np.arange(0, VDD + 1e-9, 0.025)
    vgs, vds = (a.ravel() for a in np.meshgrid(values, values, indexing="ij"))
    vbs = np.full(len(vgs), probe.BULK)
    ids = bsim3.drain_current(reference_params(), WIDTH, LENGTH, vgs, vds, vbs, TEMP)
    return {"vgs": vgs, "vds": vds, "vbs": vbs, "ids": np.where(vds == 0, 0.0, ids)}


def pick(table, above):
    vth = accuracy.threshold(table, WIDTH, LENGTH)
    mask = (table["vds"] > 0.5) & ((table["vgs"] > vth + 0.1) if above else (table["vgs"] < vth - 0.05))
    return np.flatnonzero(mask)[:2]


def test_the_equations_pass_their_own_probe():
    figures = probe.worst(probe_table(), ENTRY, SATURATION, TEMP)
    assert figures["passed"] and figures["above_pct"] < 1e-9


@pytest.mark.parametrize("factor, passed", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_probe_bound_above_threshold(factor, passed):
    table = probe_table()
    k = pick(table, True)[0]
    table["ids"][k] /= factor
    assert probe.worst(table, ENTRY, SATURATION, TEMP)["passed"] is passed


@pytest.mark.parametrize("offset, passed", [(0.0099, True), (0.0101, False), (-0.0101, False)])
def test_probe_bound_below_threshold(monkeypatch, offset, passed):
    # the model is moved rather than PSP, whose threshold the probe reads from the same table
    table = probe_table()
    k = pick(table, False)[0]
    equations = bsim3.drain_current

    def moved(*args):
        result = np.array(equations(*args), float)
        result[k] += offset * SATURATION
        return result

    monkeypatch.setattr(probe.bsim3, "drain_current", moved)
    assert probe.worst(table, ENTRY, SATURATION, TEMP)["passed"] is passed


def test_probe_reports_the_worst_point_in_either_order():
    for first, second in ((1.02, 1.04), (1.04, 1.02)):
        table = probe_table()
        a, b = pick(table, True)
        table["ids"][a] /= first
        table["ids"][b] /= second
        worst = probe.worst(table, ENTRY, SATURATION, TEMP)
        assert worst["above_pct"] == pytest.approx(4.0, rel=1e-6)
        assert worst["above_at"] == (float(table["vgs"][a if first > second else b]),
                                     float(table["vds"][a if first > second else b]))


def test_probe_refuses_a_model_without_current():
    entry = dict(ENTRY, params=dict(reference_params(), TOX=float("nan")))
    with pytest.raises(accuracy.AccuracyError, match="no finite current"):
        probe.worst(probe_table(), entry, SATURATION, TEMP)


def test_probe_run_with_a_missing_column_or_a_garbled_line_fails(tmp_path):
    (tmp_path / "probe").write_text(" v-sweep v(g) v(d) vm0#branch\n 0 0 0 1e-12\n")
    with pytest.raises(accuracy.AccuracyError, match="no current of n_b"):
        probe.read_run(tmp_path, "n", ["n_a", "n_b"])
    (tmp_path / "probe").write_text(" v-sweep v(g) v(d) vm0#branch\n 0 0 x 1e-12\n")
    with pytest.raises(runner.SpiceError, match="garbled"):
        probe.read_run(tmp_path, "n", ["n_a"])


def test_probe_flips_the_pmos_run_to_nmos_convention(tmp_path):
    (tmp_path / "probe").write_text(" v-sweep v(g) v(d) vm0#branch\n -0.1 -1.2 -0.1 -2e-6\n")
    table = probe.read_run(tmp_path, "p", ["p_a"])["p_a"]
    assert (table["vgs"][0], table["vds"][0], table["ids"][0]) == (1.2, 0.1, 2e-6)


# WHERE THE DEVICE GATE RUNS
# A fault build must run to the end and show on an arc, so the gate belongs to the check step.

def test_the_device_step_prints_fits_and_never_judges_them(capsys, monkeypatch, tmp_path):
    def gate(*args, **kw):
        raise AssertionError("the device step ran the device gate")

    monkeypatch.setattr(device_checks, "device_check", gate)
    fitted = [["n_w1p000_l0p130_ng1", "shared", "0.612", "0.612"]]
    monkeypatch.setattr(device_step, "device_step", lambda *a, **k: (fitted, 12.0))
    assert cli.main(["device", "--build", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "n_w1p000_l0p130_ng1" in out and "card.lib" in out


SUMMARY = {"bins": [["n_w1p000_l0p130_ng1", "shared", "6.00", "0.100", "0.612"]], "sets": 1,
           "guard_status": "pass", "rails": [], "short": [], "swing": [], "own_bins": 0, "length_status": "pass"}


def recorded_device_checks(monkeypatch, calls):
    def gate(*args, **kw):
        calls.append("device_check")
        return [["n_w1p000_l0p130_ng1", "6.0", "0.1", "5", "miss", "4", "0.1", "4", "pass"]], ["n misses"]

    def device_report(*args, **kw):
        calls.append("device_report")
        return SUMMARY, []

    def playback(*args, **kw):
        calls.append("playback_check")
        return [], "card playback: pass", []

    def probe_check(*args, **kw):
        calls.append("probe_check")
        return [], []

    monkeypatch.setattr(device_checks, "device_check", gate)
    monkeypatch.setattr(device_checks, "device_report", device_report)
    monkeypatch.setattr(device_checks, "playback_check", playback)
    monkeypatch.setattr(device_checks, "probe_check", probe_check)


def test_the_check_step_runs_the_device_gate_first(capsys, monkeypatch, tmp_path):
    class Stop(Exception):
        pass

    calls = []

    def stage_check(*args, **kw):
        calls.append("stage_check")
        raise Stop

    recorded_device_checks(monkeypatch, calls)
    monkeypatch.setattr(check_step, "stage_check", stage_check)
    with pytest.raises(Stop):
        cli.main(["check", "--build", str(tmp_path)])
    assert calls == ["device_check", "device_report", "playback_check", "probe_check", "stage_check"]
    assert "n_w1p000_l0p130_ng1" in capsys.readouterr().out


@pytest.mark.parametrize("argv", [["--corner", "sf_1p20V_25C"], ["--device-only"]])
def test_a_device_only_check_ends_after_the_probe(capsys, monkeypatch, tmp_path, argv):
    def stage_check(*args, **kw):
        raise AssertionError("a device-only check reached the stage check")

    calls = []
    recorded_device_checks(monkeypatch, calls)
    monkeypatch.setattr(check_step, "stage_check", stage_check)
    monkeypatch.setattr(pending, "read", lambda: [])
    assert cli.main(["check", "--build", str(tmp_path)] + argv) == 1
    assert calls == ["device_check", "device_report", "playback_check", "probe_check"]
    assert "FAIL n misses" in capsys.readouterr().err


def test_a_section_left_out_is_measured_and_not_judged(capsys, monkeypatch, tmp_path):
    calls = []
    recorded_device_checks(monkeypatch, calls)
    monkeypatch.setattr(device_checks, "device_check", lambda *args, **kw: calls.append("device_check") or ([], []))
    monkeypatch.setattr(device_checks, "device_report",
                        lambda *args, **kw: calls.append("device_report") or (SUMMARY, ["a guard miss"]))
    monkeypatch.setattr(pending, "read", lambda: [pending.Row("own:device:section:mos_sf", "left out")])
    assert cli.main(["check", "--corner", "sf_1p20V_25C", "--build", str(tmp_path)]) == 0
    assert calls == ["device_check", "device_report"]
    assert "no card was written" in capsys.readouterr().out
