"""Block characterisation at a corner for the phase-domain model.

Every deck takes the corner's models and cells from $SIGNOFF_HEADER and $SIGNOFF_NETLIST,
and every block runs on the current that the bias cell delivers at that corner.
"""

import functools
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from farq import divcount, edges, pumpmeas, spice
from farq.model.loop import (FilterResponse, LoopError, LoopParams, transimpedance,
                             vctrl_impedance)

F_TARGET = 4.0e9
F_REF = 250e6
N = 16
STEP = 1 / (50 * F_TARGET)
SWEEP_TIME = 12e-9
SETTLED_TIME = 40e-9
SETTLED_WINDOW = 10e-9
RAMP = 0.1
RAMP_TIME = 24e-9
TUNE_STEP = 0.2
TABLE_VTUNES = (0.5, 1.3)
AC_START, AC_STOP, AC_POINTS = 1e3, 10e9, 40

TRANSISTOR = {
    "includes": ["netlist/coil.spice", "netlist/mmd.spice", "netlist/farq.spice"],
    "sweep_includes": ["netlist/coil.spice"],
    "top_file": "netlist/farq.spice",
    "vco": "vco",
    "div2": "div2",
    "lpf": "lpf",
    "coil": True,
    # KLU runs the whole transistor IP about a quarter faster, the small behavioural deck slower
    "options": "method=trap klu",
}

BIAS_OUTPUTS = ["ib_cp", "ib_vco", "ib_div2", "ib_mmd1", "ib_mmd2", "ib_mmd3", "ib_ret", "ib_c2c0",
                "ib_c2c1", "ib_c2c2", "ib_c2c3", "ib_c2cfb", "ib_qdet"]


def log(message):
    print(message, file=sys.stderr, flush=True)


def band_bits(band):
    return [(band >> k) & 1 for k in range(3)]


@functools.lru_cache(maxsize=8)
def bias_currents(vdd, folder):
    """Currents the bias cell delivers into the vco and div2 cells at this corner."""
    sensed = {"ib_vco": "vsense_vco", "ib_div2": "vsense_div2"}
    lines = ["vdd vdd 0 {vdd}", "ven en 0 {vdd}", "vtune vtune 0 {vdd / 2}",
             "xbias en " + " ".join(BIAS_OUTPUTS) + " vdd 0 bias",
             "vsense_vco ib_vco ib_vco_in 0",
             "xvco vtune 0 0 0 en ib_vco_in tp tn ct vdd 0 vco",
             "xcoil tp tn ct 0 coil",
             "vsense_div2 ib_div2 ib_div2_in 0",
             "xdiv2 tp tn en ib_div2_in ip in qp qn vdd 0 div2"]
    # every other output sinks into a diode like its own block's
    lines += [f"xload_{name} {name} {name} 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1"
              for name in BIAS_OUTPUTS if name not in sensed]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let {name} = i({source})\necho {name} = $&{name}" for name, source in sensed.items()]
    lines += [".endc"]
    values = spice.run("model_bias",
                       spice.deck("* model: bias cell currents into vco and div2",
                                  "\n".join(lines), ["netlist/coil.spice"]),
                       list(sensed), cwd=folder)
    currents = {name: values[name] for name in sensed}
    for name, value in currents.items():
        if not 1e-6 < value < 1e-3:
            raise spice.SimError(f"bias cell gives {value * 1e6:.2f} uA into {name}")
    log("bias cell: " + ", ".join(f"{name} {value * 1e6:.2f} uA" for name, value in currents.items()))
    return currents


FILTERED_VTUNE = "vtune vctrl 0 {vdd / 2}"


def vco_deck(top, vdd, runs, stop=SWEEP_TIME, vtune_source=FILTERED_VTUNE, currents=None,
             prefix="vco"):
    """One deck that runs the oscillator alone at each (band, vtune) in turn.

    The source named vtune sets vctrl, and vtune reaches the varactors through the loop
    filter cell as in the loop: the tank pumps tens of mV at twice its frequency onto vtune,
    which moves the frequency by some 15 MHz against a stiff source. A vtune_source that
    drives node vtune itself bypasses the filter.
    """
    if currents is None:
        raise spice.SimError("the oscillator deck needs the bias cell's currents at the corner")
    parts = [
        "vdd vdd 0 {vdd}",
        "ven en 0 {vdd}",
        vtune_source,
    ]
    if vtune_source.split()[1] == "vctrl":
        parts.append(f"xlpf vctrl vtune 0 {top['lpf']}")
    parts += [
        "vb0 b0 0 0",
        "vb1 b1 0 0",
        "vb2 b2 0 0",
        "* the bias cell's currents at this corner, measured at its operating point",
        f"iib_vco vdd ib_vco {currents['ib_vco']:.6e}",
        f"iib_div2 vdd ib_div2 {currents['ib_div2']:.6e}",
        f"xvco vtune b0 b1 b2 en ib_vco tp tn ct vdd 0 {top['vco']}",
    ]
    if top["coil"]:
        parts.append("xcoil tp tn ct 0 coil")
    parts += [
        "* divide-by-2 loads the tank as in the loop",
        f"xdiv2 tp tn en ib_div2 ip in qp qn vdd 0 {top['div2']}",
        "* start-up kick, gone after 60 ps",
        "ikick 0 tp pulse(0 100u 0 10p 10p 40p)",
        ".options method=trap",
        ".save v(tp) v(tn) i(vtune)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
    ]
    for k, (band, vtune) in enumerate(runs):
        for bit, level in enumerate(band_bits(band)):
            parts.append(f"alter vb{bit} dc = {level * vdd}")
        if vtune is not None:
            parts.append(f"alter vtune dc = {vtune:.6f}")
        parts += [
            f"tran 1p {stop:.4g} {max(stop / 2, stop - SETTLED_WINDOW):.4g} {STEP:.4g}",
            f"wrdata {prefix}_{k}.dat v(tp) v(tn) i(vtune)",
            f"let run_{k} = time[length(time) - 1]",
            f"print run_{k}",
        ]
    parts += ["quit", ".endc"]
    return "\n".join(parts)


def tank_rises(path, extra=()):
    """Rising tank crossings of a sweep run, with its traces."""
    traces = edges.read_wrdata(path, ["v(tp)", "v(tn)", *extra], STEP)
    tank = traces["v(tp)"] - traces["v(tn)"]
    swing = np.percentile(np.abs(tank), 99)
    rises = edges.crossings(traces["time"], tank, 0.0, True, 0.2 * swing)
    if swing < 0.05 or len(rises) < 5:
        raise spice.SimError(f"{path}: the oscillator does not run")
    return rises, traces


def tank_frequency(path):
    rises, _ = tank_rises(path)
    return (len(rises) - 1) / (rises[-1] - rises[0])


def band_frequencies(top, vdd, folder):
    """Frequency of each band at vdd/2."""
    folder = Path(folder)
    currents = bias_currents(vdd, folder)
    runs = [(band, vdd / 2) for band in range(8)]
    spice.run("vco_bands", spice.deck("* oscillator bands at vdd/2",
                                      vco_deck(top, vdd, runs, currents=currents),
                                      top["sweep_includes"]),
              [f"run_{k}" for k in range(len(runs))], cwd=folder)
    middle = [tank_frequency(folder / f"vco_{k}.dat") for k in range(len(runs))]
    for band, frequency in enumerate(middle):
        log(f"band {band}: {frequency / 1e9:.4f} GHz at vtune {vdd / 2:.3f} V")
    return middle


def sweep(top, vdd, folder, middle=None):
    """Band nearest F_TARGET at vdd/2, and the preset vtune from two points on it."""
    folder = Path(folder)
    currents = bias_currents(vdd, folder)
    if middle is None:
        middle = band_frequencies(top, vdd, folder)
    band = int(np.argmin(np.abs(np.array(middle) - F_TARGET)))

    step = TUNE_STEP if middle[band] < F_TARGET else -TUNE_STEP
    spice.run("vco_gain", spice.deck("* oscillator gain of the chosen band",
                                     vco_deck(top, vdd, [(band, vdd / 2 + step)],
                                              currents=currents),
                                     top["sweep_includes"]),
              ["run_0"], cwd=folder)
    other = tank_frequency(folder / "vco_0.dat")
    gain = (other - middle[band]) / step
    if gain <= 0:
        raise spice.SimError(f"band {band}: oscillator gain {gain / 1e6:.1f} MHz/V is not positive")
    preset = vdd / 2 + (F_TARGET - middle[band]) / gain
    log(f"band {band}, gain {gain / 1e6:.1f} MHz/V, preset vtune {preset:.4f} V")
    return band, preset, gain


def fit_oscillator(top, vdd, folder, band, preset):
    """Settled frequency, gain and vtune capacitance of the chosen band near its preset.

    Each run lasts long enough for the varactor bias to settle after start-up, and is read
    over its last SETTLED_WINDOW. The capacitance comes from a run whose vtune ramps by RAMP
    over RAMP_TIME against a flat one of the same length.
    """
    folder = Path(folder)
    currents = bias_currents(vdd, folder)
    low, high = preset, preset + 0.05
    start = SETTLED_TIME - SETTLED_WINDOW
    stop = start + RAMP_TIME
    # the capacitance runs drive vtune itself, so the filter's own plates stay out
    sources = {"flat": f"vtune vtune 0 {low:.6f}",
               "ramp": (f"vtune vtune 0 pwl(0 {low - RAMP:.6f} {start:.6e} {low - RAMP:.6f} "
                        f"{stop:.6e} {low:.6f})")}
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = [pool.submit(spice.run, "vco_fit", spice.deck(
            "* settled oscillator near the preset",
            vco_deck(top, vdd, [(band, low), (band, high)], stop, currents=currents),
            top["sweep_includes"]), ["run_0", "run_1"], folder)]
        jobs += [pool.submit(spice.run, f"vco_{name}", spice.deck(
            f"* oscillator with a {name} vtune",
            vco_deck(top, vdd, [(band, None)], stop, source, currents=currents, prefix=name),
            top["sweep_includes"]), ["run_0"], folder) for name, source in sources.items()]
        for job in jobs:
            job.result()
    f_low = tank_frequency(folder / "vco_0.dat")
    f_high = tank_frequency(folder / "vco_1.dat")
    gain = (f_high - f_low) / (high - low)
    if gain <= 0:
        raise spice.SimError(f"band {band}: settled gain {gain / 1e6:.1f} MHz/V is not positive")
    flat = vtune_current(folder / "flat_0.dat")
    ramp = vtune_current(folder / "ramp_0.dat")

    # vtune is sourced into the circuit, so a rising vtune draws a negative i(vtune)
    capacitance = (flat - ramp) / (RAMP / RAMP_TIME)
    if not 0 < capacitance < 10e-12:
        raise spice.SimError(f"vtune capacitance {capacitance * 1e15:.0f} fF is not plausible")
    centre = low + (F_TARGET - f_low) / gain
    log(f"band {band}: settled {f_low / 1e9:.4f} GHz at {low:.4f} V, gain {gain / 1e6:.1f} MHz/V, "
        f"vtune capacitance {capacitance * 1e15:.0f} fF, preset {centre:.4f} V")
    return centre, gain, capacitance


def vtune_current(path):
    """Mean vtune current over whole oscillator cycles, so the ripple drops out."""
    rises, traces = tank_rises(path, ["i(vtune)"])
    return edges.window_mean(traces["time"], traces["i(vtune)"], rises[0], rises[-1])


def band_table(top, vdd, folder):
    """Frequency of every band at vdd/2 and at each of TABLE_VTUNES, from the sweep's runs."""
    folder = Path(folder)
    currents = bias_currents(vdd, folder)
    runs = [(band, vtune) for band in range(8) for vtune in TABLE_VTUNES]
    spice.run("vco_table", spice.deck("* oscillator bands across vtune",
                                      vco_deck(top, vdd, runs, currents=currents,
                                               prefix="table"),
                                      top["sweep_includes"]),
              [f"run_{k}" for k in range(len(runs))], cwd=folder)
    table = {band: {} for band in range(8)}
    for k, (band, vtune) in enumerate(runs):
        table[band][vtune] = tank_frequency(folder / f"table_{k}.dat")
    return table


def filter_deck(c_vtune):
    lines = [
        "iin 0 vctrl dc 0 ac 1",
        "* a 10 Tohm leak gives vctrl a DC path and moves nothing above 1 Hz",
        "rleak vctrl 0 1e13",
        "xlpf vctrl vtune 0 lpf",
        "* the oscillator's vtune capacitance, measured at this corner",
        f"cvtune vtune 0 {c_vtune:.6e}",
        ".control",
        "set num_threads=1",
        f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}",
        "let fr = real(frequency)",
        "let zr = real(v(vtune))",
        "let zi = imag(v(vtune))",
        "let yr = real(v(vctrl))",
        "let yi = imag(v(vctrl))",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "wrdata filter_ac.dat zr zi yr yi fr",
        "let points = length(fr)",
        "echo points = $&points",
        ".endc",
    ]
    return spice.deck("* model: loop filter transimpedance into the vtune load", "\n".join(lines))


def filter_response(folder, c_vtune):
    """Measured transimpedance to vtune and impedance at vctrl, with the vtune capacitance."""
    folder = Path(folder)
    spice.run("filter_ac", filter_deck(c_vtune), ["points"], cwd=folder)
    path = folder / "filter_ac.dat"
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        header = path.read_text().splitlines()[0].split()
    except (OSError, ValueError) as error:
        raise spice.SimError(f"{path}: {error}") from None
    columns = {name: k for k, name in enumerate(header)}
    if not {"zr", "zi", "yr", "yi", "fr"} <= set(columns):
        raise spice.SimError(f"{path}: columns {header}")
    f = data[:, columns["fr"]]
    z = data[:, columns["zr"]] + 1j * data[:, columns["zi"]]
    z_in = data[:, columns["yr"]] + 1j * data[:, columns["yi"]]
    try:
        return FilterResponse(f, z), FilterResponse(f, z_in)
    except LoopError as error:
        raise spice.SimError(f"{path}: {error}") from None


def fit_filter(response, input_response, c_vtune, guess):
    """Element values R1, C1, C2, R3, C3 whose impedances match the measured ones.

    The transimpedance alone leaves one degree of freedom, so the impedance at vctrl
    is fitted with it. Returns the values and the largest relative error of either
    from 10 kHz up. C3 comes out without the vtune capacitance, which the fit holds at
    its measured value.
    """
    band = response.f_hz >= 1e4
    f = response.f_hz[band]
    measured = np.concatenate((response.z_ohm[band], input_response.z_ohm[band]))
    names = ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")

    def model(logs):
        values = dict(zip(names, np.exp(logs)))
        p = LoopParams(icp_a=1.0, kvco_hz_per_v=1.0, c_vtune_f=c_vtune, **values)
        return np.concatenate((transimpedance(p, f), vctrl_impedance(p, f)))

    def residual(logs):
        ratio = model(logs) / measured
        return np.concatenate((np.log(np.abs(ratio)), np.angle(ratio)))

    best = None
    for scale in (0.5, 1.0, 2.0):
        start = np.log([guess[name] * (scale if name.startswith("r") else 1) for name in names])
        centre = np.log([guess[name] for name in names])
        result = least_squares(residual, start, bounds=(centre - 4, centre + 4), xtol=1e-12,
                               ftol=1e-12, gtol=1e-12)
        if best is None or result.cost < best.cost:
            best = result
    values = dict(zip(names, np.exp(best.x)))
    error = float(np.max(np.abs(model(best.x) / measured - 1)))
    return values, error


def pump_at_lock(folder, vdd, vctrl):
    """The pump's small-signal gain, vctrl admittance, offset and 250 MHz current at lock.

    The pump bench's small-signal runs hold vctrl at the lock voltage: the fb edge
    stepped against the reference gives the charge a cycle against offset, whose slope
    within 20 ps of zero is the pump's gain, and small tones on vctrl with fb at the
    zero-charge offset give the charge that vctrl itself moves, read as an admittance.
    The current at the reference frequency at lock is interpolated between the offsets
    that bracket the zero-charge offset, each over its own last cycle.
    """
    from farq.benches import pump

    folder = Path(folder)
    small = pump.small_signal(folder, vdd, vctrl)
    admittances = [pumpmeas.admittance(value, F_REF, frequency)
                   for frequency, value in zip(small["frequencies"], small["transfer"])]

    body, rises, _ = pump.static_deck(vctrl)
    trace = edges.read_wrdata(folder / "static.txt", ["v(ref)", "v(fb)", "i(vpin)"])
    time = trace["time"]
    ref_edges = edges.crossings(time, trace["v(ref)"], vdd / 2, True)
    fb_edges = edges.crossings(time, trace["v(fb)"], vdd / 2, True)
    if len(ref_edges) != len(rises) or len(fb_edges) != len(rises):
        raise spice.SimError(f"static: {len(ref_edges)} ref and {len(fb_edges)} fb edges, "
                             f"{len(rises)} expected")
    # the pump's current into vctrl flows on into the bench source
    current = trace["i(vpin)"]
    measured, tones = [], []
    for group in range(len(pump.OFFSETS)):
        k = pump.WARMUP + group * pump.CYCLES_EACH + pump.CYCLES_EACH - 1
        measured.append(fb_edges[k] - ref_edges[k])
        tones.append(cycle_tone(time, current, rises[k] - pump.PERIOD / 2, F_REF))
    measured, tones = np.array(measured), np.array(tones)
    offset = small["error"]
    order = np.argsort(measured)
    tone = (np.interp(offset, measured[order], tones[order].real)
            + 1j * np.interp(offset, measured[order], tones[order].imag))
    conductance = float(np.mean([g for g, _ in admittances]))
    capacitance = float(np.mean([c for _, c in admittances]))
    log(f"pump at {vctrl:.3f} V: gain {small['gain'] * 1e6:.1f} uA within 20 ps, UP "
        f"{small['static']['up'] * 1e6:.1f} uA, DN {small['static']['dn'] * 1e6:.1f} uA, "
        f"lock offset {offset * 1e12:.2f} ps, vctrl admittance {conductance * 1e6:+.2f} uS "
        f"and {capacitance * 1e15:+.1f} fF")
    return {"icp": small["gain"], "offset": offset, "tone": abs(tone),
            "overlap": small["static"]["overlap"], "up": small["static"]["up"],
            "dn": small["static"]["dn"], "conductance": conductance, "capacitance": capacitance}


def with_pump_admittance(response, input_response, conductance, capacitance):
    """The filter's transimpedance with the pump's own admittance across vctrl.

    A pump whose charge follows vctrl loads the filter's input like a conductance and a
    capacitance; vtune follows vctrl through R3 and C3 as before, so the
    transimpedance scales as the input impedance does.
    """
    f = response.f_hz
    z_in = input_response.z_ohm
    loaded = 1 / (1 / z_in + conductance + 2j * math.pi * f * capacitance)
    return FilterResponse(f, response.z_ohm * loaded / z_in)


def cycle_tone(time, value, start, frequency):
    """Complex amplitude of the fundamental of one period from start (peak, not rms)."""
    grid = start + (np.arange(4096) + 0.5) / (4096 * frequency)
    wave = np.interp(grid, time, value)
    return 2 * np.mean(wave * np.exp(-2j * math.pi * frequency * (grid - start)))


@dataclass
class Characterisation:
    params: LoopParams
    table: dict
    band: int
    preset_v: float
    response: FilterResponse
    fit_error: float
    pump: dict
    currents: dict
    filter_alone: FilterResponse


@dataclass
class LockPoint:
    top: dict
    band: int
    preset_v: float
    gain: float
    c_vtune_f: float
    middle: list
    currents: dict


def lock_point(vdd, folder, top=None):
    """The band nearest F_TARGET and its settled preset, gain and vtune capacitance."""
    top = top or TRANSISTOR
    folder = Path(folder)
    middle = band_frequencies(top, vdd, folder)
    band, preset, _ = sweep(top, vdd, folder, middle)
    preset, gain, c_vtune = fit_oscillator(top, vdd, folder, band, preset)
    return LockPoint(top, band, preset, gain, c_vtune, middle, bias_currents(vdd, folder))


def characterise(vdd, folder, top=None):
    """Every block figure the loop model needs at this corner."""
    point = lock_point(vdd, folder, top)
    with ThreadPoolExecutor(max_workers=1) as lane, ThreadPoolExecutor(max_workers=2) as pool:
        pump_job = lane.submit(pump_at_lock, folder, vdd, point.preset_v)
        return characterise_at(vdd, folder, point, pump_job, pool)


def characterise_at(vdd, folder, point, pump_job, pool):
    """The characterisation at the lock point once the pump's runs in pump_job are done.

    The band table and the filter's .ac run go to pool meanwhile.
    """
    folder = Path(folder)
    table_job = pool.submit(band_table, point.top, vdd, folder)
    response_job = pool.submit(filter_response, folder, point.c_vtune_f)
    table = table_job.result()
    response, input_response = response_job.result()
    for code, frequency in enumerate(point.middle):
        table[code][vdd / 2] = frequency
    guess = {"r1_ohm": 4.5e3, "c1_f": 37e-12, "c2_f": 0.5e-12, "r3_ohm": 600.0, "c3_f": 0.5e-12}
    values, error = fit_filter(response, input_response, point.c_vtune_f, guess)
    if error > 0.02:
        raise spice.SimError(f"the filter's elements match its .ac response only within "
                             f"{error * 100:.1f} %")
    log("filter at this corner: " + ", ".join(f"{k} {v:.4g}" for k, v in values.items())
        + f", fit within {error * 100:.3f} %")
    pump_figures = pump_job.result()
    params = LoopParams(icp_a=pump_figures["icp"], kvco_hz_per_v=point.gain,
                        c_vtune_f=point.c_vtune_f, n=N, f_ref_hz=F_REF, delay_s=0.5 / F_REF,
                        vdd_v=vdd, vtune_lock_v=point.preset_v, **values)
    loaded = with_pump_admittance(response, input_response, pump_figures["conductance"],
                                  pump_figures["capacitance"])
    return Characterisation(params, table, point.band, point.preset_v, loaded, error,
                            pump_figures, point.currents, response)


def measure_loop(vdd, folder):
    """LoopParams at the 4.0 GHz lock point, the band table, the band and its vtune preset."""
    result = characterise(vdd, folder)
    return result.params, result.table, result.band, result.preset_v


# oscillator noise: kicks for the impulse sensitivity, .noise at bias points along the cycle
KICKS = 32
KICK_GAP = 8
KICK_CHARGE = 10e-15
KICK_WIDTH = 10e-12
KICK_SETTLE = 30e-9
ISF_STEP = 1 / (200 * F_TARGET)
BIAS_POINTS = 16
NOISE_START, NOISE_STOP, NOISE_POINTS = 1e3, 10e9, 10


def kick_times():
    period = 1 / F_TARGET
    return np.array([KICK_SETTLE + k * KICK_GAP * period + (k / KICKS) * period
                     for k in range(KICKS)])


def kick_source(name, plus, minus, times, charge):
    peak = 2 * charge / KICK_WIDTH
    points = ["0 0"]
    for time in times:
        points += [f"{time - KICK_WIDTH / 2:.6e} 0", f"{time:.6e} {peak:.6e}",
                   f"{time + KICK_WIDTH / 2:.6e} 0"]
    return f"{name} {plus} {minus} pwl(" + " ".join(points) + ")"


def oscillator_lines(vdd, band, vtune, currents, vdd_value="{vdd}"):
    bits = band_bits(band)
    return [
        f"vdd vdd 0 {vdd_value}",
        "ven en 0 {vdd}",
        f"vtune vtune 0 {vtune:.6f}",
        *(f"vb{k} b{k} 0 {bit * vdd}" for k, bit in enumerate(bits)),
        "* the bias cell's currents at this corner",
        f"iib_vco vdd ib_vco {currents['ib_vco']:.6e}",
        f"iib_div2 vdd ib_div2 {currents['ib_div2']:.6e}",
        "xvco vtune b0 b1 b2 en ib_vco tp tn ct vdd 0 vco",
        "xcoil tp tn ct 0 coil",
        "xdiv2 tp tn en ib_div2 ip in qp qn vdd 0 div2",
    ]


def isf_deck(vdd, band, vtune, currents, mode):
    """The oscillator with kicks: none (charge 0), differential (into tp, out of tn) or tail."""
    times = kick_times()
    charge = 0.0 if mode == "none" else KICK_CHARGE
    plus, minus = ("tn", "tp") if mode != "tail" else ("0", "ct")
    stop = times[-1] + (KICK_GAP + 1) / F_TARGET
    lines = oscillator_lines(vdd, band, vtune, currents)
    lines += [
        "* start-up kick, gone after 60 ps",
        "istart 0 tp pulse(0 100u 0 10p 10p 40p)",
        "* the kicks: one each 8 cycles, a 32nd of a cycle later each time",
        kick_source("ikick", plus, minus, times, charge),
        ".options method=trap",
        ".save v(tp) v(tn) v(ct)",
        ".control",
        "set num_threads=1",
        f"tran {ISF_STEP:.4g} {stop:.6e} {KICK_SETTLE - 6e-9:.6e} {ISF_STEP:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata isf_{mode}.dat v(tp) v(tn) v(ct)",
        "let stop_time = time[length(time) - 1]",
        "echo stop_time = $&stop_time",
        ".endc",
    ]
    return spice.deck(f"* model: oscillator kicks, {mode}", "\n".join(lines),
                      ["netlist/coil.spice"])


def oscillator_isf(vdd, folder, band, vtune, currents, pool):
    """Sensitivities to differential and tail kicks, and the tank over one cycle."""
    from farq.model import noise

    folder = Path(folder)
    jobs = {mode: pool.submit(spice.run, f"isf_{mode}", isf_deck(vdd, band, vtune, currents, mode),
                              ["stop_time"], folder) for mode in ("none", "diff", "tail")}
    for job in jobs.values():
        job.result()
    crossings = {}
    traces = None
    for mode in jobs:
        data = edges.read_wrdata(folder / f"isf_{mode}.dat", ["v(tp)", "v(tn)", "v(ct)"],
                                 ISF_STEP)
        tank = data["v(tp)"] - data["v(tn)"]
        crossings[mode] = edges.crossings(data["time"], tank, 0.0, True, 0.05)
        if mode == "none":
            traces = data
    times = kick_times()
    f0 = (len(crossings["none"]) - 1) / (crossings["none"][-1] - crossings["none"][0])
    result = {"f0": f0}
    for mode in ("diff", "tail"):
        phases, h = noise.isf_from_kicks(crossings["none"], crossings[mode], times, KICK_CHARGE, f0)
        result[mode] = (phases, h)

    # bias points along the last whole cycle before the first kick
    rises = crossings["none"][crossings["none"] < times[0]]
    start, stop = rises[-2], rises[-1]
    grid = np.arange(BIAS_POINTS) / BIAS_POINTS
    at = start + grid * (stop - start)
    result["bias_phases"] = 2 * math.pi * grid
    result["bias"] = {node: np.interp(at, traces["time"], traces[f"v({node})"])
                      for node in ("tp", "tn", "ct")}
    return result


def bias_noise_deck(vdd, band, vtune, currents, bias, with_coil=False):
    """The oscillator held at each bias point; short-circuit noise currents into tp, tn, ct.

    Each node is forced through a noiseless 1 ohm, so its voltage across it reads the
    current in amperes. The coil stays out, since its series loss is not a current into
    the nodes at the offset; its noise is taken apart, at the oscillation frequency.
    """
    lines = [] if with_coil else oscillator_lines(vdd, band, vtune, currents)[:-2]
    if with_coil:
        lines += ["xcoil tp tn ct 0 coil"]
    else:
        lines += ["xdiv2 tp tn en ib_div2 ip in qp qn vdd 0 div2"]
    for node in ("tp", "tn", "ct"):
        lines += [f"vf{node} f{node} 0 dc {bias[node][0]:.6f} ac 1",
                  f"rs{node} {node} f{node} 1 noisy=0"]
    lines += [
        "* differential current (tp against tn) and the current into the tail node with both",
        "bdiff dnode 0 v = ((v(tp) - v(ftp)) - (v(tn) - v(ftn))) / 2",
        "btail tnode 0 v = (v(tp) - v(ftp)) + (v(tn) - v(ftn)) + (v(ct) - v(fct))",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
    ]
    count = 1 if with_coil else len(bias["tp"])
    plot = 1
    for k in range(count):
        for node in ("tp", "tn", "ct"):
            lines.append(f"alter vf{node} dc = {bias[node][k]:.6f}")
        for kind, output in (("diff", "dnode"), ("tail", "tnode")):
            lines += [f"noise v({output}) vftp dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}",
                      f"setplot noise{plot}",
                      f"let s_{kind}_{k} = onoise_spectrum * onoise_spectrum",
                      f"wrdata {'coil' if with_coil else 'bias'}_{kind}_{k}.dat s_{kind}_{k}"]
            plot += 2
    lines += ["echo noise_done = 1", ".endc"]
    title = "* model: coil noise currents" if with_coil else "* model: oscillator noise at bias points"
    return spice.deck(title, "\n".join(lines), ["netlist/coil.spice"])


def read_spectrum(path, name):
    try:
        header = Path(path).read_text().splitlines()[0].split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError, IndexError) as error:
        raise spice.SimError(f"{path}: {error}") from None
    if header[:2] != ["frequency", name] or data.shape[1] != 2:
        raise spice.SimError(f"{path}: columns {header}")
    if not np.all(np.isfinite(data)) or np.any(data[:, 1] < 0):
        raise spice.SimError(f"{path}: a noise density that is not finite")
    return data[:, 0], data[:, 1]


def read_device_noise(path, instances):
    """Frequencies and the output noise (V^2/Hz) from each named top-level instance.

    path is a noise plot that ngspice wrote as an ASCII raw file with every device's share.
    A device's share is the power sum of its components, and an instance's share the sum
    over the devices below it.
    """
    try:
        text = Path(path).read_text()
        top, values = text.split("\nValues:\n")
        head, variables = top.split("\nVariables:\n")
        head = dict(line.split(":", 1) for line in head.splitlines() if ":" in line)
        count, points = int(head["No. Variables"]), int(head["No. Points"])
        names = [line.split()[1] for line in variables.splitlines()]
        if len(names) != count:
            raise ValueError(f"{len(names)} variables listed under {count}")
        data = np.array(values.split(), dtype=float).reshape(points, count + 1)[:, 1:]
    except (OSError, ValueError, KeyError, IndexError) as error:
        raise spice.SimError(f"{path}: not a readable noise plot ({error})") from None
    if names[0] != "frequency" or "onoise_spectrum" not in names or points < 2:
        raise spice.SimError(f"{path}: not a noise spectrum plot")
    if not np.all(np.isfinite(data)):
        raise spice.SimError(f"{path}: a noise density that is not finite")

    shares = [name for name in names if name.startswith(("onoise.", "onoise_"))
              and name != "onoise_spectrum"]
    # a component carries its device's name and a suffix; only the components are summed
    parents = {name[:k] for name in shares for k, letter in enumerate(name) if letter in "._"}
    leaves = [name for name in shares if name not in parents]
    columns = {name: data[:, names.index(name)] for name in leaves}
    total = sum(value ** 2 for value in columns.values())
    reported = data[:, names.index("onoise_spectrum")] ** 2
    if not leaves or not np.allclose(total, reported, rtol=1e-3, atol=0):
        raise spice.SimError(f"{path}: the devices' shares do not add up to the output noise")
    # names run onoise.m.xret.xm1t1.msky130_fd_pr__nfet_01v8_lvt.id or onoise_r.xret.xrl1p.rbody
    owners = {name: name[len("onoise") + 1:].split(".")[1:2] for name in leaves}
    result = {}
    for instance in instances:
        mine = [name for name in leaves if owners[name] == [instance]]
        if not mine:
            raise spice.SimError(f"{path}: no device of {instance}")
        result[instance] = sum(columns[name] ** 2 for name in mine)
    return data[:, 0], result


def oscillator_noise(vdd, folder, band, vtune, currents, isf):
    """Phase noise S_phi(f) of the free-running oscillator at the lock band and vtune."""
    from farq.model import noise

    folder = Path(folder)
    bias = isf["bias"]
    spice.run("bias_noise", bias_noise_deck(vdd, band, vtune, currents, bias), ["noise_done"],
              folder)
    spice.run("coil_noise", bias_noise_deck(vdd, band, vtune, currents,
                                            {k: v[:1] for k, v in bias.items()}, with_coil=True),
              ["noise_done"], folder)
    total = None
    parts = {}
    for kind in ("diff", "tail"):
        rows = []
        for k in range(len(bias["tp"])):
            f, s = read_spectrum(folder / f"bias_{kind}_{k}.dat", f"s_{kind}_{k}")
            rows.append(s)
        f_coil, s_coil = read_spectrum(folder / f"coil_{kind}_0.dat", f"s_{kind}_0")
        f0_index = int(np.argmin(np.abs(np.log(f / isf["f0"]))))
        h = noise.on_grid(*isf[kind], isf["bias_phases"])
        parts[kind] = noise.oscillator_phase_noise(f, h, np.array(rows), f0_index,
                                                   stationary=s_coil[f0_index])
        total = parts[kind] if total is None else total + parts[kind]
    return f, total, parts


def pushing_deck(vdd, band, vtune, supply, currents):
    lines = oscillator_lines(vdd, band, vtune, currents, vdd_value=f"{supply:.6f}")
    lines[1] = f"ven en 0 {supply:.6f}"
    lines += [
        "istart 0 tp pulse(0 100u 0 10p 10p 40p)",
        ".options method=trap",
        ".save v(tp) v(tn)",
        ".control",
        "set num_threads=1",
        f"tran {STEP:.4g} {SETTLED_TIME:.4g} {SETTLED_TIME - SETTLED_WINDOW:.4g} {STEP:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata push_{round(supply * 1000)}.dat v(tp) v(tn)",
        "let stop_time = time[length(time) - 1]",
        "echo stop_time = $&stop_time",
        ".endc",
    ]
    return spice.deck(f"* model: oscillator at a {supply:.3f} V supply", "\n".join(lines),
                      ["netlist/coil.spice"])


PUSH_STEP = 0.05


def supply_pushing(vdd, folder, band, vtune):
    """Frequency change per volt of supply at fixed band, vtune and bias current."""
    folder = Path(folder)
    frequencies = []
    currents = bias_currents(vdd, folder)
    for supply in (vdd - PUSH_STEP, vdd + PUSH_STEP):
        spice.run(f"push_{round(supply * 1000)}",
                  pushing_deck(vdd, band, vtune, supply, currents), ["stop_time"], folder)
        frequencies.append(tank_frequency(folder / f"push_{round(supply * 1000)}.dat"))
    pushing = (frequencies[1] - frequencies[0]) / (2 * PUSH_STEP)
    log(f"supply pushing {pushing / 1e6:.1f} MHz/V at band {band}, vtune {vtune:.3f} V")
    return pushing


def pump_noise_deck(vctrl):
    from farq.benches import pump

    lines = [pump.BIAS + pump.LOADS + "xvload ib_vco ib_vco vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1",
             "* both switches on, as in the overlap at lock",
             "vup up 0 {vdd}", "vupb upb 0 0", "vdn dn 0 {vdd}", "vdnb dnb 0 0", "vhold hold 0 0",
             "vicp0 icp0 0 {vdd}", "vicp1 icp1 0 0",
             "xcp up upb dn dnb hold icp0 icp1 ib_cp vctrl vdd vss cp",
             f"vfv fv 0 dc {vctrl:.6f} ac 1",
             "rsv vctrl fv 1 noisy=0",
             "bsense sense 0 v = v(vctrl) - v(fv)",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=8",
             f"noise v(sense) vfv dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}",
             "setplot noise1",
             "let s_pump = onoise_spectrum * onoise_spectrum",
             "wrdata pump_noise.dat s_pump",
             "echo noise_done = 1", ".endc"]
    return spice.deck("* model: pump output noise with both switches on", "\n".join(lines))


def pump_noise(folder, vctrl):
    """Output noise current (A^2/Hz) of the pump with UP and DN on, vctrl held."""
    folder = Path(folder)
    spice.run("pump_noise", pump_noise_deck(vctrl), ["noise_done"], folder)
    return read_spectrum(folder / "pump_noise.dat", "s_pump")


def filter_noise_deck(c_vtune):
    lines = [
        "iin 0 vctrl dc 0 ac 1",
        "rleak vctrl 0 1e13 noisy=0",
        "xlpf vctrl vtune 0 lpf",
        f"cvtune vtune 0 {c_vtune:.6e}",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "option numdgt=8",
        f"noise v(vtune) iin dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}",
        "setplot noise1",
        "let s_filter = onoise_spectrum * onoise_spectrum",
        "wrdata filter_noise.dat s_filter",
        "echo noise_done = 1", ".endc"]
    return spice.deck("* model: filter noise at vtune with the pump open", "\n".join(lines))


def filter_noise(folder, c_vtune):
    """Noise voltage (V^2/Hz) of the filter's resistors at vtune, the pump open."""
    folder = Path(folder)
    spice.run("filter_noise", filter_noise_deck(c_vtune), ["noise_done"], folder)
    return read_spectrum(folder / "filter_noise.dat", "s_filter")


# edge jitter of the reference, feedback and output paths
PATH_TIME = 16e-9
PATH_STEP = 1 / (100 * F_TARGET)
EDGE_TIME = 100e-12
PFD_NODES = {"pfd_ref": "v(xpfd.xup.a_27_47#)", "pfd_fb": "v(xpfd.xdn.a_27_47#)"}
CML_NODES = {"div2": ("v(ip)", "v(in)"), "converter": ("v(xc2c.pp)", "v(xc2c.pn)")}

# feedback path after the divide-by-2: sensed pair and the instance whose own noise counts
FEEDBACK_NODES = {"retimer": ("v(rp)", "v(rn)", "xret"),
                  "retimer_clock": ("v(xret.ckp)", "v(xret.ckn)", "xret"),
                  "fb_converter": ("v(xc2cfb.pp)", "v(xc2cfb.pn)", "xc2cfb")}
# At ss_125c_1v71 with the drawn divide-by-2 the chain's first output comes near 9 ns, so the
# window opens at 7 ns and holds two divided periods.
FEEDBACK_TIME = 15e-9
FEEDBACK_WINDOW = 8e-9
# Twice the output path's step reads the same slews within 1 % and saves a quarter of the run.
FEEDBACK_STEP = 1 / (50 * F_TARGET)
# The path transients hold the bias cell and the converters or the PFD, large enough for
# KLU to save a third or more of their CPU with the same traces. The oscillator-only decks
# gain nothing from it, and .noise must keep the default solver.
PATH_SOLVER = "klu"
# the first 2/3 cell's modulus latch drives the retimer through these loads
CHAIN_LOAD = "sky130_fd_pr__res_high_po W=0.35 L=15.1 mult=4 m=4"
MID_CODES = " ".join(["0", "0", "0", "0", "vdd"] * 2)


def converter_lines(vdd, used):
    lines = ["xbias en " + " ".join(BIAS_OUTPUTS) + " vdd 0 bias"]
    lines += [f"xload_{name} {name} {name} 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1"
              for name in BIAS_OUTPUTS if name not in used]
    codes = " ".join(["0", "0", "0", "0", "vdd"] * 2)
    lines += [f"xc2c ip in {codes} en ib_c2c0 ck0 vdd 0 cml2cmos", "cck0 ck0 0 50f",
              "* the other converters' inputs on the same phases",
              f"xc2c_twin in ip {codes} en ib_c2c2 ck180 vdd 0 cml2cmos", "cck180 ck180 0 50f"]
    return lines


def output_deck(vdd, band, vtune, currents):
    """Oscillator, divide-by-2 and output converter running, for the slews at their crossings."""
    senses = [f"bsense_{name} s_{name} 0 v = {plus} - {minus}"
              for name, (plus, minus) in CML_NODES.items()]
    # the bias cell feeds every block here
    lines = [line for line in oscillator_lines(vdd, band, vtune, currents)
             if not line.startswith(("iib_", "* the bias"))]
    lines += converter_lines(vdd, ("ib_vco", "ib_div2", "ib_c2c0", "ib_c2c2")) + senses + [
        "ikick 0 tp pulse(0 100u 0 10p 10p 40p)",
        f".options method=trap {PATH_SOLVER}",
        ".control",
        "set num_threads=1",
        f"tran {PATH_STEP:.4g} {PATH_TIME:.4g} {PATH_TIME - 6e-9:.4g} {PATH_STEP:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "wrdata output_path.dat " + " ".join(f"v(s_{name})" for name in CML_NODES),
        "let stop_time = time[length(time) - 1]",
        "echo stop_time = $&stop_time",
        ".endc",
    ]
    return spice.deck("* model: divide-by-2 and output converter running",
                      "\n".join(lines), ["netlist/coil.spice"])


def feedback_lines(used):
    """Bias cell, retimer, fb converter into the PFD, and the loads on the Q clock."""
    lines = ["xbias en " + " ".join(BIAS_OUTPUTS) + " vdd 0 bias"]
    lines += [f"xload_{name} {name} {name} 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1"
              for name in BIAS_OUTPUTS if name not in used]
    lines += [
        "xret mop mon qn qp rp rn en ib_ret vdd 0 retime",
        f"xc2cfb rp rn {MID_CODES} en ib_c2cfb fb vdd 0 cml2cmos",
        "vref ref 0 0", "vhold hold 0 0", "vclr slip_clr 0 0",
        "xpfd ref fb hold slip_clr up upb dn dnb slip vdd 0 pfd",
        "xtwin_mmd qp qn 0 0 0 twin_fp twin_fn twin_mp twin_mn 0 0 vdd 0 div23 units=4",
        "xtwin_ret 0 0 ip in twin_rp twin_rn 0 0 vdd 0 retime",
    ]
    # The output converters on I load only the chain's clock, whose timing the retimer drops,
    # so they stay out to keep the run short. The two on Q load the retimer's clock.
    for phase, plus, minus, current in ((90, "qp", "qn", "ib_c2c1"), (270, "qn", "qp", "ib_c2c3")):
        lines += [f"xc2c{phase} {plus} {minus} {MID_CODES} en {current} ck{phase} vdd 0 cml2cmos",
                  f"cck{phase} ck{phase} 0 50f"]
    return lines


def feedback_deck(vdd, band, vtune, currents):
    """Oscillator, divide-by-2, chain at P = 8, retimer and fb converter running, for their slews."""
    senses = [f"bsense_{name} s_{name} 0 v = {plus} - {minus}"
              for name, (plus, minus, _) in FEEDBACK_NODES.items()]
    senses += ["bsense_chain s_chain 0 v = v(mop) - v(mon)",
               "bsense_chain_level s_chain_level 0 v = (v(mop) + v(mon)) / 2",
               "bsense_sample s_sample 0 v = v(qn) - v(qp)"]
    used = ("ib_vco", "ib_div2", "ib_mmd1", "ib_mmd2", "ib_mmd3", "ib_ret", "ib_c2cfb",
            "ib_c2c1", "ib_c2c3")
    lines = [line for line in oscillator_lines(vdd, band, vtune, currents)
             if not line.startswith(("iib_", "* the bias"))]
    lines += ["xmmd ip in 0 0 0 en ib_mmd1 ib_mmd2 ib_mmd3 mop mon vdd 0 mmd"]
    lines += feedback_lines(used) + senses
    vectors = [f"v(s_{name})" for name in FEEDBACK_NODES]
    vectors += ["v(s_chain)", "v(s_chain_level)", "v(s_sample)"]
    lines += [
        "ikick 0 tp pulse(0 100u 0 10p 10p 40p)",
        f".options method=trap {PATH_SOLVER}",
        ".control",
        "set num_threads=1",
        f"save {' '.join(vectors)}",
        f"tran {FEEDBACK_STEP:.4g} {FEEDBACK_TIME:.4g} {FEEDBACK_TIME - FEEDBACK_WINDOW:.4g} "
        f"{FEEDBACK_STEP:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "wrdata feedback_path.dat " + " ".join(vectors),
        "let stop_time = time[length(time) - 1]",
        "echo stop_time = $&stop_time",
        ".endc",
    ]
    return spice.deck("* model: feedback path running from the oscillator",
                      "\n".join(lines), ["netlist/coil.spice", "netlist/mmd.spice"])


def feedback_noise_deck(common_mode, chain_level):
    """Retimer and fb converter at their crossing, with each device's noise at every sensed pair.

    With the tank balanced the divide-by-2 holds the retimer's clock at its crossing. The
    chain's own DC state would hold the retimer's data at full swing, so its output loads are
    returned to the chain's mean level instead and the retimer settles balanced, with the
    fb converter balanced behind it. An unbiased twin stands for the chain's clock input.
    """
    senses = [f"bsense_{name} s_{name} 0 v = {plus} - {minus}"
              for name, (plus, minus, _) in FEEDBACK_NODES.items()]
    used = ("ib_div2", "ib_ret", "ib_c2cfb", "ib_c2c1", "ib_c2c3")
    lines = ["vdd vdd 0 {vdd}", "ven en 0 {vdd}",
             f"vtp tp 0 dc {common_mode:.6f} ac 1", f"vtn tn 0 dc {common_mode:.6f}",
             "xdiv2 tp tn en ib_div2 ip in qp qn vdd 0 div2",
             "xchain_clock ip in 0 0 0 chain_fp chain_fn chain_mp chain_mn 0 0 vdd 0 div23 units=4",
             f"vchain chain_level 0 {chain_level:.6f}",
             f"xchain_loadp mop chain_level 0 {CHAIN_LOAD}",
             f"xchain_loadn mon chain_level 0 {CHAIN_LOAD}"]
    lines += feedback_lines(used) + senses + [
        ".control", "set num_threads=1", "set filetype=ascii"]
    plot = 1
    for name in FEEDBACK_NODES:
        # the last argument asks for every device's share of the output noise
        lines += [f"noise v(s_{name}) vtp dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g} 1",
                  f"setplot noise{plot}",
                  f"write device_{name}.raw"]
        plot += 2
    lines += ["echo noise_done = 1", ".endc"]
    return spice.deck("* model: retimer and fb converter at their crossing", "\n".join(lines))


def output_noise_deck(vdd, band, vtune, currents, common_mode):
    """Divide-by-2 and converter at their DC point, the tank held balanced at its mean.

    With the tank balanced every CML stage sits at its crossing.
    """
    senses = [f"bsense_{name} s_{name} 0 v = {plus} - {minus}"
              for name, (plus, minus) in CML_NODES.items()]
    lines = ["vdd vdd 0 {vdd}", "ven en 0 {vdd}",
             f"vtp tp 0 dc {common_mode:.6f} ac 1", f"vtn tn 0 dc {common_mode:.6f}",
             "xdiv2 tp tn en ib_div2 ip in qp qn vdd 0 div2"]
    lines += converter_lines(vdd, ("ib_div2", "ib_c2c0", "ib_c2c2")) + senses + [
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "option numdgt=8"]
    plot = 1
    for name in CML_NODES:
        lines += [f"noise v(s_{name}) vtp dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}",
                  f"setplot noise{plot}",
                  f"let s_{name} = onoise_spectrum * onoise_spectrum",
                  f"wrdata node_{name}.dat s_{name}"]
        plot += 2
    lines += ["echo noise_done = 1", ".endc"]
    return spice.deck("* model: divide-by-2 and converter at their crossing", "\n".join(lines))


def pfd_lines():
    from farq.benches import pump

    return [pump.BIAS + pump.LOADS.rstrip("\n"),
            "xvload ib_vco ib_vco vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1",
            "xpfd ref fb hold slip_clr up upb dn dnb slip vdd vss pfd",
            "xcp up upb dn dnb hold icp0 icp1 ib_cp vctrl vdd vss cp",
            "vicp0 icp0 0 {vdd}", "vicp1 icp1 0 0", "vclr slip_clr 0 0", "vhold hold 0 0"]


def pfd_deck(vctrl):
    """The phase flops clocked by the bench drive, for the slews at their first inverters."""
    from farq.benches import pump

    rises = pump.START + pump.PERIOD * np.arange(4)
    stop = rises[-1] + pump.PERIOD
    senses = [f"bsense_{name} s_{name} 0 v = {node}" for name, node in PFD_NODES.items()]
    lines = pfd_lines() + senses + [
        f"vpin vctrl 0 {vctrl:.6f}",
        pump.drive("ref", "ref", pump.clock_pwl(rises, stop)).rstrip("\n"),
        pump.drive("fb", "fb", pump.clock_pwl(rises + 20e-12, stop)).rstrip("\n"),
        f".options {PATH_SOLVER}",
        ".control", "set num_threads=1",
        f"tran 2p {stop * 1e9:.3f}n 0 5p",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
        "wrdata pfd_path.dat " + " ".join(f"v(s_{name})" for name in PFD_NODES),
        "let stop_time = time[length(time) - 1]",
        "echo stop_time = $&stop_time",
        ".endc"]
    return spice.deck("* model: phase flops clocked through the bench drive", "\n".join(lines))


def pfd_noise_deck(vdd):
    """A phase flop of the PFD alone, its clock held at its first inverter's trip point.

    Both phase flops are this kit cell with D high and reset released while they
    compare, so one run serves both. The trip point comes from a DC sweep of the clock.
    """
    lines = ["vdd vdd 0 {vdd}",
             "vclk clk 0 dc 0 ac 1",
             "xflop clk vdd vdd 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1",
             "* the slip sampler and the reset gate load q in the PFD",
             "cq q 0 5f",
             "bsense s_flop 0 v = v(xflop.a_27_47#)",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=8",
             f"dc vclk 0 {vdd:.4f} 0.002",
             f"meas dc trip when v(s_flop)={vdd / 2:.4f}",
             "echo trip = $&trip",
             "alter vclk dc = $&trip",
             f"noise v(s_flop) vclk dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}",
             "setplot noise1",
             "let s_flop = onoise_spectrum * onoise_spectrum",
             "wrdata node_flop.dat s_flop",
             "echo noise_done = 1", ".endc"]
    return spice.deck("* model: phase flop at its clock trip point", "\n".join(lines))


def crossing_slew(time, value, level):
    """Mean |dV/dt| at the crossings of level, rising and falling."""
    slopes = []
    for rising in (True, False):
        for edge in edges.crossings(time, value, level, rising, 0.0):
            k = int(np.clip(np.searchsorted(time, edge), 1, len(time) - 1))
            slopes.append(abs((value[k] - value[k - 1]) / (time[k] - time[k - 1])))
    if len(slopes) < 2:
        raise spice.SimError("fewer than two crossings to read a slew from")
    return float(np.mean(slopes))


def path_jitter_inputs(vdd, folder, band, vtune, currents, pool):
    """Node noise (V^2/Hz) at each crossing and the slew there (V/s), by sensed net."""
    folder = Path(folder)
    feedback = pool.submit(spice.run, "feedback_path", feedback_deck(vdd, band, vtune, currents),
                           ["stop_time"], folder)
    output = pool.submit(spice.run, "output_path", output_deck(vdd, band, vtune, currents),
                         ["stop_time"], folder)
    flops = pool.submit(spice.run, "pfd_path", pfd_deck(vtune), ["stop_time"], folder)
    output.result()
    flops.result()
    slews = {}
    traces = edges.read_wrdata(folder / "output_path.dat", [f"v(s_{n})" for n in CML_NODES])
    for name in CML_NODES:
        slews[name] = crossing_slew(traces["time"], traces[f"v(s_{name})"], 0.0)
    traces = edges.read_wrdata(folder / "pfd_path.dat", [f"v(s_{n})" for n in PFD_NODES])
    for name in PFD_NODES:
        slews[name] = crossing_slew(traces["time"], traces[f"v(s_{name})"], vdd / 2)

    common_mode = tank_common_mode(folder)
    cml = pool.submit(spice.run, "output_noise",
                      output_noise_deck(vdd, band, vtune, currents, common_mode),
                      ["noise_done"], folder)
    pfd = pool.submit(spice.run, "pfd_noise", pfd_noise_deck(vdd), ["noise_done", "trip"],
                      folder)
    feedback.result()
    chain_level, setup, hold = feedback_slews(folder / "feedback_path.dat", slews)
    log(f"retimer setup {setup * 1e12:.0f} ps and hold {hold * 1e12:.0f} ps on the chain's edges")
    devices = pool.submit(spice.run, "feedback_noise",
                          feedback_noise_deck(common_mode, chain_level), ["noise_done"],
                          folder)
    cml.result()
    pfd.result()
    devices.result()
    spectra = {}
    for name in CML_NODES:
        f, spectra[name] = read_spectrum(folder / f"node_{name}.dat", f"s_{name}")
    for name in PFD_NODES:
        f, spectra[name] = read_spectrum(folder / "node_flop.dat", "s_flop")
    for name, (_, _, instance) in FEEDBACK_NODES.items():
        f_own, own = read_device_noise(folder / f"device_{name}.raw", [instance])
        if len(f_own) != len(f) or not np.allclose(f_own, f, rtol=1e-6):
            raise spice.SimError("the feedback noise run has its own frequency grid")
        spectra[name] = own[instance]
    for name in spectra:
        log(f"{name}: slew {slews[name] * 1e-9:.2f} V/ns, node noise "
            f"{math.sqrt(spectra[name][len(f) // 2]) * 1e9:.2f} nV/rtHz at "
            f"{f[len(f) // 2]:.3g} Hz")
    return f, spectra, slews


def feedback_slews(path, slews):
    """Slews of the feedback transient into slews; the chain's mean level and margins.

    The chain's own edge is left out of the jitter: the retimer samples it on the Q clock
    and passes on only that clock's timing, which holds while the setup and hold margins
    returned here stay far above any jitter.
    """
    vectors = [f"v(s_{name})" for name in FEEDBACK_NODES] + ["v(s_chain)", "v(s_chain_level)",
                                                             "v(s_sample)"]
    traces = edges.read_wrdata(path, vectors, FEEDBACK_STEP)
    time = traces["time"]
    # the retimed edge is a pulse once a divided period, not a square wave, so rises and
    # falls are counted apart
    window = time[-1] - time[0]
    most = window * F_TARGET / N + 1
    rises, falls = (edges.crossings(time, traces["v(s_retimer)"], 0.0, rising, 0.05)
                    for rising in (True, False))
    if len(rises) + len(falls) < 2 or len(rises) > most or len(falls) > most:
        raise spice.SimError(f"{path}: {len(rises)} rising and {len(falls)} falling retimer "
                             f"edges in {window * 1e9:.3g} ns, not the divided clock")
    for name in FEEDBACK_NODES:
        slews[name] = crossing_slew(time, traces[f"v(s_{name})"], 0.0)

    data = np.sort([edge for rising in (True, False)
                    for edge in edges.crossings(time, traces["v(s_chain)"], 0.0, rising, 0.05)])
    clock = edges.crossings(time, traces["v(s_sample)"], 0.0, True, 0.05)
    try:
        setup, hold = divcount.margins(data, clock)
    except divcount.CountError as error:
        raise spice.SimError(f"{path}: {error}") from None
    return float(np.mean(traces["v(s_chain_level)"])), setup, hold


def tank_common_mode(folder):
    """Mean common mode of the tank in the kick-free run."""
    data = edges.read_wrdata(Path(folder) / "isf_none.dat", ["v(tp)", "v(tn)"], ISF_STEP)
    return float(np.mean(0.5 * (data["v(tp)"] + data["v(tn)"])))
