"""Self-oscillation frequency of a CML latch pair.

Two latches in a loop, each delaying by 1.594 RC, oscillate with a period
of four latch delays (6.38 RC), so Fosc = 0.157/RC. A divide-by-2 divides
fastest near an input of 2 Fosc, which is how each cell is sized.
"""

import math

LATCH_DELAY_RC = 1.594
PERIOD_RC = 4 * LATCH_DELAY_RC
FOSC_RC = 1 / PERIOD_RC


class FoscError(ValueError):
    pass


def _check_rc(r, c):
    for name, value in (("R", r), ("C", c)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FoscError(f"{name} must be a finite number, got {value!r}")
        if value <= 0:
            raise FoscError(f"{name} must be positive, got {value!r}")


def _check_input(f_in):
    if isinstance(f_in, bool) or not isinstance(f_in, (int, float)) or not math.isfinite(f_in) or f_in <= 0:
        raise FoscError(f"input frequency must be positive, got {f_in!r}")


def latch_delay(r, c, k=FOSC_RC):
    _check_rc(r, c)
    return 1 / (4 * k) * r * c


def period(r, c, k=FOSC_RC):
    return 4 * latch_delay(r, c, k)


def fosc(r, c, k=FOSC_RC):
    return 1 / period(r, c, k)


def rc_for_input(f_in, k=FOSC_RC):
    """RC product that puts 2 Fosc on the divider's input frequency."""
    _check_input(f_in)
    return 2 * k / f_in


def check_fosc(r, c, f_claimed, rtol=0.05, k=FOSC_RC):
    """Raise when a claimed Fosc disagrees with R and C, naming the usual slip."""
    expected = fosc(r, c, k)
    ratio = f_claimed / expected
    if abs(ratio - 1) <= rtol:
        return expected
    if abs(ratio / 4 - 1) <= rtol:
        raise FoscError(
            f"Fosc {f_claimed / 1e9:.3g} GHz is four times {expected / 1e9:.3g} GHz:"
            " one latch delay was taken as the whole period")
    if abs(ratio / 2 - 1) <= rtol or abs(ratio * 2 - 1) <= rtol:
        raise FoscError(
            f"Fosc {f_claimed / 1e9:.3g} GHz is a factor 2 from {expected / 1e9:.3g} GHz:"
            " input frequency confused with output frequency")
    raise FoscError(
        f"Fosc {f_claimed / 1e9:.3g} GHz disagrees with {expected / 1e9:.3g} GHz"
        f" for R = {r:g} ohm, C = {c:g} F")


def check_sizing(f_in, r, c, rtol=0.25, k=FOSC_RC):
    """Raise unless 2 Fosc lies within rtol of the divider's input frequency."""
    _check_input(f_in)
    f_self = fosc(r, c, k)
    if abs(f_self / f_in - 1) <= rtol:
        raise FoscError(
            f"Fosc {f_self / 1e9:.3g} GHz equals the input {f_in / 1e9:.3g} GHz:"
            " input frequency confused with output frequency, 2 Fosc should match the input")
    if abs(2 * f_self / f_in - 1) > rtol:
        raise FoscError(
            f"2 Fosc = {2 * f_self / 1e9:.3g} GHz is more than {rtol:.0%} from the input"
            f" {f_in / 1e9:.3g} GHz")
    return f_self


def refit(r, c, f):
    """Least-squares constant k in Fosc = k/RC from simulated cells."""
    import numpy as np

    r = np.asarray(r, dtype=float)
    c = np.asarray(c, dtype=float)
    f = np.asarray(f, dtype=float)
    if not (r.shape == c.shape == f.shape) or r.size == 0:
        raise FoscError("refit needs equal, non-empty lists of R, C and Fosc")
    if np.any(~np.isfinite(r * c * f)) or np.any(r <= 0) or np.any(c <= 0) or np.any(f <= 0):
        raise FoscError("refit needs positive, finite R, C and Fosc")
    x = 1 / (r * c)
    return float(np.sum(f * x) / np.sum(x * x))
