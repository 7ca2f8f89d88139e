import importlib

import numpy as np
import pytest

from epred import kit
from epred.pending import Row

CORNER = "typ_1p20V_25C"
CELLS = ["sg13g2_inv_1", "sg13g2_buf_8", "sg13g2_nand3_1", "sg13g2_nand2_1"]


# Imported in fixtures so that a module the flow needs, when missing, fails these
# tests without stopping the collection of the other test files.

@pytest.fixture(scope="module")
def flow():
    return importlib.import_module("epred.flow")


@pytest.fixture(scope="module")
def stage_step():
    return importlib.import_module("epred.stage.step")


@pytest.fixture(scope="module")
def check_step():
    return importlib.import_module("epred.check.step")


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

def test_check_points_hold_the_slowest_slew_with_the_lightest_load(check_step, grid):
    index_1, index_2 = grid
    points = check_step.check_points(index_1, index_2)
    assert (max(index_1), min(index_2)) in points
    assert (min(index_1), max(index_2)) in points


def test_check_points_are_deterministic(check_step, grid):
    index_1, index_2 = grid
    first = check_step.check_points(index_1, index_2)
    np.random.seed(1)
    np.random.uniform(size=7)
    assert check_step.check_points(index_1, index_2) == first


def test_check_points_follow_the_seed(check_step, grid, monkeypatch):
    index_1, index_2 = grid
    fixed = 3
    first = check_step.check_points(index_1, index_2)
    monkeypatch.setattr(check_step, "CHECK_SEED", check_step.CHECK_SEED + 1)
    other = check_step.check_points(index_1, index_2)
    assert other[:fixed] == first[:fixed]
    assert other[fixed:] != first[fixed:]


def test_random_check_points_lie_inside_and_off_the_grid(check_step, grid):
    index_1, index_2 = grid
    points = check_step.check_points(index_1, index_2)
    assert len(points) == 3 + check_step.CHECK_RANDOM_POINTS
    for transition, load in points[2:]:
        assert min(index_1) < transition < max(index_1)
        assert min(index_2) < load < max(index_2)
        assert transition not in index_1 and load not in index_2


def test_check_points_refuse_a_falling_index(flow, check_step, grid):
    index_1, index_2 = grid
    for first, second in ((index_1[::-1], index_2), (index_1, index_2[::-1])):
        with pytest.raises((ValueError, flow.FlowError)):
            check_step.check_points(first, second)


def test_check_points_refuse_a_short_index(flow, check_step, grid):
    index_1, index_2 = grid
    with pytest.raises((IndexError, flow.FlowError)):
        check_step.check_points(index_1[:2], index_2)


# BUILT CELLS

def rows(*keys):
    return [Row(key, "not built yet") for key in keys]


def test_built_cells_leave_out_listed_cells_in_order(stage_step):
    listed = rows("epred:liberty:sg13g2_buf_8/typ_1p20V_25C/present",
                  "epred:liberty:sg13g2_nand2_1/slow_1p08V_125C/present",
                  "epred:liberty:slow_1p08V_125C/present")
    assert stage_step.built_cells(CORNER, CELLS, listed) == ["sg13g2_inv_1", "sg13g2_nand3_1", "sg13g2_nand2_1"]
    assert stage_step.built_cells("fast_1p32V_m40C", CELLS, listed) == CELLS


def test_built_cells_refuse_a_listed_corner(flow, stage_step):
    listed = rows("epred:liberty:slow_1p08V_125C/present")
    with pytest.raises(flow.FlowError, match="corner slow_1p08V_125C is listed as not built"):
        stage_step.built_cells("slow_1p08V_125C", CELLS, listed)


# SWITCHING POINT GATE

def switching_row(arc, ours, theirs, card, limit="0.740"):
    return ["sg13g2_inv_1" if arc == "A-Y" else "sg13g2_nand2_1", arc, ours, theirs, card, limit]


@pytest.mark.parametrize("difference, passed", [(0.739, True), (0.741, False), (-0.741, False)])
def test_switching_gate_on_either_side_of_its_limit(check_step, difference, passed):
    report = [switching_row("A-Y", f"{605.0 + difference:.3f}", "605.000", "605.000")]
    assert (check_step.switching_verdicts("typ_1p20V_25C", report, rows=[]) == []) is passed
    report = [switching_row("A-Y", "605.000", "605.000", f"{605.0 + difference:.3f}")]
    problems = check_step.switching_verdicts("typ_1p20V_25C", report, rows=[])
    assert (problems == []) is passed
    assert all("card switching point" in p for p in problems)


def test_switching_gate_fails_a_point_or_limit_not_found(check_step):
    for row in (switching_row("A-Y", "nan", "605.000", "605.000"),
                switching_row("A-Y", "605.000", "605.000", "nan"),
                switching_row("A-Y", "605.000", "605.000", "605.000", limit="nan")):
        assert check_step.switching_verdicts("typ_1p20V_25C", [row], rows=[]) != []


def test_switching_gate_picks_the_miss_in_either_order(check_step):
    good = switching_row("A-Y", "613.000", "613.500", "613.200")
    bad = switching_row("B-Y", "609.000", "612.000", "609.100")
    for report in ([good, bad], [bad, good]):
        problems = check_step.switching_verdicts("typ_1p20V_25C", report, rows=[])
        assert len(problems) == 2 and all("B-Y" in p for p in problems)


def test_switching_limit_by_hand(check_step):
    """The fast corner's inv_1 rise of the plan: 51 ps at 2.5074 ns, 1.32 V and a 20 to 80% ramp.
    The ramp moves 1.32 * 0.6 / 2.5074 ns = 0.3159 V/ns and half of 5% of 51 ps is 1.275 ps,
    so the limit is 0.403 mV."""
    from epred.stage.delay import Thresholds

    thresholds = Thresholds(50.0, 50.0, 50.0, 50.0, 20.0, 80.0, 20.0, 80.0, 1.0)
    limit = check_step.switching_limit([(51e-12, 2.5074e-9, True)], 1.32, thresholds)
    assert limit == pytest.approx(0.403e-3, rel=2e-3)
    # the 2 ps floor under short delays, and the tighter edge in either order
    assert (check_step.switching_limit([(10e-12, 2.5074e-9, True)], 1.32, thresholds)
            == pytest.approx(0.316e-3, rel=2e-3))
    edges = [(51e-12, 2.5074e-9, True), (80e-12, 2.5074e-9, False)]
    assert (check_step.switching_limit(edges, 1.32, thresholds)
            == check_step.switching_limit(edges[::-1], 1.32, thresholds))
    assert check_step.switching_limit(edges, 1.32, thresholds) == pytest.approx(0.403e-3, rel=2e-3)
    assert np.isnan(check_step.switching_limit([], 1.32, thresholds))
