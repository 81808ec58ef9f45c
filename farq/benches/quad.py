import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from farq import clockmeas, edges, spice, trimrule
from farq.benches import qdet

F_TANK = 4.0e9
PERIOD = 2 / F_TANK
PHASES = clockmeas.PHASES
INCLUDES = ["build/xschem/div23.spice", "build/xschem/retime.spice"]

# 0.4 V a side at the source, 0.8 V differential peak, inside the oscillator's swing at tt
AMPLITUDE = 0.4

# The divide-by-2's spacing relaxes with a time constant of about 5 ns after start-up (the
# rectified offset on its AC-coupled clock inputs), so every run holds its codes for 22 ns first.
# A skew bit settles within 0.3 ns and the detector's gates within about 1 ns of a new selection
# (4 mV a quarter period apart at 0.9 ns with the 4 um local buffers), so the skew segments
# follow each other, each read 1.8 ns in; a duty bit disturbs the converter's bias line for tens of
# ns, so the duty slope comes from a run of its own.
START = 22e-9
SEGMENT = 3.0e-9
SETTLE = 1.8e-9
CYCLES = 1
STEP = 4e-12
DUTY_PROBE = 24
EDGE = 100e-12

# Each run settles alone at a coarse step up to WARMUP, and the run that is read carries on
# from its node voltages at STEP, so only the last 2 ns before the first segment and the
# segments themselves take the fine step. WARMUP is a whole number of tank periods, so the tank
# sources restart at the same phase. A shorter fine lead of 0.5 ns left 0.0018 % of duty and
# 0.08 mV on the gates in the first segment against a run made wholly at STEP, and a 20 ps
# warm-up moved the trimmed spacings by up to 0.008 degrees against 0.002 at 10 ps.
WARMUP = 20e-9
WARMUP_STEP = 10e-12
STROBE_DELAY = 4e-9
STROBE_PERIOD = 16e-9

# code changes land between the tank's zero crossings, where a corner of a PWL source once
# stopped the time step at a crossing
SHIFT = 60e-12

# gate averages a quarter period apart must agree this well; the ck90-early segments follow a
# full-range code change and showed 2.9 mV
PERIODIC_V = 0.004

# the comparator's search range is the qdet bench's
FORCE_RANGE = qdet.FORCE_RANGE


def log(message):
    print(message, file=sys.stderr, flush=True)


def supply():
    return float(os.environ.get("SIGNOFF_VDD") or 1.8)


def bit(code, index):
    return code >> index & 1


def segments():
    """(name, skew codes, duty codes, det_sel, det_chop) of each segment of the characterisation run."""
    mid = [trimrule.MID] * 4
    result = [("mid", mid, mid, 5, 0)]
    skew_selects = [(5, 1), (6, 0), (6, 1), (7, 0), (7, 1)]
    for index in range(trimrule.BITS):
        code = trimrule.MID ^ (1 << index)
        result.append((f"skew{index}", [code] * 4, mid, *skew_selects[index]))
    # ck90 moved early by its whole lower range gives the gate paths' gain in each chop state
    early = [trimrule.MID, 0, trimrule.MID, trimrule.MID]
    result.append(("early90", early, mid, 5, 0))
    result.append(("early90_chop", early, mid, 5, 1))
    # mid codes again under another selection: the edges must repeat
    result.append(("repeat", mid, mid, 7, 1))
    return result


def staircase(values, vdd, origin=0.0):
    """PWL text stepping through one value a segment, each change a 100 ps ramp just after the segment's start."""
    points = [(0.0, values[0])]
    for index, value in enumerate(values[1:], 1):
        at = START - origin + index * SEGMENT + SHIFT
        points += [(at, values[index - 1]), (at + EDGE, value)]
    return "pwl(" + " ".join(f"{t:.5g} {vdd * v:.4g}" for t, v in points) + ")"


def code_sources(plan, vdd, origin=0.0):
    lines = []
    for output in range(4):
        for kind, column in (("s", 1), ("d", 2)):
            for index in range(trimrule.BITS):
                values = [bit(step[column][output], index) for step in plan]
                lines.append(f"v{kind}{output}_{index} {kind}{output}_{index} 0 {staircase(values, vdd, origin)}")
    selects = [step[3] for step in plan]
    for index in range(3):
        lines.append(f"vsel{index} sel{index} 0 {staircase([bit(s, index) for s in selects], vdd, origin)}")
    lines.append(f"vchop chop 0 {staircase([step[4] for step in plan], vdd, origin)}")
    return "\n".join(lines)


def path_text(plan, origin, initial, control):
    vdd = supply()
    body = (spice.ROOT / "benches" / "quad_path.sp").read_text()
    params = {"fin": f"{F_TANK:.6g}", "amp": AMPLITUDE, "tankcm": f"{vdd / 2:.3f}",
              "clkdelay": f"{(STROBE_DELAY - origin) % STROBE_PERIOD:.5g}"}
    return "\n".join([body, code_sources(plan, vdd, origin), initial, ".control", "set num_threads=1",
                      *control, ".endc"]), params


def warmup_deck(tag, plan, state):
    """The path at the first segment's codes and selection up to WARMUP, and its node voltages at the end."""
    # the master latch starts in one state, as noise would leave it, not balanced
    initial = ".ic v(ip)={vdd} v(in)={vdd-0.3}"
    control = ["save all", f"tran {WARMUP_STEP:.3g} {WARMUP:.5g} {WARMUP - 2 * WARMUP_STEP:.5g} {WARMUP_STEP:.3g}",
               "set filetype=ascii", f"write {state}",
               # the detector's vdd/2 at the initial operating point, by which runs of one sample are compared
               f"tran {WARMUP_STEP:.3g} {WARMUP_STEP:.3g}", "let half0 = v(xqdet.half)[0]", 'echo "half0 = $&half0"']
    text, params = path_text(plan[:1], 0.0, initial, control)
    return spice.deck(f"* quad bench, {tag} warm-up", text, INCLUDES, params)


def sourced_nodes(text):
    """Nodes that a voltage source of the deck's top level drives."""
    nodes = set()
    for line in text.lower().splitlines():
        fields = line.split()
        if len(fields) >= 3 and fields[0].startswith("v"):
            nodes.update(fields[1:3])
    return nodes - {"0"}


def final_voltages(path):
    """Node voltages at the last point of an ascii raw file, device-internal nodes left out."""
    text = Path(path).read_text()
    head, _, values = text.partition("Values:")
    if not values:
        raise spice.SimError(f"{path}: no values in the raw file")
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+\s*$", head.partition("Variables:")[2], re.M)
    numbers = values.split()
    width = len(names) + 1
    if not names or len(numbers) < width or len(numbers) % width:
        raise spice.SimError(f"{path}: {len(numbers)} numbers under {len(names)} vectors")
    voltages = {}
    for name, value in zip(names, numbers[-width + 1:]):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match and "#" not in name:
            voltages[match.group(1)] = float(value)
    return voltages


def initial_conditions(voltages, sourced):
    pairs = [f"v({node})={value:.9g}" for node, value in voltages.items() if node.lower() not in sourced]
    return "\n".join(".ic " + " ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8))


def path_deck(tag, plan, trace, voltages):
    origin = WARMUP
    stop = START - origin + len(plan) * SEGMENT
    vectors = [f"v({name})" for name in PHASES] + ["v(xqdet.gp)", "v(xqdet.gq)", "v(xqdet.half)",
                                                    "v(xqdet.rp)", "v(xqdet.rq)"]
    control = [f"save {' '.join(vectors)}", f"tran {STEP:.3g} {stop:.5g} 0 {STEP:.3g}", "set wr_singlescale",
               "set wr_vecnames", f"wrdata {trace} {' '.join(vectors)}"]
    text, params = path_text(plan, origin, "", control)
    text = text.replace("\n.control\n", "\n" + initial_conditions(voltages, sourced_nodes(text)) + "\n.control\n", 1)
    return spice.deck(f"* quad bench, {tag}", text, INCLUDES, params)


def measure_segments(tag, plan):
    """Rising edges, duties, gate averages and the detector's vdd/2 in each segment."""
    state = f"quad_{tag}_warmup.raw"
    half0 = spice.run(f"quad_{tag}_warmup", warmup_deck(tag, plan, state), ["half0"])["half0"]
    trace = f"quad_{tag}.txt"
    spice.run(f"quad_{tag}", path_deck(tag, plan, trace, final_voltages(spice.workdir() / state)), [])
    return analyse(spice.workdir() / trace, plan, START - WARMUP, half0)


def analyse(trace, plan, first=START, half0=None):
    vdd = supply()
    names = [f"v({name})" for name in PHASES] + ["v(xqdet.gp)", "v(xqdet.gq)", "v(xqdet.half)",
                                                  "v(xqdet.rp)", "v(xqdet.rq)"]
    traces = edges.read_wrdata(trace, names, max_step=STEP)
    time_axis = traces["time"]
    results = []
    for index, step in enumerate(plan):
        begin = first + index * SEGMENT + SETTLE
        rises, duties, means = [], [], []
        for name in PHASES:
            value = traces[f"v({name})"]
            rise, duty = clockmeas.window_edges(time_axis, value, vdd / 2, begin, PERIOD, CYCLES)
            rises.append(rise)
            duties.append(duty)
        start = rises[0]
        stop = start + CYCLES * PERIOD
        for name in PHASES:
            means.append(clockmeas.average(time_axis, traces[f"v({name})"], start, stop))
        gates = {key: clockmeas.average(time_axis, traces[f"v(xqdet.{key})"], start, stop)
                 for key in ("gp", "gq", "half")}
        for key in ("gp", "gq") if step[3] >= 4 else ():
            earlier = clockmeas.average(time_axis, traces[f"v(xqdet.{key})"], start - PERIOD / 4, stop - PERIOD / 4)
            if abs(earlier - gates[key]) > PERIODIC_V:
                raise spice.SimError(f"segment {step[0]}: the detector's gate output {key} is not periodic yet "
                                     f"({1e3 * earlier:.1f} and {1e3 * gates[key]:.1f} mV a quarter period apart)")
        ripple = {key: float(np.ptp(traces[f"v(xqdet.{key})"][(time_axis > start) & (time_axis < stop)]))
                  for key in ("rp", "rq")}
        results.append({"name": step[0], "skew": step[1], "duty": step[2], "sel": step[3], "chop": step[4],
                        "half0": float(traces["v(xqdet.half)"][0]) if half0 is None else half0, "rise": rises,
                        "duty_frac": duties, "mean_v": means, "gate": gates, "ripple": ripple})
    return results


def comparator_deck(tag):
    """The detector alone with its averaging nodes forced, for its flip point and its sense at both chop states."""
    vdd = supply()
    return spice.bench_deck("quad_comparator.sp", parts=qdet.FORCED, tag=tag, subcircuit="qdet", supply=f"{vdd:.3f}",
                            above=f"{vdd / 4 + FORCE_RANGE / 2:.4f}", below=f"{vdd / 4 - FORCE_RANGE / 2:.4f}",
                            **qdet.forced("xqdet", vdd))


def comparator(tag):
    expect = ["flip_skew", "flip_duty", "sense_chop0_high", "sense_chop0_low", "sense_chop1_high"]
    values = spice.run(f"quad_comparator_{tag}", comparator_deck(tag), expect)
    vdd = supply()
    high, low, chopped = (values[key] > vdd / 2 for key in expect[2:])
    if not high or low or chopped:
        raise spice.SimError("detector sense: det must be high with the first path above the second at chop 0 "
                             f"and low at chop 1, got {int(high)} and {int(chopped)} (and {int(low)} below)")
    for mode in ("skew", "duty"):
        if abs(values[f"flip_{mode}"]) > 0.95 * FORCE_RANGE:
            raise spice.SimError(f"comparator flip point at the end of the {FORCE_RANGE * 1e3:.0f} mV search")
    return values["flip_skew"], values["flip_duty"]


class Plant:
    """Edges, duties and detector decisions at any codes, from the bit weights and nulls of one sample."""

    def __init__(self, runs, duty_run, flips, vdd):
        self.vdd = vdd
        self.flip_skew, self.flip_duty = flips
        by_name = {run["name"]: run for run in runs}
        mid = by_name["mid"]
        self.rise0 = np.array(mid["rise"])
        self.duty0 = np.array(mid["duty_frac"])
        self.shape0 = np.array(mid["mean_v"]) - vdd * self.duty0
        self.half = mid["half0"]

        # the slow start-up mode leaves about 0.1 ps of drift over the segments at 22 ns
        again = by_name["repeat"]
        self.drift = max(np.max(np.abs(wrap(np.array(again["rise"]) - self.rise0))),
                         PERIOD * np.max(np.abs(np.array(again["duty_frac"]) - self.duty0)))
        if self.drift > 0.3e-12:
            raise spice.SimError(f"mid-code edges moved {self.drift * 1e12:.3f} ps between the first and the last "
                                 "segment: the path has not settled, or the detector's selection loads the clocks")

        self.weights = {}
        rise, duty = bit_weights(mid, [by_name[f"skew{index}"] for index in range(trimrule.BITS)])
        for index in range(trimrule.BITS):
            self.weights["skew", index] = (rise[index], duty[index])
        # the duty bits are taken as binary weighted, from the slope to the probe code
        steps = DUTY_PROBE - trimrule.MID
        for index in range(trimrule.BITS):
            scale = (1 << index) / steps
            self.weights["duty", index] = (scale * wrap(np.array(duty_run["rise"]) - self.rise0),
                                           scale * (np.array(duty_run["duty_frac"]) - self.duty0))
        self.check_senses()

        # gate gain in each chop state from ck90 moved early
        self.gain = {}
        for chop, reference, moved in ((0, "mid", "early90"), (1, "skew0", "early90_chop")):
            before, after = by_name[reference], by_name[moved]
            change = self.signal("skew", 1, after) - self.signal("skew", 1, before)
            swing = (after["gate"]["gp"] - after["gate"]["gq"]) - (before["gate"]["gp"] - before["gate"]["gq"])
            if abs(change) < 1.0:
                raise spice.SimError(f"ck90 at skew code 0 moved its spacing by only {change:.2f} degrees")
            self.gain[chop] = swing / change
        if not (self.gain[0] > 0 > self.gain[1]):
            raise spice.SimError(f"gate paths: the first path must carry the earlier spacing at chop 0 and the "
                                 f"later at chop 1, got gains {self.gain[0] * 1e3:.2f} and "
                                 f"{self.gain[1] * 1e3:.2f} mV a degree")

        # each skew selection's path offset, the gate arcs and pass gates of that state included
        self.offset = {}
        for run in runs:
            if run["name"].startswith(("mid", "skew")):
                index = run["sel"] - 4
                difference = run["gate"]["gp"] - run["gate"]["gq"]
                self.offset[index, run["chop"]] = difference - self.gain[run["chop"]] * self.signal("skew", index, run)
        missing = [(i, c) for i in (1, 2, 3) for c in (0, 1) if (i, c) not in self.offset]
        if missing:
            raise spice.SimError(f"no segment measured the skew selections {missing}")

    @staticmethod
    def check_routing(run):
        """Under a duty selection the clock's own average rides on the first path at chop 0, the second at chop 1."""
        carrying, flat = ("rp", "rq") if run["chop"] == 0 else ("rq", "rp")
        if not run["ripple"][carrying] > 5 * run["ripple"][flat]:
            raise spice.SimError(f"duty selection {run['sel']} at chop {run['chop']}: the clock's average is not "
                                 f"on path {carrying[1]} (ripple {run['ripple']})")

    def check_senses(self):
        """A higher code must give a later rising edge or a higher duty, step by step over the whole range.

        A step may fall short of zero by the segments' own drift, which bounds what the bit weights can
        tell apart; anything further is a wrong sense or a broken bank.
        """
        allowed = {"skew": max(self.drift, 0.05e-12), "duty": max(self.drift, 0.05e-12) / PERIOD}
        self.least_step = {}
        for kind, column in (("skew", 0), ("duty", 1)):
            least = np.inf
            for output in range(4):
                values = [self.edges([code if kind == "skew" else 16] * 4, [code if kind == "duty" else 16] * 4)
                          [column][output] for code in range(trimrule.CODES)]
                steps = np.diff(values)
                least = min(least, float(steps.min()))
                if np.any(steps < -allowed[kind]):
                    bad = int(np.argmin(steps))
                    unit = "ps" if kind == "skew" else "%"
                    scale = 1e12 if kind == "skew" else 100
                    raise spice.SimError(f"{PHASES[output]}: {kind} code {bad + 1} gives {steps[bad] * scale:.3f} "
                                         f"{unit} against code {bad}; a higher code must give a later edge or a "
                                         "higher duty")
            self.least_step[kind] = least

    def edges(self, skew_codes, duty_codes):
        rise = self.rise0.copy()
        duty = self.duty0.copy()
        for kind, codes in (("skew", skew_codes), ("duty", duty_codes)):
            for index in range(trimrule.BITS):
                move = np.array([bit(code, index) - bit(trimrule.MID, index) for code in codes])
                rise += move * self.weights[kind, index][0]
                duty += move * self.weights[kind, index][1]
        return rise, duty

    @staticmethod
    def signal(kind, index, run):
        """Output index late (degrees) or its duty above half (fraction), from a run's edges."""
        if kind == "duty":
            return run["duty_frac"][index] - 0.5
        spacings = clockmeas.rising_spacings(run["rise"], PERIOD)
        return spacings[index - 1] - spacings[index]

    def decide(self, kind, index, chop, skew_codes, duty_codes):
        rise, duty = self.edges(skew_codes, duty_codes)
        if kind == "skew":
            signal = self.signal(kind, index, {"rise": rise})
            difference = self.gain[chop] * signal + self.offset[index, chop]
            held = difference - self.flip_skew > 0
        else:
            own = self.vdd * duty[index] + self.shape0[index]
            first, second = (own, self.half) if chop == 0 else (self.half, own)
            held = first - second - self.flip_duty > 0
        return int(held) ^ chop


def check_same_mismatch(runs, half):
    """Every run of one sample must read the detector's vdd/2 as half does, or it holds other mismatch."""
    same = max(abs(run["half0"] - half) for run in runs)
    if same > 20e-6:
        raise spice.SimError(f"the detector's vdd/2 differs by {same * 1e6:.2f} uV between the runs of one "
                             "sample: they do not hold the same mismatch")


def wrap(difference):
    """A difference of edge times folded into half a period either way."""
    return (np.asarray(difference) + PERIOD / 2) % PERIOD - PERIOD / 2


def errors(rise, duty):
    spacings = clockmeas.rising_spacings(rise, PERIOD)
    return spacings, max(abs(s - 90.0) for s in spacings), max(abs(d - 0.5) * 100 for d in duty)


def duty_bit_codes(sweep=False):
    """(name, code) of each settled run of the duty-bit mode: mid code, each bit flipped alone, the code below mid."""
    codes = [("mid", trimrule.MID)] + [(f"bit{index}", trimrule.MID ^ (1 << index))
                                       for index in range(trimrule.BITS)]
    # bit 4 is read at code 0, far from mid, so the step below mid is also read directly
    codes.append(("below", trimrule.MID - 1))
    if sweep:
        taken = {code for _, code in codes}
        codes += [(f"code{code}", code) for code in range(trimrule.CODES) if code not in taken]
    return codes


def duty_bit_plans(sweep=False):
    # one segment a run, so the codes stand from t=0 and settle with the divide-by-2 for START; the
    # selection is the bench's duty run, whose code 24 is bit 3 flipped
    mid = [trimrule.MID] * 4
    return [(f"duty_{name}", [(name, mid, [code] * 4, 1, 0)]) for name, code in duty_bit_codes(sweep)]


def bit_weights(mid, flipped):
    """Rising-edge (s) and duty (fraction) moves of each bit set, one row a bit, one column an output.

    flipped[i] is the run at MID ^ (1 << i); a bit that mid code holds set was
    measured by clearing it, so its move changes sign.
    """
    rise0 = np.array(mid["rise"])
    duty0 = np.array(mid["duty_frac"])
    rise, duty = [], []
    for index, run in enumerate(flipped):
        sign = 1 if bit(trimrule.MID ^ (1 << index), index) else -1
        rise.append(sign * wrap(np.array(run["rise"]) - rise0))
        duty.append(sign * (np.array(run["duty_frac"]) - duty0))
    return np.array(rise), np.array(duty)


def bit_moves(code):
    return np.array([bit(code, index) - bit(trimrule.MID, index) for index in range(trimrule.BITS)])


def binary_weights(weights, probe=DUTY_PROBE):
    """The weights the bench assumes: the move from mid code to the probe code, shared out in powers of two."""
    slope = bit_moves(probe) @ weights / (probe - trimrule.MID)
    return np.outer([1 << index for index in range(trimrule.BITS)], slope)


def bank(weights):
    """Move from mid code at every code, by superposition of the bit weights, one column an output."""
    return np.array([bit_moves(code) for code in range(trimrule.CODES)]) @ weights


def bank_steps(weights):
    return np.diff(bank(weights), axis=0)


def duty_bits(jobs, sweep=False):
    start = time.time()
    spice.NICE = spice.BACKGROUND

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(measure_segments, tag, plan) for tag, plan in duty_bit_plans(sweep)]
        runs = [future.result()[0] for future in futures]
    by_code = {code: run for (_, code), run in zip(duty_bit_codes(sweep), runs)}
    for run in runs:
        Plant.check_routing(run)
    check_same_mismatch(runs, runs[0]["half0"])

    rise, duty = bit_weights(runs[0], runs[1:1 + trimrule.BITS])
    middle = np.array(by_code[trimrule.MID]["duty_frac"]) - np.array(by_code[trimrule.MID - 1]["duty_frac"])
    binary_rise, binary_duty = binary_weights(rise), binary_weights(duty)
    if np.any(np.abs(binary_duty) < 1e-4):
        raise spice.SimError(f"the probe code moved a duty by less than 0.01 % a bit: "
                             f"{np.round(100 * binary_duty[0], 4).tolist()} %")
    steps = bank_steps(duty)
    least, largest = float(steps.min()), float(steps.max())
    ratio = duty / binary_duty

    for index in range(trimrule.BITS):
        for output, name in enumerate(PHASES):
            spice.figure(f"duty_bit{index}_{name}_pct", 100 * duty[index, output])
            spice.figure(f"duty_bit{index}_{name}_ratio", ratio[index, output])
            spice.figure(f"edge_bit{index}_{name}_ps", 1e12 * rise[index, output])
            spice.figure(f"edge_bit{index}_{name}_binary_ps", 1e12 * binary_rise[index, output])
    for output, name in enumerate(PHASES):
        spice.figure(f"middle_step_{name}_pct", 100 * middle[output])
        spice.figure(f"middle_step_{name}_predicted_pct", 100 * steps[trimrule.MID - 1, output])
    worst = np.unravel_index(int(np.argmin(steps)), steps.shape)
    log(f"least duty step {100 * least:.3f} % on {PHASES[worst[1]]} from code {worst[0]} to {worst[0] + 1}, "
        f"largest {100 * largest:.3f} %")
    spice.figure("duty_ratio_min", float(ratio.min()))
    spice.figure("duty_ratio_max", float(ratio.max()))
    spice.figure("least_duty_step_pct", 100 * least)
    spice.figure("largest_duty_step_pct", 100 * largest)
    spice.figure("least_middle_step_pct", 100 * float(middle.min()))
    spice.figure("largest_middle_step_pct", 100 * float(middle.max()))
    monotonic = least > 0 and middle.min() > 0
    if sweep:
        measured = np.array([by_code[code]["duty_frac"] for code in range(trimrule.CODES)])
        swept = np.diff(measured, axis=0)
        missed = np.abs(measured[trimrule.MID] + bank(duty) - measured)
        worst = np.unravel_index(int(np.argmin(swept)), swept.shape)
        log(f"swept: least duty step {100 * swept.min():.3f} % on {PHASES[worst[1]]} from code {worst[0]} to "
            f"{worst[0] + 1}, largest {100 * swept.max():.3f} %")
        spice.figure("swept_least_step_pct", 100 * float(swept.min()))
        spice.figure("swept_largest_step_pct", 100 * float(swept.max()))
        spice.figure("superposition_error_pct", 100 * float(missed.max()))
        monotonic = monotonic and swept.min() > 0
    spice.figure("duty_bank_monotonic", int(monotonic))
    spice.report_time(start)


def main():
    start = time.time()
    spice.NICE = spice.BACKGROUND
    tag = os.environ.get("SIGNOFF_SEED") or "nominal"
    vdd = supply()

    mid = [trimrule.MID] * 4
    with ThreadPoolExecutor(max_workers=spice.parallel_runs()) as pool:
        path_job = pool.submit(measure_segments, "characterise", segments())
        duty_job = pool.submit(measure_segments, "duty", [("duty", mid, [DUTY_PROBE] * 4, 1, 0)])
        comparator_job = pool.submit(comparator, tag)
        runs = path_job.result()
        duty_run = duty_job.result()[0]
        flips = comparator_job.result()
    Plant.check_routing(duty_run)
    plant = Plant(runs, duty_run, flips, vdd)

    spacings, spacing_pre, duty_pre = errors(plant.rise0, plant.duty0)
    log(f"before trim: spacings {[round(s, 2) for s in spacings]} degrees, duties "
        f"{[round(100 * float(d), 2) for d in plant.duty0]} %")
    skew, duty, decisions, passes = trimrule.trim(plant.decide)
    log(f"trim codes: skew {skew}, duty {duty}, {decisions} decisions in {passes} skew passes")
    predicted = errors(*plant.edges(skew, duty))

    # the whole path again at the trimmed codes
    trimmed = measure_segments("confirm", [("trimmed", skew, duty, 2, 1)])[0]
    Plant.check_routing(trimmed)
    check_same_mismatch((duty_run, trimmed), plant.half)
    spacings_after, spacing_post, duty_post = errors(trimmed["rise"], trimmed["duty_frac"])
    log(f"after trim: spacings {[round(s, 2) for s in spacings_after]} degrees, duties "
        f"{[round(100 * float(d), 2) for d in trimmed['duty_frac']]} %")

    spice.figure("spacing_error_deg", spacing_post)
    spice.figure("duty_error_pct", duty_post)
    spice.figure("spacing_error_pre_deg", spacing_pre)
    spice.figure("duty_error_pre_pct", duty_pre)
    for name, second, value in zip(PHASES, PHASES[1:] + PHASES[:1], spacings_after):
        spice.figure(f"spacing_{name}_{second}_deg", value)
    for name, value in zip(PHASES, trimmed["duty_frac"]):
        spice.figure(f"duty_{name}_pct", 100 * value)
    for index, name in enumerate(PHASES):
        spice.figure(f"skew_code_{name}", skew[index])
        spice.figure(f"duty_code_{name}", duty[index])
    spice.figure("prediction_error_deg", abs(predicted[1] - spacing_post))
    spice.figure("prediction_error_duty_pct", abs(predicted[2] - duty_post))
    spice.figure("comparator_flip_skew_mv", 1e3 * flips[0])
    spice.figure("comparator_flip_duty_mv", 1e3 * flips[1])
    spice.figure("gate_gain_mv_per_deg", 1e3 * plant.gain[0])
    spice.figure("segment_drift_ps", 1e12 * plant.drift)
    spice.figure("least_skew_step_ps", 1e12 * plant.least_step["skew"])
    spice.figure("least_duty_step_pct", 100 * plant.least_step["duty"])
    spice.figure("decisions", decisions)
    spice.figure("skew_passes", passes)
    spice.report_time(start)


def arguments():
    parser = argparse.ArgumentParser(description="quad bench")
    parser.add_argument("--duty-bits", action="store_true",
                        help="each duty bit's own weight from settled runs, in place of the trim")
    parser.add_argument("--sweep", action="store_true", help="with --duty-bits, every duty code read directly as well")
    parser.add_argument("--jobs", type=int, default=spice.parallel_runs(),
                        help="ngspice runs at once in the duty-bit mode")
    return parser.parse_args()


if __name__ == "__main__":
    options = arguments()
    try:
        if options.duty_bits:
            duty_bits(options.jobs, options.sweep)
        else:
            main()
    except (spice.SimError, edges.TraceError, clockmeas.ClockError, ValueError) as error:
        log(f"quad bench: {error}")
        sys.exit(1)
