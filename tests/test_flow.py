import importlib

import numpy as np
import pytest

from epred import kit
from epred.pending import Row

CORNER = "typ_1p20V_25C"
CELLS = ["sg13g2_inv_1", "sg13g2_buf_8", "sg13g2_nand3_1", "sg13g2_nand2_1"]


@pytest.fixture(scope="module")
def flow():
    # Imported here so that a module the flow needs, when missing, fails these
    # tests without stopping the collection of the other test files.
    return importlib.import_module("epred.flow")


@pytest.fixture(scope="module")
def grid():
    index_1, index_2, _ = kit.cell_grid(CORNER, "sg13g2_inv_1")
    return index_1, index_2


# VERDICT

def test_unlisted_miss_fails(flow):
    assert flow.verdict(False, "own:stage:sg13g2_inv_1/typ_1p20V_25C/A-Y", set(), "inv misses") == "inv misses"


def test_listed_miss_stands(flow):
    key = "own:stage:sg13g2_inv_1/typ_1p20V_25C/A-Y"
    assert flow.verdict(False, key, {key}, "inv misses") is None


def test_unlisted_pass_stands(flow):
    assert flow.verdict(True, "own:stage:sg13g2_inv_1/typ_1p20V_25C/A-Y", set(), "inv misses") is None


def test_listed_pass_fails(flow):
    key = "own:stage:sg13g2_inv_1/typ_1p20V_25C/A-Y"
    message = flow.verdict(True, key, {key, "own:wire:elmore"}, "inv misses")
    assert message == f"{key} passes but stands in signoff/pending"


def test_listing_of_another_key_does_not_cover_a_miss(flow):
    listed = {"own:stage:sg13g2_inv_1/typ_1p20V_25C/A-Y"}
    assert flow.verdict(False, "own:stage:sg13g2_inv_1/slow_1p08V_125C/A-Y", listed, "slow misses") == "slow misses"


# CHECK POINTS

def test_check_points_hold_the_slowest_slew_with_the_lightest_load(flow, grid):
    index_1, index_2 = grid
    points = flow.check_points(index_1, index_2)
    assert (max(index_1), min(index_2)) in points
    assert (min(index_1), max(index_2)) in points


def test_check_points_are_deterministic(flow, grid):
    index_1, index_2 = grid
    first = flow.check_points(index_1, index_2)
    np.random.seed(1)
    np.random.uniform(size=7)
    assert flow.check_points(index_1, index_2) == first


def test_check_points_follow_the_seed(flow, grid, monkeypatch):
    index_1, index_2 = grid
    fixed = 3
    first = flow.check_points(index_1, index_2)
    monkeypatch.setattr(flow, "CHECK_SEED", flow.CHECK_SEED + 1)
    other = flow.check_points(index_1, index_2)
    assert other[:fixed] == first[:fixed]
    assert other[fixed:] != first[fixed:]


def test_random_check_points_lie_inside_and_off_the_grid(flow, grid):
    index_1, index_2 = grid
    points = flow.check_points(index_1, index_2)
    assert len(points) == 3 + flow.CHECK_RANDOM_POINTS
    for transition, load in points[2:]:
        assert min(index_1) < transition < max(index_1)
        assert min(index_2) < load < max(index_2)
        assert transition not in index_1 and load not in index_2


def test_check_points_refuse_a_falling_index(flow, grid):
    index_1, index_2 = grid
    for first, second in ((index_1[::-1], index_2), (index_1, index_2[::-1])):
        with pytest.raises((ValueError, flow.FlowError)):
            flow.check_points(first, second)


def test_check_points_refuse_a_short_index(flow, grid):
    index_1, index_2 = grid
    with pytest.raises((IndexError, flow.FlowError)):
        flow.check_points(index_1[:2], index_2)


# BUILT CELLS

def rows(*keys):
    return [Row(key, "not built yet") for key in keys]


def test_built_cells_leave_out_listed_cells_in_order(flow):
    listed = rows("epred:liberty:sg13g2_buf_8/typ_1p20V_25C/present",
                  "epred:liberty:sg13g2_nand2_1/slow_1p08V_125C/present",
                  "epred:liberty:slow_1p08V_125C/present")
    assert flow.built_cells(CORNER, CELLS, listed) == ["sg13g2_inv_1", "sg13g2_nand3_1", "sg13g2_nand2_1"]
    assert flow.built_cells("fast_1p32V_m40C", CELLS, listed) == CELLS


def test_built_cells_refuse_a_listed_corner(flow):
    listed = rows("epred:liberty:slow_1p08V_125C/present")
    with pytest.raises(flow.FlowError, match="corner slow_1p08V_125C is listed as not built"):
        flow.built_cells("slow_1p08V_125C", CELLS, listed)


# SWITCHING POINT GATE

@pytest.mark.parametrize("difference, passed", [(1.99, True), (2.01, False), (-2.01, False)])
def test_switching_gate_on_either_side_of_its_bound(flow, difference, passed):
    report = [["sg13g2_inv_1", "A-Y", f"{605.0 + difference:.2f}", "605.00", f"{difference:+.2f}"]]
    problems = flow.switching_verdicts("typ_1p20V_25C", report, rows=[])
    assert (problems == []) is passed


def test_switching_gate_fails_a_point_not_found(flow):
    report = [["sg13g2_inv_1", "A-Y", "nan", "605.00", "nan"]]
    assert flow.switching_verdicts("typ_1p20V_25C", report, rows=[]) != []


def test_switching_gate_picks_the_miss_in_either_order(flow):
    good = ["sg13g2_nand2_1", "A-Y", "613.00", "613.50", "-0.50"]
    bad = ["sg13g2_nand2_1", "B-Y", "609.00", "612.00", "-3.00"]
    for report in ([good, bad], [bad, good]):
        problems = flow.switching_verdicts("typ_1p20V_25C", report, rows=[])
        assert len(problems) == 1 and "B-Y" in problems[0]
