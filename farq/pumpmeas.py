"""Charge-pump figures: static phase error, UP and DN overlap, reference spur."""

import math

import numpy as np

from farq.edges import TraceError, crossings, window_integrals


class PumpError(ValueError):
    pass


def _finite_array(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise PumpError(f"{name} must be numbers, got {values!r}") from None
    if array.ndim != 1 or len(array) == 0:
        raise PumpError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise PumpError(f"{name} holds values that are not finite")
    return array


def cycle_charges(time, current, edges):
    """Net charge in each window between consecutive reference edges."""
    time = _finite_array("time", time)
    current = _finite_array("current", current)
    edges = _finite_array("edges", edges)
    if len(time) != len(current):
        raise PumpError("time and current differ in length")
    if len(edges) < 2:
        raise PumpError("need at least two edges to bound a cycle")
    if np.any(np.diff(edges) <= 0):
        raise PumpError("edges must rise")
    try:
        return window_integrals(time, current, edges[:-1], edges[1:])
    except TraceError as error:
        raise PumpError(str(error)) from None


def zero_charge_offset(offsets, charges):
    """Offset (fb edge minus ref edge) at which the net charge per cycle is zero.

    Charge is taken positive into vctrl, so it must rise with the offset: a later fb
    edge gives a longer UP pulse. A falling characteristic means UP and DN (or the
    current's sign) are swapped, and raises.
    """
    offsets = _finite_array("offsets", offsets)
    charges = _finite_array("charges", charges)
    if len(offsets) != len(charges):
        raise PumpError("offsets and charges differ in length")
    if len(offsets) < 2:
        raise PumpError("need at least two offsets")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise PumpError("offsets repeat")
    slope = np.polyfit(offsets, charges, 1)[0]
    if slope <= 0:
        raise PumpError("net charge falls as fb lags: UP and DN or the current sign are swapped")
    for k in range(len(offsets) - 1):
        low, high = charges[k], charges[k + 1]
        if low == 0:
            return float(offsets[k])
        if low < 0 < high:
            return float(offsets[k] + (offsets[k + 1] - offsets[k]) * -low / (high - low))
    if charges[-1] == 0:
        return float(offsets[-1])
    raise PumpError(f"net charge does not change sign between {offsets[0]:.4g} and {offsets[-1]:.4g}")


def charge_slope(offsets, charges):
    """Least-squares charge per unit offset, which is the pump current."""
    offsets = _finite_array("offsets", offsets)
    charges = _finite_array("charges", charges)
    if len(offsets) != len(charges) or len(offsets) < 2:
        raise PumpError("need two or more offsets with a charge each")
    return float(np.polyfit(offsets, charges, 1)[0])


def overlap(time, up, dn, level, start, stop):
    """Time within [start, stop] during which UP and DN are both above level.

    Each pulse must rise and fall inside the window exactly once.
    """
    time = _finite_array("time", time)
    if not (time[0] <= start < stop <= time[-1]):
        raise PumpError("overlap window outside the trace")
    intervals = []
    for name, wave in (("up", up), ("dn", dn)):
        wave = _finite_array(name, wave)
        if len(wave) != len(time):
            raise PumpError(f"{name} and time differ in length")
        rises = crossings(time, wave, level, True)
        falls = crossings(time, wave, level, False)
        rises = rises[(rises >= start) & (rises <= stop)]
        falls = falls[(falls >= start) & (falls <= stop)]
        if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
            raise PumpError(f"{name} has {len(rises)} rising and {len(falls)} falling edges in the window")
        intervals.append((rises[0], falls[0]))
    (up_rise, up_fall), (dn_rise, dn_fall) = intervals
    return max(0.0, min(up_fall, dn_fall) - max(up_rise, dn_rise))


def tone_amplitude(time, value, frequency, start, cycles):
    """Peak amplitude of the component at frequency over whole cycles from start.

    A straight line is fitted with the tone, so a slow drift does not leak into it.
    """
    time = _finite_array("time", time)
    value = _finite_array("value", value)
    if len(time) != len(value):
        raise PumpError("time and value differ in length")
    if not frequency > 0 or cycles < 1:
        raise PumpError("need a positive frequency and at least one cycle")
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1]:
        raise PumpError("tone window outside the trace")
    samples = 64 * int(cycles)
    grid = start + (np.arange(samples) + 0.5) * (stop - start) / samples
    wave = np.interp(grid, time, value)
    phase = 2 * math.pi * frequency * grid
    basis = np.column_stack([np.ones(samples), grid - start, np.cos(phase), np.sin(phase)])
    coefficients = np.linalg.lstsq(basis, wave, rcond=None)[0]
    return float(math.hypot(coefficients[2], coefficients[3]))


def spur_dbc(kvco, ripple, fref):
    """Reference sideband in dBc from narrowband FM of a ripple of peak amplitude ripple."""
    for name, number in (("kvco", kvco), ("ripple", ripple), ("fref", fref)):
        if not isinstance(number, (int, float)) or not math.isfinite(number):
            raise PumpError(f"{name} must be a finite number, got {number!r}")
    if fref <= 0:
        raise PumpError("fref must be positive")
    if ripple <= 0 or kvco == 0:
        raise PumpError("a spur needs a ripple and a VCO gain that are not zero")
    beta = abs(kvco) * ripple / fref
    return 20 * math.log10(beta / 2)


def frequency(time, value, level, start):
    """Mean frequency from the rising crossings after start."""
    time = _finite_array("time", time)
    value = _finite_array("value", value)
    edges = crossings(time, value, level, True)
    edges = edges[edges >= start]
    if len(edges) < 3:
        raise PumpError(f"only {len(edges)} rising edges after {start:.4g} s")
    return float((len(edges) - 1) / (edges[-1] - edges[0]))


def side_currents(offsets, charges, inner):
    """UP and DN currents from the charge slope beyond inner on each side of zero.

    Past the overlap only one pulse grows: a later fb lengthens UP alone, an earlier
    one DN alone. Returns (up, dn) in amperes, both positive for a working pump.
    """
    offsets = _finite_array("offsets", offsets)
    charges = _finite_array("charges", charges)
    if len(offsets) != len(charges):
        raise PumpError("offsets and charges differ in length")
    if not inner > 0:
        raise PumpError("inner must be positive")
    currents = []
    for side in (offsets >= inner, offsets <= -inner):
        if np.count_nonzero(side) < 2:
            raise PumpError(f"need two offsets beyond {inner:.3g} s on each side of zero")
        currents.append(charge_slope(offsets[side], charges[side]))
    return currents[0], currents[1]


def local_slopes(offsets, charges):
    """Charge slope between neighbouring offsets, sorted by offset: (midpoints, slopes)."""
    offsets = _finite_array("offsets", offsets)
    charges = _finite_array("charges", charges)
    if len(offsets) != len(charges) or len(offsets) < 2:
        raise PumpError("need two or more offsets with a charge each")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise PumpError("offsets repeat")
    return (offsets[:-1] + offsets[1:]) / 2, np.diff(charges) / np.diff(offsets)


def tone_transfer(times, charges, volts, frequency):
    """Complex ratio of the charge per cycle to the control voltage at one tone.

    times are the cycle centres, charges the net charge of each cycle and volts the
    control voltage averaged over the same cycle, so the averaging window cancels.
    The record must hold a whole number of tone periods, to within one cycle.
    """
    times = _finite_array("times", times)
    charges = _finite_array("charges", charges)
    volts = _finite_array("volts", volts)
    if not (len(times) == len(charges) == len(volts)):
        raise PumpError("times, charges and volts differ in length")
    if len(times) < 4 or np.any(np.diff(times) <= 0):
        raise PumpError("need four or more rising cycle times")
    if not frequency > 0:
        raise PumpError("frequency must be positive")
    step = float(np.mean(np.diff(times)))
    periods = len(times) * step * frequency
    if abs(periods - round(periods)) * (1 / frequency) > step or round(periods) < 1:
        raise PumpError(f"record of {len(times)} cycles is not a whole number of periods at "
                        f"{frequency:.4g} Hz")
    phasor = np.exp(-2j * math.pi * frequency * times)
    volt_tone = np.sum((volts - volts.mean()) * phasor)
    if abs(volt_tone) < 1e-12 * len(times):
        raise PumpError(f"the control voltage has no tone at {frequency:.4g} Hz")
    return complex(np.sum((charges - charges.mean()) * phasor) / volt_tone)


def admittance(transfer, fref, frequency):
    """Conductance and capacitance the pump shows at its output, from tone_transfer.

    Charge is positive into the control node, so a pump that adds charge as the
    voltage rises shows a negative conductance or capacitance.
    """
    if not fref > 0 or not frequency > 0:
        raise PumpError("fref and frequency must be positive")
    current = -complex(transfer) * fref
    return current.real, current.imag / (2 * math.pi * frequency)
