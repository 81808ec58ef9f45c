"""Quadrature and duty detector with the converters' trim, as the trim loop sees them."""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.linalg import expm

PHASES = 4
MID_CODE = 16
CODES = 32

# about 0.4 degree a skew step and 0.3 % a duty step; a higher code gives a later
# rising edge and a higher duty
SKEW_STEP_DEG = 0.4
DUTY_STEP_PCT = 0.3

# averaging ladder of each path, res_high_po at 325 ohm a square and MIM at 2 fF/um2
R1_OHM = 325 * 215 / 0.35
C1_F = 64 * 2e-15
R2_OHM = 325 * 107 / 0.35
C2_F = 256 * 2e-15


@dataclass(frozen=True)
class Clocks:
    """Four outputs over one period: rising edges (s, from ck0's) and duties (fractions)."""

    period_s: float
    rise_s: tuple
    duty: tuple

    def __post_init__(self):
        check_clocks(self)


def check_clocks(clocks):
    try:
        period = float(clocks.period_s)
        rises = [float(value) for value in clocks.rise_s]
        duties = [float(value) for value in clocks.duty]
    except (TypeError, ValueError) as error:
        raise ValueError(f"clock set holds a value that is not a number: {error}") from None
    if not math.isfinite(period) or period <= 0:
        raise ValueError(f"period must be a positive number, got {clocks.period_s}")
    if len(rises) != PHASES or len(duties) != PHASES:
        raise ValueError(f"need {PHASES} rising edges and {PHASES} duties, got {len(rises)} and {len(duties)}")
    if not all(math.isfinite(value) for value in rises + duties):
        raise ValueError("rising edges and duties must be finite")
    if any(not 0.0 < value < 1.0 for value in duties):
        raise ValueError(f"duties must lie between 0 and 1, got {duties}")
    # a swapped pin shows as edges out of order
    for spacing in spacings_deg_of(period, rises):
        if not 0.0 < spacing < 180.0:
            raise ValueError(f"outputs must rise in the order ck0, ck90, ck180, ck270, got spacings "
                             f"{[round(s, 2) for s in spacings_deg_of(period, rises)]} degrees")


def spacings_deg_of(period, rises):
    result = []
    for k in range(PHASES):
        later = rises[(k + 1) % PHASES] + (period if k == PHASES - 1 else 0.0)
        result.append((later - rises[k]) / period * 360.0)
    return result


def ideal(period_s=500e-12):
    return Clocks(period_s, tuple(k * period_s / 4 for k in range(PHASES)), (0.5,) * PHASES)


def skewed(period_s, offsets_deg, duties_pct):
    """Clocks whose rising edges sit offsets_deg after their ideal places."""
    rises = tuple((k * 90.0 + offsets_deg[k]) / 360.0 * period_s for k in range(PHASES))
    return Clocks(period_s, rises, tuple(value / 100.0 for value in duties_pct))


def spacings_deg(clocks):
    """ck0 to ck90, ck90 to ck180, ck180 to ck270 and ck270 to the next ck0."""
    return spacings_deg_of(clocks.period_s, clocks.rise_s)


def spacing_error_deg(clocks):
    return max(abs(value - 90.0) for value in spacings_deg(clocks))


def duty_error_pct(clocks):
    return max(abs(value - 0.5) * 100.0 for value in clocks.duty)


def check_codes(codes, name):
    codes = list(codes)
    if len(codes) != PHASES or any(not isinstance(c, (int, np.integer)) or not 0 <= c < CODES for c in codes):
        raise ValueError(f"{name} codes must be {PHASES} integers from 0 to {CODES - 1}, got {codes}")
    return codes


def trimmed(base, skew_codes, duty_codes, skew_step_deg=SKEW_STEP_DEG, duty_step_pct=DUTY_STEP_PCT):
    """The outputs of base (all codes at mid) moved by the given trim codes."""
    skew_codes = check_codes(skew_codes, "skew")
    duty_codes = check_codes(duty_codes, "duty")
    rises = tuple(rise + (code - MID_CODE) * skew_step_deg / 360.0 * base.period_s
                  for rise, code in zip(base.rise_s, skew_codes))
    duties = tuple(duty + (code - MID_CODE) * duty_step_pct / 100.0
                   for duty, code in zip(base.duty, duty_codes))
    return replace(base, rise_s=rises, duty=duties)


def high_intervals(start, width, period):
    """Pieces of [start, start + width) folded into one period."""
    start %= period
    end = start + width
    if end <= period:
        return [(start, end)]
    return [(start, period), (0.0, end - period)]


def overlap(first, second):
    return sum(max(0.0, min(a1, b1) - max(a0, b0)) for a0, a1 in first for b0, b1 in second)


def gate_average(clocks, earlier, later, vdd):
    """Average of (earlier AND NOT later): high from the earlier rise to the later rise."""
    period = clocks.period_s
    high = high_intervals(clocks.rise_s[earlier], clocks.duty[earlier] * period, period)
    later_fall = clocks.rise_s[later] + clocks.duty[later] * period
    low = high_intervals(later_fall, (1.0 - clocks.duty[later]) * period, period)
    return vdd * overlap(high, low) / period


def check_select(select, chop):
    if select not in range(8) or isinstance(select, bool):
        raise ValueError(f"det_sel must be an integer from 0 to 7, got {select!r}")
    if chop not in (0, 1):
        raise ValueError(f"det_chop must be 0 or 1, got {chop!r}")


class Detector:
    """Two matched gate and RC paths into a clocked comparator.

    det_sel[2] high selects skew: output k = det_sel[1:0] is compared through
    gate(k - 1, k) against gate(k, k + 1), the earlier phase on the same gate
    input in both. det_sel[2] low selects duty: output k's own average against
    vdd/2. Chopping swaps what the two paths carry and inverts the output, so
    the comparator and path offsets change sign while the decision does not.
    det is 1 when output k is late or its duty is above half.
    """

    def __init__(self, vdd_v=1.8, offset_v=0.0, path_offset_v=0.0):
        for name, value in (("vdd_v", vdd_v), ("offset_v", offset_v), ("path_offset_v", path_offset_v)):
            if not math.isfinite(value):
                raise ValueError(f"{name} must be finite, got {value}")
        if vdd_v <= 0:
            raise ValueError(f"vdd_v must be positive, got {vdd_v}")
        self.vdd = vdd_v
        self.offset = offset_v
        self.path_offset = path_offset_v
        self.state = np.full((2, 2), vdd_v / 2)
        self.step_s = None
        self.decay = None
        self.gain = None

    def inputs(self, clocks, select, chop):
        """Settled averages on the comparator's two inputs (path p, path q)."""
        check_select(select, chop)
        k = select & 3
        if select & 4:
            first = gate_average(clocks, (k - 1) % PHASES, k, self.vdd)
            second = gate_average(clocks, k, (k + 1) % PHASES, self.vdd)
        else:
            first = self.vdd * clocks.duty[k]
            second = self.vdd / 2
        p, q = (second, first) if chop else (first, second)
        return p + self.path_offset, q

    def compare(self, p, q, chop):
        held = 1 if p - q + self.offset > 0 else 0
        return held ^ chop

    def decide(self, clocks, select, chop):
        """Decision with both paths settled."""
        return self.compare(*self.inputs(clocks, select, chop), chop)

    def ladder(self, step_s):
        if step_s != self.step_s:
            a = np.array([[-1 / (R1_OHM * C1_F) - 1 / (R2_OHM * C1_F), 1 / (R2_OHM * C1_F)],
                          [1 / (R2_OHM * C2_F), -1 / (R2_OHM * C2_F)]])
            self.decay = expm(a * step_s)
            # a constant input settles both nodes to it
            self.gain = np.eye(2) - self.decay
            self.step_s = step_s
        return self.decay, self.gain

    def strobe(self, clocks, select, chop, step_s):
        """Advance both RC ladders by step_s toward their inputs, then decide."""
        if not step_s > 0:
            raise ValueError(f"step must be positive, got {step_s}")
        decay, gain = self.ladder(step_s)
        p, q = self.inputs(clocks, select, chop)
        for row, target in enumerate((p, q)):
            self.state[row] = decay @ self.state[row] + gain @ np.array([target, target])
        return self.compare(self.state[0][1], self.state[1][1], chop)
