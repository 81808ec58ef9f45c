"""Tuning figures of a banded oscillator from its table of band x vtune frequencies."""

import math
from dataclasses import dataclass


@dataclass
class Tuning:
    f_low: float
    f_high: float
    overlaps: dict
    least_overlap: float
    least_pair: tuple


def check_table(table):
    """Return the table as {band: {vtune: frequency}} with sorted keys, or raise ValueError.

    Bands must be consecutive codes from 0, each with the same two or more vtune
    points, and every frequency a finite positive number in hertz.
    """
    if not isinstance(table, dict) or len(table) < 2:
        raise ValueError("a tuning table needs at least two bands")
    bands = sorted(table)
    if any(not isinstance(band, int) or isinstance(band, bool) for band in bands):
        raise ValueError(f"band codes must be integers, got {bands}")
    if bands != list(range(len(bands))):
        raise ValueError(f"band codes must run 0 to {len(bands) - 1} without a gap, got {bands}")

    points = None
    clean = {}
    for band in bands:
        row = table[band]
        if not isinstance(row, dict) or len(row) < 2:
            raise ValueError(f"band {band} needs at least two vtune points")
        try:
            row = {float(vtune): float(freq) for vtune, freq in row.items()}
        except (TypeError, ValueError) as error:
            raise ValueError(f"band {band} holds a value that is not a number: {error}") from None
        for vtune, freq in row.items():
            if not (math.isfinite(vtune) and math.isfinite(freq)) or freq <= 0:
                raise ValueError(f"band {band} at vtune {vtune} V has frequency {freq}")
        if points is None:
            points = sorted(row)
        elif sorted(row) != points:
            raise ValueError(f"band {band} has vtune points {sorted(row)}, band 0 has {points}")
        clean[band] = dict(sorted(row.items()))
    return clean


def edges(row):
    return min(row.values()), max(row.values())


def summarize(table):
    """Lowest and highest frequency, every adjacent overlap and the least one.

    Band code k + 1 must lie above band k (compared at their mid points); the
    overlap of a pair is the top of the lower band minus the bottom of the upper
    one, negative for a gap.
    """
    table = check_table(table)
    bands = sorted(table)
    for band in bands[1:]:
        if centre(table[band]) <= centre(table[band - 1]):
            raise ValueError(f"band {band} is not above band {band - 1}; band codes must rise in frequency")

    overlaps = {}
    for band in bands[1:]:
        lower, upper = edges(table[band - 1]), edges(table[band])
        overlaps[(band - 1, band)] = lower[1] - upper[0]
    least_pair = min(overlaps, key=overlaps.get)
    return Tuning(
        f_low=min(edges(row)[0] for row in table.values()),
        f_high=max(edges(row)[1] for row in table.values()),
        overlaps=overlaps,
        least_overlap=overlaps[least_pair],
        least_pair=least_pair,
    )


def centre(row):
    points = sorted(row)
    return interpolate(row, (points[0] + points[-1]) / 2)


def interpolate(row, vtune):
    """Frequency at vtune, piecewise linear between the points; no extrapolation."""
    points = sorted(row)
    if not points[0] <= vtune <= points[-1]:
        raise ValueError(f"vtune {vtune} V lies outside the table's {points[0]} to {points[-1]} V")
    for left, right in zip(points, points[1:]):
        if left <= vtune <= right:
            weight = (vtune - left) / (right - left)
            return row[left] + weight * (row[right] - row[left])
    return row[points[0]]


def nearest_band(table, target, vtune):
    """The band whose frequency at vtune is nearest the target."""
    table = check_table(table)
    return min(table, key=lambda band: abs(interpolate(table[band], vtune) - target))


def kvco(f_minus, f_plus, v_minus, v_plus):
    """Slope in Hz/V from two frequencies at two vtune values."""
    for value in (f_minus, f_plus, v_minus, v_plus):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"kvco needs finite numbers, got {value!r}")
    if v_plus == v_minus:
        raise ValueError("kvco needs two different vtune values")
    return (f_plus - f_minus) / (v_plus - v_minus)


def table_from_values(values, bands, vtunes, name="f_b{band}_{index}"):
    """Build the table from a run's named values, raising on any missing one."""
    table = {}
    missing = []
    for band in bands:
        table[band] = {}
        for index, vtune in enumerate(vtunes):
            key = name.format(band=band, index=index)
            if key not in values:
                missing.append(key)
            else:
                table[band][vtune] = values[key]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    return check_table(table)
