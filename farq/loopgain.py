"""Linear phase-domain model of the charge-pump loop and its third-order filter.

The PFD samples the phase error once a reference period, which is modelled
as a delay of half a period. The bandwidth is the unity-gain frequency of the
open loop.
"""

import math
from dataclasses import dataclass, fields, replace
from numbers import Real
from typing import NamedTuple

import numpy as np
from scipy.optimize import brentq


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class LoopParams:
    icp: float
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    kvco: float
    n: float = 16
    cvar: float = 0.0
    ref: float = 250e6
    sampling: bool = True

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name == "sampling":
                if not isinstance(value, bool):
                    raise LoopError(f"sampling must be True or False, got {value!r}")
                continue
            if isinstance(value, bool) or not isinstance(value, Real):
                raise LoopError(f"{item.name} must be a number, got {value!r}")
            if not math.isfinite(value):
                raise LoopError(f"{item.name} must be finite, got {value!r}")
            if item.name == "cvar":
                if value < 0:
                    raise LoopError(f"cvar must not be negative, got {value!r}")
            elif value <= 0:
                raise LoopError(f"{item.name} must be positive, got {value!r}")

    @property
    def delay(self):
        return 0.5 / self.ref if self.sampling else 0.0

    @property
    def c3_total(self):
        return self.c3 + self.cvar


FIRST_CUT = LoopParams(icp=305e-6, r1=7.5e3, c1=22e-12, c2=0.3e-12, r3=1e3, c3=0.1e-12,
                       kvco=220e6, n=16, cvar=0.5e-12)


class StepResponse(NamedTuple):
    time: np.ndarray
    error: np.ndarray
    vtune: np.ndarray


def _frequencies(f):
    f = np.asarray(f, dtype=float)
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise LoopError("frequencies must be positive and finite")
    return f


def _check_params(p):
    if not isinstance(p, LoopParams):
        raise LoopError(f"expected LoopParams, got {type(p).__name__}")
    return p


def vctrl_impedance(f, p):
    """Impedance seen by the pump at vctrl."""
    s = 2j * np.pi * _frequencies(f)
    admittance = (s * p.c2
                  + s * p.c1 / (1 + s * p.r1 * p.c1)
                  + s * p.c3_total / (1 + s * p.r3 * p.c3_total))
    return 1 / admittance


def vtune_divider(f, p):
    """Transfer from vctrl to vtune through the R3 C3 pole."""
    s = 2j * np.pi * _frequencies(f)
    return 1 / (1 + s * p.r3 * p.c3_total)


def open_loop(f, p):
    """Open-loop gain Icp Kvco Z(s) / (N s) exp(-s T/2), Kvco in Hz/V."""
    p = _check_params(p)
    f = _frequencies(f)
    s = 2j * np.pi * f
    z = vctrl_impedance(f, p) * vtune_divider(f, p)
    return p.icp * p.kvco * z / (p.n * s) * np.exp(-s * p.delay)


def open_loop_phase(f, p):
    """Unwrapped phase of the open loop in degrees."""
    p = _check_params(p)
    f = _frequencies(f)

    # each factor stays within one half-plane, so no wrapping can occur
    return (np.degrees(np.angle(vctrl_impedance(f, p)) + np.angle(vtune_divider(f, p)))
            - 90.0 - 360.0 * f * p.delay)


def crossover(p, low=1e3, high=1e10):
    """Unity-gain frequency of the open loop and the phase margin there in degrees."""
    p = _check_params(p)
    grid = np.logspace(math.log10(low), math.log10(high), 400)
    gain = np.log(np.abs(open_loop(grid, p)))
    below = np.nonzero(gain <= 0)[0]
    if gain[0] <= 0 or below.size == 0:
        raise LoopError(f"open loop does not cross unity gain between {low:g} and {high:g} Hz")
    i = below[0]
    fc = brentq(lambda f: math.log(abs(open_loop(f, p))), grid[i - 1], grid[i], xtol=1e-6)
    margin = 180.0 + float(open_loop_phase(fc, p))
    return fc, margin


def closed_loop(f, p):
    """Transfer from reference phase to feedback phase; multiply by N for the VCO."""
    gain = open_loop(f, p)
    return gain / (1 + gain)


def _poly(*factors):
    result = np.array([1.0])
    for factor in factors:
        result = np.polymul(result, factor)
    return result


def _in_time_unit(coefficients, unit):
    # coefficients in s, highest power first, rewritten for s = u / unit
    degree = len(coefficients) - 1
    return np.array([c * unit ** -(degree - k) for k, c in enumerate(coefficients)])


def phase_step(p, step=200e-12, stop=1e-6, points=1001, pade_order=4):
    """Response to a reference edge advanced by step seconds at t = 0.

    Returns the time, the phase error between reference and feedback in
    seconds, and the change of vtune in volts. The half-period delay is
    replaced by a Pade approximant.
    """
    import control

    p = _check_params(p)
    for name, value in (("step", step), ("stop", stop)):
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise LoopError(f"{name} must be a finite number, got {value!r}")
    if stop <= 0:
        raise LoopError(f"stop must be positive, got {stop!r}")
    if isinstance(points, bool) or not isinstance(points, int) or points < 2:
        raise LoopError(f"points must be an integer of at least 2, got {points!r}")

    # pump to vtune: (1 + s R1 C1) / (s D(s))
    zero = [p.r1 * p.c1, 1.0]
    pole3 = [p.r3 * p.c3_total, 1.0]
    d = np.polyadd(np.polyadd(p.c2 * _poly(zero, pole3), p.c1 * np.array(pole3)),
                   p.c3_total * np.array(zero))
    if p.delay > 0:
        delay_num, delay_den = control.pade(p.delay, pade_order)
    else:
        delay_num, delay_den = [1.0], [1.0]

    # pump charge per second of phase error is Icp * ref
    vtune_num = p.icp * p.ref * _poly(zero, delay_num)
    loop_num = p.icp * p.kvco / p.n * _poly(zero, delay_num)
    loop_den = _poly([1.0, 0.0, 0.0], d, delay_den)
    characteristic = np.polyadd(loop_den, loop_num)

    # work in units of the loop time constant to keep the coefficients in range
    unit = 1 / (2 * np.pi * crossover(p)[0])
    den = _in_time_unit(characteristic, unit)
    error = control.tf(_in_time_unit(loop_den, unit) / den[0], den / den[0])
    vtune = control.tf(_in_time_unit(np.polymul(vtune_num, [1.0, 0.0]), unit) / den[0],
                       den / den[0])

    time = np.linspace(0.0, stop, points)
    _, error_out = control.step_response(error, time / unit)
    _, vtune_out = control.step_response(vtune, time / unit)
    return StepResponse(time, step * np.asarray(error_out), step * np.asarray(vtune_out))


def size_loop(design, kvco, cvar, scale="icp", bandwidth=None):
    """Resize a design for a measured Kvco (Hz/V) and varactor capacitance (F).

    scale="icp" changes Icp alone. scale="filter" keeps Icp and every time
    constant and scales the filter impedance, C3 taking up the change in
    varactor capacitance, so the phase margin is held exactly. The target
    crossover defaults to the design's own.
    """
    design = _check_params(design)
    measured = replace(design, kvco=kvco, cvar=cvar)
    if bandwidth is None:
        bandwidth = crossover(design)[0]
    bandwidth = float(_frequencies(bandwidth))

    if scale == "icp":
        gain = abs(open_loop(bandwidth, measured))
        return replace(measured, icp=measured.icp / gain)

    if scale == "filter":
        gain = abs(open_loop(bandwidth, replace(design, kvco=kvco)))
        factor = 1 / gain
        allowed = design.c3_total / factor
        c3 = allowed - cvar
        if c3 <= 0:
            raise LoopError(
                f"a varactor of {cvar * 1e12:.3g} pF exceeds the {allowed * 1e12:.3g} pF"
                " that vtune may carry after impedance scaling; scale Icp instead")
        return replace(measured, r1=design.r1 * factor, c1=design.c1 / factor,
                       c2=design.c2 / factor, r3=design.r3 * factor, c3=c3)

    raise LoopError(f"scale must be 'icp' or 'filter', got {scale!r}")
