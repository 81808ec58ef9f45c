"""Cycle-by-cycle loop: tri-state PFD with cycle slips, filter in state space, oscillator phase.

Between events the pump current is constant, so the filter and the oscillator phase
advance exactly through the filter's modes, with the tuning curve linearised over each
piece of at most MAX_PIECE of a reference period (the switched, sampled view of the pump
and filter in Gardner, Charge-Pump Phase-Lock Loops). The PFD is the two-flip-flop
tri-state detector: a reference edge sets UP, an fb edge sets DN, and both high start a
reset that lasts reset_s and swallows any edge that comes during it. A slip is an fb edge
that finds UP set for longer than the slip window, or a reference edge that finds DN set
that long, as the phase detector's slip flip-flops sample them.
"""

import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from farq import edges
from farq.model.loop import LoopParams

# the plan's UP and DN overlap at tt, from the kit's cell delays
RESET_S = 0.45e-9
# Thevenin resistance of the pump's hold divider (two res_high_po of about 18.4 kohm)
HOLD_OHM = 9.2e3
# the slip flip-flops' window at tt: a phase flop's clock-to-Q and an or2 (pump bench)
SLIP_WINDOW_S = 0.45e-9
MAX_PIECE = 1 / 16
SLOPE_STEP_V = 1e-3
# the pump's cascodes leave it no current within this much of either rail
PUMP_HEADROOM_V = 0.2


def table_tuning(table):
    """Callable tuning(band, vtune_v) -> Hz from {band: {vtune_v: frequency_hz}}.

    Piecewise linear between the points, extended along the end segments.
    """
    if not isinstance(table, dict) or not table:
        raise ValueError("a band table must be a non-empty dict {band: {vtune: frequency}}")
    rows = {}
    for band, row in table.items():
        if isinstance(band, bool) or not isinstance(band, (int, np.integer)):
            raise ValueError(f"band code {band!r} is not an integer")
        if not isinstance(row, dict) or len(row) < 2:
            raise ValueError(f"band {band} needs two or more vtune points")
        try:
            points = sorted((float(v), float(f)) for v, f in row.items())
        except (TypeError, ValueError):
            raise ValueError(f"band {band} holds a value that is not a number") from None
        vtunes = np.array([p[0] for p in points])
        freqs = np.array([p[1] for p in points])
        if not (np.all(np.isfinite(vtunes)) and np.all(np.isfinite(freqs))) or np.any(freqs <= 0):
            raise ValueError(f"band {band} holds a frequency or vtune that is not finite "
                             "and positive")
        if np.any(np.diff(vtunes) <= 0):
            raise ValueError(f"band {band} repeats a vtune point")
        rows[int(band)] = (vtunes, freqs)

    def tuning(band, vtune_v):
        if band not in rows:
            raise ValueError(f"band {band} is not in the table (bands {sorted(rows)})")
        vtunes, freqs = rows[band]
        k = int(np.clip(np.searchsorted(vtunes, vtune_v) - 1, 0, len(vtunes) - 2))
        slope = (freqs[k + 1] - freqs[k]) / (vtunes[k + 1] - vtunes[k])
        return float(freqs[k] + slope * (vtune_v - vtunes[k]))

    tuning.bands = sorted(rows)
    return tuning


@dataclass
class Record:
    ref_edge_s: np.ndarray
    phase_error_s: np.ndarray
    vctrl_v: np.ndarray
    vtune_v: np.ndarray
    vco_periods: np.ndarray
    slip: np.ndarray
    fb_edges_s: np.ndarray


def _phi(z):
    """phi1(z) = (e^z - 1) / z and phi2(z) = (e^z - 1 - z) / z^2, with series near zero."""
    small = np.abs(z) < 1e-4
    safe = np.where(small, 1.0, z)
    phi1 = np.where(small, 1 + z / 2 + z * z / 6, np.expm1(safe) / safe)
    phi2 = np.where(small, 0.5 + z / 6 + z * z / 24, (np.expm1(safe) - safe) / (safe * safe))
    return phi1, phi2


@lru_cache(maxsize=16)
def _modes(r1, c1, c2, r3, ct, hold_ohm):
    # nodes vctrl, vz, vtune; the hold divider loads vctrl
    g1, g3 = 1 / r1, 1 / r3
    gh = 1 / hold_ohm if hold_ohm else 0.0
    a = np.array([[-(g1 + g3 + gh) / c2, g1 / c2, g3 / c2],
                  [g1 / c1, -g1 / c1, 0.0],
                  [g3 / ct, 0.0, -g3 / ct]])
    eigenvalues, vectors = np.linalg.eig(a)
    return eigenvalues.real, vectors.real, np.linalg.inv(vectors.real), gh


class PhaseLoop:
    """State of the loop; time 0 is the first reference edge."""

    def __init__(self, params, tuning, band, vctrl_v, phase_error_s=0.0, reset_s=RESET_S,
                 hold_ohm=HOLD_OHM):
        if not isinstance(params, LoopParams):
            raise ValueError(f"expected LoopParams, got {type(params).__name__}")
        if not callable(tuning):
            raise ValueError("tuning must be a callable tuning(band, vtune_v)")
        for name, value in (("vctrl_v", vctrl_v), ("phase_error_s", phase_error_s),
                            ("reset_s", reset_s), ("hold_ohm", hold_ohm)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise ValueError(f"{name} must be a finite number, got {value!r}")
        self.params = params
        self.tuning = tuning
        self.band = band
        self.period = 1 / params.f_ref_hz
        if abs(phase_error_s) >= 0.5 * self.period:
            raise ValueError(f"phase error {phase_error_s:g} s is not within half a period")
        self.reset_s = float(reset_s)
        self.hold_ohm = float(hold_ohm)

        self.state = np.array([vctrl_v, vctrl_v, vctrl_v, 0.0])
        self.time = -0.5 * self.period
        frequency = self._frequency(vctrl_v)
        # phase in oscillator cycles since the last fb edge; the next one falls at phase_error_s
        self.state[3] = (-frequency * (phase_error_s + 0.5 * self.period)) % params.n
        self.next_ref = 0
        self.up = self.dn = False
        self.up_since = self.dn_since = None
        self.slipped = False
        self.reset_end = None
        self.armed = True
        self.held = False
        self.fb_count = 0

    def _frequency(self, vtune):
        frequency = self.tuning(self.band, float(vtune))
        if not math.isfinite(frequency) or frequency <= 0:
            raise ValueError(f"tuning gives {frequency} Hz at band {self.band}, vtune {vtune} V")
        return frequency

    def _slope(self, vtune):
        return (self.tuning(self.band, vtune + SLOPE_STEP_V)
                - self.tuning(self.band, vtune - SLOPE_STEP_V)) / (2 * SLOPE_STEP_V)

    def _current(self):
        if self.held or self.up == self.dn:
            return 0.0
        vctrl = self.state[0]
        if self.up:
            return self.params.icp_a if vctrl < self.params.vdd_v - PUMP_HEADROOM_V else 0.0
        return -self.params.icp_a if vctrl > PUMP_HEADROOM_V else 0.0

    def _step(self, state, dt, slope, rate):
        """State after dt of constant pump current, the phase rising at rate + slope vtune."""
        p = self.params
        eigenvalues, vectors, inverse, gh = _modes(p.r1_ohm, p.c1_f, p.c2_f, p.r3_ohm,
                                                   p.c_tune_f, self.hold_ohm if self.held else 0.0)
        drive = np.array([(self._current() + gh * 0.5 * p.vdd_v) / p.c2_f, 0.0, 0.0])
        phi1, phi2 = _phi(eigenvalues * dt)
        modal_state = inverse @ state[:3]
        modal_drive = inverse @ drive
        voltages = vectors @ (np.exp(eigenvalues * dt) * modal_state + dt * phi1 * modal_drive)
        area = vectors @ (dt * phi1 * modal_state + dt * dt * phi2 * modal_drive)
        phase = state[3] + rate * dt + slope * area[2]
        return np.array([*voltages, phase])

    def _run_piece(self, dt, fb_edges):
        """Advance dt with the current pump state, stopping at an fb edge if one comes."""
        vtune = self.state[2]
        slope = self._slope(vtune)
        rate = self._frequency(vtune) - slope * vtune
        end = self._step(self.state, dt, slope, rate)
        n = self.params.n
        if end[3] < n:
            self.state = end
            self.time += dt
            return False

        # fb edge inside the piece: Newton on the phase, which rises monotonically
        low, high = 0.0, dt
        guess = dt * (n - self.state[3]) / (end[3] - self.state[3])
        for _ in range(40):
            trial = self._step(self.state, guess, slope, rate)
            error = trial[3] - n
            if abs(error) < 1e-9:
                break
            if error > 0:
                high = guess
            else:
                low = guess
            step = error / max(self._frequency(trial[2]), 1.0)
            guess = guess - step
            if not low < guess < high:
                guess = 0.5 * (low + high)
        self.state = trial
        self.state[3] = 0.0
        self.fb_count += 1
        self.time += guess
        fb_edges.append(self.time)
        if not self.held and self.up and self.time - self.up_since > SLIP_WINDOW_S:
            self.slipped = True
        if self.armed and not self.held and self.reset_end is None:
            if not self.dn:
                self.dn_since = self.time
            self.dn = True
            self._maybe_reset()
        return True

    def _maybe_reset(self):
        if self.up and self.dn:
            self.reset_end = self.time + self.reset_s

    def _reference_edge(self):
        if self.held:
            return
        if self.dn and self.time - self.dn_since > SLIP_WINDOW_S:
            self.slipped = True
        if not self.armed:
            self.armed = True
        if self.reset_end is None:
            if not self.up:
                self.up_since = self.time
            self.up = True
            self._maybe_reset()

    def _run_until(self, stop, fb_edges):
        while self.time < stop:
            target = stop
            if self.reset_end is not None:
                target = min(target, self.reset_end)
            dt = target - self.time
            longest = MAX_PIECE * self.period
            current = self._current()
            if current and min(self.state[0], self.params.vdd_v - self.state[0]) < 0.5:
                # near a rail the pump may move vctrl by no more than 10 mV a piece, so that
                # its compliance cuts the current where the pump would
                longest = min(longest, 0.01 * self.params.c2_f / abs(current))
            whole = dt <= longest
            if self._run_piece(min(dt, longest), fb_edges) or not whole:
                continue
            self.time = target
            if self.reset_end is not None and target == self.reset_end:
                self.up = self.dn = False
                self.reset_end = None

    def advance(self, cycles, hold=False, band=None):
        """Run that many reference cycles, each from half a period before its edge to half after."""
        if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
            raise ValueError(f"cycles must be a positive integer, got {cycles!r}")
        if band is not None:
            self.tuning(band, float(self.state[2]))
            self.band = band
        if hold:
            self.held = True
            self.up = self.dn = False
            self.reset_end = None
            self.armed = False
        elif self.held:
            # the PFD leaves reset on the next reference edge
            self.held = False
            self.armed = False

        columns = {name: [] for name in ("ref", "vctrl", "vtune", "periods", "slip")}
        fb_edges = []
        for _ in range(cycles):
            edge = self.next_ref * self.period
            start_phase = self._total_phase()
            self.slipped = False
            self._run_until(edge, fb_edges)
            columns["ref"].append(edge)
            columns["vctrl"].append(self.state[0])
            columns["vtune"].append(self.state[2])
            self._reference_edge()
            self._run_until(edge + 0.5 * self.period, fb_edges)
            columns["slip"].append(self.slipped)
            columns["periods"].append(self._total_phase() - start_phase)
            self.next_ref += 1

        fb = np.array(fb_edges)
        ref = np.array(columns["ref"])
        return Record(ref_edge_s=ref, phase_error_s=edges.phase_errors(ref, fb, self.period),
                      vctrl_v=np.array(columns["vctrl"]), vtune_v=np.array(columns["vtune"]),
                      vco_periods=np.array(columns["periods"]),
                      slip=np.array(columns["slip"], dtype=bool), fb_edges_s=fb)

    def _total_phase(self):
        return self.fb_count * self.params.n + self.state[3]


def step_response(params, tuning, band, vctrl_v, phase_error_s, cycles):
    """Per-cycle phase error of a loop started from vctrl_v with phase_error_s at its first edge."""
    return PhaseLoop(params, tuning, band, vctrl_v, phase_error_s).advance(cycles).phase_error_s
