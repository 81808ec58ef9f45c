import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from farq import edges, spice
from farq.benches import qdet

CASES = ("ck90_88_first", "ck90_88_second", "ck90_92_first", "ck90_92_second", "duty_ck0_49", "duty_ck0_51")
VECTORS = ("v(det)", "v(clk)", "v(xdut.avgp)", "v(xdut.avgq)")

STROBE_DELAY = 4e-9
STROBE_PERIOD = 16e-9
STROBES = 8
SAMPLE = 10e-12

# det is read late in the latch's hold phase, just ahead of the next strobe
READ_AFTER = 15e-9

# the last strobes that must read alike
AGREEING = 3

# The averages' slow pole is some 170 ns, and the duty path drifted with about 290 ns at tt,
# so the drift still to come can be 18 times that of the last strobe period. A drift below
# 0.05 of the distance to the flip point keeps what is left within 0.9 of that distance.
DRIFT_FRACTION = 0.05


class Unsettled(spice.SimError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def selected(names=CASES):
    by_name = {case[0]: case for case in qdet.cases()}
    return [by_name[name] for name in names]


def mode(case):
    return "skew" if case[5] >= 4 else "duty"


def stop_time(strobes=STROBES):
    return STROBE_DELAY + (strobes - 1) * STROBE_PERIOD + READ_AFTER + 0.5e-9


def direct_deck(case, chop, inputs, trace, strobes=STROBES):
    name, ck90, ck180, duty0, duty90, select, _ = case
    vdd = qdet.supply()
    levels = {f"sel{k}": f"{(select >> k & 1) * vdd:.3f}" for k in range(3)}
    first, second = inputs
    return spice.bench_deck("qdet_direct.sp", case=name, chop=chop, chop_level=f"{chop * vdd:.3f}",
                            first=f"{first:.6f}", second=f"{second:.6f}",
                            strobe_delay=f"{STROBE_DELAY:.4g}", sample=f"{SAMPLE:.3g}",
                            stop=f"{stop_time(strobes):.5g}", trace=trace, **levels,
                            **qdet.clock_fields(ck90, ck180, duty0, duty90))


def read_strobes(path, vdd, strobes=STROBES):
    """det after each strobe and avgp - avgq over the clock period ahead of it.

    Raises TraceError on an unreadable trace, a missing strobe or det between the rails.
    """
    traces = edges.read_wrdata(path, VECTORS, max_step=SAMPLE)
    time_axis = traces["time"]
    rising = edges.crossings(time_axis, traces["v(clk)"], vdd / 2, hysteresis=0.1 * vdd)
    rising = rising[rising + READ_AFTER <= time_axis[-1]]
    if len(rising) != strobes:
        raise edges.TraceError(f"{path}: {len(rising)} strobes read, {strobes} expected")
    if np.any(np.abs(np.diff(rising) - STROBE_PERIOD) > 0.01 * STROBE_PERIOD):
        raise edges.TraceError(f"{path}: strobes not {STROBE_PERIOD * 1e9:.0f} ns apart")

    det = np.interp(rising + READ_AFTER, time_axis, traces["v(det)"])
    between = (det > 0.2 * vdd) & (det < 0.8 * vdd)
    if np.any(between):
        index = int(np.argmax(between))
        raise edges.TraceError(f"{path}: det at {det[index]:.3f} V after the strobe at "
                               f"{rising[index] * 1e9:.2f} ns")
    difference = traces["v(xdut.avgp)"] - traces["v(xdut.avgq)"]
    window = qdet.PERIOD
    if rising[0] - window < time_axis[0]:
        raise edges.TraceError(f"{path}: no clock period ahead of the first strobe")
    ahead = [edges.window_mean(time_axis, difference, edge - window, edge) for edge in rising]
    return rising, (det > vdd / 2).astype(int), np.array(ahead)


def settled(reads, differences, flip, agreeing=AGREEING, fraction=DRIFT_FRACTION):
    """The settled decision, and the last period's drift of avgp - avgq and its distance to the flip point."""
    if len(reads) < max(agreeing, 2):
        raise Unsettled(f"{len(reads)} strobes, fewer than the {agreeing} that must agree")
    last = [int(read) for read in reads[-agreeing:]]
    if len(set(last)) != 1:
        raise Unsettled(f"the last {agreeing} strobes read {last}")
    drift = abs(differences[-1] - differences[-2])
    distance = abs(differences[-1] - flip)
    if not drift < fraction * distance:
        raise Unsettled(f"avgp - avgq moved {drift * 1e3:.3f} mV in the last strobe period, "
                        f"{distance * 1e3:.3f} mV from the flip point")
    return last[-1], drift, distance


def run_case(case, chop, strobes):
    inputs = qdet.path_inputs(case, chop)
    name = f"qdet_direct_{case[0]}_chop{chop}"
    trace = f"{name}.txt"
    spice.run(name, direct_deck(case, chop, inputs, trace, strobes), [])
    return inputs, spice.workdir() / trace


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m farq.benches.qdetdirect")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("--strobes", type=int, default=STROBES)
    args = parser.parse_args(argv)
    start = time.time()
    vdd = qdet.supply()
    jobs = [(case, chop) for case in selected() for chop in (0, 1)]

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        flip_job = pool.submit(qdet.flips, "qdet")
        runs = [pool.submit(run_case, case, chop, args.strobes) for case, chop in jobs]
        results = [job.result() for job in runs]
        flip = flip_job.result()

    agree = 0
    for (case, chop), (inputs, trace) in zip(jobs, results):
        kind = mode(case)
        _, reads, differences = read_strobes(trace, vdd, args.strobes)
        decision, drift, distance = settled(reads, differences, flip[kind])
        predicted = qdet.decision(inputs, flip[kind], chop)
        agree += decision == predicted
        log(f"{case[0]} chop {chop}: settled det {decision}, predicted {predicted}, "
            f"{'agree' if decision == predicted else 'DISAGREE'}; avgp - avgq "
            f"{differences[-1] * 1e3:.2f} mV settled, {(inputs[0] - inputs[1]) * 1e3:.2f} mV from the "
            f"gate averages, {kind} flip point {flip[kind] * 1e3:.2f} mV, last period's drift "
            f"{drift * 1e3:.3f} mV of {distance * 1e3:.2f} mV to the flip point")

    spice.figure("direct_cases", len(jobs))
    spice.figure("direct_agree", agree)
    spice.figure("direct_disagree", len(jobs) - agree)
    spice.figure("flip_skew_mv", 1e3 * flip["skew"])
    spice.figure("flip_duty_mv", 1e3 * flip["duty"])
    spice.report_time(start)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, edges.TraceError, ValueError) as error:
        log(f"qdet direct bench: {error}")
        sys.exit(1)
