"""Pump bench: charge against phase offset and against vctrl, static phase error, spur, hold and slip flag."""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from farq import pumpmeas, spice
from farq.edges import crossings, read_wrdata, window_mean

FREF = 250e6
PERIOD = 1 / FREF
EDGE = 100e-12
START = 2e-9
# small steps first and alternating in sign, so the cycles read near lock follow small
# charge changes: a change of offset disturbs vbuf for two or three cycles
OFFSETS = (0.0, 5e-12, -5e-12, 10e-12, -10e-12, 20e-12, -20e-12, 40e-12, -40e-12, 120e-12, -120e-12)
NEAR_LOCK = 20e-12
CYCLES_EACH = 2
WARMUP = 2
# four tones from 5 to 20 MHz over one 200 ns record, about the loop's crossover and past it
SMALL_BASE = 5e6
SMALL_HARMONICS = (1, 2, 3, 4)
SMALL_AMPLITUDE = 4e-3
SMALL_SETTLE = 6
VCO_BAND = (1, 1, 0)
VCO_TUNE = (-0.05, 0.05)
VCO_STEP = "4.4p"
# the band switches' bottom plates and the varactor gate bias settle for tens of ns after
# the kick. Both tune points move alike, and the gain read from 20 ns is within 0.12 % of its
# value from 28 ns at the three sign-off corners.
VCO_SETTLE = 20e-9
VCO_STOP = 30e-9
VCO_CYCLES = 32
# fb runs 5 % slow under hold, so its phase against ref sweeps a whole period every 21 ref
# cycles. vctrl starts at the hold divider's own operating point and does not drift, so the
# figure is the peak of the clock feedthrough, which every sweep reaches. The hold lasts two
# sweeps, and the clocks go on three cycles past that.
HOLD_SLOW = 1.05
HOLD_SWEEPS = 2
HOLD_TIME = HOLD_SWEEPS * PERIOD * HOLD_SLOW / (HOLD_SLOW - 1)
HOLD_STOP = START + HOLD_TIME + 3 * PERIOD
# vctrl is held for the same two warm-up cycles as the static run, then floats
SPUR_RELEASE = 2
SPUR_CYCLES = 8
# fb early, on time and late by the static phase error allowed in lock, then slips of either sign
SLIP_OFFSETS = (-40e-12, 0.0, 40e-12)
SLIP_STEP = 1.5e-9
SLIP_LOCK = 4
SLIP_SET = 3
SLIP_NAMES = ("lock_first", "lag_set", "lock_again", "lead_set")
# time from each sample clock to its flop input rising in lock, before which the flag is held clear
CLEAR_NAMES = ("lag_clear", "lead_clear")
# bias, pump and clock drivers of every pump deck
SHARED = ("pump_common.sp",)


def ns(seconds):
    return f"{seconds * 1e9:.3f}"


def log(message):
    print(message, file=sys.stderr, flush=True)


def clock_pwl(rises, stop, slow=1.0):
    """CMOS clock with 50 % duty and EDGE-wide ramps; one rise time per cycle."""
    half = 0.5 * PERIOD * slow
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, "{vdd}"),
                   (rise + half - EDGE / 2, "{vdd}"), (rise + half + EDGE / 2, 0.0)]
    points.append((stop, 0.0))
    return "pwl(" + " ".join(f"{t * 1e12:.3f}p {v}" for t, v in points) + ")"


def offset_schedule():
    rises, offsets = [], []
    count = WARMUP + CYCLES_EACH * len(OFFSETS)
    for k in range(count):
        rises.append(START + k * PERIOD)
        index = max(0, (k - WARMUP) // CYCLES_EACH)
        offsets.append(OFFSETS[index])
    return np.array(rises), np.array(offsets)


def static_deck(vctrl):
    rises, offsets = offset_schedule()
    stop = rises[-1] + PERIOD
    text = spice.template("pump_static.sp", parts=SHARED, vctrl=vctrl, ref_clock=clock_pwl(rises, stop),
                          fb_clock=clock_pwl(rises + offsets, stop), stop=ns(stop))
    return text, rises, offsets


def static_phase_error(folder, vdd, vctrl):
    (title, body), rises, offsets = static_deck(vctrl)
    text = spice.deck(title, body)
    spice.run("static", text, expect=["static_done"], cwd=folder)
    trace = read_wrdata(folder / "static.txt",
                        ["v(ref)", "v(fb)", "v(up)", "v(dn)", "v(xcp.vbuf)", "v(vctrl)", "i(vpin)"])
    time = trace["time"]
    ref_edges = crossings(time, trace["v(ref)"], vdd / 2, True)
    fb_edges = crossings(time, trace["v(fb)"], vdd / 2, True)
    if len(ref_edges) != len(rises) or len(fb_edges) != len(rises):
        raise spice.SimError(f"static: {len(ref_edges)} ref and {len(fb_edges)} fb edges, "
                             f"{len(rises)} expected")

    charge_of = trace["i(vpin)"]
    measured, charges, overlaps = [], [], []
    for group in range(len(OFFSETS)):
        k = WARMUP + group * CYCLES_EACH + CYCLES_EACH - 1
        start, stop = rises[k] - PERIOD / 2, rises[k] + PERIOD / 2
        charges.append(pumpmeas.cycle_charges(time, charge_of, [start, stop])[0])
        measured.append(fb_edges[k] - ref_edges[k])
        overlaps.append(pumpmeas.overlap(time, trace["v(up)"], trace["v(dn)"], vdd / 2, start, stop))
    measured, charges = np.array(measured), np.array(charges)
    order = np.argsort(OFFSETS)
    log("static: offset ps, charge fC: " + ", ".join(
        f"{measured[k] * 1e12:+.1f} {charges[k] * 1e15:+.3f}" for k in order))
    near = np.abs(np.array(OFFSETS)) <= NEAR_LOCK
    middles, slopes = pumpmeas.local_slopes(measured[near], charges[near])
    log("static: slope near lock uA: " + ", ".join(
        f"{m * 1e12:+.1f} ps {g * 1e6:.0f}" for m, g in zip(middles, slopes)))
    error = pumpmeas.zero_charge_offset(measured, charges)
    gain = pumpmeas.charge_slope(measured[near], charges[near])
    up, dn = pumpmeas.side_currents(measured, charges, 30e-12)
    nearest = int(np.argmin(np.abs(measured - error)))
    last = rises[-1]
    track = window_mean(time, trace["v(xcp.vbuf)"] - trace["v(vctrl)"], last + 1.5e-9, last + 3.5e-9)
    return {"error": error, "gain": gain, "up": up, "dn": dn, "overlap": overlaps[nearest],
            "track": track, "offsets": measured[order], "charges": charges[order],
            "nominal": np.array(OFFSETS)[order],
            "slopes": (middles, slopes)}


def transfer_deck(vctrl, offset):
    count = SMALL_SETTLE + round(FREF / SMALL_BASE) + 1
    rises = START + PERIOD * np.arange(count)
    stop = rises[-1] + PERIOD
    tones = "\n".join(
        f"vtone{k} tone{k} tone{k + 1} sin(0 {SMALL_AMPLITUDE} {SMALL_BASE * harmonic:.6g} 0)"
        for k, harmonic in enumerate(SMALL_HARMONICS))
    text = spice.template("pump_transfer.sp", parts=SHARED, tones=tones, base=f"tone{len(SMALL_HARMONICS)}",
                          vctrl=vctrl, ref_clock=clock_pwl(rises, stop), fb_clock=clock_pwl(rises + offset, stop),
                          stop=ns(stop))
    return text, rises


def vctrl_transfer(folder, vdd, vctrl, offset):
    """Charge per cycle against vctrl at each tone, fb held at offset from ref."""
    (title, body), rises = transfer_deck(vctrl, offset)
    spice.run("transfer", spice.deck(title, body),
              expect=["transfer_done"], cwd=folder)
    trace = read_wrdata(folder / "transfer.txt", ["v(ref)", "v(vctrl)", "i(vpin)"])
    time = trace["time"]
    ref_edges = crossings(time, trace["v(ref)"], vdd / 2, True)
    if len(ref_edges) != len(rises):
        raise spice.SimError(f"transfer: {len(ref_edges)} ref edges, {len(rises)} expected")
    bounds = ref_edges[SMALL_SETTLE:] - PERIOD / 2
    charges = pumpmeas.cycle_charges(time, trace["i(vpin)"], bounds)
    volts = pumpmeas.cycle_charges(time, trace["v(vctrl)"], bounds) / np.diff(bounds)
    centres = (bounds[:-1] + bounds[1:]) / 2
    frequencies = [SMALL_BASE * harmonic for harmonic in SMALL_HARMONICS]
    return frequencies, [pumpmeas.tone_transfer(centres, charges, volts, f) for f in frequencies]


def log_transfer(frequencies, transfer):
    for frequency, value in zip(frequencies, transfer):
        conductance, capacitance = pumpmeas.admittance(value, FREF, frequency)
        log(f"transfer: {frequency / 1e6:5.1f} MHz, {abs(value) * 1e15:.4f} fC/V a cycle, "
            f"as {conductance * 1e6:+.2f} uS and {capacitance * 1e15:+.1f} fF at vctrl")


def small_signal(folder, vdd, vctrl):
    """The pump on transistors near lock at one vctrl, for the loop model.

    Returns the net charge a cycle against phase offset (with its slope within
    NEAR_LOCK, the pump gain in C a cycle per s of offset), and the complex charge a
    cycle per volt of vctrl at each tone frequency with fb held at the zero-charge
    offset. Runs in folder with the corner's header and netlist from farq.spice.
    """
    static = static_phase_error(folder, vdd, vctrl)
    frequencies, transfer = vctrl_transfer(folder, vdd, vctrl, static["error"])
    log_transfer(frequencies, transfer)
    return {"gain": static["gain"], "error": static["error"], "offsets": static["offsets"],
            "charges": static["charges"], "frequencies": frequencies, "transfer": transfer,
            "static": static}


def spur_deck(vdd, error):
    count = SPUR_RELEASE + SPUR_CYCLES
    rises = START + PERIOD * np.arange(count)
    stop = rises[-1] + PERIOD
    release = rises[SPUR_RELEASE] - PERIOD / 2
    text = spice.template("pump_spur.sp", parts=SHARED, release=f"{release * 1e9:.3f}",
                          released=f"{release * 1e9 + 0.01:.3f}", ref_clock=clock_pwl(rises, stop),
                          fb_clock=clock_pwl(rises + error, stop), stop=ns(stop))
    return text, rises


def ripple(folder, vdd, error):
    (title, body), rises = spur_deck(vdd, error)
    spice.run("spur", spice.deck(title, body), expect=["spur_done"], cwd=folder)
    trace = read_wrdata(folder / "spur.txt", ["v(vtune)", "v(vctrl)", "v(ref)"])
    start = rises[SPUR_RELEASE + 2] - PERIOD / 2
    amplitude = pumpmeas.tone_amplitude(trace["time"], trace["v(vtune)"], FREF, start, SPUR_CYCLES - 2)
    log(f"spur: vtune ripple {amplitude * 1e6:.3f} uV at 250 MHz")
    return amplitude


def vco_deck(vdd):
    bits = " ".join("vdd" if bit else "vss" for bit in VCO_BAND)
    analysis = []
    for k, offset in enumerate(VCO_TUNE):
        start = f"{VCO_SETTLE * 1e9:.1f}n"
        analysis += [f"alter vtune dc = {vdd / 2 + offset:.4f}",
                     f"tran {VCO_STEP} {VCO_STOP * 1e9:.1f}n {start} {VCO_STEP}",
                     f"meas tran first{k} when v(tp)=v(tn) rise=2 td={start}",
                     f"meas tran last{k} when v(tp)=v(tn) rise={2 + VCO_CYCLES} td={start}",
                     f"let f{k} = {VCO_CYCLES} / (last{k} - first{k})",
                     f'echo "f{k} = $&f{k}"']
    return spice.template("pump_vco.sp", parts=SHARED, vtune=vdd / 2, bits=bits, analysis="\n".join(analysis))


def vco_gain(folder, vdd):
    names = [f"f{k}" for k in range(len(VCO_TUNE))]
    text = spice.deck(*vco_deck(vdd), includes=["netlist/coil.spice"])
    values = spice.run("vco", text, expect=names, cwd=folder)
    freqs = [values[name] for name in names]
    gain = (freqs[1] - freqs[0]) / (VCO_TUNE[1] - VCO_TUNE[0])
    log(f"vco: {freqs[0] / 1e9:.4f} and {freqs[1] / 1e9:.4f} GHz at vdd/2 {VCO_TUNE[0]:+} and {VCO_TUNE[1]:+} V")
    return gain


def hold_deck():
    ref = START + PERIOD * np.arange(int(HOLD_STOP / PERIOD) - 1)
    fb = START + PERIOD * HOLD_SLOW * np.arange(int(HOLD_STOP / PERIOD / HOLD_SLOW) - 1)
    return spice.template("pump_hold.sp", parts=SHARED, ref_clock=clock_pwl(ref, HOLD_STOP),
                          fb_clock=clock_pwl(fb, HOLD_STOP, HOLD_SLOW), stop=f"{HOLD_STOP * 1e9:.1f}")


def hold_drift(folder):
    values = spice.run("hold", spice.deck(*hold_deck()),
                       expect=["hold_start", "hold_drift"], cwd=folder)
    log(f"hold: vctrl starts at {values['hold_start']:.4f} V")
    return values["hold_drift"]


def slip_schedule(offset=0.0):
    """Phase of fb against ref for each cycle: lock, lag, lock, lead."""
    phases = ([offset] * SLIP_LOCK + [SLIP_STEP] * SLIP_SET + [offset] * SLIP_LOCK
              + [-SLIP_STEP] * SLIP_SET)
    return START + PERIOD * np.arange(len(phases)), np.array(phases)


def slip_deck(vdd, offset=0.0):
    rises, phases = slip_schedule(offset)
    stop = rises[-1] + PERIOD
    ends = [rises[k] + PERIOD / 2 for k in (SLIP_LOCK - 1, SLIP_LOCK + SLIP_SET - 1,
                                          2 * SLIP_LOCK + SLIP_SET - 1, len(rises) - 1)]
    clear_again = rises[SLIP_LOCK + SLIP_SET + 1] + PERIOD / 4
    return spice.template(
        "pump_slip.sp", parts=SHARED, hold_end=ns(START - 1e-9), hold_released=ns(START - 0.9e-9),
        clear_end=ns(START + 1e-9), clear_released=ns(START + 1.1e-9), clear_again=ns(clear_again),
        clear_set=ns(clear_again + 0.1e-9), clear_again_end=ns(clear_again + 1e-9),
        clear_again_released=ns(clear_again + 1.1e-9),
        ref_clock=clock_pwl(rises, stop), fb_clock=clock_pwl(rises + phases, stop), stop=ns(stop),
        half=f"{vdd / 2:.4f}", lock_from=ns(START + 2e-9), lock_to=ns(ends[0]), lag_at=ns(ends[1]),
        again_from=ns(clear_again + 2e-9), again_to=ns(ends[2]), lead_at=ns(ends[3]))


def slip_tag(offset):
    picoseconds = round(offset * 1e12)
    side = "late" if picoseconds > 0 else "early" if picoseconds < 0 else "at"
    return f"{side}_{abs(picoseconds)}ps"


def slip_run(folder, vdd, offset):
    """Flag levels with fb held at offset in lock, then after a lag and a lead slip."""
    tag = slip_tag(offset)
    values = spice.run(f"slip_{tag}", spice.deck(*slip_deck(vdd, offset)), expect=SLIP_NAMES + CLEAR_NAMES,
                       cwd=folder)
    log(f"slip, fb {tag}: " + ", ".join(f"{name} {values[name]:.3f} V" for name in SLIP_NAMES)
        + ", " + ", ".join(f"{name} {values[name] * 1e12:.0f} ps" for name in CLEAR_NAMES))
    high = {name: values[name] > vdd / 2 for name in SLIP_NAMES}
    flags = {
        f"slip_clear_{tag}": float(not high["lock_first"] and not high["lock_again"]),
        f"slip_set_lag_{tag}": float(high["lag_set"]),
        f"slip_set_lead_{tag}": float(high["lead_set"]),
    }
    return flags, {name: values[name] for name in CLEAR_NAMES}


def slip_jobs(pool, folder, vdd):
    return [pool.submit(slip_run, folder, vdd, offset) for offset in SLIP_OFFSETS]


def slip_checks(jobs):
    """The flag at every offset of SLIP_OFFSETS, 1 as slip_flag_ok when each is right, and the
    least time in ps from a sample clock to its input rising in lock."""
    runs = [job.result() for job in jobs]
    result = {name: value for flags, _ in runs for name, value in flags.items()}
    result["slip_flag_ok"] = float(all(result.values()))
    result["slip_clear_least_ps"] = min(min(times.values()) for _, times in runs) * 1e12
    return result


def main():
    start = time.time()
    spice.NICE = spice.BACKGROUND
    folder = spice.workdir()
    spice.corner_name()
    vdd = float(os.environ.get("SIGNOFF_VDD") or 0)
    if vdd <= 0:
        raise spice.SimError("SIGNOFF_VDD is not set; run the bench through signoff")
    vctrl = os.environ.get("SIGNOFF_VCTRL")

    if os.environ.get("SIGNOFF_SLIPS"):
        with ThreadPoolExecutor(max_workers=spice.parallel_runs()) as pool:
            slips = slip_checks(slip_jobs(pool, folder, vdd))
        for name, value in slips.items():
            spice.figure(name, value)
        spice.report_time(start)
        return

    if vctrl:
        result = static_phase_error(folder, vdd, float(vctrl))
        print_static(result)
        spice.report_time(start)
        return

    # the spur run waits for the static offset. The model bench measures the vctrl path at
    # the lock vctrl, which puts it in the loop.
    with ThreadPoolExecutor(max_workers=spice.parallel_runs()) as pool:
        hold_job = pool.submit(hold_drift, folder)
        static_job = pool.submit(static_phase_error, folder, vdd, vdd / 2)
        gain_job = pool.submit(vco_gain, folder, vdd)
        slips_running = slip_jobs(pool, folder, vdd)
        static = static_job.result()
        spur_job = pool.submit(ripple, folder, vdd, static["error"])
        slips = slip_checks(slips_running)
        amplitude = spur_job.result()
        gain = gain_job.result()
        drift = hold_job.result()

    spice.figure("spur_dbc", pumpmeas.spur_dbc(gain, amplitude, FREF))
    spice.figure("kvco_mhz_per_v", gain / 1e6)
    spice.figure("ripple_uv", amplitude * 1e6)
    spice.figure("static_phase_error_mid_ps", static["error"] * 1e12)
    print_static(static, "mid_")
    spice.figure("hold_drift_mv", drift * 1e3)
    for name, value in slips.items():
        spice.figure(name, value)
    spice.report_time(start)


def print_static(result, prefix=""):
    if not prefix:
        # the row limits the magnitude; the sign (positive when fb lags) is printed apart
        spice.figure("static_phase_error_ps", abs(result["error"]) * 1e12)
        spice.figure("static_phase_error_signed_ps", result["error"] * 1e12)
    spice.figure(f"{prefix}icp_up_ua", result["up"] * 1e6)
    spice.figure(f"{prefix}icp_dn_ua", result["dn"] * 1e6)
    spice.figure(f"{prefix}icp_mismatch_pct", 200 * (result["up"] - result["dn"]) / (result["up"] + result["dn"]))
    spice.figure(f"{prefix}gain_near_lock_ua", result["gain"] * 1e6)
    spice.figure(f"{prefix}overlap_ps", result["overlap"] * 1e12)
    spice.figure(f"{prefix}buffer_track_mv", result["track"] * 1e3)
    for offset, charge in zip(result["nominal"], result["charges"]):
        if abs(offset) <= NEAR_LOCK:
            side = "lag" if offset > 0 else "lead" if offset < 0 else "at"
            spice.figure(f"{prefix}charge_fc_{side}_{abs(round(offset * 1e12)):d}ps", charge * 1e15)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, pumpmeas.PumpError, ValueError, OSError) as error:
        log(f"pump bench failed: {error}")
        sys.exit(1)
