"""Least clock drive that a divider still divides, by bisection in log amplitude."""

import math

import numpy as np


class SensitivityError(ValueError):
    pass


def least_drive(divides, low, high, steps):
    """Lowest passing drive and the swing it gave, after a fixed count of halvings of log(high / low).

    divides(drive) returns (passed, swing), swing being what the divider's pins saw.
    The top drive must pass, and the bottom one is never tried.
    """
    for name, value in (("low", low), ("high", high)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SensitivityError(f"{name} drive must be a positive number, got {value!r}")
    if low >= high:
        raise SensitivityError(f"low drive {low:g} is not below high drive {high:g}")
    if not isinstance(steps, int) or steps < 1:
        raise SensitivityError(f"steps must be a positive whole number, got {steps!r}")

    passed, swing = _tried(divides, high)
    if not passed:
        raise SensitivityError(f"no division even at the top drive, {high:g} V")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        passed, middle_swing = _tried(divides, middle)
        if passed:
            high, swing = middle, middle_swing
        else:
            low = middle
    return high, swing


def _tried(divides, drive):
    passed, swing = divides(drive)
    if not isinstance(passed, (bool, np.bool_)) or isinstance(swing, bool) or not math.isfinite(swing) or swing <= 0:
        raise SensitivityError(f"drive {drive:g} V gave no verdict and pin swing ({passed!r}, {swing!r})")
    return bool(passed), float(swing)


def worst(least):
    """The frequency that needs the largest swing, and that swing, from {frequency: least swing}."""
    if not least:
        raise SensitivityError("no least swing to compare")
    for frequency, swing in least.items():
        if isinstance(swing, bool) or not math.isfinite(swing) or swing <= 0:
            raise SensitivityError(f"least swing at {frequency:g} Hz is {swing!r}")
    frequency = max(least, key=least.get)
    return frequency, least[frequency]
