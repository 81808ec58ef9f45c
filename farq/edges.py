"""Edges, periods, phase error and duty from sampled waveforms."""

from pathlib import Path

import numpy as np


class TraceError(ValueError):
    pass


def read_wrdata(path, names, max_step=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict holding 'time' and each requested vector. Raises TraceError on a
    missing file or column, a line that is not numbers, a time axis that does not rise,
    a value that is not finite, or a time step longer than 1.5 max_step.
    """
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"{path}: no such trace file")
    with path.open() as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise TraceError(f"{path}: first line is not a vector header")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise TraceError(f"{path}: unreadable data ({error})") from None
    if data.shape[1] != len(header):
        raise TraceError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    missing = [name for name in names if name not in header]
    if missing:
        raise TraceError(f"{path}: no column for {', '.join(missing)}")
    if len(data) < 2:
        raise TraceError(f"{path}: fewer than two samples")
    if not np.all(np.isfinite(data)):
        raise TraceError(f"{path}: values that are not finite")

    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise TraceError(f"{path}: time does not rise at {time[index]:.6g} s")
    if max_step is not None and steps.max() > 1.5 * max_step:
        index = int(np.argmax(steps))
        raise TraceError(f"{path}: gap of {steps[index]:.3g} s at {time[index]:.6g} s")
    traces = {"time": time}
    for name in names:
        traces[name] = data[:, header.index(name)]
    return traces


def crossings(time, value, level, rising=True, hysteresis=0.0):
    """Times at which value crosses level, linearly interpolated between samples.

    A crossing counts only once the signal has been beyond level -+ hysteresis on
    the far side before and reaches level +- hysteresis after, so that ringing near
    the threshold gives one edge.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise TraceError("time and value must be one-dimensional and of equal length")
    if not rising:
        value = -value
        level = -level
    zone = np.zeros(len(value), dtype=int)
    zone[value > level + hysteresis] = 1
    zone[value < level - hysteresis] = -1
    marked = np.flatnonzero(zone)
    if len(marked) < 2:
        return np.array([])
    states = zone[marked]
    turns = np.flatnonzero((states[:-1] == -1) & (states[1:] == 1))
    edges = []
    for turn in turns:
        start, stop = marked[turn], marked[turn + 1]
        segment = value[start:stop + 1]
        above = np.flatnonzero((segment[:-1] < level) & (segment[1:] >= level))
        k = start + above[0]
        fraction = (level - value[k]) / (value[k + 1] - value[k])
        edges.append(time[k] + fraction * (time[k + 1] - time[k]))
    return np.array(edges)


def periods(edges):
    return np.diff(np.asarray(edges, dtype=float))


def duty(time, value, level, hysteresis=0.0):
    """High time over period for every whole period, rising edge to rising edge."""
    rises = crossings(time, value, level, True, hysteresis)
    falls = crossings(time, value, level, False, hysteresis)
    falls = falls[np.searchsorted(falls, rises[0]):] if len(rises) else falls
    whole = min(len(rises) - 1, len(falls))
    if whole < 1:
        raise TraceError("no whole period")
    return (falls[:whole] - rises[:whole]) / np.diff(rises)[:whole]


def phase_errors(ref_edges, fb_edges, period):
    """fb edge time minus ref edge time for every ref edge (positive when fb lags).

    The fb edge taken is the nearest one within half a period; a ref edge without
    one gets nan.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    errors = np.full(len(ref_edges), np.nan)
    if len(fb_edges) == 0:
        return errors
    right = np.clip(np.searchsorted(fb_edges, ref_edges), 0, len(fb_edges) - 1)
    left = np.clip(right - 1, 0, len(fb_edges) - 1)
    nearer_left = np.abs(fb_edges[left] - ref_edges) < np.abs(fb_edges[right] - ref_edges)
    nearest = np.where(nearer_left, fb_edges[left], fb_edges[right])
    difference = nearest - ref_edges
    keep = np.abs(difference) < 0.5 * period
    errors[keep] = difference[keep]
    return errors


def counts_per_cycle(ref_edges, vco_edges):
    """VCO edges in each reference cycle [ref_k, ref_k+1)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    positions = np.searchsorted(np.asarray(vco_edges, dtype=float), ref_edges, side="left")
    return np.diff(positions)


def edge_phase(edges, at):
    """Periods of a clock elapsed since its first edge, at each time in at.

    Between edges the phase is interpolated linearly. Up to one period before the first
    edge or after the last it is extrapolated with the end period; further out it raises
    TraceError.
    """
    edges = np.asarray(edges, dtype=float)
    at = np.asarray(at, dtype=float)
    if len(edges) < 2:
        raise TraceError(f"{len(edges)} clock edges, at least 2 needed for a phase")
    if np.any(np.diff(edges) <= 0):
        raise TraceError("clock edges do not rise in time")
    first, last = edges[1] - edges[0], edges[-1] - edges[-2]
    if np.any(at < edges[0] - first) or np.any(at > edges[-1] + last):
        raise TraceError("phase asked more than a period outside the clock's edges")
    index = np.arange(len(edges), dtype=float)
    phase = np.interp(at, edges, index)
    phase = np.where(at < edges[0], (at - edges[0]) / first, phase)
    return np.where(at > edges[-1], index[-1] + (at - edges[-1]) / last, phase)


def window_integrals(time, value, starts, stops):
    """Trapezoidal integral of value over each window [start, stop], ends interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))

    def running(at):
        at = np.asarray(at, dtype=float)
        if np.any(at < time[0]) or np.any(at > time[-1]):
            raise TraceError("integration window outside the trace")
        k = np.clip(np.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
        step = at - time[k]
        slope = (value[k + 1] - value[k]) / (time[k + 1] - time[k])
        return cumulative[k] + step * (value[k] + 0.5 * slope * step)

    return running(stops) - running(starts)


def window_mean(time, value, start, stop):
    if stop <= start:
        raise TraceError("empty averaging window")
    return float(window_integrals(time, value, [start], [stop])[0] / (stop - start))
