import math

import numpy as np
import pytest

from nimbleswing import pareto


def test_a_point_just_dominated_is_dropped():
    points = [[1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0, 4.0 + 1e-9]]
    assert pareto.front(points).tolist() == [True, False]


def test_a_point_just_better_in_one_figure_stays():
    points = [[1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0 - 1e-9, 4.0 + 1.0]]
    assert pareto.front(points).tolist() == [True, True]


def test_equal_points_are_both_kept():
    points = [[1.0, 1.0], [1.0, 1.0], [2.0, 2.0]]
    assert pareto.front(points).tolist() == [True, True, False]


def test_two_unequal_points_in_both_orders():
    better, worse = [1.0, 5.0, 2.0, 7.0], [1.5, 5.0, 2.0, 7.0]
    assert pareto.front([better, worse]).tolist() == [True, False]
    assert pareto.front([worse, better]).tolist() == [False, True]


def test_a_trade_keeps_both():
    fast, frugal = [1.0, 9.0], [9.0, 1.0]
    assert pareto.front([fast, frugal]).tolist() == [True, True]
    assert pareto.front([frugal, fast]).tolist() == [True, True]


def test_a_known_front():
    # energy, delay, area, peak current; rows 0, 2 and 4 are the front
    points = np.array([
        [100.0, 2.0, 10.0, 1.0],
        [120.0, 2.0, 10.0, 1.0],
        [90.0, 3.0, 10.0, 1.0],
        [95.0, 3.5, 11.0, 1.2],
        [150.0, 1.5, 12.0, 2.0],
        [150.0, 1.6, 12.0, 2.0],
    ])
    assert np.flatnonzero(pareto.front(points)).tolist() == [0, 2, 4]


def test_an_empty_set_has_an_empty_front():
    assert pareto.front([]).tolist() == []


@pytest.mark.parametrize("bad", [math.nan, math.inf, None])
def test_a_missing_or_nan_figure_fails(bad):
    with pytest.raises(pareto.ParetoError):
        pareto.front([[1.0, 2.0], [bad, 1.0]])


def test_ragged_rows_fail():
    with pytest.raises((pareto.ParetoError, ValueError)):
        pareto.front([[1.0, 2.0], [1.0]])


def test_rows_without_figures_fail():
    with pytest.raises(pareto.ParetoError):
        pareto.front([[], []])
