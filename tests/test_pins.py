import json

import pytest

from epred import flow, kit, pending
from epred.stage import step as stage_step
from epred.stage import reference

CORNER = "typ_1p20V_25C"
INVERTER, NAND = "sg13g2_inv_1", "sg13g2_nand2_1"


@pytest.fixture
def rows():
    return pending.read()


def measured(monkeypatch, calls=None):
    """Pin runs replaced by 3 fF rising and 4 fF falling for every pin."""
    def pin_capacitances(cell, cell_arcs, corner, thresholds, transition, load, folder, workers=None):
        if calls is not None:
            calls.append((cell.name, [a.pin for a in cell_arcs], transition, load))
        return {arc.pin: (3e-15, 4e-15) for arc in cell_arcs}
    monkeypatch.setattr(reference, "pin_capacitances", pin_capacitances)


# PIN STEP

def test_pins_are_measured_at_the_second_transition_and_lightest_load(tmp_path, rows, monkeypatch):
    calls = []
    measured(monkeypatch, calls)
    result, problems = stage_step.pins_step(CORNER, [INVERTER, NAND], tmp_path, rows, progress=lambda _: None)
    assert problems == []
    index_1, index_2, _ = kit.cell_grid(CORNER, NAND)
    assert calls[1] == (NAND, ["A", "B"], pytest.approx(index_1[1] * 1e-9), pytest.approx(index_2[0] * 1e-12))
    assert stage_step.read_pins(CORNER, NAND, tmp_path, rows) == {"A": (3e-15, 4e-15), "B": (3e-15, 4e-15)}
    assert set(json.loads(stage_step.pins_path(CORNER, tmp_path).read_text())) == {INVERTER, NAND}


def test_a_cell_without_arcs_needs_its_row_and_a_listed_cell_that_measures_fails(tmp_path, rows, monkeypatch):
    measured(monkeypatch)
    mux = "sg13g2_mux2_1"
    unlisted = [r for r in rows if r.key != stage_step.pin_key(mux)]
    _, problems = stage_step.pins_step(CORNER, [mux], tmp_path, unlisted, progress=lambda _: None)
    assert len(problems) == 1 and "several side states" in problems[0]
    listed = unlisted + [pending.Row(stage_step.pin_key(mux), "not built"),
                         pending.Row(stage_step.pin_key(INVERTER), "x")]
    _, problems = stage_step.pins_step(CORNER, [mux, INVERTER], tmp_path, listed, progress=lambda _: None)
    assert problems == [f"{stage_step.pin_key(INVERTER)} stands in signoff/pending, "
                        "but the cell's pins can be measured"]


# READING

def test_a_missing_or_garbled_pin_file_fails(tmp_path, rows):
    with pytest.raises(flow.FlowError, match="missing"):
        stage_step.read_pins(CORNER, INVERTER, tmp_path, rows)
    path = stage_step.pins_path(CORNER, tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text('{"sg13g2_inv_1": ')
    with pytest.raises(flow.FlowError, match="unreadable"):
        stage_step.read_pins(CORNER, INVERTER, tmp_path, rows)


@pytest.mark.parametrize("values", [[3e-15], [3e-15, -1e-15], [3e-15, "x"], [3e-15, float("nan")]])
def test_a_bad_capacitance_fails(tmp_path, rows, monkeypatch, values):
    measured(monkeypatch)
    stage_step.pins_step(CORNER, [INVERTER], tmp_path, rows, progress=lambda _: None)
    path = stage_step.pins_path(CORNER, tmp_path)
    data = json.loads(path.read_text())
    data[INVERTER]["capacitance"]["A"] = values
    path.write_text(json.dumps(data))
    with pytest.raises(flow.FlowError, match="not two positive numbers"):
        stage_step.read_pins(CORNER, INVERTER, tmp_path, rows)


def test_pins_made_from_other_inputs_or_of_another_cell_fail(tmp_path, rows, monkeypatch):
    measured(monkeypatch)
    stage_step.pins_step(CORNER, [INVERTER], tmp_path, rows, progress=lambda _: None)
    with pytest.raises(flow.FlowError, match="no pin capacitances of sg13g2_nand2_1"):
        stage_step.read_pins(CORNER, NAND, tmp_path, rows)
    listed = rows + [pending.Row(f"own:arc:{INVERTER}/{CORNER}/A-Y", "left out")]
    with pytest.raises(flow.FlowError, match="other inputs"):
        stage_step.read_pins(CORNER, INVERTER, tmp_path, listed)


def test_the_stage_digest_follows_the_pins(tmp_path, rows, monkeypatch):
    from test_stage_inputs import write_devices
    write_devices(tmp_path)
    before = stage_step.stage_digest(CORNER, INVERTER, tmp_path, rows)
    measured(monkeypatch)
    stage_step.pins_step(CORNER, [INVERTER], tmp_path, rows, progress=lambda _: None)
    assert stage_step.stage_digest(CORNER, INVERTER, tmp_path, rows) != before
