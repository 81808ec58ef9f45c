import math

import pytest

from farq.sensitivity import SensitivityError, least_drive, worst


def threshold(limit, calls=None):
    def divides(drive):
        if calls is not None:
            calls.append(drive)
        return drive >= limit, 2 * drive
    return divides


def test_bisection_ends_within_one_step_above_the_threshold():
    drive, swing = least_drive(threshold(0.05), 0.01, 0.4, 6)
    step = (0.4 / 0.01) ** (1 / 2 ** 6)
    assert 0.05 <= drive <= 0.05 * step
    assert swing == pytest.approx(2 * drive)


def test_fixed_count_of_trials_and_the_bottom_never_tried():
    calls = []
    least_drive(threshold(0.05, calls), 0.01, 0.4, 4)
    assert len(calls) == 5
    assert calls[0] == 0.4 and calls[1] == pytest.approx(math.sqrt(0.01 * 0.4))
    assert 0.01 not in calls


def test_everything_passes_converges_on_the_bottom():
    drive, _ = least_drive(threshold(0.0), 0.01, 0.4, 8)
    assert drive == pytest.approx(0.01, rel=0.02)


def test_top_that_fails():
    with pytest.raises(SensitivityError, match="top drive"):
        least_drive(threshold(1.0), 0.01, 0.4, 4)


@pytest.mark.parametrize("low, high, steps", [(0.4, 0.01, 4), (0.0, 0.4, 4), (0.01, math.nan, 4), (0.01, 0.4, 0)])
def test_bad_bounds(low, high, steps):
    with pytest.raises(SensitivityError):
        least_drive(threshold(0.05), low, high, steps)


@pytest.mark.parametrize("answer", [(None, 0.1), (True, math.nan), (True, -0.1), (True, 0.0)])
def test_garbled_trial(answer):
    with pytest.raises(SensitivityError, match="no verdict"):
        least_drive(lambda drive: answer, 0.01, 0.4, 4)


@pytest.mark.parametrize("least", [{3.92e9: 0.04, 4.08e9: 0.06}, {4.08e9: 0.06, 3.92e9: 0.04}])
def test_worst_is_the_larger_in_either_order(least):
    assert worst(least) == (4.08e9, 0.06)


@pytest.mark.parametrize("least", [{}, {3.92e9: math.nan, 4.08e9: 0.06}, {3.92e9: 0.0}])
def test_worst_of_nothing_or_garbage(least):
    with pytest.raises(SensitivityError):
        worst(least)
