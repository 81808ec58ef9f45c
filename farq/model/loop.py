"""Linear phase-domain model of the charge-pump loop and its third-order filter.

The open loop is G(s) = (Icp / 2 pi) Z(s) (2 pi Kvco / s) (1 / N) exp(-s T / 2), the
charge-pump loop of Razavi, Design of Analog CMOS Integrated Circuits, section 15.2
(Charge-Pump PLLs), with the PFD's once-a-period sampling taken as a delay of half a
reference period (Gardner, Charge-Pump Phase-Lock Loops, its continuous-time
approximation). Z(s) is the transimpedance from pump current to vtune.
The bandwidth is the unity-gain frequency of the open loop.
"""

import math
from dataclasses import asdict, dataclass, fields, replace
from numbers import Real
from typing import NamedTuple

import numpy as np
from scipy.optimize import brentq


class LoopError(ValueError):
    pass


# a zero delay or vtune capacitance is allowed, any other value must be positive
MAY_BE_ZERO = {"c_vtune_f", "delay_s", "vtune_lock_v"}


@dataclass(frozen=True)
class LoopParams:
    icp_a: float
    kvco_hz_per_v: float
    r1_ohm: float
    c1_f: float
    c2_f: float
    r3_ohm: float
    c3_f: float
    c_vtune_f: float = 0.0
    n: float = 16
    f_ref_hz: float = 250e6
    delay_s: float = 2e-9
    vdd_v: float = 1.8
    vtune_lock_v: float = 0.9

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, bool) or not isinstance(value, Real):
                raise LoopError(f"{item.name} must be a number, got {value!r}")
            if not math.isfinite(value):
                raise LoopError(f"{item.name} must be finite, got {value!r}")
            if item.name in MAY_BE_ZERO:
                if value < 0:
                    raise LoopError(f"{item.name} must not be negative, got {value!r}")
            elif value <= 0:
                raise LoopError(f"{item.name} must be positive, got {value!r}")

    @classmethod
    def from_dict(cls, values):
        if not isinstance(values, dict):
            raise LoopError(f"loop parameters must be a dict, got {type(values).__name__}")
        known = {item.name for item in fields(cls)}
        unknown = sorted(set(values) - known)
        if unknown:
            raise LoopError(f"unknown loop parameter {', '.join(map(str, unknown))}")
        # every field is required here, so a forgotten vtune capacitance is never a silent zero
        required = [item.name for item in fields(cls)]
        missing = [name for name in required if name not in values]
        if missing:
            raise LoopError(f"missing loop parameter {', '.join(missing)}")
        clean = {}
        for name, value in values.items():
            try:
                clean[name] = float(value)
            except (TypeError, ValueError):
                raise LoopError(f"{name} must be a number, got {value!r}") from None
        return cls(**clean)

    def to_dict(self):
        return {name: float(value) for name, value in asdict(self).items()}

    @property
    def c_tune_f(self):
        """C3 with the vtune capacitance beside it."""
        return self.c3_f + self.c_vtune_f


# the first cut of the plan; vtune carries about 0.5 pF of varactor
FIRST_CUT = LoopParams(icp_a=305e-6, kvco_hz_per_v=220e6, r1_ohm=7.5e3, c1_f=22e-12,
                       c2_f=0.3e-12, r3_ohm=1e3, c3_f=0.1e-12, c_vtune_f=0.5e-12)


class FilterResponse:
    """A measured transimpedance from pump current to vtune, interpolated in log frequency.

    Magnitude is interpolated in log-log and the unwrapped phase in log frequency;
    a frequency outside the measured span raises LoopError.
    """

    def __init__(self, f_hz, z_ohm):
        f_hz = np.asarray(f_hz, dtype=float)
        z_ohm = np.asarray(z_ohm, dtype=complex)
        if f_hz.ndim != 1 or f_hz.shape != z_ohm.shape or len(f_hz) < 4:
            raise LoopError("a filter response needs four or more frequencies, one value each")
        if not (np.all(np.isfinite(f_hz)) and np.all(np.isfinite(z_ohm))):
            raise LoopError("a filter response holds a value that is not finite")
        if np.any(f_hz <= 0) or np.any(np.diff(f_hz) <= 0):
            raise LoopError("filter response frequencies must be positive and rising")
        if np.any(np.abs(z_ohm) == 0):
            raise LoopError("a filter response holds a zero impedance")
        self.f_hz = f_hz
        self.z_ohm = z_ohm
        self._log_f = np.log(f_hz)
        self._log_mag = np.log(np.abs(z_ohm))
        self._phase = np.unwrap(np.angle(z_ohm))

    def __call__(self, f_hz):
        f_hz = _frequencies(f_hz)
        if f_hz.min() < self.f_hz[0] * (1 - 1e-9) or f_hz.max() > self.f_hz[-1] * (1 + 1e-9):
            raise LoopError(f"frequency outside the measured {self.f_hz[0]:.3g} to "
                            f"{self.f_hz[-1]:.3g} Hz")
        log_f = np.log(f_hz)
        return np.exp(np.interp(log_f, self._log_f, self._log_mag)
                      + 1j * np.interp(log_f, self._log_f, self._phase))

    def phase(self, f_hz):
        """Unwrapped phase in radians."""
        self(f_hz)
        return np.interp(np.log(_frequencies(f_hz)), self._log_f, self._phase)


class StepResponse(NamedTuple):
    time: np.ndarray
    error: np.ndarray
    vtune: np.ndarray


def _frequencies(f):
    f = np.asarray(f, dtype=float)
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise LoopError("frequencies must be positive and finite")
    return f


def _check_params(params):
    if not isinstance(params, LoopParams):
        raise LoopError(f"expected LoopParams, got {type(params).__name__}")
    return params


def vctrl_impedance(params, f_hz):
    """Impedance seen by the pump at vctrl."""
    p = _check_params(params)
    s = 2j * np.pi * _frequencies(f_hz)
    admittance = (s * p.c2_f
                  + s * p.c1_f / (1 + s * p.r1_ohm * p.c1_f)
                  + s * p.c_tune_f / (1 + s * p.r3_ohm * p.c_tune_f))
    return 1 / admittance


def vtune_divider(params, f_hz):
    """Transfer from vctrl to vtune through the R3 C3 pole."""
    p = _check_params(params)
    s = 2j * np.pi * _frequencies(f_hz)
    return 1 / (1 + s * p.r3_ohm * p.c_tune_f)


def transimpedance(params, f_hz):
    """Z(s): vtune over pump current."""
    return vctrl_impedance(params, f_hz) * vtune_divider(params, f_hz)


def open_loop(params, f_hz, filter_response=None):
    """Open-loop gain Icp Kvco Z(s) / (N s) exp(-s delay), Kvco in Hz/V.

    With a FilterResponse, its measured Z(s) replaces the one of the element values.
    """
    p = _check_params(params)
    f = _frequencies(f_hz)
    s = 2j * np.pi * f
    z = transimpedance(p, f) if filter_response is None else filter_response(f)
    return p.icp_a * p.kvco_hz_per_v * z / (p.n * s) * np.exp(-s * p.delay_s)


def open_loop_phase(params, f_hz, filter_response=None):
    """Unwrapped phase of the open loop in degrees."""
    p = _check_params(params)
    f = _frequencies(f_hz)
    if filter_response is None:
        # each factor stays within one half-plane, so no wrapping can occur
        z_phase = np.angle(vctrl_impedance(p, f)) + np.angle(vtune_divider(p, f))
    else:
        z_phase = filter_response.phase(f)
    return np.degrees(z_phase) - 90.0 - 360.0 * f * p.delay_s


def crossover(params, filter_response=None, low=1e3, high=1e10):
    """Unity-gain frequency of the open loop and the phase margin there in degrees."""
    p = _check_params(params)
    if filter_response is not None:
        low = max(low, filter_response.f_hz[0])
        high = min(high, filter_response.f_hz[-1])
    grid = np.logspace(math.log10(low), math.log10(high), 400)
    grid[0], grid[-1] = low, high
    gain = np.log(np.abs(open_loop(p, grid, filter_response)))
    below = np.nonzero(gain <= 0)[0]
    if gain[0] <= 0 or below.size == 0:
        raise LoopError(f"open loop does not cross unity gain between {low:g} and {high:g} Hz")
    i = below[0]
    fc = brentq(lambda f: math.log(abs(open_loop(p, f, filter_response))),
                grid[i - 1], grid[i], xtol=1e-6)
    margin = 180.0 + float(open_loop_phase(p, fc, filter_response))
    return fc, margin


def bandwidth_hz(params, filter_response=None):
    return crossover(params, filter_response)[0]


def phase_margin_deg(params, filter_response=None):
    return crossover(params, filter_response)[1]


def closed_loop(params, f_hz, filter_response=None):
    """Transfer from reference phase to feedback phase; multiply by N for the VCO."""
    gain = open_loop(params, f_hz, filter_response)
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


def phase_step(params, step=200e-12, stop=1e-6, points=1001, pade_order=4):
    """Response of the linear loop to a reference edge advanced by step seconds at t = 0.

    Returns the time, the phase error between reference and feedback in
    seconds, and the change of vtune in volts. The delay is replaced by a
    Pade approximant.
    """
    import control

    p = _check_params(params)
    for name, value in (("step", step), ("stop", stop)):
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise LoopError(f"{name} must be a finite number, got {value!r}")
    if stop <= 0:
        raise LoopError(f"stop must be positive, got {stop!r}")
    if isinstance(points, bool) or not isinstance(points, int) or points < 2:
        raise LoopError(f"points must be an integer of at least 2, got {points!r}")

    # pump to vtune: (1 + s R1 C1) / (s D(s))
    zero = [p.r1_ohm * p.c1_f, 1.0]
    pole3 = [p.r3_ohm * p.c_tune_f, 1.0]
    d = np.polyadd(np.polyadd(p.c2_f * _poly(zero, pole3), p.c1_f * np.array(pole3)),
                   p.c_tune_f * np.array(zero))
    if p.delay_s > 0:
        delay_num, delay_den = control.pade(p.delay_s, pade_order)
    else:
        delay_num, delay_den = [1.0], [1.0]

    # pump charge per second of phase error is Icp * f_ref
    vtune_num = p.icp_a * p.f_ref_hz * _poly(zero, delay_num)
    loop_num = p.icp_a * p.kvco_hz_per_v / p.n * _poly(zero, delay_num)
    loop_den = _poly([1.0, 0.0, 0.0], d, delay_den)
    characteristic = np.polyadd(loop_den, loop_num)

    # work in units of the loop time constant to keep the coefficients in range
    unit = 1 / (2 * np.pi * bandwidth_hz(p))
    den = _in_time_unit(characteristic, unit)
    error = control.tf(_in_time_unit(loop_den, unit) / den[0], den / den[0])
    vtune = control.tf(_in_time_unit(np.polymul(vtune_num, [1.0, 0.0]), unit) / den[0],
                       den / den[0])

    time = np.linspace(0.0, stop, points)
    _, error_out = control.step_response(error, time / unit)
    _, vtune_out = control.step_response(vtune, time / unit)
    return StepResponse(time, step * np.asarray(error_out), step * np.asarray(vtune_out))


def size_loop(design, kvco, c_vtune, scale="icp", bandwidth=None):
    """Resize a design for a measured Kvco (Hz/V) and vtune capacitance (F).

    scale="icp" changes Icp alone. scale="filter" keeps Icp and every time
    constant and scales the filter impedance, C3 taking up the change in
    vtune capacitance, so the phase margin is held exactly. The target
    crossover defaults to the design's own.
    """
    design = _check_params(design)
    measured = replace(design, kvco_hz_per_v=kvco, c_vtune_f=c_vtune)
    if bandwidth is None:
        bandwidth = bandwidth_hz(design)
    bandwidth = float(_frequencies(bandwidth))

    if scale == "icp":
        gain = abs(open_loop(measured, bandwidth))
        return replace(measured, icp_a=measured.icp_a / gain)

    if scale == "filter":
        gain = abs(open_loop(replace(design, kvco_hz_per_v=kvco), bandwidth))
        factor = 1 / gain
        allowed = design.c_tune_f / factor
        c3 = allowed - c_vtune
        if c3 <= 0:
            raise LoopError(
                f"a vtune capacitance of {c_vtune * 1e12:.3g} pF exceeds the {allowed * 1e12:.3g}"
                " pF that vtune may carry after impedance scaling; scale Icp instead")
        return replace(measured, r1_ohm=design.r1_ohm * factor, c1_f=design.c1_f / factor,
                       c2_f=design.c2_f / factor, r3_ohm=design.r3_ohm * factor, c3_f=c3)

    raise LoopError(f"scale must be 'icp' or 'filter', got {scale!r}")
