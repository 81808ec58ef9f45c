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
SEARCH_BAND = 4
AC_START, AC_STOP, AC_POINTS = 1e3, 10e9, 40

TRANSISTOR = {
    "includes": ["netlist/coil.spice", "netlist/mmd.spice", "netlist/farq.spice"],
    "sweep_includes": ["netlist/coil.spice"],
    "top_file": "netlist/farq.spice",
    "vco": "vco",
    "div2": "div2",
    "lpf": "lpf",
    "coil": True,
    # KLU runs the whole transistor IP about a quarter faster, the small behavioural deck slower.
    # With vctrl held by .ic, the operating point at ff_m40c_1v89 on the extracted kit cells
    # fails every gmin and source step at the default factor, and the transient op that follows
    # runs for over an hour. A gmin factor of 3 lets true gmin stepping finish in seconds.
    "options": "method=trap klu gminfactor=3",
}

def log(message):
    print(message, file=sys.stderr, flush=True)


def band_bits(band):
    return [(band >> k) & 1 for k in range(3)]


@functools.lru_cache(maxsize=8)
def bias_currents(vdd, folder):
    """Currents the bias cell delivers into the vco and div2 cells at this corner."""
    sensed = {"ib_vco": "vsense_vco", "ib_div2": "vsense_div2"}
    values = spice.run("model_bias", spice.bench_deck("model_bias.sp", ["netlist/coil.spice"]),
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
    sweep = []
    for k, (band, vtune) in enumerate(runs):
        for bit, level in enumerate(band_bits(band)):
            sweep.append(f"alter vb{bit} dc = {level * vdd}")
        if vtune is not None:
            sweep.append(f"alter vtune dc = {vtune:.6f}")
        sweep += [
            f"tran 1p {stop:.4g} {max(stop / 2, stop - SETTLED_WINDOW):.4g} {STEP:.4g}",
            f"wrdata {prefix}_{k}.dat v(tp) v(tn) i(vtune)",
            f"let run_{k} = time[length(time) - 1]",
            f"print run_{k}",
        ]
    filtered = vtune_source.split()[1] == "vctrl"
    return spice.template("model_vco.sp", vtune_source=vtune_source,
                          filter=f"xlpf vctrl vtune 0 {top['lpf']}" if filtered else None,
                          ib_vco=f"{currents['ib_vco']:.6e}", ib_div2=f"{currents['ib_div2']:.6e}",
                          vco=top["vco"], coil="xcoil tp tn ct 0 coil" if top["coil"] else None,
                          div2=top["div2"], sweep="\n".join(sweep))[1]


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


def band_frequencies(top, vdd, folder, bands=range(8), name="vco_bands"):
    """Frequency of each of bands at vdd/2, by band."""
    folder = Path(folder)
    points = table_points(top, vdd, folder, [(band, vdd / 2) for band in bands], name)
    middle = {band: frequency for (band, _), frequency in points.items()}
    for band, frequency in middle.items():
        log(f"band {band}: {frequency / 1e9:.4f} GHz at vtune {vdd / 2:.3f} V")
    return middle


def nearest_bands(top, vdd, folder):
    """Frequencies at vdd/2 of the bands from SEARCH_BAND up to the two that bracket F_TARGET.

    The frequency rises with the band code, so the band nearest F_TARGET is one of those
    two. Should the measured bands not rise, every band is measured.
    """
    middle = band_frequencies(top, vdd, folder, [SEARCH_BAND], "vco_band_0")
    direction = 1 if middle[SEARCH_BAND] < F_TARGET else -1
    band = SEARCH_BAND
    while 0 <= band + direction < 8 and (middle[band] - F_TARGET) * direction < 0:
        band += direction
        middle |= band_frequencies(top, vdd, folder, [band], f"vco_band_{len(middle)}")
    codes = sorted(middle)
    if any(middle[a] >= middle[b] for a, b in zip(codes, codes[1:])):
        log("the bands measured do not rise with the code, so every band is measured")
        middle |= band_frequencies(top, vdd, folder, [b for b in range(8) if b not in middle])
    return middle


def sweep(top, vdd, folder, middle=None):
    """Band nearest F_TARGET at vdd/2, and the preset vtune from two points on it."""
    folder = Path(folder)
    currents = bias_currents(vdd, folder)
    if middle is None:
        middle = band_frequencies(top, vdd, folder)
    band = min(middle, key=lambda code: abs(middle[code] - F_TARGET))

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
    with ThreadPoolExecutor(max_workers=spice.parallel_runs()) as pool:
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


def table_points(top, vdd, folder, points, name="vco_table"):
    """Frequency of each (band, vtune) in points, from runs as long as the band sweep's."""
    folder = Path(folder)
    currents = bias_currents(vdd, folder)
    runs = sorted(points)
    spice.run(name, spice.deck("* oscillator at each band and vtune",
                               vco_deck(top, vdd, runs, currents=currents, prefix=name),
                               top["sweep_includes"]),
              [f"run_{k}" for k in range(len(runs))], cwd=folder)
    return {run: tank_frequency(folder / f"{name}_{k}.dat") for k, run in enumerate(runs)}


def table_side(vdd, vtune):
    """The point of TABLE_VTUNES that bounds vtune's segment of a band's row with vdd/2."""
    return TABLE_VTUNES[0] if vtune <= vdd / 2 else TABLE_VTUNES[-1]


def filter_deck(c_vtune):
    return spice.bench_deck("model_filter_ac.sp", c_vtune=f"{c_vtune:.6e}",
                            sweep=f"dec {AC_POINTS} {AC_START:g} {AC_STOP:g}")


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

    _, rises, _ = pump.static_deck(vctrl)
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
    middle: dict
    currents: dict


def lock_point(vdd, folder, top=None):
    """The band nearest F_TARGET and its settled preset, gain and vtune capacitance."""
    top = top or TRANSISTOR
    folder = Path(folder)
    middle = nearest_bands(top, vdd, folder)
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

    The lock band's row of the band table, from vdd/2 to the TABLE_VTUNES point beyond the
    preset, and the filter's .ac run go to pool meanwhile. The band search's other points
    are left to whoever runs it.
    """
    folder = Path(folder)
    side = table_side(vdd, point.preset_v)
    table_job = pool.submit(table_points, point.top, vdd, folder, [(point.band, side)])
    response_job = pool.submit(filter_response, folder, point.c_vtune_f)
    table = {point.band: {vdd / 2: point.middle[point.band],
                          side: table_job.result()[(point.band, side)]}}
    response, input_response = response_job.result()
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
    """LoopParams at the 4.0 GHz lock point, the lock band's table row, the band and its preset."""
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


def kick_wave(times, charge):
    peak = 2 * charge / KICK_WIDTH
    points = ["0 0"]
    for time in times:
        points += [f"{time - KICK_WIDTH / 2:.6e} 0", f"{time:.6e} {peak:.6e}",
                   f"{time + KICK_WIDTH / 2:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def oscillator_fields(vdd, band, vtune, currents=None):
    fields = {"vtune": f"{vtune:.6f}"}
    fields |= {f"b{k}": bit * vdd for k, bit in enumerate(band_bits(band))}
    if currents is not None:
        fields |= {"ib_vco": f"{currents['ib_vco']:.6e}", "ib_div2": f"{currents['ib_div2']:.6e}"}
    return fields


def isf_deck(vdd, band, vtune, currents, mode):
    """The oscillator with kicks: none (charge 0), differential (into tp, out of tn) or tail."""
    times = kick_times()
    charge = 0.0 if mode == "none" else KICK_CHARGE
    plus, minus = ("tn", "tp") if mode != "tail" else ("0", "ct")
    stop = times[-1] + (KICK_GAP + 1) / F_TARGET
    return spice.bench_deck("model_isf.sp", ["netlist/coil.spice"], **oscillator_fields(vdd, band, vtune, currents),
                            mode=mode, plus=plus, minus=minus, kicks=kick_wave(times, charge),
                            step=f"{ISF_STEP:.4g}", stop=f"{stop:.6e}", start=f"{KICK_SETTLE - 6e-9:.6e}")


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
    """The oscillator held at each bias point, or the coil alone; short-circuit noise currents into tp, tn, ct."""
    analysis = []
    count = 1 if with_coil else len(bias["tp"])
    plot = 1
    for k in range(count):
        for node in ("tp", "tn", "ct"):
            analysis.append(f"alter vf{node} dc = {bias[node][k]:.6f}")
        for kind, output in (("diff", "dnode"), ("tail", "tnode")):
            analysis += [f"noise v({output}) vftp dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}",
                         f"setplot noise{plot}",
                         f"let s_{kind}_{k} = onoise_spectrum * onoise_spectrum",
                         f"wrdata {'coil' if with_coil else 'bias'}_{kind}_{k}.dat s_{kind}_{k}"]
            plot += 2
    fields = {node: f"{bias[node][0]:.6f}" for node in ("tp", "tn", "ct")}
    if not with_coil:
        fields |= oscillator_fields(vdd, band, vtune, currents)
    return spice.bench_deck("model_coil_noise.sp" if with_coil else "model_bias_noise.sp", ["netlist/coil.spice"],
                            **fields, analysis="\n".join(analysis))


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
    return spice.bench_deck("model_push.sp", ["netlist/coil.spice"], **oscillator_fields(vdd, band, vtune, currents),
                            label=f"{supply:.3f}", supply=f"{supply:.6f}", step=f"{STEP:.4g}",
                            stop=f"{SETTLED_TIME:.4g}", start=f"{SETTLED_TIME - SETTLED_WINDOW:.4g}",
                            trace=f"push_{round(supply * 1000)}.dat")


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
    return spice.bench_deck("model_pump_noise.sp", vctrl=f"{vctrl:.6f}",
                            sweep=f"dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}")


def pump_noise(folder, vctrl):
    """Output noise current (A^2/Hz) of the pump with UP and DN on, vctrl held."""
    folder = Path(folder)
    spice.run("pump_noise", pump_noise_deck(vctrl), ["noise_done"], folder)
    return read_spectrum(folder / "pump_noise.dat", "s_pump")


def filter_noise_deck(c_vtune):
    return spice.bench_deck("model_filter_noise.sp", c_vtune=f"{c_vtune:.6e}",
                            sweep=f"dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}")


def filter_noise(folder, c_vtune):
    """Noise voltage (V^2/Hz) of the filter's resistors at vtune, the pump open."""
    folder = Path(folder)
    spice.run("filter_noise", filter_noise_deck(c_vtune), ["noise_done"], folder)
    return read_spectrum(folder / "filter_noise.dat", "s_filter")


# edge jitter of the reference, feedback and output paths
PATH_TIME = 16e-9
PATH_STEP = 1 / (100 * F_TARGET)
EDGE_TIME = 100e-12
PFD_NODES = {"pfd_ref": "v(xpfd.xup.a_27_47)", "pfd_fb": "v(xpfd.xdn.a_27_47)"}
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
def output_deck(vdd, band, vtune, currents):
    """Oscillator, divide-by-2 and output converter running, for the slews at their crossings."""
    return spice.bench_deck("model_output_path.sp", ["netlist/coil.spice"], **oscillator_fields(vdd, band, vtune),
                            step=f"{PATH_STEP:.4g}", stop=f"{PATH_TIME:.4g}", start=f"{PATH_TIME - 6e-9:.4g}")


def feedback_deck(vdd, band, vtune, currents):
    """Oscillator, divide-by-2, chain at P = 8, retimer and fb converter running, for their slews."""
    return spice.bench_deck("model_feedback_path.sp", ["netlist/coil.spice", "netlist/mmd.spice"],
                            **oscillator_fields(vdd, band, vtune), step=f"{FEEDBACK_STEP:.4g}",
                            stop=f"{FEEDBACK_TIME:.4g}", start=f"{FEEDBACK_TIME - FEEDBACK_WINDOW:.4g}")


def feedback_noise_deck(common_mode, chain_level):
    """Retimer and fb converter at their crossing, with each device's noise at every sensed pair."""
    analysis = []
    plot = 1
    for name in FEEDBACK_NODES:
        analysis += [f"noise v(s_{name}) vtp dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g} 1",
                     f"setplot noise{plot}",
                     f"write device_{name}.raw"]
        plot += 2
    return spice.bench_deck("model_feedback_noise.sp", common_mode=f"{common_mode:.6f}",
                            chain_level=f"{chain_level:.6f}", analysis="\n".join(analysis))


def output_noise_deck(vdd, band, vtune, currents, common_mode):
    """Divide-by-2 and converter at their DC point, the tank held balanced at its mean."""
    analysis = []
    plot = 1
    for name in CML_NODES:
        analysis += [f"noise v(s_{name}) vtp dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}",
                     f"setplot noise{plot}",
                     f"let s_{name} = onoise_spectrum * onoise_spectrum",
                     f"wrdata node_{name}.dat s_{name}"]
        plot += 2
    return spice.bench_deck("model_output_noise.sp", common_mode=f"{common_mode:.6f}",
                            analysis="\n".join(analysis))


def pfd_deck(vctrl):
    """The phase flops clocked by the bench drive, for the slews at their first inverters."""
    from farq.benches import pump

    rises = pump.START + pump.PERIOD * np.arange(4)
    stop = rises[-1] + pump.PERIOD
    return spice.bench_deck("model_pfd_path.sp", vctrl=f"{vctrl:.6f}", ref_clock=pump.clock_pwl(rises, stop),
                            fb_clock=pump.clock_pwl(rises + 20e-12, stop), stop=f"{stop * 1e9:.3f}")


def pfd_noise_deck(vdd):
    """A phase flop of the PFD alone, its clock held at its first inverter's trip point."""
    return spice.bench_deck("model_pfd_noise.sp", supply=f"{vdd:.4f}", half=f"{vdd / 2:.4f}",
                            sweep=f"dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}")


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
