"""Closed-loop lock bench."""

import argparse
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from farq import edges, lock, spice
from farq.model.blocks import (fit_oscillator, sweep, tank_frequency, tank_rises, vco_deck,
                               vtune_current)

F_TARGET = 4.0e9
F_REF = 250e6
START_OFFSET = 200e-12
RUN_TIME = 600e-9
STEP = 1 / (50 * F_TARGET)
SWEEP_TIME = 12e-9
SETTLED_TIME = 40e-9
SETTLED_WINDOW = 10e-9
RAMP = 0.1
RAMP_TIME = 24e-9
LOCK_OFFSET = 20e-12
LOCK_CYCLES = 40
LOCK_MIN_CYCLES = 12
SETTLE_FILE = "settle.dat"
FB_SHARPNESS = 20
TUNE_STEP = 0.2
PRE_RUN_TIME = 16e-9
HOLD_TIME = 1e-9
EDGE_TIME = 100e-12
PRE_RUN_FILE = "loop_pre.dat"
SETTLE_CYCLE_FILE = "settle_cycles.csv"

TOPS = {
    "transistor": {
        "includes": ["netlist/coil.spice", "netlist/mmd.spice", "netlist/farq.spice"],
        "sweep_includes": ["netlist/coil.spice"],
        "top_file": "netlist/farq.spice",
        "vco": "vco",
        "div2": "div2",
        "lpf": "lpf",
        "coil": True,
        # KLU runs the whole transistor IP about a quarter faster, the small behavioural deck slower
        "options": "method=trap klu",
    },
    "behavioural": {
        "includes": ["netlist/farq_behav.spice"],
        "sweep_includes": ["netlist/farq_behav.spice"],
        "top_file": "netlist/farq_behav.spice",
        "vco": "vco_behav",
        "div2": "div2_behav",
        "lpf": "lpf_behav",
        "coil": False,
        "options": "method=trap",
    },
}


def log(message):
    print(message, file=sys.stderr, flush=True)


def band_bits(band):
    return [(band >> k) & 1 for k in range(3)]


def subckt_lines(path, name):
    """Element lines of one subcircuit, continuations joined, comments dropped."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split(";")[0].rstrip()
        if not text or text.lstrip().startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    body = None
    for line in lines:
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and tokens[1] == name:
            body = [tokens]
        elif body is not None:
            if tokens[0].lower() == ".ends":
                return body
            body.append(tokens)
    raise spice.SimError(f"{path}: no subcircuit {name}")


def element_nodes(tokens):
    kind = tokens[0][0].lower()
    if kind == "x":
        return [t for t in tokens[1:] if "=" not in t][:-1]
    if kind in "rcl":
        return tokens[1:3]
    return []


def model_name(tokens):
    return [t for t in tokens[1:] if "=" not in t][-1]


def filter_nets(top_file, lpf_name, lpf_file):
    """Hierarchical names of vctrl, vtune and every inner net of the loop filter."""
    instances = [t[0].lower() for t in subckt_lines(top_file, "farq")[1:]
                 if t[0][0].lower() == "x" and model_name(t) == lpf_name]
    if len(instances) != 1:
        raise spice.SimError(f"{top_file}: expected one {lpf_name} instance in farq")
    body = subckt_lines(lpf_file, lpf_name)
    ports = {port.lower() for port in body[0][2:]}
    inner = set()
    for tokens in body[1:]:
        inner.update(n.lower() for n in element_nodes(tokens) if n.lower() not in ports | {"0"})
    return ["x1.vctrl", "x1.vtune"] + [f"x1.{instances[0]}.{net}" for net in sorted(inner)]


def settle_body(preset, gain, capacitance, nets, first_fb):
    """Pump, filter, phase detector and bias as transistors, oscillator and dividers fitted.

    The oscillator is its excess phase against F_TARGET, integrated on a 1 F node, with the
    gain measured at this corner. The dividers are an exact divide-by-16 of the total phase,
    whose fb edge is shaped by a tanh and driven through 100 ohm. The first fb edge after the
    phase detector leaves reset comes at first_fb, the first reference edge 200 ps earlier.
    """
    reference_start = first_fb - START_OFFSET - 0.5 * EDGE_TIME
    high = 1 / (2 * F_REF) - EDGE_TIME
    phase0 = (F_TARGET * first_fb / 16) % 1
    lines = [
        "vdd vdd 0 {vdd}",
        "vhi hi 0 {vdd}",
        "ven en 0 {vdd}",
        "* hold resets the phase detector at the start",
        f"vhold hold 0 pwl(0 {{vdd}} {HOLD_TIME:.4g} {{vdd}} {HOLD_TIME + EDGE_TIME:.4g} 0)",
        f"vref ref_source 0 pulse(0 {{vdd}} {reference_start:.6e} {EDGE_TIME:.3g} "
        f"{EDGE_TIME:.3g} {high:.6e} {1 / F_REF:.6e})",
        "rref ref_source ref 50",
        "* transistor blocks",
        "xbias en ib_cp ib_vco ib_div2 ib_mmd1 ib_mmd2 ib_mmd3 ib_ret ib_c2c0 ib_c2c1 ib_c2c2",
        "+ ib_c2c3 ib_c2cfb ib_qdet vdd 0 bias",
        "xpfd ref fb hold 0 up upb dn dnb slip vdd 0 pfd",
        "xcp up upb dn dnb hold hi 0 ib_cp vctrl vdd 0 cp",
        "xlpf vctrl vtune 0 lpf",
        "cslip slip 0 10f",
        "* fitted oscillator and dividers",
        f"cvar vtune 0 {capacitance:.4e}",
        f"bphase 0 phase i = (time > 0 ? 1 : 0) * {gain:.6e} * (v(vtune) - {preset:.6f})",
        "cphase phase 0 1",
        "rphase phase 0 1e12",
        f"bfb fb_source 0 v = {{vdd}} / 2 * (1 + tanh({FB_SHARPNESS} * "
        f"sin(2 * pi * (({F_TARGET:.6e} * time + v(phase)) / 16 - {phase0:.9f}))))",
        "rfb fb_source fb 100",
        "cfb fb 0 10f",
        ".ic v(phase)=0 " + " ".join(f"v({net.removeprefix('x1.')})={preset:.6f}" for net in nets),
        ".options method=trap",
        ".save v(ref) v(fb) v(phase) v(vctrl) v(vtune) v(up) v(dn) i(vdd)",
        ".control",
        "set num_threads=1",
        f"tran 1p {reference_start + RUN_TIME:.6e} 0 {1 / (20 * F_REF):.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata {SETTLE_FILE} v(ref) v(fb) v(phase) v(vctrl) v(vtune) v(up) v(dn) i(vdd)",
        "let stop_time = time[length(time) - 1]",
        "print stop_time",
        "quit",
        ".endc",
    ]
    return "\n".join(lines), reference_start + RUN_TIME


def settle_traces(folder):
    """Traces of the settling run in the lock judge's roles, with VCO edges from the phase."""
    columns = ["v(ref)", "v(fb)", "v(phase)", "v(vctrl)", "v(vtune)", "v(up)", "v(dn)", "i(vdd)"]
    raw = edges.read_wrdata(folder / SETTLE_FILE, columns)
    time = raw["time"]
    total = F_TARGET * time + raw["v(phase)"]
    if np.any(np.diff(total) <= 0):
        raise edges.TraceError("the fitted oscillator's phase does not rise")
    cycles = np.arange(np.ceil(total[0]), np.floor(total[-1]) + 1)
    traces = {"time": time, "ref": raw["v(ref)"], "fb": raw["v(fb)"],
              "vctrl": raw["v(vctrl)"], "vtune": raw["v(vtune)"],
              "up": raw["v(up)"], "dn": raw["v(dn)"], "supply": raw["i(vdd)"]}
    return traces, np.interp(cycles, total, time)


def loop_body(band, preset, nets, options, stop, trace, reference_start=None):
    """The whole IP with its stimulus; without reference_start the reference stays low."""
    bits = band_bits(band)
    ports = ["ref", "en", "hold", "0", "hi", "0"] + [("hi" if b else "0") for b in bits]
    ports += ["0", "0", "0"]
    for _ in range(4):
        ports += ["0", "0", "0", "0", "hi"] * 2
    ports += ["0", "0", "0", "0", "clk", "ck0", "ck90", "ck180", "ck270", "fb", "slip", "det",
              "vdd", "0"]
    lines = ["vdd vdd 0 {vdd}", "vhi hi 0 {vdd}", "ven en 0 {vdd}"]
    lines += ["* hold resets the phase detector at the start",
              f"vhold hold 0 pwl(0 {{vdd}} {HOLD_TIME:.4g} {{vdd}} {HOLD_TIME + EDGE_TIME:.4g} 0)"]
    if reference_start is None:
        lines += ["vref ref_source 0 0", "vclk clk_source 0 0"]
    else:
        high = 1 / (2 * F_REF) - EDGE_TIME
        lines += [
            f"vref ref_source 0 pulse(0 {{vdd}} {reference_start:.6e} {EDGE_TIME:.3g} "
            f"{EDGE_TIME:.3g} {high:.6e} {1 / F_REF:.6e})",
            f"vclk clk_source 0 pulse(0 {{vdd}} {reference_start:.6e} {EDGE_TIME:.3g} "
            f"{EDGE_TIME:.3g} {2 / F_REF - EDGE_TIME:.6e} {4 / F_REF:.6e})",
        ]
    lines += ["rref ref_source ref 50", "rclk clk_source clk 50"]
    groups = [ports[:12]] + [ports[k:k + 10] for k in range(12, 52, 10)] + [ports[52:57], ports[57:]]
    lines.append("x1 " + " ".join(groups[0]))
    lines += ["+ " + " ".join(group) for group in groups[1:]]
    lines[-1] += " farq"
    lines += [f"c{name} {name} 0 50f" for name in ("ck0", "ck90", "ck180", "ck270")]
    lines += ["cfb fb 0 10f", "cslip slip 0 10f", "cdet det 0 10f"]
    lines += ["* start-up kick, gone after 60 ps", "ikick 0 x1.tp pulse(0 100u 0 10p 10p 40p)"]
    lines.append(".ic " + " ".join(f"v({net})={preset:.6f}" for net in nets))
    lines.append(f".options {options}")
    columns = list(lock.COLUMNS.values())
    lines.append(".save " + " ".join(columns))
    lines += [
        ".control",
        "set num_threads=1",
        f"tran 1p {stop:.6e} 0 {STEP:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata {trace} " + " ".join(columns),
        "let stop_time = time[length(time) - 1]",
        "print stop_time",
        "quit",
        ".endc",
    ]
    return "\n".join(lines)


def reference_timing(folder, vdd, offset):
    """Reference start that puts its mid-swing crossing offset ahead of the first fb edge.

    Until that edge the pre-run and the loop run are the same circuit, so the first phase
    comparison sees exactly the offset. The edge counts only once the tank runs within 3 %
    of the target over the 2 ns before it.
    """
    traces = edges.read_wrdata(folder / PRE_RUN_FILE, list(lock.COLUMNS.values()), STEP)
    time = traces["time"]
    rises = edges.crossings(time, traces["v(fb)"], 0.5 * vdd, True, 0.1 * vdd)
    rises = rises[rises > HOLD_TIME + EDGE_TIME]
    if not len(rises):
        raise spice.SimError("fb never rises in the pre-run")
    first = rises[0]
    tank = traces["v(x1.tp)"] - traces["v(x1.tn)"]
    window = (time > first - 2e-9) & (time <= first)
    swing = np.max(np.abs(tank[window])) if window.any() else 0.0
    cycles = edges.crossings(time[window], tank[window], 0.0, True, 0.2 * swing)
    frequency = (len(cycles) - 1) / (cycles[-1] - cycles[0]) if len(cycles) > 4 else 0.0
    if abs(frequency - F_TARGET) > 0.03 * F_TARGET:
        raise spice.SimError(f"fb first rises at {first * 1e9:.3f} ns, when the tank runs at "
                             f"{frequency / 1e9:.3f} GHz")
    return first - offset - 0.5 * EDGE_TIME


def transistor_run(top, vdd, folder, band, preset, nets, offset, length, min_cycles):
    """The whole IP from a preset, the reference offset ahead of the first fb edge."""
    title = "* loop bench: pre-run with the reference held low"
    body = loop_body(band, preset, nets, top["options"], PRE_RUN_TIME, PRE_RUN_FILE)
    spice.run("loop_pre", spice.deck(title, body, top["includes"]), ["stop_time"], cwd=folder)
    reference_start = reference_timing(folder, vdd, offset)
    log(f"reference starts at {reference_start * 1e9:.4f} ns")

    stop = reference_start + length
    title = f"* loop bench: whole IP from a {offset * 1e12:.0f} ps phase offset"
    body = loop_body(band, preset, nets, top["options"], stop, lock.TRACE_FILE, reference_start)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    values = spice.run("loop", spice.deck(title, body, top["includes"]), ["stop_time"], cwd=folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if values["stop_time"] < stop * (1 - 1e-6):
        raise edges.TraceError(f"run stopped at {values['stop_time'] * 1e9:.3f} ns "
                               f"of {stop * 1e9:.3f} ns")
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    cpu_per_us = cpu / (stop * 1e6)
    message = (f"loop run: {cpu:.1f} s of CPU for {stop * 1e6:.4f} us simulated, "
               f"{cpu_per_us:.1f} s per us")
    log(message)
    (folder / "loop_cpu.log").write_text(message + "\n")

    result = lock.judge(lock.load_run(folder, STEP), vdd, min_cycles=min_cycles)
    lock.write_cycles(result, folder)
    return result, cpu_per_us


def settling_run(vdd, folder, preset, gain, capacitance, nets):
    body, stop = settle_body(preset, gain, capacitance, nets, 1 / F_REF + 0.2e-9)
    values = spice.run("settle", spice.deck("* loop bench: settling run, oscillator and "
                                            "dividers fitted at the corner", body),
                       ["stop_time"], cwd=folder)
    if values["stop_time"] < stop * (1 - 1e-6):
        raise edges.TraceError(f"settling run stopped at {values['stop_time'] * 1e9:.3f} ns")
    traces, vco_edges = settle_traces(folder)
    result = lock.judge(traces, vdd, vco_edges)
    lock.write_cycles(result, folder, SETTLE_CYCLE_FILE)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop lock bench")
    parser.add_argument("--top", choices=sorted(TOPS), default="transistor")
    parser.add_argument("--full", action="store_true",
                        help="one run of the whole IP from 200 ps for 0.6 us, in place of the split")
    args = parser.parse_args(argv)
    top = TOPS[args.top]
    start = time.time()
    figures = {}
    try:
        if "SIGNOFF_VDD" not in os.environ:
            raise spice.SimError("SIGNOFF_VDD is not set; run the bench through signoff")
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = spice.workdir()

        band, preset, _ = sweep(top, vdd, folder)
        preset, gain, capacitance = fit_oscillator(top, vdd, folder, band, preset)
        nets = filter_nets(spice.ROOT / top["top_file"], top["lpf"],
                           spice.corner_files()[1] if args.top == "transistor"
                           else spice.ROOT / top["top_file"])
        figures.update(band=band, preset_v=preset, kvco_mhz_v=gain / 1e6,
                       cvtune_ff=capacitance * 1e15)

        if args.full or args.top != "transistor":
            result, cpu_per_us = transistor_run(top, vdd, folder, band, preset, nets,
                                                START_OFFSET, RUN_TIME, lock.MIN_CYCLES)
        else:
            log("settling run: pump, filter, phase detector and bias as transistors, "
                "oscillator and dividers fitted at this corner")
            settle = settling_run(vdd, folder, preset, gain, capacitance, nets)
            for name, value in lock.figures(settle).items():
                figures[f"settle_{name}"] = value
            figures["settle_first_error_ps"] = settle.phase_error[0] * 1e12
            log(f"transistor run: whole IP, {LOCK_CYCLES} reference cycles from a "
                f"{LOCK_OFFSET * 1e12:.0f} ps offset")
            result, cpu_per_us = transistor_run(top, vdd, folder, band, preset, nets,
                                                LOCK_OFFSET, LOCK_CYCLES / F_REF, LOCK_MIN_CYCLES)
            figures["first_correction_ok"] = int(
                np.sign(result.net_up[0] - np.mean(result.net_up[-lock.FINAL_CYCLES:]))
                == np.sign(result.deviation[0]) and abs(result.deviation[0]) > lock.CHARGE_DEADBAND)
        figures.update(lock.figures(result))
        figures["first_error_ps"] = result.phase_error[0] * 1e12
        figures["cpu_s_per_us"] = cpu_per_us
    except (spice.SimError, edges.TraceError, OSError) as error:
        log(f"loop: {error}")
        return 1

    missing = [name for name, value in figures.items() if not np.isfinite(value)]
    for name, value in figures.items():
        if name not in missing:
            spice.figure(name, value)
    spice.figure("wall_s", time.time() - start)
    if missing:
        log(f"loop: no value for {', '.join(missing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
