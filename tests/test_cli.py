import pytest

from epred import cli, flow, pending
from epred.check import step as check_step
from epred.device import fit
from epred.device import step as device_step
from epred.stage import step as stage_step

CORNER = "typ_1p20V_25C"


def never(*args, **kw):
    raise AssertionError("work started before the arguments were refused")


def one_line_error(capsys, *words):
    err = capsys.readouterr().err
    lines = [line for line in err.splitlines() if line.strip()]
    assert "Traceback" not in err
    assert len(lines) == 1, err
    for word in words:
        assert word in lines[0]


# USER ERRORS

def test_an_unknown_corner_is_refused(capsys):
    with pytest.raises(SystemExit) as caught:
        cli.main(["device", "--corner", "nokit_1p20V_25C"])
    assert caught.value.code != 0
    assert "invalid choice: 'nokit_1p20V_25C'" in capsys.readouterr().err


def test_a_device_section_is_refused_by_the_stage_step_only(capsys, monkeypatch, tmp_path):
    with pytest.raises(SystemExit) as caught:
        cli.main(["stage", "--corner", "sf_1p20V_25C"])
    assert caught.value.code != 0
    assert "invalid choice: 'sf_1p20V_25C'" in capsys.readouterr().err

    called = []

    def recorded_device_step(corner_name, cells, build, rows=None, params=None):
        called.append(corner_name)
        return [], 0.0

    monkeypatch.setattr(device_step, "device_step", recorded_device_step)
    assert cli.main(["device", "--corner", "fs_1p20V_25C", "--build", str(tmp_path)]) == 0
    assert called == ["fs_1p20V_25C"]


def test_an_unknown_cell_is_refused_before_any_work(capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(stage_step, "stage_cell", never)
    with pytest.raises(SystemExit) as caught:
        cli.main(["stage", "--cells", "sg13g2_inv_1", "sg13g2_nokit_1", "--build", str(tmp_path)])
    assert caught.value.code != 0
    assert "sg13g2_nokit_1" in capsys.readouterr().err


def test_a_library_cell_not_built_is_refused_before_any_work(capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(stage_step, "stage_cell", never)
    assert cli.main(["stage", "--cells", "sg13g2_inv_1", "sg13g2_buf_8", "--build", str(tmp_path)]) == 1
    one_line_error(capsys, "not built at typ_1p20V_25C", "sg13g2_buf_8")


def test_a_missing_kit_file_is_one_line(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(stage_step, "stage_cell", never)
    assert cli.main(["stage", "--build", str(tmp_path / "build")]) == 1
    one_line_error(capsys, "kit file missing", str(tmp_path))


def test_ngspice_missing_from_path_is_one_line(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setattr(device_step, "device_step", never)
    assert cli.main(["device", "--build", str(tmp_path / "build")]) == 1
    one_line_error(capsys, "ngspice not found on PATH")


def test_a_missing_parameter_file_is_one_line(capsys, tmp_path):
    assert cli.main(["stage", "--cells", "sg13g2_inv_1", "--build", str(tmp_path)]) == 1
    one_line_error(capsys, "params.json: parameter file missing")


def test_a_fault_in_the_code_keeps_its_traceback(monkeypatch, tmp_path):
    def broken(*args, **kw):
        raise ZeroDivisionError("a fault in the code")

    monkeypatch.setattr(stage_step, "stage_cell", broken)
    with pytest.raises(ZeroDivisionError):
        cli.main(["stage", "--cells", "sg13g2_inv_1", "--build", str(tmp_path)])


# HELP

def test_each_step_has_its_own_help(capsys):
    texts = {}
    for step in cli.STEPS:
        with pytest.raises(SystemExit):
            cli.main([step, "--help"])
        texts[step] = capsys.readouterr().out
    assert len(set(texts.values())) == len(cli.STEPS)
    for step in ("device", "stage", "check"):
        assert "typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C" in texts[step]
        assert "(default: typ_1p20V_25C)" in texts[step]
    assert "--cells" in texts["stage"]
    with pytest.raises(SystemExit):
        cli.main(["--help"])
    top = capsys.readouterr().out
    assert "SG13G2" in top and all(step in top for step in cli.STEPS)


# PROGRESS

def test_the_fit_reports_each_geometry_as_it_comes_back(monkeypatch):
    class Placeholder:
        def __init__(self, table, width, length, vdd):
            self.width, self.length = width, length

    keys = ["n_w1p000_l0p130_ng1", "n_w1p000_l0p500_ng1", "n_w1p000_l2p000_ng1", "n_w0p740_l0p130_ng1"]
    shared = {"VSAT": 1e5}
    monkeypatch.setattr(fit, "Data", Placeholder)
    monkeypatch.setattr(fit, "fit_shared", lambda datasets, temp_c, pocket, processes=1: (shared, {}))
    # the long device passes on the shared set, the others get bins of their own
    monkeypatch.setattr(fit, "worst_share", lambda data, params, temp_c: 0.5 if data.length > 1e-6 else 2.0)
    monkeypatch.setattr(fit, "fit_bin", lambda data, others, temp_c, pocket=True, processes=1: ({"VSAT": 2e5}, {"worst_share": 0.9}))
    monkeypatch.setattr(fit, "gap_figures", lambda *args: {"passed": True})

    seen = []
    result = fit.fit_kind({key: None for key in keys}, 1.2, 25.0, seen.append)
    assert seen == ["n_w1p000_l0p130_ng1", "n_w0p740_l0p130_ng1", "n_w1p000_l0p500_ng1", "n_w1p000_l2p000_ng1"]
    assert result["n_w1p000_l2p000_ng1"]["record"]["bin"] == "shared"
    assert result["n_w1p000_l2p000_ng1"]["params"] is shared
    assert result["n_w0p740_l0p130_ng1"]["record"]["bin"] == "n_w0p740_l0p130_ng1"


# LISTED MISSES

def test_status_tells_a_listed_miss_from_a_new_one():
    key = "own:yosys:map:typ_1p20V_25C"
    assert flow.status(False, key, set()) == "miss"
    assert flow.status(False, key, {key}) == f"listed miss ({key})"
    assert flow.status(True, key, set()) == "pass"
    assert flow.status(True, key, {key}) == "pass, but listed in signoff/pending"


def test_a_listed_mapping_miss_prints_as_listed(monkeypatch, tmp_path):
    key = f"own:yosys:map:{CORNER}"
    library = flow.liberty_path(CORNER, tmp_path)
    library.parent.mkdir(parents=True)
    library.write_text("library (x) {}\n")
    monkeypatch.setattr(check_step, "yosys_map", lambda library, folder: (False, "yosys failed: ['ABC: refused']"))
    listed = [pending.Row(key, "abc refuses two cell classes")]
    line, problem = check_step.mapping_check(CORNER, tmp_path, listed)
    assert problem is None
    assert line == f"Yosys mapping: listed miss ({key}), yosys failed: ['ABC: refused']"
    line, problem = check_step.mapping_check(CORNER, tmp_path, [])
    assert line.startswith("Yosys mapping: miss,") and problem


# WIRE STEP AND CHECK

def test_the_wire_step_at_a_corner_not_built_writes_nothing(capsys, monkeypatch, tmp_path):
    from epred.wire import step as wire_step

    monkeypatch.setattr(wire_step, "wire_step", never)
    assert cli.main(["wire", "--corner", "fast_1p32V_m40C", "--build", str(tmp_path)]) == 0
    assert "fast_1p32V_m40C is not built" in capsys.readouterr().out


def test_the_wire_check_without_results_fails_in_one_line(capsys, tmp_path):
    assert cli.main(["wire-check", "--corner", CORNER, "--build", str(tmp_path), "--figures-only"]) == 1
    one_line_error(capsys, "epred wire-check", "run the wire step")


def test_the_wire_check_prints_figures_and_exits_by_its_option(capsys, monkeypatch, tmp_path):
    from epred.check import wire as wire_check

    found = ([], [], {"short_share": 0.25, "fanout_share": 1.5}, ["fanout_share is 1.500"], {})
    monkeypatch.setattr(wire_check, "wire_check", lambda corner, build, rows: found)
    monkeypatch.setattr(wire_check, "tree_benchmark", lambda: [(1000, 0.01), (10000, 0.1)])
    assert cli.main(["wire-check", "--corner", CORNER, "--build", str(tmp_path), "--figures-only"]) == 0
    out = capsys.readouterr().out
    assert "short_share = 0.2500" in out.splitlines() and "fanout_share = 1.5000" in out.splitlines()
    assert cli.main(["wire-check", "--corner", CORNER, "--build", str(tmp_path)]) == 1
