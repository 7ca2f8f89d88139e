"""The zero-bias band on the mos_sf case that it was added for: PSP rows of n_w1p000_l0p250
at sf_1p20V_25C (tests/cases/device)."""
import json
from pathlib import Path

import numpy as np
import pytest

from epred import kit
from epred.device import accuracy, fit, sweep

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "device"
KEY = "n_w1p000_l0p250_ng1"
CORNER = kit.corner("sf_1p20V_25C")


@pytest.fixture(scope="module")
def table():
    return sweep.read_iv(CASE / "zero_band_sf.csv")[KEY]


def figures(table, entry, grid):
    return accuracy.check(table, entry["params"], entry["width"], entry["length"], CORNER.vdd, CORNER.temp, grid)


def test_the_case_holds_the_band_and_the_gap_row(table):
    assert sweep.zero_band(table, CORNER.vdd).sum() == 1000
    assert sweep.gap_row(table, CORNER.vdd).sum() == 120


def test_the_set_of_b605c79_misses_on_the_zero_band(table):
    entry = json.loads((CASE / "zero_band_sf_b605c79.json").read_text())[KEY]
    found = figures(table, entry, "zero")
    assert not found["passed"]
    assert found["worst_above_pct"] == pytest.approx(5.26, abs=0.005)
    assert found["above_at"] == pytest.approx((0.358, 0.07, 0.0))
    # the fit's gap row shows it too, so the third pass fits this geometry again
    gap = fit.gap_figures(table, entry["params"], entry["width"], entry["length"], CORNER.vdd, CORNER.temp)
    assert not gap["passed"] and gap["worst_above_pct"] == pytest.approx(5.28, abs=0.005)


def test_the_committed_set_meets_the_bound_on_the_zero_band(table):
    entry = fit.read_params(ROOT / "models" / "devices" / CORNER.name / "params.json")[KEY]
    found = figures(table, entry, "zero")
    assert found["passed"], found["summary"]


def test_a_case_without_its_idsat_sweep_fails(table):
    keep = ~(np.isclose(table["vds"], CORNER.vdd) & np.isclose(table["vgs"], CORNER.vdd))
    entry = json.loads((CASE / "zero_band_sf_b605c79.json").read_text())[KEY]
    with pytest.raises(accuracy.AccuracyError, match="Vgs = Vds = VDD"):
        figures({name: values[keep] for name, values in table.items()}, entry, "zero")
