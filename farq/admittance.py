"""Large-signal input capacitance from a transient: the fundamental of a pin's current against its voltage."""

import math

import numpy as np


class AdmittanceError(ValueError):
    pass


def fundamental(time, value, frequency, start, cycles):
    """Complex amplitude at frequency over whole cycles from start (a sine of peak A gives magnitude A)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise AdmittanceError("time and value must be one-dimensional and of equal length")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise AdmittanceError("the trace holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise AdmittanceError("time does not rise")
    if not (math.isfinite(frequency) and frequency > 0):
        raise AdmittanceError(f"frequency must be positive, got {frequency!r}")
    if not isinstance(cycles, int) or cycles < 1:
        raise AdmittanceError(f"cycles must be a positive whole number, got {cycles!r}")
    stop = start + cycles / frequency
    slack = 1e-6 / frequency
    if start < time[0] - slack or stop > time[-1] + slack:
        raise AdmittanceError(f"the trace from {time[0]:.4g} to {time[-1]:.4g} s does not hold"
                              f" {start:.4g} to {stop:.4g} s")
    # fine uniform grid, so the integral does not depend on the simulator's steps
    points = max(64 * cycles, 4 * int(np.sum((time >= start) & (time <= stop))))
    grid = np.linspace(start, stop, points + 1)
    samples = np.interp(grid, time, value)
    phase = np.exp(-2j * math.pi * frequency * grid)
    return 2 / (stop - start) * np.trapezoid(samples * phase, grid)


def capacitance(time, volts, amps, frequency, start, cycles):
    """Im(I1 / V1) / omega, for amps flowing into the pin."""
    voltage = fundamental(time, volts, frequency, start, cycles)
    if abs(voltage) <= 1e-6:
        raise AdmittanceError(f"the pin has no swing at {frequency:.4g} Hz")
    current = fundamental(time, amps, frequency, start, cycles)
    return float((current / voltage).imag / (2 * math.pi * frequency))
