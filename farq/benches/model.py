"""Model bench: block characterisation at the corner, then the phase-domain model."""

import argparse
import json
import math
import os
import sys
import time

import numpy as np

from farq import edges, pumpmeas, spice
from farq.model import blocks, coldstart, cycles, loop


def log(message):
    print(message, file=sys.stderr, flush=True)


def spur_dbc(params, response, tone_a):
    """Reference sideband from the pump's 250 MHz current at lock through Z(s) and Kvco.

    Narrowband FM: a ripple of peak amplitude V at f_ref gives sidebands of
    Kvco V / (2 f_ref) against the carrier (Razavi, Design of Analog CMOS Integrated Circuits, section 15.3.1, PFD/CP Nonidealities).
    """
    ripple = abs(complex(response(params.f_ref_hz))) * tone_a
    return pumpmeas.spur_dbc(params.kvco_hz_per_v, ripple, params.f_ref_hz), ripple


def run(folder, vdd, args):
    figures = {}
    result = blocks.characterise(vdd, folder)
    params = result.params

    bandwidth, margin = loop.crossover(params, result.response)
    element_bandwidth, element_margin = loop.crossover(params)
    figures["bandwidth_mhz"] = bandwidth / 1e6
    figures["phase_margin_deg"] = margin
    figures["bandwidth_elements_mhz"] = element_bandwidth / 1e6
    figures["phase_margin_elements_deg"] = element_margin
    figures["filter_fit_error_pct"] = result.fit_error * 100

    spur, ripple = spur_dbc(params, result.response, result.pump["tone"])
    figures["spur_dbc"] = spur
    figures["ripple_uv"] = ripple * 1e6

    start = coldstart.cold_start(params, cycles.table_tuning(result.table))
    figures["lock_time_us"] = start.lock_time_s * 1e6
    figures["lock_band"] = start.band
    figures["lock_vctrl_v"] = start.vctrl_v
    log("band search: " + ", ".join(f"band {band} counts {count}" for band, count in start.searched)
        + f"; acquisition counts {start.acquire_counts}")

    figures["icp_ua"] = params.icp_a * 1e6
    figures["kvco_mhz_v"] = params.kvco_hz_per_v / 1e6
    figures["cvtune_ff"] = params.c_vtune_f * 1e15
    figures["vtune_lock_v"] = params.vtune_lock_v
    figures["band"] = result.band
    figures["static_offset_ps"] = result.pump["offset"] * 1e12
    figures["r1_kohm"] = params.r1_ohm / 1e3
    figures["c1_pf"] = params.c1_f * 1e12
    figures["c2_pf"] = params.c2_f * 1e12
    figures["r3_ohm"] = params.r3_ohm
    figures["c3_pf"] = params.c3_f * 1e12
    figures["ib_vco_ua"] = result.currents["ib_vco"] * 1e6
    figures["ib_div2_ua"] = result.currents["ib_div2"] * 1e6

    (folder / "model_params.json").write_text(json.dumps(
        {"params": params.to_dict(), "band": result.band, "preset_v": result.preset_v,
         "table": {str(b): {str(v): f for v, f in row.items()} for b, row in result.table.items()}},
        indent=1))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase-domain model bench")
    args = parser.parse_args(argv)
    start = time.time()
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
    spice.figure("wall_s", time.time() - start)
    return 0


if __name__ == "__main__":
    sys.exit(main())
