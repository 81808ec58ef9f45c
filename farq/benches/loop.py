"""Closed-loop lock bench."""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from farq import edges, lock, spice
from farq.model import blocks, cycles
from farq.model.loop import bandwidth_hz, phase_margin_deg

F_TARGET = blocks.F_TARGET
F_REF = blocks.F_REF
START_OFFSET = 200e-12
RUN_TIME = 600e-9
STEP = blocks.STEP
# the oscillator starts some 25 MHz fast and settles over about 20 ns, which takes 30 to 45 ps
# off the phase error in the first cycles, so the whole-IP run starts this much later than the
# offset at which the pump's charge balances at the preset
START_KICK = 40e-12
# Holding the loop open while the tank settles does not save these cycles, because at
# ss_125c_1v71 vctrl sags some 45 mV in 30 ns with the pump held.
LOCK_CYCLES = 18
REF_STEP = 200e-12
STEP_CYCLES = 32
# the last reference edge that a run needs is complete this long before it ends
END_MARGIN = 0.25e-9
STEP_CYCLE_FILE = "step_cycles.csv"
MODEL_CYCLE_FILE = "model_cycles.csv"
SETTLE_FILE = "settle.dat"
# ngspice cannot foresee the fitted fb source's edges, so the step is held to the pump bench's;
# at 200 ps it stepped across most of each edge and the run ended 23 ps further ahead
SETTLE_STEP = 10e-12
# fb rises in 33 ps from 20 to 80 %, as the whole IP's fb converter does at tt_27c_1v80
FB_SHARPNESS = 27
PRE_RUN_TIME = 16e-9
HOLD_TIME = 1e-9
EDGE_TIME = 100e-12
PRE_RUN_FILE = "loop_pre.dat"
SETTLE_CYCLE_FILE = "settle_cycles.csv"

TOPS = {
    "transistor": blocks.TRANSISTOR,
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

    The first fb edge after the phase detector leaves reset comes at first_fb, the first
    reference edge 200 ps earlier.
    """
    reference_start = first_fb - START_OFFSET - 0.5 * EDGE_TIME
    high = 1 / (2 * F_REF) - EDGE_TIME
    phase0 = (F_TARGET * first_fb / 16) % 1
    text = spice.template(
        "loop_settle.sp", hold_end=f"{HOLD_TIME:.4g}", hold_released=f"{HOLD_TIME + EDGE_TIME:.4g}",
        reference=f"pulse(0 {{vdd}} {reference_start:.6e} {EDGE_TIME:.3g} {EDGE_TIME:.3g} {high:.6e} {1 / F_REF:.6e})",
        capacitance=f"{capacitance:.4e}", gain=f"{gain:.6e}", preset=f"{preset:.6f}", sharpness=FB_SHARPNESS,
        target=f"{F_TARGET:.6e}", phase0=f"{phase0:.9f}",
        initial=" ".join(f"v({net.removeprefix('x1.')})={preset:.6f}" for net in nets),
        stop=f"{reference_start + RUN_TIME:.6e}", step=f"{SETTLE_STEP:.4g}", trace=SETTLE_FILE)
    return text, reference_start + RUN_TIME


def settle_traces(folder):
    """Traces of the settling run in the lock judge's roles, with VCO edges from the phase.

    A gap longer than the run's own step is refused, since edges are timed by linear
    interpolation between samples.
    """
    columns = ["v(ref)", "v(fb)", "v(phase)", "v(vctrl)", "v(vtune)", "v(up)", "v(dn)", "i(vdd)"]
    raw = edges.read_wrdata(folder / SETTLE_FILE, columns, SETTLE_STEP)
    time = raw["time"]
    total = F_TARGET * time + raw["v(phase)"]
    if np.any(np.diff(total) <= 0):
        raise edges.TraceError("the fitted oscillator's phase does not rise")
    cycles = np.arange(np.ceil(total[0]), np.floor(total[-1]) + 1)
    traces = {"time": time, "ref": raw["v(ref)"], "fb": raw["v(fb)"],
              "vctrl": raw["v(vctrl)"], "vtune": raw["v(vtune)"],
              "up": raw["v(up)"], "dn": raw["v(dn)"], "supply": raw["i(vdd)"]}
    return traces, np.interp(cycles, total, time)


def transitions(start, period, count, step_at=np.inf, step=0.0):
    """Start times of the rising and falling edges of count periods of a clock, those from
    step_at on delayed by step."""
    times = start + 0.5 * period * np.arange(2 * count)
    return np.where(times >= step_at, times + step, times)


def pwl(times):
    """A pwl source, low at first, that toggles at each of times with an EDGE_TIME ramp."""
    points = ["0 0"]
    for k, time in enumerate(times):
        low, high = ("0", "{vdd}") if k % 2 == 0 else ("{vdd}", "0")
        points.append(f"{time:.9e} {low} {time + EDGE_TIME:.9e} {high}")
    lines = [" ".join(points[k:k + 4]) for k in range(0, len(points), 4)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def loop_body(run, band, preset, nets, options, trace, stop, reference=None, clock=None,
              early_stop=None):
    """The whole IP with its stimulus; without reference and clock both stay low."""
    bits = {f"b{k}": "hi" if bit else "0" for k, bit in enumerate(band_bits(band))}
    return spice.template("loop.sp", run=run, hold_end=f"{HOLD_TIME:.4g}",
                          hold_released=f"{HOLD_TIME + EDGE_TIME:.4g}", reference=reference or "0",
                          clock=clock or "0", **bits,
                          initial=" ".join(f"v({net})={preset:.6f}" for net in nets), options=options,
                          early_stop=early_stop, stop=f"{stop:.6e}", step=f"{STEP:.4g}", trace=trace)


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


def pre_run(top, vdd, folder, band, preset, nets):
    """The whole IP from the preset with the reference held low, up to its first fb edge."""
    title, body = loop_body("pre-run with the reference held low", band, preset, nets, top["options"],
                            PRE_RUN_FILE, PRE_RUN_TIME,
                            early_stop=f"stop when time > {HOLD_TIME + EDGE_TIME:.4g} "
                                       f"when v(fb) > {0.8 * vdd:.4g}")
    spice.run("loop_pre", spice.deck(title, body, top["includes"]), ["stop_time"], cwd=folder)


def whole_run(top, vdd, folder, band, preset, nets, offset, lock_cycles, ref_step=0.0,
              step_cycles=0):
    """The whole IP from the preset, the reference offset ahead of the first fb edge for
    lock_cycles cycles, then delayed by ref_step for step_cycles more.

    Returns the traces, the first reference edge and the CPU seconds a simulated us.
    """
    pre_run(top, vdd, folder, band, preset, nets)
    start = reference_timing(folder, vdd, offset)
    period = 1 / F_REF
    cycles = lock_cycles + (1 + step_cycles if step_cycles else 0)
    step_at = start + (lock_cycles + 0.75) * period
    last_edge = start + cycles * period + (ref_step if step_cycles else 0.0)
    stop = last_edge + END_MARGIN
    reference = pwl(transitions(start, period, cycles + 1, step_at, ref_step))
    clock = pwl(transitions(start, 4 * period, cycles // 4 + 2, step_at, ref_step))
    run = f"whole IP, {lock_cycles} cycles from a {offset * 1e12:.0f} ps phase offset"
    if step_cycles:
        run += f" and {step_cycles} after a {ref_step * 1e12:.0f} ps reference step"
    log(f"{run}: reference starts at {start * 1e9:.4f} ns")
    title, body = loop_body(run, band, preset, nets, top["options"], lock.TRACE_FILE, stop,
                            reference, clock)
    values = spice.run("loop", spice.deck(title, body, top["includes"]), ["stop_time"], cwd=folder)
    if values["stop_time"] < stop * (1 - 1e-6):
        raise edges.TraceError(f"whole-IP run stopped at {values['stop_time'] * 1e9:.3f} ns "
                               f"of {stop * 1e9:.3f} ns")
    cpu_per_us = values["_cpu_s"] / (stop * 1e6)
    log(f"whole-IP run: {values['_cpu_s']:.1f} s of CPU for {stop * 1e9:.1f} ns simulated, "
        f"{cpu_per_us:.1f} s of CPU per us")
    return lock.load_run(folder, STEP), start, cpu_per_us


def window(traces, start, stop):
    keep = (traces["time"] >= start) & (traces["time"] <= stop)
    return {role: values[keep] for role, values in traces.items()}


def settling_run(vdd, folder, preset, gain, capacitance, nets):
    (title, body), stop = settle_body(preset, gain, capacitance, nets, 1 / F_REF + 0.2e-9)
    values = spice.run("settle", spice.deck(title, body), ["stop_time"], cwd=folder)
    if values["stop_time"] < stop * (1 - 1e-6):
        raise edges.TraceError(f"settling run stopped at {values['stop_time'] * 1e9:.3f} ns")
    traces, vco_edges = settle_traces(folder)
    result = lock.judge(traces, vdd, vco_edges)
    lock.write_cycles(result, folder, SETTLE_CYCLE_FILE)
    return result


def local_tuning(params, band):
    """The oscillator as the characterisation measured it about the lock point: F_TARGET at
    vtune_lock_v and Kvco from the settled runs. The band table's points come from short
    runs and serve the band search, not the few tens of mV that a step run moves."""
    span = 0.4
    centre = params.vtune_lock_v
    return cycles.table_tuning({band: {centre - span: F_TARGET - span * params.kvco_hz_per_v,
                                       centre + span: F_TARGET + span * params.kvco_hz_per_v}})


def model_comparison(folder, params, table, band, preset, step, offset):
    """The model's phase-step response at this corner against the step run's."""
    log(f"band table: {cycles.table_tuning(table)(band, preset) / 1e9:.4f} GHz at the preset "
        f"{preset:.4f} V, where the settled fit gives {F_TARGET / 1e9:.4f} GHz")
    transistor = step.phase_error[:STEP_CYCLES]
    model = cycles.step_response(params, local_tuning(params, band), band, preset,
                                 float(transistor[0] - offset), len(transistor))
    model = np.asarray(model, dtype=float)
    rows = ["ref_edge_ns,transistor_ps,model_ps"]
    rows += [f"{edge * 1e9:.6f},{error * 1e12:.4f},{(value + offset) * 1e12:.4f}"
             for edge, error, value in zip(step.ref_edges, transistor, model)]
    (folder / MODEL_CYCLE_FILE).write_text("\n".join(rows) + "\n")
    return lock.step_error_pct(model, transistor, offset)


def step_figures(result, step, params, table, band, preset, folder):
    """Figures of the cycles after the step, and their comparison with the model where the
    step is large enough: the ripple of the lock cycles about their static phase error under
    a tenth of it. The step starts from those cycles and the comparison takes their static
    phase error off, so the offset itself does not count."""
    offset = result.phase_error_final
    residual = float(np.max(np.abs(result.phase_error[-lock.FINAL_CYCLES:] - offset)))
    size = abs(step.phase_error[0] - offset)
    figures = {"step_first_error_ps": step.phase_error[0] * 1e12,
               "step_offset_ps": offset * 1e12,
               "step_residual_pct": 100 * residual / size}
    if len(step.phase_error) < STEP_CYCLES:
        log(f"loop: no step_error_pct: {len(step.phase_error)} cycles after the step, "
            f"{STEP_CYCLES} needed")
    elif not residual < 0.1 * size:
        log(f"loop: no step_error_pct: the lock cycles end within {residual * 1e12:.1f} ps "
            f"of their static phase error, over a tenth of the {size * 1e12:.1f} ps step")
    else:
        try:
            figures["step_error_pct"] = model_comparison(folder, params, table, band, preset,
                                                         step, offset)
        except ValueError as error:
            log(f"loop: no step_error_pct: {error}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop lock bench")
    parser.add_argument("--top", choices=sorted(TOPS), default="transistor")
    parser.add_argument("--full", action="store_true",
                        help="one run of the whole IP from 200 ps for 0.6 us, in place of the split")
    args = parser.parse_args(argv)
    top = TOPS[args.top]
    split = not args.full and args.top == "transistor"
    start = time.time()
    figures = {}
    try:
        if "SIGNOFF_VDD" not in os.environ:
            raise spice.SimError("SIGNOFF_VDD is not set; run the bench through signoff")
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = spice.workdir()

        point = blocks.lock_point(vdd, folder, top)
        band, preset, gain, capacitance = point.band, point.preset_v, point.gain, point.c_vtune_f
        nets = filter_nets(spice.ROOT / top["top_file"], top["lpf"],
                           spice.corner_files()[1] if args.top == "transistor"
                           else spice.ROOT / top["top_file"])
        figures.update(band=band, preset_v=preset, kvco_mhz_v=gain / 1e6,
                       cvtune_ff=capacitance * 1e15)

        if not split:
            traces, _, cpu_per_us = whole_run(top, vdd, folder, band, preset, nets, START_OFFSET,
                                              round(RUN_TIME * F_REF))
            result = lock.judge(traces, vdd)
            lock.write_cycles(result, folder)
        else:
            # the whole-IP run needs the band, the preset and the pump's offset at the preset,
            # so the rest is measured meanwhile
            with ThreadPoolExecutor(max_workers=1) as background, \
                    ThreadPoolExecutor(max_workers=1) as lane:
                pump_job = lane.submit(blocks.pump_at_lock, folder, vdd, preset)
                offset = pump_job.result()["offset"] + START_KICK
                whole_job = background.submit(whole_run, top, vdd, folder, band, preset, nets,
                                              offset, LOCK_CYCLES, REF_STEP, STEP_CYCLES)
                log("settling run: pump, filter, phase detector and bias as transistors, "
                    "oscillator and dividers fitted at this corner")
                settle = settling_run(vdd, folder, preset, gain, capacitance, nets)
                # the characterisation keeps full priority too, since the model comparison
                # waits for it
                with ThreadPoolExecutor(max_workers=1) as pool:
                    model = blocks.characterise_at(vdd, folder, point, pump_job, pool)
                traces, ref_start, cpu_per_us = whole_job.result()
            params, table = model.params, model.table
            figures.update(icp_ua=params.icp_a * 1e6,
                           model_bandwidth_mhz=bandwidth_hz(params) / 1e6,
                           model_phase_margin_deg=phase_margin_deg(params))
            for name, value in lock.figures(settle).items():
                figures[f"settle_{name}"] = value
            figures["settle_first_error_ps"] = settle.phase_error[0] * 1e12

            # the lock cycles end with the last reference edge before the delayed ones
            lock_end = ref_start + LOCK_CYCLES / F_REF + 0.5e-9
            result = lock.judge(window(traces, 0.0, lock_end), vdd, min_cycles=LOCK_CYCLES)
            lock.write_cycles(result, folder)
            step = lock.judge(window(traces, lock_end, np.inf), vdd, min_cycles=STEP_CYCLES)
            lock.write_cycles(step, folder, STEP_CYCLE_FILE)
            figures["first_correction_ok"] = int(
                np.sign(result.net_up[0] - np.mean(result.net_up[-lock.FINAL_CYCLES:]))
                == np.sign(result.deviation[0]) and abs(result.deviation[0]) > lock.CHARGE_DEADBAND)
            figures["step_locked_cycles"] = step.locked_cycles
            figures.update(step_figures(result, step, params, table, band, preset, folder))
        figures.update(lock.figures(result))
        figures["first_error_ps"] = result.phase_error[0] * 1e12
        figures["cpu_s_per_us"] = cpu_per_us
    except (spice.SimError, edges.TraceError, ValueError, OSError) as error:
        log(f"loop: {error}")
        return 1

    missing = [name for name, value in figures.items() if not np.isfinite(value)]
    for name, value in figures.items():
        if name not in missing:
            spice.figure(name, value)
    spice.report_time(start)
    if missing:
        log(f"loop: no value for {', '.join(missing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
