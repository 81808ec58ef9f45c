"""Lock judgement of a closed-loop transient, one reference cycle at a time."""

import argparse
import csv
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from farq import edges

VCO_PERIODS = 16
PHASE_BOUND = 40e-12
PHASE_WINDOW = 10e-12
COUNT_TOLERANCE = 0.25
CHARGE_DEADBAND = 2e-12
FINAL_CYCLES = 8
MIN_CYCLES = 30

TRACE_FILE = "loop.dat"
CYCLE_FILE = "cycles.csv"
COLUMNS = {
    "ref": "v(ref)",
    "fb": "v(fb)",
    "tank_p": "v(x1.tp)",
    "tank_n": "v(x1.tn)",
    "vctrl": "v(x1.vctrl)",
    "vtune": "v(x1.vtune)",
    "up": "v(x1.up)",
    "dn": "v(x1.dn)",
    "supply": "i(vdd)",
}


@dataclass
class Lock:
    ref_edges: np.ndarray
    phase_error: np.ndarray
    deviation: np.ndarray
    net_up: np.ndarray
    vco_periods: np.ndarray
    fb_periods: np.ndarray
    locked: np.ndarray
    locked_cycles: int
    phase_error_final: float
    settle_time: float
    vctrl_final: float
    power: float
    window: tuple


def load_run(folder, max_step=None, name=TRACE_FILE):
    """Traces of a finished loop run, keyed by role."""
    raw = edges.read_wrdata(Path(folder) / name, list(COLUMNS.values()), max_step)
    traces = {role: raw[column] for role, column in COLUMNS.items()}
    traces["time"] = raw["time"]
    return traces


def trailing_run(flags):
    count = 0
    for flag in flags[::-1]:
        if not flag:
            break
        count += 1
    return count


def judge(traces, vdd, vco_edges=None, min_cycles=MIN_CYCLES):
    """Locked cycles and end figures of one run.

    A cycle is locked when it holds exactly VCO_PERIODS VCO periods, its phase error
    (fb minus ref, positive when fb lags) lies within PHASE_BOUND of zero and within
    PHASE_WINDOW of the mean over the last FINAL_CYCLES, and the pump's net charge opposes
    any deviation beyond CHARGE_DEADBAND. The settle time counts from the first reference
    edge. VCO edges come from the tank traces unless given.

    The VCO periods of a cycle are the tank's phase advance from one reference edge to the
    next, rounded. Counting tank edges inside the cycle instead gives 15 or 17 whenever an
    edge drifts across a reference edge. The fb clock's own advance over the same cycle,
    times VCO_PERIODS, must agree within COUNT_TOLERANCE, or TraceError names the cycle:
    a tank crossing was lost or the divider miscounted.
    """
    time = traces["time"]
    ref_edges = edges.crossings(time, traces["ref"], 0.5 * vdd, True, 0.1 * vdd)
    fb_edges = edges.crossings(time, traces["fb"], 0.5 * vdd, True, 0.1 * vdd)
    if vco_edges is None:
        tank = traces["tank_p"] - traces["tank_n"]
        swing = np.percentile(np.abs(tank), 99)
        if swing <= 0:
            raise edges.TraceError("the tank does not swing")
        vco_edges = edges.crossings(time, tank, 0.0, True, 0.1 * swing)

    if len(ref_edges) < 3:
        raise edges.TraceError(f"only {len(ref_edges)} reference edges")
    ref_periods = edges.periods(ref_edges)
    period = float(np.median(ref_periods))
    if np.any(np.abs(ref_periods - period) > 0.01 * period):
        raise edges.TraceError("reference period is not constant")

    # whole cycles whose charge window lies inside the trace
    starts = ref_edges[:-1]
    keep = (starts - 0.5 * period >= time[0]) & (starts + 0.5 * period <= time[-1])
    starts = starts[keep]
    stops = ref_edges[1:][keep]
    if len(starts) < min_cycles:
        raise edges.TraceError(f"run too short to judge: {len(starts)} reference cycles, "
                               f"{min_cycles} needed")

    phase_error = edges.phase_errors(starts, fb_edges, period)
    bounds = np.append(starts, stops[-1])
    vco_advance = np.diff(edges.edge_phase(vco_edges, bounds))
    fb_periods = np.diff(edges.edge_phase(fb_edges, bounds))
    disagree = np.flatnonzero(np.abs(vco_advance - VCO_PERIODS * fb_periods) > COUNT_TOLERANCE)
    if len(disagree):
        k = disagree[0]
        raise edges.TraceError(
            f"cycle {k} at {starts[k] * 1e9:.3f} ns: the tank advances {vco_advance[k]:.2f} "
            f"periods but fb {fb_periods[k]:.3f}, {VCO_PERIODS * fb_periods[k]:.2f} tank "
            f"periods; a tank crossing was lost or the divider miscounted")
    vco_periods = np.rint(vco_advance).astype(int)

    up = np.clip(traces["up"] / vdd, 0.0, 1.0)
    dn = np.clip(traces["dn"] / vdd, 0.0, 1.0)
    left = starts - 0.5 * period
    right = starts + 0.5 * period
    net_up = (edges.window_integrals(time, up, left, right)
              - edges.window_integrals(time, dn, left, right))

    # The pump's net charge is taken as UP time minus DN time (times Icp), less its mean over
    # the final cycles. The offset that cancels pump mismatch in lock is then no correction.
    final = slice(-FINAL_CYCLES, None)
    phase_error_final = float(np.mean(phase_error[final]))
    deviation = phase_error - phase_error_final
    correction = net_up - np.mean(net_up[final])
    with np.errstate(invalid="ignore"):
        opposes = (np.abs(deviation) <= CHARGE_DEADBAND) | (np.sign(correction) == np.sign(deviation))
        within = np.abs(deviation) <= PHASE_WINDOW
        bounded = np.abs(phase_error) <= PHASE_BOUND
    locked = (vco_periods == VCO_PERIODS) & bounded & within & opposes
    locked_cycles = trailing_run(locked)

    settled = trailing_run(within)
    settle_time = float(starts[-settled] - ref_edges[0]) if settled else float("nan")

    first = len(starts) - (locked_cycles or FINAL_CYCLES)
    window = (float(starts[first]), float(stops[-1]))
    power = vdd * -edges.window_mean(time, traces["supply"], *window)
    vctrl_final = edges.window_mean(time, traces["vctrl"], *window)

    return Lock(starts, phase_error, deviation, net_up, vco_periods, fb_periods, locked,
                locked_cycles,
                phase_error_final, settle_time, vctrl_final, power, window)


def figures(result):
    """Figures in the loop bench's units; a value that could not be found is nan."""
    return {
        "locked_cycles": result.locked_cycles,
        "power_mw": result.power * 1e3,
        "phase_error_final_ps": result.phase_error_final * 1e12,
        "settle_time_ns": result.settle_time * 1e9,
        "vctrl_final_v": result.vctrl_final,
        "vco_periods_last": int(result.vco_periods[-1]),
    }


def step_error_pct(model, transistor, offset=0.0):
    """Largest gap between the model's and the transistors' phase error, in % of the step.

    Both are per-cycle phase errors from the same first reference edge. The transistors'
    are taken less offset, the static phase error of a run in lock, so the step is their
    first value less offset, and the model must have been started from that step.
    """
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.ndim != 1 or model.shape != transistor.shape or not len(model):
        raise edges.TraceError(f"model and transistor trajectories differ in length "
                               f"({model.shape} against {transistor.shape})")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))
            and np.isfinite(offset)):
        raise edges.TraceError("a phase error of the step comparison is not finite")
    deviation = transistor - offset
    step = deviation[0]
    if step == 0:
        raise edges.TraceError("the step run starts at its static phase error")
    return float(100 * np.max(np.abs(model - deviation)) / abs(step))


def write_cycles(result, folder, name=CYCLE_FILE):
    path = Path(folder) / name
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["ref_edge_ns", "phase_error_ps", "net_up_ps", "vco_periods",
                         "fb_periods", "locked"])
        for row in zip(result.ref_edges, result.phase_error, result.net_up,
                       result.vco_periods, result.fb_periods, result.locked):
            writer.writerow([f"{row[0] * 1e9:.6f}", f"{row[1] * 1e12:.4f}",
                             f"{row[2] * 1e12:.4f}", int(row[3]), f"{row[4]:.4f}", int(row[5])])
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="judge lock in a finished loop run folder")
    parser.add_argument("folder")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--max-step", type=float, default=5e-12)
    args = parser.parse_args(argv)
    try:
        result = judge(load_run(args.folder, args.max_step), args.vdd)
    except edges.TraceError as error:
        print(f"lock: {error}", file=sys.stderr)
        return 1
    write_cycles(result, args.folder)
    for name, value in figures(result).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
