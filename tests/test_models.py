"""The committed models: make run's outputs copied into models/ with a manifest, the stage's
sample taking the other cells' committed tables, and the device step's committed parameters."""
import hashlib
import json
import subprocess
from pathlib import Path

import pytest

from epred import kit, models, pending
from epred.device import fit, step as device_step
from epred.flow import FlowError
from epred.stage import step as stage_step

FAST_LEFT_OUT = [pending.Row("own:device:section:mos_ff", "left out, not met: a test row")]


def fake_build(build, rows, cells=("sg13g2_inv_1", "sg13g2_nand2_1")):
    """Parameters and cards of every section, and stage results and Liberty of each built corner."""
    for name in models.sections():
        folder = device_step.device_folder(build, name)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "params.json").write_text(json.dumps({"section": name}))
        if not device_step.section_left_out(kit.corner(name), rows):
            device_step.card_path(build, name).write_text(f"* card of {name}\n")
    for name in kit.CORNERS:
        if device_step.section_left_out(kit.corner(name), rows):
            continue
        for cell in cells:
            path = build / "stage" / name / f"{cell}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps({"cell": cell, "corner": name}))
        library = build / "lib" / f"epred_sg13g2_{name}.lib"
        library.parent.mkdir(parents=True, exist_ok=True)
        library.write_text(f"library (epred_sg13g2_{name}) {{}}\n")


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A git tree with a fake build, every stage result current and two built cells."""
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    for args in (["add", "-A"], ["-c", "user.name=t", "-c", "user.email=t@t", "commit", "-q", "--allow-empty",
                                 "-m", "start"]):
        subprocess.run(["git", *args], cwd=tmp_path, check=True)
    monkeypatch.setattr(stage_step, "stage_state", lambda *a, **k: None)
    monkeypatch.setattr(stage_step, "built_cells", lambda corner, cells, rows: ["sg13g2_inv_1", "sg13g2_nand2_1"])
    (tmp_path / ".gitignore").write_text("build/\n")
    subprocess.run(["git", "add", ".gitignore"], cwd=tmp_path, check=True)
    subprocess.run(["git", "-c", "user.name=t", "-c", "user.email=t@t", "commit", "-q", "-m", "ignore"],
                   cwd=tmp_path, check=True)
    fake_build(tmp_path / "build", FAST_LEFT_OUT)
    return tmp_path


def test_every_output_is_copied_byte_for_byte_and_listed(project):
    written, manifest = models.write_models(project / "build", project / "models", FAST_LEFT_OUT, root=project)
    names = {p.relative_to(project / "models").as_posix() for p in written}
    assert "devices/fast_1p32V_m40C/params.json" in names
    assert "devices/fast_1p32V_m40C/card.lib" not in names          # a section left out has no card
    assert "devices/sf_1p20V_25C/card.lib" in names
    assert "cells/slow_1p08V_125C/sg13g2_nand2_1.json" in names
    assert "cells/fast_1p32V_m40C/sg13g2_inv_1.json" not in names
    assert "lib/epred_sg13g2_typ_1p20V_25C.lib" in names
    assert len(names) == 5 + 4 + 2 * 2 + 2
    source = project / "build" / "devices" / "typ_1p20V_25C" / "params.json"
    copy = project / "models" / "devices" / "typ_1p20V_25C" / "params.json"
    assert copy.read_bytes() == source.read_bytes()
    text = manifest.read_text()
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=project, capture_output=True, text=True).stdout.strip()
    assert f"at commit {head}, the tree clean outside models/" in text
    assert f"{hashlib.sha256(source.read_bytes()).hexdigest()}  devices/typ_1p20V_25C/params.json" in text


def test_a_file_no_longer_made_is_removed(project):
    stale = project / "models" / "cells" / "typ_1p20V_25C" / "sg13g2_buf_8.json"
    stale.parent.mkdir(parents=True)
    stale.write_text("{}")
    models.write_models(project / "build", project / "models", FAST_LEFT_OUT, root=project)
    assert not stale.exists()


def test_uncommitted_changes_are_said(project):
    (project / "Makefile").write_text("all:\n")
    _, manifest = models.write_models(project / "build", project / "models", FAST_LEFT_OUT, root=project)
    assert "with uncommitted changes outside models/: Makefile" in manifest.read_text()


def test_a_missing_section_stops_before_anything_is_written(project):
    (project / "build" / "devices" / "fs_1p20V_25C" / "params.json").unlink()
    with pytest.raises(FlowError, match="fs_1p20V_25C/params.json: missing"):
        models.write_models(project / "build", project / "models", FAST_LEFT_OUT, root=project)
    assert not (project / "models").exists()


def test_a_stale_stage_result_stops(project, monkeypatch):
    monkeypatch.setattr(stage_step, "stage_state", lambda corner, cell, build, rows:
                        "stage result made from other inputs" if cell == "sg13g2_nand2_1" else None)
    with pytest.raises(FlowError, match="sg13g2_nand2_1 at typ_1p20V_25C: stage result made from other inputs"):
        models.write_models(project / "build", project / "models", FAST_LEFT_OUT, root=project)


def test_outside_git_the_commit_cannot_be_read(tmp_path):
    with pytest.raises(FlowError, match="cannot read the commit"):
        models.commit_of(tmp_path)


# THE SAMPLE

def test_other_cells_take_their_committed_tables_where_the_build_has_none(tmp_path):
    build, committed = tmp_path / "build", tmp_path / "models"
    for cell in ("sg13g2_inv_1", "sg13g2_nand2_1"):
        path = committed / "cells" / "typ_1p20V_25C" / f"{cell}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f'{{"cell": "{cell}", "from": "models"}}')
    kept = build / "stage" / "typ_1p20V_25C" / "sg13g2_nand2_1.json"
    kept.parent.mkdir(parents=True)
    kept.write_text('{"from": "build"}')
    taken = stage_step.take_committed("typ_1p20V_25C", ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_buf_8"],
                                      build, committed)
    assert taken == [("sg13g2_inv_1", committed / "cells" / "typ_1p20V_25C" / "sg13g2_inv_1.json"),
                     ("sg13g2_buf_8", None)]
    assert json.loads(kept.read_text()) == {"from": "build"}
    copied = build / "stage" / "typ_1p20V_25C" / "sg13g2_inv_1.json"
    assert copied.read_bytes() == (committed / "cells" / "typ_1p20V_25C" / "sg13g2_inv_1.json").read_bytes()


# COMMITTED PARAMETERS

def committed_file(tmp_path, keys):
    from tests.test_card import params
    data = {key: {"params": params(), "width": 1e-6, "length": 0.13e-6,
                  "record": {"bin": key, "shared_worst_share": 0.5, "worst_share": 0.4}} for key in keys}
    path = tmp_path / "committed.json"
    path.write_text(json.dumps(data, indent=1, sort_keys=True))
    return path


def swept():
    from epred.stage import netlist
    return {"n": [netlist.Geometry("n", 1e-6, 0.13e-6)], "p": [netlist.Geometry("p", 1e-6, 0.13e-6)]}


def test_committed_parameters_are_copied_byte_for_byte(tmp_path):
    geometries = swept()
    path = committed_file(tmp_path, [g.key for kind in geometries.values() for g in kind])
    folder = tmp_path / "build" / "devices" / "slow_1p08V_125C"
    folder.mkdir(parents=True)
    report, spent = device_step.committed_params(kit.corner("slow_1p08V_125C"), geometries, [], folder, path, [],
                                                 tmp_path / "build", lambda message: None)
    assert (folder / "params.json").read_bytes() == path.read_bytes()
    assert spent == 0.0 and len(report) == 2
    assert device_step.card_path(tmp_path / "build", "slow_1p08V_125C").is_file()


def test_committed_parameters_lacking_a_swept_geometry_stop(tmp_path):
    geometries = swept()
    path = committed_file(tmp_path, [geometries["n"][0].key])
    folder = tmp_path / "build" / "devices" / "slow_1p08V_125C"
    folder.mkdir(parents=True)
    with pytest.raises(fit.FitError, match=f"no parameters of {geometries['p'][0].key}"):
        device_step.committed_params(kit.corner("slow_1p08V_125C"), geometries, [], folder, path, [],
                                     tmp_path / "build", lambda message: None)
    assert not (folder / "params.json").exists()


def test_a_garbled_committed_file_stops(tmp_path):
    path = tmp_path / "committed.json"
    path.write_text('{"n_w1p000_l0p130_ng1": ')
    with pytest.raises(fit.FitError, match="unreadable parameters"):
        device_step.committed_params(kit.corner("slow_1p08V_125C"), swept(), [], tmp_path, path, [], tmp_path,
                                     lambda message: None)


# THE OWN COMPARISON OF THE CARDS

def committed_and_built(tmp_path, old=b"* card\n.model a nmos\n", new=None):
    committed = tmp_path / "models" / "devices" / "typ_1p20V_25C" / "card.lib"
    built = tmp_path / "build" / "devices" / "typ_1p20V_25C" / "card.lib"
    for path, data in ((committed, old), (built, old if new is None else new)):
        if data is not None:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_bytes(data)
    return tmp_path / "build", tmp_path / "models"


def test_equal_cards_compare_equal(tmp_path):
    build, committed = committed_and_built(tmp_path)
    assert models.compare(build, committed, ["devices/typ_1p20V_25C/card.lib"]) == [
        ("devices/typ_1p20V_25C/card.lib", None)]


@pytest.mark.parametrize("new, where", [(b"* card\n.model b nmos\n", "at byte 15, line 2"),
                                        (b"* card\n.model a nmos\n+ x=1\n", "at byte 22, line 3"),
                                        (b"* card\n", "at byte 8, line 2")])
def test_one_byte_more_less_or_other_differs(tmp_path, new, where):
    build, committed = committed_and_built(tmp_path, new=new)
    [(_, difference)] = models.compare(build, committed, ["devices/typ_1p20V_25C/card.lib"])
    assert difference.endswith(where)


@pytest.mark.parametrize("missing", ["models", "build"])
def test_a_missing_side_differs(tmp_path, missing):
    build, committed = committed_and_built(tmp_path)
    (tmp_path / missing / "devices" / "typ_1p20V_25C" / "card.lib").unlink()
    [(_, difference)] = models.compare(build, committed, ["devices/typ_1p20V_25C/card.lib"])
    assert difference.endswith("is missing") and f"/{missing}/" in difference


def test_the_build_paths_of_each_kind_of_committed_file(tmp_path):
    assert models.built_path(tmp_path, "cells/slow_1p08V_125C/sg13g2_inv_1.json") == \
        tmp_path / "stage" / "slow_1p08V_125C" / "sg13g2_inv_1.json"
    assert models.built_path(tmp_path, "lib/epred_sg13g2_typ_1p20V_25C.lib") == \
        tmp_path / "lib" / "epred_sg13g2_typ_1p20V_25C.lib"
    with pytest.raises(FlowError, match="not a file of models/"):
        models.built_path(tmp_path, "MANIFEST")


def test_the_command_fails_on_a_difference(tmp_path, capsys):
    from epred import cli
    build, committed = committed_and_built(tmp_path, new=b"* other\n")
    assert cli.main(["models", "--build", str(build), "--models", str(committed), "--compare",
                     "devices/typ_1p20V_25C/card.lib"]) == 1
    assert "differs from" in capsys.readouterr().out
    build, committed = committed_and_built(tmp_path / "again")
    assert cli.main(["models", "--build", str(build), "--models", str(committed), "--compare",
                     "devices/typ_1p20V_25C/card.lib"]) == 0
