"""Cold start on the cycle-by-cycle loop, timed as the sequencer runs it.

The sequencer, clocked at ref/4, waits START_CLK after enable with hold asserted, searches
the band by counting fb over count windows (three binary steps, then the neighbour across
the target, keeping the count nearer 512), holds the chosen band for BAND_CLK, releases,
waits the rest of RELEASE_CLK and declares lock after two windows in a row within one
count of 512 with no slip.
"""

from dataclasses import dataclass, field

from farq.model.cycles import PhaseLoop

REF_PER_CLK = 4
START_CLK = 64
WINDOW_SETTLE_CLK = 8
WINDOW_CLK = 128
RELEASE_CLK = 80
BAND_CLK = 16
TIMEOUT_WINDOWS = 8
TARGET = 512
FIRST_BAND = 4


@dataclass
class ColdStart:
    lock_time_s: float
    band: int
    vctrl_v: float
    searched: list = field(default_factory=list)
    acquire_counts: list = field(default_factory=list)


def _window(loop, hold, band=None):
    """One count window: the settling clocks, then the counted ones."""
    loop.advance(WINDOW_SETTLE_CLK * REF_PER_CLK, hold=hold, band=band)
    record = loop.advance(WINDOW_CLK * REF_PER_CLK, hold=hold)
    return len(record.fb_edges_s), bool(record.slip.any()), record


def cold_start(params, tuning, bands=range(8)):
    """Time from enable to the lock flag, with the filter uncharged at enable."""
    bands = list(bands)
    top = max(bands)
    loop = PhaseLoop(params, tuning, FIRST_BAND, 0.0)
    loop.advance(START_CLK * REF_PER_CLK, hold=True)

    searched = []
    trial = FIRST_BAND
    steps = [2, 1]
    count, _, _ = _window(loop, True, trial)
    searched.append((trial, count))
    for step in steps:
        trial = min(top, trial + step) if count < TARGET else max(0, trial - step)
        count, _, _ = _window(loop, True, trial)
        searched.append((trial, count))
    measured, measured_count = trial, count
    neighbour = trial + 1 if count < TARGET else trial - 1
    chosen = measured
    if 0 <= neighbour <= top:
        count, _, _ = _window(loop, True, neighbour)
        searched.append((neighbour, count))
        if abs(count - TARGET) < abs(measured_count - TARGET):
            chosen = neighbour

    loop.advance(BAND_CLK * REF_PER_CLK, hold=True, band=chosen)
    loop.advance((RELEASE_CLK - BAND_CLK) * REF_PER_CLK, hold=False)

    counts = []
    good_before = False
    for _ in range(TIMEOUT_WINDOWS):
        count, slip, record = _window(loop, False)
        counts.append(count)
        good = abs(count - TARGET) <= 1 and not slip
        if good and good_before:
            end = record.ref_edge_s[-1] + 0.5 / params.f_ref_hz
            return ColdStart(float(end), chosen, float(record.vctrl_v[-1]), searched, counts)
        good_before = good
    raise ValueError(f"no lock within {TIMEOUT_WINDOWS} windows on band {chosen}: counts {counts}")


def lock_time_budget_s(f_ref_hz=250e6):
    """The sequencer's own time when every window is the last one needed."""
    clk = REF_PER_CLK / f_ref_hz
    window = WINDOW_SETTLE_CLK + WINDOW_CLK
    return clk * (START_CLK + 4 * window + RELEASE_CLK + 2 * window)

