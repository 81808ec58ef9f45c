"""Division ratio and retiming margins from simulated edge times."""

import math

import numpy as np


class CountError(ValueError):
    pass


def _edges(times, name):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or not np.all(np.isfinite(times)):
        raise CountError(f"{name} edges must be a flat list of finite times")
    if np.any(np.diff(times) <= 0):
        raise CountError(f"{name} edges are not in time order")
    return times


def cycle_counts(input_edges, output_edges, slack=0.25):
    """Input cycles in each interval between consecutive output edges.

    Each interval is divided by the mean input period and rounded. Counting the
    input edges inside the interval instead gives one too many or too few
    whenever an output edge drifts across an input edge. An interval more than
    slack of a period from a whole number counts as -1, which no ratio matches.
    """
    input_edges = _edges(input_edges, "input")
    output_edges = _edges(output_edges, "output")
    if input_edges.size < 3:
        raise CountError("fewer than three input edges")
    periods = np.diff(input_edges)
    period = float(np.mean(periods))
    if np.max(np.abs(periods - period)) > 0.02 * period:
        raise CountError("the input edges are not periodic within 2 %")
    counts = []
    for start, stop in zip(output_edges[:-1], output_edges[1:]):
        cycles = (stop - start) / period
        counts.append(int(round(cycles)) if abs(cycles - round(cycles)) <= slack else -1)
    return counts


def phase_drift(input_edges, output_edges, ratio):
    """Largest slip of the output edges against a grid of ratio input periods, in input periods.

    A divider locked to its input stays near zero; one running free close to
    the right frequency gives whole counts for a while but drifts.
    """
    input_edges = _edges(input_edges, "input")
    output_edges = _edges(output_edges, "output")
    if input_edges.size < 3 or output_edges.size < 2:
        raise CountError("too few edges to measure a drift")
    period = float(np.mean(np.diff(input_edges)))
    steps = np.arange(output_edges.size)
    slip = (output_edges - output_edges[0]) / period - ratio * steps
    return float(np.max(np.abs(slip)))


def ratio_error(counts, expected, settle=1, least=2):
    """True when the counts after start-up are too few or any differs from expected."""
    if expected <= 0:
        raise CountError(f"expected ratio must be positive, got {expected}")
    kept = list(counts)[settle:]
    return len(kept) < least or any(count != expected for count in kept)


def margins(data_edges, clock_edges):
    """Least setup and hold margin of data edges against sampling clock edges.

    For each data edge, setup is the time to the next sampling edge and hold
    is the time since the last one. Only data edges with a clock edge on both
    sides count.
    """
    data_edges = _edges(data_edges, "data")
    clock_edges = _edges(clock_edges, "clock")
    setup, hold = math.inf, math.inf
    for edge in data_edges:
        after = clock_edges[clock_edges >= edge]
        before = clock_edges[clock_edges < edge]
        if after.size and before.size:
            setup = min(setup, after[0] - edge)
            hold = min(hold, edge - before[-1])
    if math.isinf(setup):
        raise CountError("no data edge lies between two clock edges")
    return setup, hold
