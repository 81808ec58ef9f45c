"""Command bench of the LC oscillator and its coil."""

import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from farq import edges, spice, tuning

BANDS = range(8)
VTUNES = (0.5, 0.9, 1.3)
TARGET = 4.0e9
SENSE_LOW, SENSE_HIGH = 3.92e9, 4.08e9
STEP = "4.4p"

# every run waits out the start-up settling before it measures
SETTLE = 28e-9
STOP = 40e-9

KICK = "ikick tn tp pulse(0 5m 10p 10p 10p 50p 1)"

# Swing table for the divider: a 10 ps scout finds the tank common mode in oscillation, and the
# run proper starts there with a stronger kick and reads after 4 ns. Its frequencies lie within
# 0.5 MHz of the band runs and its swings within 1 mV. The first guess is from band 5 at tt.
SCOUT_STEP = "10p"
SCOUT_STOP = 6e-9
PRESET_KICK = "ikick tn tp pulse(0 15m 10p 10p 10p 50p 1)"
PRESET_SETTLE = 4e-9
PRESET_STOP = 14e-9
COMMON_DROP = -0.121
COMMON_SLOPE = -0.063
COMMON_TOLERANCE = 5e-3

# settling run: start-up in a neighbour band, then the change into the centre band
CHANGE = 60e-9
SETTLING_STOP = 120e-9
SETTLING_TOLERANCE = 1e6
SETTLING_SPAN = 10e-9
SETTLING_CYCLES = 8

# temperature and supply ends of the specification's ranges
TEMPERATURES = (-40, 125)
SUPPLY_ENDS = (1.71, 1.89)
PUSH_STEP = 0.05

# stated white supply noise for the pushing jitter estimate, and the specification's loop bandwidth
SUPPLY_NOISE = 100e-9
LOOP_BANDWIDTH = 5e6

# band search: one count of a 128-cycle clk window, and the vdd/2 spread of the hold voltage
COUNT = TARGET / 512
HOLD_SPREAD = 7e6
DRIFT_ALLOWANCE = 35e6

# SkyWater SKY130 PDK documentation, "Device Details", 1.8V NMOS FET and 1.8V PMOS FET,
# operating voltages where the SPICE models are valid: |VDS| and |VGS| up to 1.95 V.
RATING_V = 1.95

def ns(seconds):
    return f"{seconds * 1e9:g}n"


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise spice.SimError("SIGNOFF_VDD is not set; run the bench through signoff")
    return float(value)


def has_bias_cell():
    netlist = spice.corner_files()[1].read_text()
    return re.search(r"(?im)^\.subckt\s+bias\s", netlist) is not None


def reference_currents(temp=None, vdd=None):
    """The currents the bias cell sources into the vco's ib and the divide-by-2's ib pins.

    The transient runs take them from bench sources of these values, because the
    bias cell in every run would triple the bench's time for no change in
    frequency. Without the bias cell both are 20 uA.
    """
    if not has_bias_cell():
        return {"ib": 20e-6, "ib_div2": 20e-6}
    supply_value, half = ("{vdd}", "{vdd/2}") if vdd is None else (f"{vdd:.4f}", f"{vdd / 2:.4f}")
    name = "vco_bias" + ("" if temp is None else f"_{temp}") + ("" if vdd is None else f"_{vdd:.2f}v")
    deck = spice.bench_deck("vco_bias.sp", ["netlist/coil.spice"], supply=supply_value, half=half,
                            temperature="" if temp is None else f".temp {temp}")
    values = spice.run(name, deck, ["ibias", "idiv"])
    return {"ib": values["ibias"], "ib_div2": values["idiv"]}


def device_pairs():
    """Every pair of nodes that share a device in the vco cell, as bench node names."""
    text = spice.corner_files()[1].read_text()
    match = re.search(r"(?ims)^\.subckt\s+vco\s+(.*?)^\.ends", text)
    if not match:
        raise spice.SimError("the cell netlist holds no subcircuit vco")
    lines = re.sub(r"\n\+", " ", match.group(1)).splitlines()
    ports = lines[0].split()
    bench = "vtune b0 b1 b2 en ib tp tn ct vdd_vco vss".split()
    if len(ports) != len(bench):
        raise spice.SimError(f"vco has ports {ports}, the bench expects {bench}")
    names = dict(zip(ports, bench))

    pairs = {}
    for line in lines[1:]:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        before = []
        for word in words:
            if "=" in word:
                break
            before.append(word)
        nodes = [names.get(node, f"xvco.{node}") for node in before[1:-1]]
        for i, first in enumerate(nodes):
            for second in nodes[i + 1:]:
                if first != second:
                    key = (tuple(sorted((first, second))), "fet" in before[-1])
                    pairs.setdefault(key, words[0])
    if not pairs:
        raise spice.SimError("found no device in the vco subcircuit")
    return sorted(pairs.items())


def stress_lines(pairs, tag):
    """Largest voltage between two terminals of one device, MOS and passive apart."""
    lines = []
    for group, mos in (("mos", True), ("passive", False)):
        lines += [f"let worst_{group} = 0", f"let which_{group} = -1"]
        for index, (((first, second), is_mos), _) in enumerate(pairs):
            if is_mos == mos:
                lines += [f"let stress = vecmax(abs(v({first}) - v({second})))",
                          f"if stress > worst_{group}", f"let worst_{group} = stress",
                          f"let which_{group} = {index}", "end"]
        lines += [f"echo {group}_{tag} = $&worst_{group}", f"echo {group}at_{tag} = $&which_{group}"]
    return lines


def frequency_lines(tag, start=SETTLE, cycles=32):
    return [f"meas tran ta_{tag} when v(tp)=v(tn) rise=2 td={ns(start)}",
            f"meas tran tb_{tag} when v(tp)=v(tn) rise={2 + cycles} td={ns(start)}",
            f"let f_{tag} = {cycles} / (tb_{tag} - ta_{tag})",
            f"echo f_{tag} = $&f_{tag}"]


def oscillator_deck(run, band, vtune, references, analysis, source="", vdd=None, bits_source=None,
                    temp=None, title=None, start=KICK):
    """benches/vco.sp: the oscillator, its coil and the divide-by-2 from bench sources.

    A source given in place of vvt drives vtune itself. With vdd given, every
    supply-referred source takes that number in place of the corner's {vdd}.
    """
    supply_value = "{vdd}" if vdd is None else f"{vdd:.4f}"
    bits = [(band >> k) & 1 for k in range(3)]
    if bits_source is None:
        bits_source = [f"vb{k} b{k} 0 {bit * vdd:.4f}" if vdd is not None else f"vb{k} b{k} 0 {{{bit}*vdd}}"
                       for k, bit in enumerate(bits)]
    return spice.bench_deck("vco.sp", ["netlist/coil.spice"], title=title, run=run, supply=supply_value,
                            bits="\n".join(bits_source),
                            tune=source or f"vvt vctrl 0 {vtune}\nxlpf vctrl vtune vss lpf",
                            ib=f"{references['ib']:.4g}", ib_div2=f"{references['ib_div2']:.4g}",
                            temperature=None if temp is None else f".temp {temp}",
                            start=start, analysis="\n".join(analysis))


def band_deck(band, vdd, reference, pairs):
    control = []
    for index, vtune in enumerate(VTUNES):
        tag = f"b{band}_{index}"
        control += [f"alter vvt dc = {vtune}", f"tran {STEP} {ns(STOP)} {ns(SETTLE)} {STEP}"]
        control += frequency_lines(tag)
        control += [f"let swing_{tag} = vecmax(v(tp) - v(tn))", f"echo swing_{tag} = $&swing_{tag}"]
        control += stress_lines(pairs, tag)
    return oscillator_deck(f"band {band}", band, VTUNES[1], reference, control)


def swing_deck(band, reference):
    """One band at every vtune point from a preset of the tank common mode, for its frequency and swing.

    Each point starts from the last one's common mode, shifted as the first guess is, and a
    coarse scout run refines it. miss_TAG is how far the run's own common mode lies
    from the preset.
    """
    control = ["let operating = 0", "let common = 0", "let miss = 0", "let shift = 0", "op",
               "let operating = v(tp)"]
    for index, vtune in enumerate(VTUNES):
        tag = f"b{band}_{index}"
        guess = COMMON_DROP + COMMON_SLOPE * (vtune - VTUNES[1])
        setting = ["alterparam common = $&common", "reset", f"alter vvt dc = {vtune}"]
        control += [f"let common = operating + {guess:.4f} + shift",
                    *setting, f"tran {SCOUT_STEP} {ns(SCOUT_STOP)} 0 {SCOUT_STEP}",
                    f"meas tran sa_{tag} when v(tp)=v(tn) rise=8",
                    f"meas tran sb_{tag} when v(tp)=v(tn) rise=20",
                    f"meas tran sc_{tag} avg v(tp) from=sa_{tag} to=sb_{tag}", f"let common = sc_{tag}",
                    *setting,
                    f"tran {STEP} {ns(PRESET_STOP)} {ns(PRESET_SETTLE)} {STEP}",
                    *frequency_lines(tag, PRESET_SETTLE),
                    f"meas tran cm_{tag} avg v(tp) from=ta_{tag} to=tb_{tag}",
                    f"let miss = cm_{tag} - common", f"echo miss_{tag} = $&miss",
                    f"let swing_{tag} = vecmax(v(tp) - v(tn))", f"echo swing_{tag} = $&swing_{tag}",
                    f"let shift = cm_{tag} - operating - ({guess:.4f})"]
    start = "\n".join([".param common=0.75", ".ic v(tp)={common} v(tn)={common}", PRESET_KICK])
    return oscillator_deck(f"band {band}, swing from a preset", band, VTUNES[1], reference, control,
                           title=f"* vco bench, band {band} swing from a preset", start=start)


def swing_tables(reference):
    """Frequency and swing tables of every band at every vtune point, from preset runs."""
    def run_band(band):
        expect = [f"{kind}_b{band}_{index}" for kind in ("f", "swing", "miss") for index in range(len(VTUNES))]
        values = spice.run(f"vco_swing{band}", swing_deck(band, reference), expect)
        for index in range(len(VTUNES)):
            miss = values[f"miss_b{band}_{index}"]
            if abs(miss) > COMMON_TOLERANCE:
                raise spice.SimError(f"vco_swing{band}: the tank common mode at vtune {VTUNES[index]} V lies "
                                     f"{miss * 1e3:.1f} mV from its preset")
        return values

    with ThreadPoolExecutor(max_workers=spice.parallel_runs()) as pool:
        results = list(pool.map(run_band, BANDS))
    values = {key: value for result in results for key, value in result.items()}
    table = tuning.table_from_values(values, BANDS, VTUNES)
    swings = tuning.table_from_values(values, BANDS, VTUNES, name="swing_b{band}_{index}")
    return table, swings


def ramp_deck(band, vdd, reference, ramp):
    """One band from vdd/2 - 80 mV, with vtune rising by ramp over 24 ns.

    In the last 10 ns of a 0.1 V ramp the gate bias has caught up and vtune is
    within 20 mV of vdd/2. The capacitance comes from the difference to a flat
    run, each averaged over whole cycles of its own, so the settling current and
    the ripple at twice the oscillation frequency drop out.
    """
    low = vdd / 2 - 0.08
    start, end = STOP, STOP + 24e-9
    source = f"vvt vtune 0 pwl(0 {low:.4f} {ns(start)} {low:.4f} {ns(end)} {low + ramp:.4f})"
    control = [
        f"tran {STEP} {ns(end)} {ns(end - 10e-9)} {STEP}",
        f"meas tran tc when v(tp)=v(tn) rise=1 td={ns(end - 10e-9)}",
        f"meas tran td when v(tp)=v(tn) rise=33 td={ns(end - 10e-9)}",
        "meas tran ivt avg i(vvt) from=tc to=td",
        "echo ivt = $&ivt",
    ]
    return oscillator_deck(f"band {band} near vdd/2, ramp {ramp} V", band, low, reference, control,
                           source=source)


def gain_deck(band, vdd, reference):
    """The same band at vdd/2 and 50 mV either side, each from its own operating point."""
    control = []
    for tag, offset in (("minus", -0.05), ("hold", 0), ("plus", 0.05)):
        control += [f"alter vvt dc = {vdd / 2 + offset:.4f}", f"tran {STEP} {ns(STOP)} {ns(SETTLE)} {STEP}"]
        control += frequency_lines(tag)
        if tag == "hold":
            control += ["meas tran idd avg i(vsupply) from=ta_hold to=tb_hold",
                        "echo current = $&idd",
                        "let vdiff = v(tp) - v(tn)",
                        "meas tran swing max vdiff from=ta_hold to=tb_hold",
                        "echo swing = $&swing"]
    return oscillator_deck(f"band {band} around vdd/2", band, vdd / 2, reference, control)


def corner_deck(band, vdd, temp):
    """One band at the low end, the hold voltage and the high end of vtune, at a supply and temperature."""
    references = reference_currents(temp, vdd)
    control = []
    for tag, vtune in (("low", VTUNES[0]), ("hold", vdd / 2), ("high", VTUNES[-1])):
        control += [f"alter vvt dc = {vtune:.4f}", f"tran {STEP} {ns(STOP)} {ns(SETTLE)} {STEP}"]
        control += frequency_lines(tag)
    return oscillator_deck(f"band {band} at {temp} C and {vdd} V", band, vdd / 2, references, control,
                           vdd=vdd, temp=temp)


def push_deck(band, vtune, vdd, references):
    control = [f"tran {STEP} {ns(STOP)} {ns(SETTLE)} {STEP}", *frequency_lines("push")]
    return oscillator_deck(f"band {band} at vtune {vtune:.3f} V and {vdd:.3f} V", band, vtune,
                           references, control, vdd=vdd)


def end_key(vdd, temp):
    return f"{vdd:.2f}_{temp}c".replace(".", "v").replace("-", "m")


def neighbour(band):
    """The adjacent band whose code differs from band in the most bits, the lower on a tie."""
    candidates = [code for code in (band - 1, band + 1) if code in BANDS]
    return max(candidates, key=lambda code: (bin(code ^ band).count("1"), -code))


def settling_deck(start_band, band, vdd, references, trace):
    """Start-up in start_band, then the change into band at CHANGE, through kit-like 100 ps edges."""
    bits = []
    for k in range(3):
        before, after = ((start_band >> k) & 1) * vdd, ((band >> k) & 1) * vdd
        bits.append(f"vb{k} b{k} 0 pwl(0 {before:.4f} {ns(CHANGE)} {before:.4f} "
                    f"{ns(CHANGE + 100e-12)} {after:.4f})")
    control = ["set wr_singlescale", "set wr_vecnames",
               "save v(tp) v(tn)", f"tran {STEP} {ns(SETTLING_STOP)} 0 {STEP}",
               f"wrdata {trace} v(tp) v(tn)", "echo settling_done = 1"]
    return oscillator_deck(f"start-up in band {start_band}, change to band {band}", band, vdd / 2,
                           references, control, bits_source=bits)


def settling_times(trace):
    """Settling after start-up and after the band change, and the two final frequencies."""
    traces = edges.read_wrdata(trace, ["v(tp)", "v(tn)"])
    time = traces["time"]
    crossings = edges.crossings(time, traces["v(tp)"] - traces["v(tn)"], 0.0, True, 0.02)
    results = []
    for start, stop in ((0.0, CHANGE), (CHANGE, SETTLING_STOP)):
        inside = [edge for edge in crossings if start < edge < stop]
        times, freqs = tuning.frequency_trajectory(inside, SETTLING_CYCLES)
        results.append(tuning.settling_time(times, freqs, start, SETTLING_TOLERANCE, SETTLING_SPAN))
    return results


def band_tables(vdd, reference, pairs):
    """Every band at every vtune point: the run's values, the frequency table and the swing table."""
    def run_band(band):
        expect = [f"{kind}_b{band}_{index}" for kind in ("f", "swing", "mos", "mosat", "passive", "passiveat")
                  for index in range(len(VTUNES))]
        return spice.run(f"vco_band{band}", band_deck(band, vdd, reference, pairs), expect)

    with ThreadPoolExecutor(max_workers=spice.parallel_runs()) as pool:
        results = list(pool.map(run_band, BANDS))
    values = {key: value for result in results for key, value in result.items()}
    table = tuning.table_from_values(values, BANDS, VTUNES)
    swings = tuning.table_from_values(values, BANDS, VTUNES, name="swing_b{band}_{index}")
    return values, table, swings


def main():
    start = time.time()
    spice.NICE = spice.BACKGROUND
    vdd = supply()
    pairs = device_pairs()
    reference = reference_currents()

    values, table, swings = band_tables(vdd, reference, pairs)
    summary = tuning.summarize(table)

    hold = vdd / 2
    ramp = 0.1
    band = tuning.nearest_band(table, TARGET, hold)
    start_band = neighbour(band)
    trace = spice.workdir() / "vco_settling.txt"
    jobs = [("vco_settling", settling_deck(start_band, band, vdd, reference, trace.name), ["settling_done"]),
            ("vco_flat", ramp_deck(band, vdd, reference, 0), ["ivt"]),
            ("vco_ramp", ramp_deck(band, vdd, reference, ramp), ["ivt"]),
            ("vco_gain", gain_deck(band, vdd, reference), ["f_minus", "f_hold", "f_plus", "current", "swing"]),
            *((f"vco_push_{tag}", push_deck(band, hold, vdd + offset, reference), ["f_push"])
              for tag, offset in (("low", -PUSH_STEP), ("high", PUSH_STEP)))]
    ends = [(supply_end, temp) for supply_end in SUPPLY_ENDS for temp in TEMPERATURES]
    jobs += [(f"vco_{end_key(supply_end, temp)}",
              corner_deck(band, supply_end, temp), ["f_low", "f_hold", "f_high"]) for supply_end, temp in ends]
    with ThreadPoolExecutor(max_workers=spice.parallel_runs()) as pool:
        runs = dict(zip((job[0] for job in jobs), pool.map(lambda job: spice.run(*job), jobs)))
    for (supply_end, temp), (name, _, _) in zip(ends, jobs[-len(ends):]):
        log = (spice.workdir() / f"{name}.log").read_text()
        if f"TEMP = {float(temp):f}" not in log:
            raise spice.SimError(f"{name} did not run at {temp} C; see its log")
    flat_run, ramp_run, gain_run = runs["vco_flat"], runs["vco_ramp"], runs["vco_gain"]

    spice.figure("f_low_ghz", summary.f_low / 1e9)
    spice.figure("f_high_ghz", summary.f_high / 1e9)
    spice.figure("overlap_mhz", summary.least_overlap / 1e6)
    for (lower, upper), overlap in summary.overlaps.items():
        spice.figure(f"overlap_b{lower}_b{upper}_mhz", overlap / 1e6)
    for code, row in table.items():
        for vtune, freq in row.items():
            spice.figure(f"f_b{code}_v{vtune:.1f}".replace(".", "p") + "_ghz", freq / 1e9)

    gain = tuning.kvco(gain_run["f_minus"], gain_run["f_plus"], hold - 0.05, hold + 0.05)
    spice.figure("centre_band", band)
    spice.figure("f_hold_ghz", gain_run["f_hold"] / 1e9)
    spice.figure("kvco_mhz_v", gain / 1e6)
    spice.figure("reach_low_mhz", (gain_run["f_hold"] - table[band][VTUNES[0]]) / 1e6)
    spice.figure("reach_high_mhz", (table[band][VTUNES[-1]] - gain_run["f_hold"]) / 1e6)
    # vtune is sourced into the circuit, so a rising vtune draws a negative i(vvt)
    slope = ramp / 24e-9
    spice.figure("cvtune_ff", (flat_run["ivt"] - ramp_run["ivt"]) / slope * 1e15)
    spice.figure("swing_v", gain_run["swing"])
    spice.figure("swing_min_v", min(values[f"swing_b{code}_{index}"] for code in BANDS
                                    for index in range(len(VTUNES))))
    least, where = tuning.least_swing_in_range(table, swings, SENSE_LOW, SENSE_HIGH)
    spice.figure("swing_in_range_v", least)
    spice.figure("swing_in_range_band", where[0])
    spice.figure("swing_in_range_ghz", where[1] / 1e9)
    spice.figure("current_ma", gain_run["current"] * 1e3)
    spice.figure("ib_ua", reference["ib"] * 1e6)
    spice.figure("ib_div2_ua", reference["ib_div2"] * 1e6)

    # settling after start-up and after the band change
    (startup, startup_final), (change, change_final) = settling_times(trace)
    spice.figure("settling_band", start_band)
    spice.figure("settling_startup_ns", startup * 1e9)
    spice.figure("settling_change_ns", change * 1e9)
    spice.figure("settling_ns", max(startup, change) * 1e9)
    if abs(change_final - gain_run["f_hold"]) > 5e6:
        raise spice.SimError(f"the settling run ends at {change_final / 1e9:.4f} GHz in band {band}, "
                             f"where the gain run gives {gain_run['f_hold'] / 1e9:.4f} GHz")

    # supply pushing at a fixed vtune
    pushing = (runs["vco_push_high"]["f_push"] - runs["vco_push_low"]["f_push"]) / (2 * PUSH_STEP)
    spice.figure("pushing_mhz_v", pushing / 1e6)
    spice.figure("supply_noise_nv_rthz", SUPPLY_NOISE * 1e9)
    spice.figure("supply_jitter_fs", tuning.supply_jitter(pushing, SUPPLY_NOISE, TARGET, LOOP_BANDWIDTH) * 1e15)

    # reach with the band kept over temperature, at each supply end
    points = {(supply_end, temp): tuple(runs[name][f"f_{tag}"] for tag in ("low", "hold", "high"))
              for (supply_end, temp), (name, _, _) in zip(ends, jobs[-len(ends):])}
    step = tuning.band_step(table, band, hold)
    for (supply_end, temp), (low, middle, high) in points.items():
        spice.figure(f"f_hold_{end_key(supply_end, temp)}_ghz", middle / 1e9)
    for supply_end in SUPPLY_ENDS:
        cold, hot = (points[(supply_end, temp)][1] for temp in TEMPERATURES)
        spice.figure(f"drift_{supply_end:.2f}_mhz".replace(".", "v"), (hot - cold) / 1e6)
    up, down = tuning.reach_left(points, TEMPERATURES, step, COUNT, HOLD_SPREAD)
    spice.figure("band_step_mhz", step / 1e6)
    spice.figure("reach_up_left_mhz", up / 1e6)
    spice.figure("reach_down_left_mhz", down / 1e6)
    spice.figure("reach_left_mhz", min(up, down) / 1e6)
    # the same rule with the plan's whole drift allowance in place of the measured drift
    placement = step / 2 + COUNT + HOLD_SPREAD + DRIFT_ALLOWANCE
    spice.figure("reach_rule_up_mhz", min(high - middle for _, middle, high in points.values()) / 1e6
                 - placement / 1e6)
    spice.figure("reach_rule_down_mhz", min(middle - low for low, middle, _ in points.values()) / 1e6
                 - placement / 1e6)

    stress = {}
    for group in ("mos", "passive"):
        keys = [f"{group}_b{code}_{index}" for code in BANDS for index in range(len(VTUNES))]
        key = max(keys, key=values.get)
        ((first, second), _), device = pairs[int(values[key.replace(group, group + "at", 1)])]
        stress[group] = (values[key], device)
        print(f"largest {group} terminal voltage {values[key]:.3f} V on {device} between {first} "
              f"and {second} (band and vtune index {key.split('_', 1)[1]})", file=sys.stderr)
    worst, device = max(stress.values())
    spice.figure("max_terminal_v", worst)
    spice.figure("max_mos_v", stress["mos"][0])
    spice.figure("max_passive_v", stress["passive"][0])
    spice.report_time(start)
    if worst > RATING_V:
        print(f"{device} exceeds the {RATING_V} V rating of the kit's 1.8 V devices", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
