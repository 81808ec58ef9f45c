"""Phase noise and jitter of the loop from its sources, each through its own transfer.

Every figure here is an estimate: ngspice has no periodic noise analysis, so the
oscillator's noise comes from its impulse sensitivity function and .noise at bias points
along its cycle, and edge jitter from .noise at a crossing over the slew there.
"""

import math

import numpy as np

# one-sided spectra throughout: S_phi in rad^2/Hz, L = S_phi / 2


def _array(name, values, ndim=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be numbers") from None
    if array.ndim != ndim or array.size == 0 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} must be a finite {ndim}-dimensional array of numbers")
    return array


def rms(values):
    values = _array("values", values)
    return float(np.sqrt(np.mean(values ** 2)))


def isf_from_kicks(reference, kicked, kick_times, charge, frequency, settle_cycles=3):
    """Phase sensitivity h (rad/C) and the phase of each kick in its cycle (rad).

    reference and kicked are the rising crossings of the tank in runs without and with
    the kicks. Each kick's phase step is the change in their mean time difference over the
    crossings between kicks, skipping settle_cycles after each kick. An earlier crossing is
    an advance of phase, so a positive step reads as a positive h (Hajimiri and Lee, A
    General Theory of Phase Noise in Electrical Oscillators, the section on the impulse
    sensitivity function).
    """
    reference = _array("reference crossings", reference)
    kicked = _array("kicked crossings", kicked)
    kick_times = _array("kick times", kick_times)
    if charge == 0 or not math.isfinite(charge) or not frequency > 0:
        raise ValueError("kicks need a charge that is not zero and a positive frequency")
    count = min(len(reference), len(kicked))
    if count < 4 or abs(len(reference) - len(kicked)) > 1:
        raise ValueError(f"{len(reference)} and {len(kicked)} crossings cannot be paired")
    reference, kicked = reference[:count], kicked[:count]
    if np.any(np.abs(kicked - reference) > 0.25 / frequency):
        raise ValueError("a kick moved the phase by more than a quarter cycle; use a smaller charge")
    difference = kicked - reference

    bounds = np.concatenate((kick_times, [reference[-1] + 1e-15]))
    means = []
    before = reference < kick_times[0]
    if before.sum() < 2:
        raise ValueError("no crossings before the first kick")
    means.append(np.mean(difference[before][-3:]))
    for k in range(len(kick_times)):
        window = np.flatnonzero((reference > bounds[k]) & (reference < bounds[k + 1]))
        window = window[settle_cycles:]
        if len(window) < 1:
            raise ValueError(f"no settled crossing after kick {k}")
        means.append(np.mean(difference[window]))
    steps = -np.diff(means) * 2 * math.pi * frequency

    phases = []
    for time in kick_times:
        index = np.searchsorted(reference, time) - 1
        if index < 0 or index + 1 >= len(reference):
            raise ValueError("a kick lies outside the crossings")
        period = reference[index + 1] - reference[index]
        phases.append(2 * math.pi * (time - reference[index]) / period)
    return np.array(phases), steps / charge


def on_grid(phases, values, grid):
    """Periodic linear interpolation of samples at phases (rad) onto grid (rad)."""
    phases = np.mod(_array("phases", phases), 2 * math.pi)
    values = _array("values", values)
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    return np.interp(np.mod(grid, 2 * math.pi), phases, values, period=2 * math.pi)


def oscillator_phase_noise(f, h, spectra, f0_index, stationary=None):
    """S_phi(f) of the free-running oscillator from one source kind.

    h: sensitivity (rad/C) at each bias point; spectra: one-sided current noise (A^2/Hz),
    one row per bias point, one column per frequency. The source near baseband is
    taken as one noise modulated along the cycle, so it enters through the cycle
    mean of h times its amplitude; the white part near each harmonic folds in as
    the rest of the mean square, read at column f0_index (the oscillation frequency).
    stationary: a white current noise (A^2/Hz) that does not follow the cycle.
    """
    f = _array("frequencies", f)
    h = _array("sensitivity", h)
    spectra = _array("spectra", spectra, 2)
    if spectra.shape != (len(h), len(f)):
        raise ValueError(f"spectra of shape {spectra.shape}, expected {(len(h), len(f))}")
    if np.any(spectra < 0) or np.any(f <= 0):
        raise ValueError("spectra must not be negative and frequencies must be positive")
    amplitude = np.sqrt(spectra)
    baseband = np.mean(h[:, None] * amplitude, axis=0) ** 2
    white = spectra[:, f0_index]
    folded = np.mean(h ** 2 * white) - np.mean(h * np.sqrt(white)) ** 2
    rate = baseband + folded
    if stationary is not None:
        rate = rate + np.mean(h ** 2) * stationary
    return rate / (2 * math.pi * f) ** 2


def integrate(f, spectrum, low=1e4, high=1e8):
    """Integral of a spectrum from low to high, log-log interpolated between its points."""
    f = _array("frequencies", f)
    spectrum = _array("spectrum", spectrum)
    if len(f) != len(spectrum) or len(f) < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("a spectrum needs two or more rising frequencies, one value each")
    if low < f[0] or high > f[-1] or not low < high:
        raise ValueError(f"integration from {low:g} to {high:g} Hz lies outside the spectrum")
    if np.any(spectrum <= 0):
        raise ValueError("a spectrum to integrate must be positive")
    grid = np.logspace(math.log10(low), math.log10(high), 2001)
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(spectrum)))
    return float(np.trapezoid(values, grid))


def jitter_s(f, s_phi, carrier_hz, low=1e4, high=1e8):
    """rms jitter (s) of a carrier from its phase spectrum S_phi (rad^2/Hz)."""
    return math.sqrt(integrate(f, s_phi, low, high)) / (2 * math.pi * carrier_hz)


def edge_spectrum(f, s_v, slew, sample_hz):
    """Timing noise (s^2/Hz) of an edge from the node's noise (V^2/Hz) at its crossing.

    Below half the edge rate the node's own spectrum over the slew squared; what lies
    above folds in as a white floor, since the edge samples the node once a period.
    """
    f = _array("frequencies", f)
    s_v = _array("node noise", s_v)
    if not slew > 0 or not sample_hz > 0:
        raise ValueError("an edge needs a positive slew and edge rate")
    s_t = s_v / slew ** 2
    above = f > sample_hz / 2
    if above.sum() >= 2:
        folded = float(np.trapezoid(s_t[above], f[above])) * 2 / sample_hz
    else:
        folded = 0.0
    return np.where(above, s_t, s_t + folded)


def flat_db_to_s_phi(l_dbc):
    """S_phi (rad^2/Hz) from a single-sideband level L in dBc/Hz."""
    return 2 * 10 ** (l_dbc / 10)
