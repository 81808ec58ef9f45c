import math

import numpy as np
import pytest

from farq.fosc import (FOSC_RC, FoscError, check_fosc, check_sizing, fosc, latch_delay, period,
                       rc_for_input, refit)

R = 250.0
C = 130e-15


# known answers

def test_period_in_rc():
    assert period(R, C) / (R * C) == pytest.approx(6.38, abs=0.01)


def test_latch_delay_in_rc():
    assert latch_delay(R, C) / (R * C) == pytest.approx(1.594, abs=0.001)


def test_fosc_for_250_ohm_130_ff():
    assert fosc(R, C) / 1e9 == pytest.approx(4.83, abs=0.01)


def test_claimed_fosc_accepted():
    assert check_fosc(R, C, 4.83e9) == pytest.approx(fosc(R, C))


def test_sizing_accepts_twice_fosc_at_the_input():
    f_self = fosc(R, C)
    assert check_sizing(2 * f_self, R, C) == pytest.approx(f_self)


def test_rc_for_input_puts_fosc_at_half_the_input():
    rc = rc_for_input(4.0e9)
    assert fosc(R, rc / R) == pytest.approx(2.0e9, rel=1e-9)


# the usual slips

def test_missing_factor_of_four():
    with pytest.raises(FoscError, match="four times"):
        check_fosc(R, C, 19.3e9)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_fosc_off_by_two(factor):
    with pytest.raises(FoscError, match="input frequency confused with output frequency"):
        check_fosc(R, C, factor * fosc(R, C))


def test_sizing_with_fosc_at_the_input():
    with pytest.raises(FoscError, match="input frequency confused with output frequency"):
        check_sizing(fosc(R, C), R, C)


def test_sizing_far_from_the_input():
    with pytest.raises(FoscError, match="more than"):
        check_sizing(4.0e9, R, C / 2)


def test_unrelated_claim():
    with pytest.raises(FoscError, match="disagrees"):
        check_fosc(R, C, 3.0e9)


@pytest.mark.parametrize("r, c", [(0.0, C), (-R, C), (R, 0.0), (R, -C), (math.nan, C), (R, "130f")])
@pytest.mark.parametrize("function", [fosc, period, latch_delay])
def test_bad_r_or_c(function, r, c):
    with pytest.raises(FoscError, match="R must|C must"):
        function(r, c)


@pytest.mark.parametrize("f_in", [0.0, -4.0e9])
def test_bad_input_frequency(f_in):
    with pytest.raises(FoscError, match="input frequency must be positive"):
        rc_for_input(f_in)
    with pytest.raises(FoscError, match="input frequency must be positive"):
        check_sizing(f_in, R, C)


@pytest.mark.parametrize("function", [rc_for_input, lambda f: check_sizing(f, R, C)],
                         ids=["rc_for_input", "check_sizing"])
def test_nan_input_frequency(function):
    with pytest.raises(FoscError):
        function(math.nan)


def test_infinite_r():
    with pytest.raises(FoscError):
        fosc(math.inf, C)


# refit

def synthetic_cells(k, noise, seed=7):
    rng = np.random.default_rng(seed)
    r, c = np.meshgrid([150.0, 250.0, 400.0, 600.0], [60e-15, 130e-15, 250e-15])
    r, c = r.ravel(), c.ravel()
    f = k / (r * c) * (1 + noise * rng.standard_normal(r.size))
    return r, c, f


def test_refit_recovers_constant():
    k = 0.141
    assert refit(*synthetic_cells(k, 0.01)) == pytest.approx(k, rel=0.01)


def test_refit_recovers_solver_constant_exactly():
    assert refit(*synthetic_cells(FOSC_RC, 0.0)) == pytest.approx(FOSC_RC, rel=1e-12)


def test_refit_feeds_the_solver():
    r, c, f = synthetic_cells(0.141, 0.0)
    k = refit(r, c, f)
    assert fosc(R, C, k) == pytest.approx(0.141 / (R * C), rel=1e-9)


@pytest.mark.parametrize("r, c, f", [
    ([], [], []),
    ([250.0, 300.0], [130e-15], [4.8e9]),
    ([250.0], [130e-15, 100e-15], [4.8e9, 5e9]),
])
def test_refit_needs_equal_lists(r, c, f):
    with pytest.raises(FoscError, match="equal, non-empty"):
        refit(r, c, f)


@pytest.mark.parametrize("r, c, f", [
    ([-250.0], [130e-15], [4.8e9]),
    ([250.0], [0.0], [4.8e9]),
    ([250.0], [130e-15], [-4.8e9]),
    ([250.0], [130e-15], [math.nan]),
])
def test_refit_needs_positive_values(r, c, f):
    with pytest.raises(FoscError, match="positive, finite"):
        refit(r, c, f)
