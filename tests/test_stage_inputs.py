import json
from pathlib import Path

import pytest

from epred import cli, flow, kit, pending
from epred.device import step as device_step
from epred.stage import step as stage_step
from epred.device import bsim3, fit, sweep
from epred.stage import delay, netlist

CORNER = "typ_1p20V_25C"
INVERTER, NAND = "sg13g2_inv_1", "sg13g2_nand2_1"
BUILT = [INVERTER, NAND]


# SYNTHETIC BUILD
# Parameters and charge tables are placeholders: only their digests matter here, and the
# stage itself is replaced by a stub that writes a small, valid result.

def write_devices(build, vsat=8.0e4):
    folder = device_step.device_folder(build, CORNER)
    folder.mkdir(parents=True, exist_ok=True)
    params = {}
    for name in BUILT:
        for device in netlist.read_cell(name).devices:
            geometry = device.geometry
            params[sweep.iv_key(geometry).key] = {"params": dict(bsim3.DEFAULTS, VSAT=vsat),
                                               "width": geometry.w / geometry.ng, "length": geometry.l}
            (folder / f"cv_{geometry.instance_key}.csv").write_text(f"{geometry.instance_key}\n")
    fit.write_params(folder / "params.json", params)


def table(scale):
    return [[scale * (1 + transition + 10 * load) for load in (0.001, 0.01)] for transition in (0.02, 0.2)]


def fake_stage(corner_name, cell_name, build="build", rows=None):
    cell = netlist.read_cell(cell_name)
    data = {
        "cell": cell_name,
        "inputs": stage_step.stage_digest(corner_name, cell_name, build, rows),
        "area": kit.cell_area(cell_name),
        "function": {out: netlist.function(cell, out) for out in cell.outputs},
        "max_capacitance": 0.3,
        "max_transition": 0.2,
        "index_1": [0.02, 0.2],
        "index_2": [0.001, 0.01],
        "capacitance": {pin: [3e-15, 3e-15] for pin in cell.inputs},
        "arcs": [{"pin": arc.pin, "output": arc.output, "sense": arc.sense, "side": arc.side,
                  "worst_midpoint": 0.0,
                  "tables": {group: table(scale) for scale, group in enumerate(
                      ("cell_rise", "cell_fall", "rise_transition", "fall_transition"), 1)}}
                 for arc in delay.arcs(cell)],
        "points": 4,
        "rounds": 0,
        "notes": [],
    }
    folder = Path(build) / "stage" / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell_name}.json").write_text(json.dumps(data))
    return data


@pytest.fixture
def rows():
    return pending.read()


# DIGEST

def test_results_made_from_the_current_inputs_are_current(tmp_path, rows):
    write_devices(tmp_path)
    for name in BUILT:
        fake_stage(CORNER, name, tmp_path, rows)
        assert stage_step.stage_state(CORNER, name, tmp_path, rows) is None
    assert stage_step.stage_plan(CORNER, [INVERTER], BUILT, tmp_path, rows) == [(INVERTER, "requested")]


def test_digest_follows_parameters_charges_and_left_out_arcs(tmp_path, rows):
    write_devices(tmp_path)
    first = stage_step.stage_digest(CORNER, INVERTER, tmp_path, rows)
    assert stage_step.stage_digest(CORNER, INVERTER, tmp_path, rows) == first

    write_devices(tmp_path, vsat=4.0e4)
    halved = stage_step.stage_digest(CORNER, INVERTER, tmp_path, rows)
    assert halved != first

    charge_file = next(device_step.device_folder(tmp_path, CORNER).glob("cv_n_*.csv"))
    charge_file.write_text("changed\n")
    assert stage_step.stage_digest(CORNER, INVERTER, tmp_path, rows) != halved

    listed = rows + [pending.Row(f"own:arc:{INVERTER}/{CORNER}/A-Y", "left out")]
    assert (stage_step.stage_digest(CORNER, INVERTER, tmp_path, listed)
            != stage_step.stage_digest(CORNER, INVERTER, tmp_path, rows))


def test_a_missing_or_garbled_result_is_not_current(tmp_path, rows):
    write_devices(tmp_path)
    assert stage_step.stage_state(CORNER, NAND, tmp_path, rows) == "no stage result"
    fake_stage(CORNER, NAND, tmp_path, rows)
    (tmp_path / "stage" / CORNER / f"{NAND}.json").write_text('{"inputs": ')
    assert stage_step.stage_state(CORNER, NAND, tmp_path, rows) == "unreadable stage result"


# THE SEQUENCE OF A KILLED STAGE STEP
# VSAT is halved, a stage step is killed after inv_1, and then only inv_1 is staged again.

def test_killed_stage_then_one_cell_restages_the_stale_cell(tmp_path, rows, monkeypatch):
    write_devices(tmp_path)
    for name in BUILT:
        fake_stage(CORNER, name, tmp_path, rows)
    stage_step.assemble_liberty(CORNER, BUILT, tmp_path, rows)
    library = flow.liberty_path(CORNER, tmp_path)
    assert library.is_file()

    write_devices(tmp_path, vsat=4.0e4)
    staged = []

    def killed_after_inverter(corner_name, cell_name, build="build", rows=None):
        if staged:
            raise KeyboardInterrupt
        staged.append(cell_name)
        return fake_stage(corner_name, cell_name, build, rows), 0.01

    monkeypatch.setattr(stage_step, "stage_cell", killed_after_inverter)
    with pytest.raises(KeyboardInterrupt):
        cli.main(["stage", "--build", str(tmp_path)])
    assert staged == [INVERTER]
    assert not library.exists()
    with pytest.raises(flow.FlowError, match=f"{NAND}.json: stage result made from other inputs"):
        stage_step.assemble_liberty(CORNER, BUILT, tmp_path, rows)

    staged.clear()
    monkeypatch.setattr(stage_step, "stage_cell", lambda *args, **kw: staged.append(args[1]) or (fake_stage(*args, **kw), 0.01))
    assert cli.main(["stage", "--cells", INVERTER, "--build", str(tmp_path)]) == 0
    assert staged == [INVERTER, NAND]
    assert library.is_file()
    for name in BUILT:
        assert stage_step.stage_state(CORNER, name, tmp_path, rows) is None


# CI'S SAMPLE
# The sample cell is staged afresh; every other built cell takes its committed tables where they
# were made from the current inputs, and is staged again where they were not.

def committed_copy(build, models, cell_name):
    source = Path(build) / "stage" / CORNER / f"{cell_name}.json"
    target = Path(models) / "cells" / CORNER / f"{cell_name}.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_bytes(source.read_bytes())
    source.unlink()


@pytest.mark.parametrize("stale, expected", [(False, [INVERTER]), (True, [INVERTER, NAND])])
def test_the_sample_is_staged_and_the_others_taken_where_current(tmp_path, rows, monkeypatch, capsys, stale,
                                                                 expected):
    build, models = tmp_path / "build", tmp_path / "models"
    write_devices(build)
    for name in BUILT:
        fake_stage(CORNER, name, build, rows)
    committed_copy(build, models, NAND)
    if stale:
        write_devices(build, vsat=4.0e4)
    staged = []
    monkeypatch.setattr(stage_step, "stage_cell",
                        lambda *args, **kw: staged.append(args[1]) or (fake_stage(*args, **kw), 0.01))
    assert cli.main(["stage", "--sample", INVERTER, "--build", str(build), "--models", str(models)]) == 0
    assert staged == expected
    out = capsys.readouterr().out
    assert f"{NAND}: tables from {models / 'cells' / CORNER / (NAND + '.json')}" in out
    assert flow.liberty_path(CORNER, build).is_file()


def test_cells_and_sample_together_are_refused(tmp_path, capsys):
    assert cli.main(["stage", "--cells", INVERTER, "--sample", INVERTER, "--build", str(tmp_path)]) == 1
    assert "give --cells or --sample, not both" in capsys.readouterr().err
