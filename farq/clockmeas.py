"""Duty cycle and phase spacing of the quadrature clocks from sampled waveforms."""

import numpy as np

PHASES = ("ck0", "ck90", "ck180", "ck270")


class ClockError(ValueError):
    pass


def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise ClockError(f"time and value must be 1-D and of equal length, got {time.shape} and {value.shape}")
    if time.size < 3:
        raise ClockError("a waveform needs at least three samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ClockError("waveform holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise ClockError("time must increase strictly")
    return time, value


def crossings(time, value, threshold):
    """Rising and falling crossing times, linearly interpolated."""
    time, value = _waveform(time, value)
    above = value >= threshold
    edges = np.flatnonzero(above[1:] != above[:-1])
    t0, t1 = time[edges], time[edges + 1]
    v0, v1 = value[edges], value[edges + 1]
    at = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)
    rising = above[edges + 1]
    return at[rising], at[~rising]


def _cycles(rising, falling, minimum=2):
    if rising.size < minimum or falling.size < 1:
        raise ClockError(f"need at least {minimum} rising edges and a falling edge, "
                         f"got {rising.size} and {falling.size}")
    periods = np.diff(rising)
    mean = periods.mean()
    if np.any(np.abs(periods - mean) > 0.25 * mean):
        raise ClockError("rising edges are not periodic; the waveform is garbled or has glitches")
    return mean


def duty(time, value, threshold):
    """Mean high fraction over whole cycles, rising edge to rising edge."""
    rising, falling = crossings(time, value, threshold)
    period = _cycles(rising, falling)
    highs = []
    for start, stop in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > start) & (falling < stop)]
        if inside.size != 1:
            raise ClockError(f"cycle at {start:.4g} s has {inside.size} falling edges")
        highs.append(inside[0] - start)
    return float(np.mean(highs) / period)


def period(time, value, threshold):
    rising, falling = crossings(time, value, threshold)
    return float(_cycles(rising, falling))


def delay_degrees(reference, later, period):
    """Mean phase of the rising edges `later` after the rising edges `reference`, in degrees.

    Each reference edge is paired with the first later edge that follows it, so
    the answer is always in [0, 360).
    """
    reference = np.asarray(reference, dtype=float)
    later = np.asarray(later, dtype=float)
    if not period > 0:
        raise ClockError(f"period must be positive, got {period!r}")
    if reference.size < 1 or later.size < 1:
        raise ClockError("each clock needs at least one rising edge")
    pairs = []
    for edge in reference:
        following = later[later >= edge]
        if following.size == 0:
            break
        gap = following[0] - edge
        if gap >= period:
            raise ClockError(f"no edge of the later clock within one period of {edge:.4g} s")
        pairs.append(gap)
    if not pairs:
        raise ClockError("no reference edge is followed by an edge of the later clock")
    return float(np.mean(pairs) / period * 360.0)


def spacings(rising, period):
    """Spacings ck0 to ck90, ck90 to ck180, ck180 to ck270 and ck270 to ck0, in degrees.

    `rising` maps each phase name to its rising edge times. The four spacings
    must add up to a whole cycle, which catches a swapped or missing phase.
    """
    missing = [name for name in PHASES if name not in rising]
    if missing:
        raise ClockError(f"no edges for {', '.join(missing)}")
    result = {}
    for first, second in zip(PHASES, PHASES[1:] + PHASES[:1]):
        result[f"{first}_{second}"] = delay_degrees(rising[first], rising[second], period)
    total = sum(result.values())
    if abs(total - 360.0) > 1.0:
        raise ClockError(f"spacings add up to {total:.2f} degrees, not 360: phases out of order")
    return result


def worst_error(values, target):
    """The value farthest from target, with its signed error."""
    values = list(values)
    if not values:
        raise ClockError("no values to judge")
    worst = max(values, key=lambda value: abs(value - target))
    return worst, worst - target


def window_edges(time, value, threshold, start, period, cycles):
    """Mean rising-edge time, folded back to the first rising edge after start, and the mean duty.

    Only the `cycles` rising edges that follow start count, each with the
    falling edge after it, so the window must hold cycles + 1 rising edges.
    """
    if not period > 0 or cycles < 1:
        raise ClockError(f"need a positive period and at least one cycle, got {period!r} and {cycles!r}")
    rising, falling = crossings(time, value, threshold)
    rising = rising[rising >= start]
    if rising.size < cycles + 1:
        raise ClockError(f"{rising.size} rising edges after {start:.4g} s, need {cycles + 1}")
    rising = rising[:cycles + 1]
    gaps = np.diff(rising)
    if np.any(np.abs(gaps - period) > 0.1 * period):
        raise ClockError(f"rising edges after {start:.4g} s are not one period apart: garbled or wrong period")
    highs = []
    for edge, following in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > edge) & (falling < following)]
        if inside.size != 1:
            raise ClockError(f"cycle at {edge:.4g} s has {inside.size} falling edges")
        highs.append(inside[0] - edge)
    first = rising[:-1] - period * np.arange(cycles)
    return float(first.mean()), float(np.mean(highs) / period)


def rising_spacings(rises, period):
    """Spacings ck0 to ck90, ck90 to ck180, ck180 to ck270 and ck270 to the next ck0, in degrees.

    `rises` holds one rising-edge time for each phase in the order of PHASES.
    Every spacing must lie between 0 and 180 degrees, which a swapped pair of
    phases breaks.
    """
    rises = [float(value) for value in rises]
    if len(rises) != len(PHASES):
        raise ClockError(f"need {len(PHASES)} rising edges, got {len(rises)}")
    if not period > 0 or not all(np.isfinite(rises)):
        raise ClockError("period and rising edges must be finite, the period positive")
    result = []
    for index in range(len(PHASES)):
        gap = (rises[(index + 1) % len(PHASES)] - rises[index]) % period
        result.append(gap / period * 360.0)
    if any(not 0.0 < spacing < 180.0 for spacing in result):
        raise ClockError(f"spacings {[round(s, 2) for s in result]} degrees: phases out of order")
    return result


def average(time, value, start, stop):
    """Time average of a sampled waveform from start to stop, trapezoidal, ends interpolated."""
    time, value = _waveform(time, value)
    if not (time[0] <= start < stop <= time[-1]):
        raise ClockError(f"window {start:.4g} to {stop:.4g} s lies outside the trace")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(points, time, value)
    return float(np.trapezoid(samples, points) / (stop - start))
