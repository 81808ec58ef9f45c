"""Model bench: block characterisation at the corner, then the phase-domain model."""

import argparse
import itertools
import json
import math
import os
import sys
import time

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from farq import edges, pumpmeas, spice
from farq.model import blocks, coldstart, cycles, loop, noise


def log(message):
    print(message, file=sys.stderr, flush=True)


def spur_dbc(params, response, tone_a):
    """Reference sideband from the pump's 250 MHz current at lock through Z(s) and Kvco.

    Narrowband FM: a ripple of peak amplitude V at f_ref gives sidebands of
    Kvco V / (2 f_ref) against the carrier (Razavi, Design of Analog CMOS Integrated
    Circuits, section 15.3.1, PFD/CP Nonidealities).
    """
    ripple = abs(complex(response(params.f_ref_hz))) * tone_a
    return pumpmeas.spur_dbc(params.kvco_hz_per_v, ripple, params.f_ref_hz), ripple


# the reference source, taken as -150 dBc/Hz at 250 MHz, and a stated supply noise
REFERENCE_DBC = -150.0
SUPPLY_NOISE = 100e-9
LOW, HIGH = 1e4, 1e8


def noise_runs(folder, vdd, point, pool):
    """Every noise simulation, which needs only the lock point, on pool.

    Returns the frequency grid and the spectra, slews and pushing that noise_budget reads.
    """
    band, vtune, currents = point.band, point.preset_v, point.currents
    pump_job = pool.submit(blocks.pump_noise, folder, vtune)
    filter_job = pool.submit(blocks.filter_noise, folder, point.c_vtune_f)
    pushing_job = pool.submit(blocks.supply_pushing, vdd, folder, band, vtune)
    isf = blocks.oscillator_isf(vdd, folder, band, vtune, currents, pool)
    vco_job = pool.submit(blocks.oscillator_noise, vdd, folder, band, vtune, currents, isf)
    f_path, nodes, slews = blocks.path_jitter_inputs(vdd, folder, band, vtune, currents, pool)
    f, s_vco, _ = vco_job.result()
    f_pump, s_pump = pump_job.result()
    f_filter, s_filter = filter_job.result()
    for other in (f_pump, f_filter, f_path):
        if len(other) != len(f) or not np.allclose(other, f, rtol=1e-6):
            raise spice.SimError("the noise runs do not share one frequency grid")
    return {"f": f, "vco": s_vco, "pump": s_pump, "filter": s_filter, "nodes": nodes,
            "slews": slews, "pushing": pushing_job.result(), "isf": isf}


def noise_budget(result, runs):
    """Phase noise of every source at the oscillator, through its own transfer to the output.

    Returns the frequency grid, {source: S_phi (rad^2/Hz) at 4 GHz} and the free-running
    oscillator's S_phi. Jitter in seconds is the same at ck0, where the phase is halved
    with the frequency.
    """
    params = result.params
    f, s_vco, s_pump, s_filter = runs["f"], runs["vco"], runs["pump"], runs["filter"]
    nodes, slews, pushing = runs["nodes"], runs["slews"], runs["pushing"]
    gain = loop.open_loop(params, f, result.response)
    to_vco = np.abs(1 / (1 + gain)) ** 2
    to_reference = np.abs(params.n * gain / (1 + gain)) ** 2

    # the pump's noise flows only while a switch is on: the overlap and the static offset
    on_time = result.pump["overlap"] + abs(result.pump["offset"])
    duty = on_time * params.f_ref_hz
    pump_phase = s_pump * duty * (2 * math.pi / params.icp_a) ** 2
    sources = {
        "vco": s_vco * to_vco,
        "pump": pump_phase * to_reference,
        "filter": s_filter * (params.kvco_hz_per_v / f) ** 2 * to_vco,
    }
    # edges: the flops and the feedback edge compare once a reference period, the outputs
    # toggle at 2 GHz. The feedback edge leaves the divide-by-2 on the Q clock, which the
    # retimer passes on; the 2/3 chain's edges are re-sampled there and add no timing.
    carrier = params.n * params.f_ref_hz
    radians = (2 * math.pi * carrier) ** 2
    closed = np.abs(gain / (1 + gain)) ** 2
    for name, parts, rate, transfer in (
            ("reference_path", ["pfd_ref"], params.f_ref_hz, closed),
            ("feedback_div2", ["div2"], params.f_ref_hz, closed),
            ("feedback_retimer", ["retimer", "retimer_clock"], params.f_ref_hz, closed),
            ("feedback_converter", ["fb_converter"], params.f_ref_hz, closed),
            ("feedback_flop", ["pfd_fb"], params.f_ref_hz, closed),
            ("output_path", ["div2", "converter"], carrier / 2, 1.0)):
        edge = sum(noise.edge_spectrum(f, nodes[part], slews[part], rate) for part in parts)
        sources[name] = radians * edge * transfer
    apart = {
        "reference": noise.flat_db_to_s_phi(REFERENCE_DBC) * np.ones_like(f) * to_reference,
        "supply": SUPPLY_NOISE ** 2 * (pushing / f) ** 2 * to_vco,
    }
    extra = {"pushing": pushing, "pump_duty": duty, "isf": runs["isf"], "free": s_vco}
    return f, sources, apart, extra


def noise_wanted():
    """Noise and jitter at the jitter row's typical corner, or wherever FARQ_MODEL_NOISE=all."""
    return os.environ.get("SIGNOFF_PROCESS") == "tt" or os.environ.get("FARQ_MODEL_NOISE") == "all"


def cold_start(params, table, measure, gain, grid):
    """Cold start on the band table, measuring only the points that it reads.

    The tuning is linear between neighbouring points of grid, so each vtune reads the two
    points of its own segment. A point not measured yet stands in along gain from the
    band's nearest point, or along the measured bands for a band with none, until the
    search reads it. It is then measured and the cold start run again, so the result is
    the one that the whole table would give.
    """
    grid = sorted(grid)
    while True:
        known = sorted(band for band, row in table.items() if row)
        middle = len(grid) // 2
        slope, offset = np.polyfit(known, [stand_in(table[band], grid[middle], gain)
                                           for band in known], 1)
        filled = {}
        for band, row in table.items():
            row = row or {grid[middle]: offset + slope * band}
            filled[band] = {vtune: stand_in(row, vtune, gain) for vtune in grid}
        whole = cycles.table_tuning(filled)
        wanted = set()

        def tuning(band, vtune):
            k = int(np.clip(np.searchsorted(grid, vtune) - 1, 0, len(grid) - 2))
            wanted.update((band, point) for point in grid[k:k + 2] if point not in table[band])
            return whole(band, vtune)

        try:
            start = coldstart.cold_start(params, tuning)
        except ValueError:
            if not wanted:
                raise
        if not wanted:
            return start
        for (band, vtune), frequency in measure(wanted).items():
            table[band][vtune] = frequency


def stand_in(row, vtune, gain):
    nearest = min(row, key=lambda known: abs(known - vtune))
    return row.get(vtune, row[nearest] + gain * (vtune - nearest))


def run(folder, vdd, args):
    figures = {}
    point = blocks.lock_point(vdd, folder)
    # the pump's static and transfer runs take longest and wait on each other, and the
    # noise runs need only the lock point, so they go on beside them
    with ThreadPoolExecutor(max_workers=spice.parallel_runs()) as pool:
        pump_job = pool.submit(blocks.pump_at_lock, folder, vdd, point.preset_v)
        runs = noise_runs(folder, vdd, point, pool) if noise_wanted() else None
        result = blocks.characterise_at(vdd, folder, point, pump_job, pool)
    params = result.params

    bandwidth, margin = loop.crossover(params, result.response)
    element_bandwidth, element_margin = loop.crossover(params)
    alone_bandwidth, alone_margin = loop.crossover(params, result.filter_alone)
    figures["bandwidth_mhz"] = bandwidth / 1e6
    figures["phase_margin_deg"] = margin
    figures["bandwidth_filter_alone_mhz"] = alone_bandwidth / 1e6
    figures["phase_margin_filter_alone_deg"] = alone_margin
    figures["bandwidth_elements_mhz"] = element_bandwidth / 1e6
    figures["phase_margin_elements_deg"] = element_margin
    figures["filter_fit_error_pct"] = result.fit_error * 100

    spur, ripple = spur_dbc(params, result.response, result.pump["tone"])
    figures["spur_dbc"] = spur
    figures["ripple_uv"] = ripple * 1e6

    table = {band: {} for band in range(8)}
    for band, frequency in point.middle.items():
        table[band][vdd / 2] = frequency
    for band, row in result.table.items():
        table[band].update(row)
    searches = itertools.count(2)

    def measure(points):
        name = f"vco_table_{next(searches)}"
        return blocks.table_points(point.top, vdd, folder, points, name)

    start = cold_start(params, table, measure, params.kvco_hz_per_v,
                       {vdd / 2, *blocks.TABLE_VTUNES})
    figures["lock_time_us"] = start.lock_time_s * 1e6
    figures["lock_band"] = start.band
    figures["lock_vctrl_v"] = start.vctrl_v
    log("band search: " + ", ".join(f"band {band} counts {count}" for band, count in start.searched)
        + f"; acquisition counts {start.acquire_counts}")

    if runs is None:
        log("noise and jitter are computed at the typical corner, where the jitter row stands; "
            "FARQ_MODEL_NOISE=all computes them here too")
    else:
        f, sources, apart, extra = noise_budget(result, runs)
        carrier = params.n * params.f_ref_hz
        variances = {name: noise.jitter_s(f, s, carrier, LOW, HIGH) ** 2 for name, s in sources.items()}
        total = math.sqrt(sum(variances.values()))
        figures["jitter_ps"] = total * 1e12
        for name, variance in variances.items():
            figures[f"jitter_{name}_ps"] = math.sqrt(variance) * 1e12
            figures[f"share_{name}_pct"] = 100 * variance / total ** 2
        figures["jitter_reference_source_ps"] = noise.jitter_s(f, apart["reference"], carrier, LOW,
                                                               HIGH) * 1e12
        figures["jitter_supply_ps"] = noise.jitter_s(f, apart["supply"], carrier, LOW, HIGH) * 1e12
        figures["supply_noise_nv_rthz"] = SUPPLY_NOISE * 1e9
        figures["pushing_mhz_v"] = extra["pushing"] / 1e6
        figures["pump_on_time_ps"] = extra["pump_duty"] / params.f_ref_hz * 1e12
        figures["isf_rms_rad_per_pc"] = noise.rms(extra["isf"]["diff"][1]) * 1e-12
        for offset in (1e5, 1e6, 1e7):
            index = int(np.argmin(np.abs(np.log(f / offset))))
            figures[f"vco_free_l_{offset / 1e6:g}mhz_dbc".replace(".", "p")] = \
                10 * math.log10(extra["free"][index] / 2)
        write_spectra(folder / SPECTRA_FILE, f, {**sources, **apart})

    figures["icp_ua"] = params.icp_a * 1e6
    figures["kvco_mhz_v"] = params.kvco_hz_per_v / 1e6
    figures["cvtune_ff"] = params.c_vtune_f * 1e15
    figures["vtune_lock_v"] = params.vtune_lock_v
    figures["band"] = result.band
    figures["static_offset_ps"] = result.pump["offset"] * 1e12
    figures["icp_up_ua"] = result.pump["up"] * 1e6
    figures["icp_dn_ua"] = result.pump["dn"] * 1e6
    figures["pump_conductance_us"] = result.pump["conductance"] * 1e6
    figures["pump_capacitance_ff"] = result.pump["capacitance"] * 1e15
    figures["r1_kohm"] = params.r1_ohm / 1e3
    figures["c1_pf"] = params.c1_f * 1e12
    figures["c2_pf"] = params.c2_f * 1e12
    figures["r3_ohm"] = params.r3_ohm
    figures["c3_pf"] = params.c3_f * 1e12
    figures["ib_vco_ua"] = result.currents["ib_vco"] * 1e6
    figures["ib_div2_ua"] = result.currents["ib_div2"] * 1e6

    (folder / "model_params.json").write_text(json.dumps(
        {"params": params.to_dict(), "band": result.band, "preset_v": result.preset_v,
         "table": {str(b): {str(v): f for v, f in row.items()} for b, row in table.items()}},
        indent=1))
    return figures


SPECTRA_FILE = "phase_noise.csv"


def write_spectra(path, f, spectra):
    """Single-sideband phase noise at ck0 (dBc/Hz) of each source, one column each."""
    names = list(spectra)
    # ck0 runs at half the oscillator frequency, so its phase spectrum is a quarter
    columns = [10 * np.log10(spectra[name] / 4 / 2) for name in names]
    data = np.column_stack([f, *columns])
    np.savetxt(path, data, delimiter=",", header="frequency_hz," + ",".join(names), comments="",
               fmt="%.6e")


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase-domain model bench")
    args = parser.parse_args(argv)
    start = time.time()
    spice.NICE = spice.BACKGROUND
    try:
        if "SIGNOFF_VDD" not in os.environ:
            raise spice.SimError("SIGNOFF_VDD is not set; run the bench through signoff")
        vdd = float(os.environ["SIGNOFF_VDD"])
        spice.corner_name()
        figures = run(spice.workdir(), vdd, args)
    except (spice.SimError, edges.TraceError, pumpmeas.PumpError, ValueError, OSError) as error:
        log(f"model: {error}")
        return 1

    missing = [name for name, value in figures.items() if not math.isfinite(value)]
    if missing:
        log(f"model: no value for {', '.join(missing)}")
        return 1
    for name, value in figures.items():
        spice.figure(name, float(value))
    spice.report_time(start)
    return 0


if __name__ == "__main__":
    sys.exit(main())
