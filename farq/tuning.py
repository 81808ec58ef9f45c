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


def frequency_trajectory(edges, cycles=8):
    """Frequency over each run of cycles rising edges, dated at the run's last edge.

    The edges are the rising zero crossings of the tank's differential voltage.
    """
    if not isinstance(cycles, int) or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, got {cycles!r}")
    edges = [float(edge) for edge in edges]
    if len(edges) < cycles + 2:
        raise ValueError(f"{len(edges)} edges are too few for a trajectory over {cycles} cycles")
    if not all(math.isfinite(edge) for edge in edges):
        raise ValueError("an edge time is not finite")
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise ValueError("edge times must rise")
    times = edges[cycles:]
    freqs = [cycles / (edges[k + cycles] - edges[k]) for k in range(len(edges) - cycles)]
    return times, freqs


def settling_time(times, freqs, start, tolerance, final_span):
    """Time from start until the frequency stays within tolerance of its final value.

    The final value is the mean over the last final_span seconds of the record.
    Within that span the frequency must move by no more than half the tolerance,
    or the record is too short to show settling and ValueError is raised.
    """
    if len(times) != len(freqs) or len(times) < 2:
        raise ValueError("a trajectory needs two or more equal-length points")
    for value in (*times, *freqs, start, tolerance, final_span):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"settling_time needs finite numbers, got {value!r}")
    if tolerance <= 0 or final_span <= 0:
        raise ValueError("tolerance and final span must be positive")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("trajectory times must rise")
    if times[0] < start:
        raise ValueError(f"the trajectory begins at {times[0]:.4g} s, before the event at {start:.4g} s")
    end = times[-1]
    if end - final_span <= times[0]:
        raise ValueError("the record is no longer than its final span")

    tail = [freq for time, freq in zip(times, freqs) if time >= end - final_span]
    final = sum(tail) / len(tail)
    if max(tail) - min(tail) > tolerance / 2:
        raise ValueError(f"the frequency still moves by more than {tolerance / 2:.3g} Hz "
                         f"in the last {final_span:.3g} s of the record")
    outside = [time for time, freq in zip(times, freqs) if abs(freq - final) > tolerance]
    return (max(outside) if outside else times[0]) - start, final


def least_swing_in_range(table, swings, f_min, f_max):
    """Least tank swing over every band and vtune whose frequency lies in f_min to f_max.

    Frequency and swing are taken as linear in vtune between the table's points.
    Returns the swing and the (band, frequency) where it occurs; raises
    ValueError when no band reaches the range.
    """
    table, swings = check_table(table), check_table(swings)
    if sorted(table) != sorted(swings) or any(sorted(table[band]) != sorted(swings[band]) for band in table):
        raise ValueError("the swing table must hold the same bands and vtune points as the frequency table")
    if not f_min < f_max:
        raise ValueError(f"empty frequency range {f_min} to {f_max}")
    least = None
    for band, row in table.items():
        points = sorted(row)
        for left, right in zip(points, points[1:]):
            f_left, f_right = row[left], row[right]
            low, high = sorted((f_left, f_right))
            low, high = max(low, f_min), min(high, f_max)
            if low > high:
                continue
            for freq in (low, high):
                weight = 0.0 if f_right == f_left else (freq - f_left) / (f_right - f_left)
                swing = swings[band][left] + weight * (swings[band][right] - swings[band][left])
                if least is None or swing < least[0]:
                    least = (swing, (band, freq))
    if least is None:
        raise ValueError(f"no band reaches {f_min / 1e9:.3f} to {f_max / 1e9:.3f} GHz")
    return least


def band_step(table, band, vtune):
    """The larger distance at vtune from band to each neighbour in the table."""
    table = check_table(table)
    if band not in table:
        raise ValueError(f"band {band} is not in the table")
    here = interpolate(table[band], vtune)
    steps = [abs(interpolate(table[other], vtune) - here) for other in (band - 1, band + 1) if other in table]
    return max(steps)


def reach_left(points, temperatures, step, count, spread):
    """Tuning left over, upward and downward, when the band chosen at one temperature end is kept at the other.

    points maps (supply, temperature) to the band's frequencies at the low end of
    vtune, the hold voltage and the high end. The band can be chosen anywhere
    within step/2 plus one count of the target at the hold voltage, and the hold
    voltage spreads by spread; the drift from the choosing temperature to the
    other is added where it works against the tuning. Returns the least of each
    direction over both supplies and both orders.
    """
    for value in (step, count, spread):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ValueError(f"step, count and spread must be finite and not negative, got {value!r}")
    if len(temperatures) != 2 or temperatures[0] == temperatures[1]:
        raise ValueError(f"two different temperatures are needed, got {temperatures!r}")
    supplies = sorted({supply for supply, _ in points})
    if not supplies:
        raise ValueError("no points")
    for supply in supplies:
        for temp in temperatures:
            point = points.get((supply, temp))
            if point is None:
                raise ValueError(f"no point at {supply} V and {temp} C")
            if len(point) != 3 or not all(isinstance(v, (int, float)) and math.isfinite(v) and v > 0
                                          for v in point):
                raise ValueError(f"the point at {supply} V and {temp} C is not three frequencies: {point!r}")
            low, hold, high = point
            if not low < hold < high:
                raise ValueError(f"frequency does not rise with vtune at {supply} V and {temp} C: {point!r}")
    if len(points) != 2 * len(supplies):
        raise ValueError("points hold a temperature other than the two given")

    placement = step / 2 + count + spread
    up = down = math.inf
    for supply in supplies:
        for chosen, kept in (temperatures, temperatures[::-1]):
            _, hold_chosen, _ = points[(supply, chosen)]
            low, hold, high = points[(supply, kept)]
            fall = hold_chosen - hold
            up = min(up, high - hold - placement - max(fall, 0.0))
            down = min(down, hold - low - placement - max(-fall, 0.0))
    return up, down


def supply_jitter(pushing, density, carrier, bandwidth, f_low=10e3, f_high=100e6):
    """Rms jitter in seconds that white supply noise adds through the oscillator's pushing.

    The supply noise of density V/rtHz moves the frequency by pushing Hz/V; the
    loop removes the phase below its bandwidth as a first-order high pass. The
    phase is integrated from f_low to f_high. An estimate: the loop's own
    response governs near the bandwidth.
    """
    for value in (pushing, density, carrier, bandwidth, f_low, f_high):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"supply_jitter needs finite numbers, got {value!r}")
    if density < 0 or carrier <= 0 or bandwidth <= 0 or not 0 < f_low < f_high:
        raise ValueError("density must not be negative; carrier, bandwidth and the band must be positive")
    # phase noise (pushing density)^2 / (f^2 + bandwidth^2), integrated in closed form
    scale = (pushing * density) ** 2 / bandwidth
    phase = scale * (math.atan(f_high / bandwidth) - math.atan(f_low / bandwidth))
    return math.sqrt(phase) / (2 * math.pi * carrier)
