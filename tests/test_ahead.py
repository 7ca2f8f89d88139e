"""The Jacobian columns evaluated ahead: the same points as scipy's forward differences, and
the same fit to the last bit with a pool as without."""
import json

import numpy as np
import pytest
from scipy.optimize import least_squares

from epred.device import ahead, fit
from tests.test_device_fit import LENGTH, TEMP, VDD, WIDTH, reference_params, table_from


def scipy_points(x0, lower, upper):
    """The point at which scipy's least_squares starts, which it moves strictly inside the bounds,
    and the points at which it evaluates its first Jacobian there."""
    seen = []

    def residual(x):
        seen.append(np.array(x))
        return np.array([np.sum(x ** 2), np.sum(x)])

    least_squares(residual, x0, bounds=(lower, upper), max_nfev=1)
    return seen[0], np.array(seen[1:1 + len(x0)])


@pytest.mark.parametrize("x0", [
    [0.5, -0.3, 2.0, 0.0],                      # inside the bounds
    [1.0 - 1e-12, -0.3, 2.0, 0.0],              # at the upper bound: the step turns back
    [0.5, -1.0 + 1e-12, 3.0 - 1e-9, 1e-3],      # near the lower bound, large value near its upper bound
])
def test_forward_points_are_scipys(x0):
    lower, upper = np.array([-1.0, -1.0, 0.0, 0.0]), np.array([1.0, 1.0, 3.0, 1e-3 + 1e-9])
    start, expected = scipy_points(np.array(x0), lower, upper)
    assert np.array_equal(ahead.forward_points(start, lower, upper), expected)


def test_bound_closer_than_the_step_takes_the_wider_side():
    lower, upper = np.array([0.0]), np.array([1e-9])
    start, expected = scipy_points(np.array([4e-10]), lower, upper)
    assert np.array_equal(ahead.forward_points(start, lower, upper), expected)
    assert expected[0, 0] == pytest.approx(1e-9)


def test_answers_from_the_pool_and_evaluates_the_rest_here():
    def evaluate(x):
        return np.array([np.sum(np.sin(x)), np.prod(x)])

    x0 = np.array([0.2, 0.4, 0.6, 0.8])
    lower, upper = -np.ones(4), np.ones(4) * 2
    with ahead.Ahead(evaluate, lower, upper, 3) as columns:
        columns(x0)
        points = ahead.forward_points(x0, lower, upper)
        values = [columns(p) for p in points]
        assert columns.sweeps == 1
        assert columns.answered == 2            # 4 columns, 3 processes: this one takes the first 2
        other = columns(x0 + 0.01)               # not a column: evaluated here
    assert all(np.array_equal(v, evaluate(p)) for v, p in zip(values, points))
    assert np.array_equal(other, evaluate(x0 + 0.01))


def test_a_point_off_the_prediction_is_evaluated_here():
    def evaluate(x):
        return np.array([np.sum(x)])

    with ahead.Ahead(evaluate, -np.ones(2), np.ones(2), 2) as columns:
        columns(np.array([0.1, 0.2]))
        assert columns(np.array([0.1, 0.3]))[0] == pytest.approx(0.4)
        assert columns.sweeps == 0 and columns.answered == 0


def test_one_process_evaluates_everything_here():
    with ahead.Ahead(lambda x: x * 2, -np.ones(2), np.ones(2), 1) as columns:
        assert columns.helpers == []
        assert np.array_equal(columns(np.array([0.1, 0.2])), np.array([0.2, 0.4]))


def test_an_abandoned_sweep_is_read_back_before_the_next():
    def evaluate(x):
        return np.array([np.sum(x ** 3)])

    lower, upper = -np.ones(5), np.ones(5)
    x0 = np.array([0.1, 0.2, 0.3, 0.4, 0.5])
    with ahead.Ahead(evaluate, lower, upper, 2) as columns:
        columns(x0)
        first = ahead.forward_points(x0, lower, upper)
        columns(first[0])                        # a sweep starts, and the solver leaves it
        x1 = x0 + 0.05
        columns(x1)
        second = ahead.forward_points(x1, lower, upper)
        values = [columns(p) for p in second]
        assert columns.sweeps == 2 and columns.answered == 2
    assert all(np.array_equal(v, evaluate(p)) for v, p in zip(values, second))


def test_a_helper_that_stops_fails_the_solve():
    def evaluate(x):
        if x[2] > 0.1:
            raise SystemExit(3)                  # only the helper's column moves x[2]: its process ends
        return np.array([np.sum(x)])

    lower, upper = -np.ones(3), np.ones(3)
    x0 = np.array([0.1, 0.1, 0.1])
    points = ahead.forward_points(x0, lower, upper)
    with ahead.Ahead(evaluate, lower, upper, 2) as columns:
        columns(x0)
        columns(points[0])
        columns(points[1])
        with pytest.raises(ahead.AheadError, match="a helper of the fit stopped"):
            columns(points[2])


def test_solve_with_a_pool_is_the_same_to_the_last_bit():
    data = fit.Data(table_from(reference_params()), WIDTH, LENGTH, VDD)
    start = fit.start_values(data, TEMP, pocket=False)
    names = fit.fitted(fit.DRIVE_STAGE, False)
    alone = fit.solve([data], start, names, TEMP, 120, rounds=1, processes=1)
    shared = fit.solve([data], start, names, TEMP, 120, rounds=1, processes=3)
    assert json.dumps(alone, sort_keys=True) == json.dumps(shared, sort_keys=True)
