import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from farq import admittance, divcount, edges, fosc, netlist, sensitivity, spice, tuning
from farq.benches import vco

F_VCO = 4.0e9
SENSE_FREQUENCIES = (3.92e9, 4.08e9)
SENSE_DRIVES = (0.01, 0.4)
SENSE_STEPS = 4
RATIOS = range(8, 16)
INCLUDES = ["netlist/mmd.spice", "netlist/coil.spice"]
LOAD_SCALES = (1.0, 1.2, 1.45)
SCHEMATIC = spice.ROOT / "build" / "xschem" / "div2.spice"
OUTPUTS = ("ip", "in", "qp", "qn")

# clock inputs that hang on the divide-by-2 outputs in netlist/farq.spice, as named in divider_inputs.sp
LOAD_PINS = ("mmd", "mmd_twin", "retime", "retime_twin", "c2c")
INPUT_CYCLES = 4

# the divide-by-2 and the bias are settled by then; the chain's first cycle may still be short or long
START = 2.3e-9

# latch outputs, load top node and clock device, as paths in the chain deck
LATCHES = {
    "div2_master": ("ip", "in", "vdd", "xdiv2.xm1c1"),
    "div2_slave": ("qp", "qn", "vdd", "xdiv2.xm2c1"),
    "retime_master": ("xret.mp", "xret.mn", "vdd", "xret.xm1c1"),
    "retime_slave": ("rp", "rn", "vdd", "xret.xm2c1"),
}
DIV2_CLOCKS = {"div2_master": ("s1", "ckp", "t1"), "div2_slave": ("s2", "ckn", "t2")}
for cell, (fo, mo) in enumerate((("xmmd.f1", "mo"), ("xmmd.f2", "xmmd.mod2"), ("xmmd.f3", "xmmd.mod3")), 1):
    inner = f"xmmd.xcell{cell}"
    LATCHES[f"mmd{cell}_prescaler"] = (f"{inner}.q1p", f"{inner}.q1n", "vdd", f"{inner}.xm1c1")
    LATCHES[f"mmd{cell}_output"] = (f"{fo}p", f"{fo}n", f"{inner}.top2", f"{inner}.xm2c1")
    LATCHES[f"mmd{cell}_modulus"] = (f"{mo}p", f"{mo}n", "vdd", f"{inner}.xm3c1")
    LATCHES[f"mmd{cell}_swallow"] = (f"{inner}.q4p", f"{inner}.q4n", "vdd", f"{inner}.xm4c1")


def log(message):
    print(message, file=sys.stderr, flush=True)


def supply():
    return float(os.environ.get("SIGNOFF_VDD") or 1.8)


def body(name):
    return (spice.ROOT / "benches" / name).read_text()


def chain_deck(tag, fin, amp, bits, stop, trace, parts, full):
    """A transient of the divide-by-2 and the given parts; full adds the operating point and latch figures."""
    vdd = supply()
    vectors = ["inp", "inn", "ip", "in", "qp", "qn"]
    if "divider_chain.sp" in parts:
        vectors += ["mop", "mon", "rp", "rn", "fb"]
    step = 1 / (50 * fin)
    control = [".control", "set num_threads=1"]
    saved = [f"v({vector})" for vector in vectors]
    if full:
        # At the operating point the clock pair splits the tail current evenly, so the clock device
        # shows the overdrive at IB/2, and the two load drops add up to VSW = IB R in any latch state.
        control.append("op")
        latches = dict(LATCHES)
        for name, (drain, gate, source) in DIV2_CLOCKS.items():
            plus, minus, top, device = latches[name]
            latches[name] = (plus, minus, top, div2_device(device.split(".")[1], drain, gate, source))
        for name, (plus, minus, top, device) in latches.items():
            path = f"@m.{device}.msky130_fd_pr__nfet_01v8_lvt"
            control += [f"let vov = {path}[vgs] - {path}[vth]", f"echo vov_{name} = $&vov",
                        f"let vsw = 2 * v({top}) - v({plus}) - v({minus})", f"echo vsw_{name} = $&vsw"]
        for cell in (1, 2, 3):
            control += [f"let tail = @m.xmmd.xcell{cell}.xm1tail.msky130_fd_pr__nfet_01v8[id]",
                        f"echo tail_mmd{cell} = $&tail"]
        saved += ["i(vmeter_div2)", "i(vmeter_mmd)", "i(vmeter_ret)"]
    control += [f"save {' '.join(dict.fromkeys(saved))}",
                f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                "set wr_singlescale", "set wr_vecnames",
                f"wrdata {trace} {' '.join(f'v({vector})' for vector in vectors)}"]
    if full:
        start = stop / 2
        for block in ("div2", "mmd", "ret"):
            control += [f"meas tran idd_{block} avg i(vmeter_{block}) from={start:.4g}",
                        f"echo idd_{block} = $&idd_{block}"]
    control.append(".endc")
    params = {"fin": f"{fin:.6g}", "amp": amp, "tankcm": f"{vdd / 2:.3f}",
              "p0v": bits[0], "p1v": bits[1], "p2v": bits[2]}
    text = "".join(body(part) + "\n" for part in ("divider_drive.sp",) + parts)
    return spice.deck(f"* divider bench, {tag}", text + "\n".join(control), INCLUDES, params)


def ratio_run(ratio):
    """Counts at one ratio; P = 8 runs with every load in place and gives the margins and latch figures."""
    bits = [(ratio - 8) >> k & 1 for k in range(3)]
    full = ratio == 8
    period = 2 * ratio / F_VCO
    stop = START + 0.3e-9 + (3 if full else 2) * period
    tag = f"p{ratio}"
    trace = f"divider_{tag}.txt"
    parts = ("divider_chain.sp", "divider_loads.sp") if full else ("divider_chain.sp",)
    expect = []
    if full:
        expect = [f"{kind}_{name}" for kind in ("vov", "vsw") for name in LATCHES]
        expect += ["idd_div2", "idd_mmd", "idd_ret", "tail_mmd1", "tail_mmd2", "tail_mmd3"]
    values = spice.run(f"divider_{tag}", chain_deck(tag, F_VCO, 0.4, bits, stop, trace, parts, full), expect)
    traces = edges.read_wrdata(spice.workdir() / trace, ["v(inp)", "v(inn)", "v(mop)", "v(mon)", "v(qp)",
                                                          "v(qn)", "v(fb)"])
    time = traces["time"]
    vdd = supply()
    inputs = edges.crossings(time, traces["v(inp)"] - traces["v(inn)"], 0.0, True, 0.02)
    outputs = edges.crossings(time, traces["v(fb)"], vdd / 2, True, 0.1 * vdd)
    counts = divcount.cycle_counts(inputs, outputs[outputs > START])
    wrong = divcount.ratio_error(counts, 2 * ratio, settle=0, least=1)
    log(f"P = {ratio}: counts {counts}, expected {2 * ratio}" + (" WRONG" if wrong else ""))
    if not full:
        return wrong, None

    data = traces["v(mop)"] - traces["v(mon)"]
    data_edges = np.sort(np.concatenate([edges.crossings(time, data, 0.0, rising, 0.05) for rising in (True, False)]))
    clock = edges.crossings(time, traces["v(qn)"] - traces["v(qp)"], 0.0, True, 0.05)
    values["setup"], values["hold"] = divcount.margins(data_edges[data_edges > START], clock)
    return wrong, values


def divides(fin, amp, tag):
    """True when the divide-by-2 gives two input cycles an output cycle and stays locked; also its pin swing."""
    stop = 0.5e-9 + 12 / fin
    trace = f"divider_sense_{tag}.txt"
    # loaded as in the IP: the biased chain and retimer, not their twins, which load the pins less
    deck = chain_deck(f"sensitivity {tag}", fin, amp, (0, 0, 0), stop, trace,
                      ("divider_chain.sp", "divider_loads.sp"), False)
    spice.run(f"divider_sense_{tag}", deck, [])
    return judged(trace, amp)


def judged(trace, amp):
    """Division verdict and differential peak swing at the pins from a sensitivity trace."""
    traces = edges.read_wrdata(spice.workdir() / trace, ["v(inp)", "v(inn)", "v(ip)", "v(in)"])
    time = traces["time"]
    pins = traces["v(inp)"] - traces["v(inn)"]
    inputs = edges.crossings(time, pins, 0.0, True, 0.2 * amp)
    outputs = edges.crossings(time, traces["v(ip)"] - traces["v(in)"], 0.0, True, 0.02)
    outputs = outputs[outputs > 0.5e-9]
    counts = divcount.cycle_counts(inputs, outputs)
    swing = float(np.max(np.abs(pins[time > 0.4e-9])))
    if divcount.ratio_error(counts, 2, settle=0, least=5):
        return False, swing
    return divcount.phase_drift(inputs, outputs, 2) < 0.1, swing


def least_swing(fin):
    """Least differential swing at the divider pins that still divides, by bisection in log amplitude."""
    tag = f"{fin / 1e9:.2f}".replace(".", "g")
    names = iter(["top", *range(SENSE_STEPS)])

    def trial(drive):
        passed, swing = divides(fin, drive, f"{tag}_{next(names)}")
        log(f"{fin / 1e9:.2f} GHz, drive {drive * 1e3:.1f} mV: {'divides' if passed else 'fails'}")
        return passed, swing

    return sensitivity.least_drive(trial, *SENSE_DRIVES, SENSE_STEPS)[1]


def vco_swing():
    """Least tank swing of the bands and vtunes that reach the sensed range, and the frequency where it occurs."""
    table, swings = vco.swing_tables(vco.reference_currents())
    swing, (band, freq) = tuning.least_swing_in_range(table, swings, *SENSE_FREQUENCIES)
    log(f"least tank swing {swing * 1e3:.1f} mV in band {band} at {freq / 1e9:.3f} GHz")
    return swing, freq


def div2_text(source):
    """The div2 netlist that the bench simulates (a flat extraction once drawn), or the schematic's."""
    if source == "schematic":
        if not SCHEMATIC.is_file():
            raise spice.SimError(f"{SCHEMATIC} is missing; run make netlists")
        return SCHEMATIC.read_text()
    return spice.corner_files()[1].read_text()


def div2_device(name, drain, gate, source):
    """Instance path of a div2 clock device, or of one of its fingers in an extracted netlist."""
    match = re.search(r"(?ims)^\.subckt\s+div2\s.*?^\.ends", div2_text("simulated"))
    if not match:
        raise spice.SimError("the cell netlist holds no subcircuit div2")
    cell = match.group(0)
    if re.search(rf"(?im)^{name}\s", cell):
        return f"xdiv2.{name}"
    # a finger that Magic wrote source first would give the overdrive from the wrong terminal
    for line in cell.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[5] == "sky130_fd_pr__nfet_01v8_lvt" and fields[1:4] == [drain, gate, source]:
            return f"xdiv2.{fields[0].lower()}"
    raise spice.SimError(f"div2 holds no {name} and no finger from {drain} to {source} on {gate}")


def scaled_div2(text, scale):
    """The div2 subcircuit as div2_fosc with its loads lengthened by scale, and a copy of one load.

    A load is every res_high_po that joins an output to vdd, so a flat extraction with
    numbered devices serves as well as the schematic.
    """
    try:
        ports, lines = netlist.subcircuit(text, "div2")
        loads = netlist.load_networks(ports, netlist.resistors(lines), "vdd", OUTPUTS)
    except netlist.NetlistError as error:
        raise spice.SimError(f"div2: {error}") from None
    scaled = {one.line: one.card(scale=scale) for network in loads.values() for one in network}
    cell = [f".subckt div2_fosc {' '.join(ports)}", *(scaled.get(line, line) for line in lines), ".ends"]
    ends = {"ip": "out", "vdd": "supply"}
    copy = [one.card(tuple(ends.get(end, end) for end in one.ends), "body", scale) for one in loads["ip"]]
    return "\n".join(cell), "\n".join([".subckt div2_fosc_load out supply body", *copy, ".ends"])


def fosc_run(index, scale, source):
    """Load resistance, node capacitance and free-running frequency of the div2 latch pair, and its tail reference.

    The node capacitance is read from the admittance at 50 GHz: the pair's own
    feedback has rolled off there, while near Fosc it swamps the capacitive part.
    """
    cell, load = scaled_div2(div2_text(source), scale)
    control = [".control", "set num_threads=1", "op",
               "let rload = 0.2 / abs(i(vrcopy))", "echo rload = $&rload",
               "let ibias = i(vmeter_ib)", "echo ib_div2 = $&ibias",
               "ac lin 1 50e9 50e9", "let cnode = imag(1 / v(ip)) / (2 * pi * 50e9)", "echo cnode = $&cnode",
               "tran 5p 7n 0 5p", "meas tran t1 when v(ip)=v(in) rise=2", "meas tran t2 when v(ip)=v(in) rise=6",
               "let fself = 4 / (t2 - t1)", "echo fself = $&fself",
               "let diff = v(ip) - v(in)", "meas tran swing max diff from=t1 to=t2", "echo swing = $&swing", ".endc"]
    text = cell + "\n" + load + "\n" + "".join(body(part) + "\n" for part in ("divider_fosc.sp", "divider_loads.sp",
                                                                                 "divider_twins.sp"))
    name = f"divider_fosc{index}" if source == "simulated" else f"divider_fosc_{source}{index}"
    deck = spice.deck(f"* divider bench, self-oscillation {index}, {source} div2", text + "\n".join(control), INCLUDES)
    values = spice.run(name, deck, ["rload", "cnode", "fself", "swing", "ib_div2"])
    if values["swing"] < 0.05:
        raise spice.SimError(f"{name}: the latch pair does not oscillate (swing {values['swing']:.3g} V)")
    return values["rload"], values["cnode"], values["fself"], values["ib_div2"]


def input_capacitances():
    """Input capacitance of one clock pin of each load, from the fundamental of its current at 2 GHz.

    The loads hang on the divide-by-2 as in the IP and see its full swing. An .ac run at the
    balanced point reads them about 4 % higher.
    """
    period = 2 / F_VCO
    start = START + 0.2e-9
    stop = start + (INPUT_CYCLES + 0.5) * period
    step = 1 / (50 * F_VCO)
    vectors = [f"{kind}({load}{side})" if kind == "v" else f"i(vpin_{load}{side})"
               for load in LOAD_PINS for side in "pn" for kind in "vi"]
    trace = "divider_inputs.txt"
    control = [".control", "set num_threads=1", f"save {' '.join(vectors)}",
               f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
               "set wr_singlescale", "set wr_vecnames", f"wrdata {trace} {' '.join(vectors)}", ".endc"]
    params = {"fin": f"{F_VCO:.6g}", "amp": 0.4, "tankcm": f"{supply() / 2:.3f}"}
    text = "".join(body(part) + "\n" for part in ("divider_drive.sp", "divider_inputs.sp"))
    spice.run("divider_inputs", spice.deck("* divider bench, input capacitance of the loads",
                                           text + "\n".join(control), INCLUDES, params), [])
    traces = edges.read_wrdata(spice.workdir() / trace, vectors)
    found = {}
    for load in LOAD_PINS:
        pins = [admittance.capacitance(traces["time"], traces[f"v({load}{side})"], traces[f"i(vpin_{load}{side})"],
                                       1 / period, start, INPUT_CYCLES) for side in "pn"]
        if min(pins) <= 0:
            raise spice.SimError(f"divider_inputs: {load} shows no capacitance at its pins ({pins})")
        log(f"{load}: {1e15 * pins[0]:.2f} and {1e15 * pins[1]:.2f} fF at its two pins")
        found[load] = sum(pins) / 2
    return found


def main():
    start = time.time()
    spice.NICE = spice.BACKGROUND
    tank, f_vco = vco_swing()
    with ThreadPoolExecutor(max_workers=spice.parallel_runs()) as pool:
        ratio_jobs = [pool.submit(ratio_run, ratio) for ratio in RATIOS]
        sense_jobs = [pool.submit(least_swing, fin) for fin in SENSE_FREQUENCIES]
        fosc_jobs = {source: [pool.submit(fosc_run, i, scale, source) for i, scale in enumerate(LOAD_SCALES)]
                     for source in ("simulated", "schematic")}
        input_job = pool.submit(input_capacitances)
        ratios = [job.result() for job in ratio_jobs]
        least = [job.result() for job in sense_jobs]
        self_runs = {source: [job.result() for job in jobs] for source, jobs in fosc_jobs.items()}
        inputs = input_job.result()

    errors = sum(wrong for wrong, _ in ratios)
    spice.figure("ratio_errors", errors)

    for fin, swing in zip(SENSE_FREQUENCIES, least):
        spice.figure(f"least_swing_{fin / 1e9:.2f}ghz_mv".replace(".", "p"), 1e3 * swing)
    spice.figure("vco_swing_mv", 1e3 * tank)
    spice.figure("vco_frequency_ghz", f_vco / 1e9)
    spice.figure("sensitivity_margin_db", min(20 * math.log10(tank / swing) for swing in least))

    values = ratios[0][1]
    spice.figure("retime_setup_ps", 1e12 * values["setup"])
    spice.figure("retime_hold_ps", 1e12 * values["hold"])

    for cell in (1, 2):
        halving = values[f"tail_mmd{cell}"] / values[f"tail_mmd{cell + 1}"]
        if abs(halving - 2) > 0.3:
            raise spice.SimError(f"mmd cell {cell} carries {halving:.2f} times the tail current of the next, not 2:"
                                 " the units parameter did not reach div23")
    ratio_least = math.inf
    for name in LATCHES:
        overdrive = values[f"vov_{name}"]
        if overdrive <= 0:
            raise spice.SimError(f"latch {name}: clock device below threshold at the operating point")
        gain = values[f"vsw_{name}"] / overdrive
        ratio_least = min(ratio_least, gain)
        spice.figure(f"latch_ratio_{name}", gain)
    spice.figure("latch_ratio_min", ratio_least)

    resistances, capacitances, frequencies, references = zip(*self_runs["simulated"])
    k = fosc.refit(resistances, capacitances, frequencies)
    spice.figure("fosc_k", k)
    spice.figure("fosc_k_schematic", fosc.refit(*list(zip(*self_runs["schematic"]))[:3]))
    spice.figure("div2_rc_ps", 1e12 * resistances[0] * capacitances[0])
    spice.figure("div2_rc_target_ps", 1e12 * fosc.rc_for_input(F_VCO, k))
    spice.figure("div2_2fosc_ghz", 2 * frequencies[0] / 1e9)
    spice.figure("div2_load_ohm", resistances[0])
    spice.figure("div2_node_ff", 1e15 * capacitances[0])
    spice.figure("ib_div2_ua", 1e6 * references[0])
    for load, farads in inputs.items():
        spice.figure(f"cin_{load}_ff", 1e15 * farads)

    for block in ("div2", "mmd", "ret"):
        spice.figure(f"current_{block}_ma", 1e3 * values[f"idd_{block}"])
    spice.figure("current_ma", 1e3 * sum(values[f"idd_{block}"] for block in ("div2", "mmd", "ret")))
    spice.report_time(start)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, divcount.CountError, edges.TraceError, fosc.FoscError,
            sensitivity.SensitivityError, admittance.AdmittanceError) as error:
        log(f"divider bench: {error}")
        sys.exit(1)
