"""Command bench of the LC oscillator and its coil."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from farq import spice, tuning

BANDS = range(8)
VTUNES = (0.5, 0.9, 1.3)
TARGET = 4.0e9
STEP = "4.4p"

# The varactor gates are ac coupled and biased through about 9 ns of RC. Every run
# waits 28 ns, so the gate bias has settled to well under a count before measuring.
SETTLE = 28e-9
STOP = 40e-9

# SkyWater SKY130 PDK documentation, "Device Details", 1.8V NMOS FET and 1.8V PMOS FET,
# operating voltages where the SPICE models are valid: |VDS| and |VGS| up to 1.95 V.
RATING_V = 1.95

# The divide-by-2 input stands here as its coupling capacitor into 20 fF of gate per
# side, biased through 20 kohm, so the oscillator is measured without the divider cell.
LOAD = """
ckp tp loadp 100f
ckn tn loadn 100f
cgp loadp vss 20f
cgn loadn vss 20f
rbp loadp vmid 20k
rbn loadn vmid 20k
vmid vmid 0 {vdd/2}
"""

# A differential charge kick starts the oscillation. Forcing tp and tn with .ic
# would leave charge on the varactor coupling capacitors and pull the gate bias.
KICK = "ikick tn tp pulse(0 5m 10p 10p 10p 50p 1)"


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


def reference_current(temp=None):
    """The current the bias cell sources into the vco's ib pin, or 20 uA without the cell.

    The transient runs take it from a bench source of that value, because the
    bias cell in every run would triple the bench's time for no change in
    frequency.
    """
    if not has_bias_cell():
        return 20e-6
    outputs = ["ib_cp", "ib_out", "ib_div2", "ib_mmd1", "ib_mmd2", "ib_mmd3", "ib_ret",
               "ib_c2c0", "ib_c2c1", "ib_c2c2", "ib_c2c3", "ib_c2cfb", "ib_qdet"]
    lines = [
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "ven en 0 {vdd}",
        "vvt vtune 0 {vdd/2}",
        f"xbias en {' '.join(outputs)} vdd vss bias",
        *(f"vsink_{name} {name} 0 {{vdd/2}}" for name in outputs if name != "ib_out"),
        "vib ib_out ib 0",
        "xvco vtune vss vss vss en ib tp tn ct vdd vss vco",
        "xcoil tp tn ct vss coil",
        f".temp {temp}" if temp is not None else "",
        ".control", "set num_threads=1", "op", "let ibias = i(vib)", "echo ibias = $&ibias", ".endc",
    ]
    name = "vco_bias" if temp is None else f"vco_bias_{temp}"
    deck = spice.deck("* vco bench, reference current from the bias cell", "\n".join(lines),
                      includes=["netlist/coil.spice"])
    return spice.run(name, deck, ["ibias"])["ibias"]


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


def circuit(band, vtune, vdd, reference, source=""):
    bits = [(band >> k) & 1 for k in range(3)]
    return "\n".join([
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "ven en 0 {vdd}",
        *(f"vb{k} b{k} 0 {bit * vdd}" for k, bit in enumerate(bits)),
        source or f"vvt vtune 0 {vtune}",
        f"iib vdd ib {reference:.4g}",
        "vsupply vdd vdd_vco 0",
        "xvco vtune b0 b1 b2 en ib tp tn ct vdd_vco vss vco",
        "xcoil tp tn ct vss coil",
        LOAD,
        KICK,
    ])


def band_deck(band, vdd, reference, pairs):
    control = [".control", "set num_threads=1"]
    for index, vtune in enumerate(VTUNES):
        tag = f"b{band}_{index}"
        control += [f"alter vvt dc = {vtune}", f"tran {STEP} {ns(STOP)} {ns(SETTLE)} {STEP}"]
        control += frequency_lines(tag)
        control += [f"let swing_{tag} = vecmax(v(tp) - v(tn))", f"echo swing_{tag} = $&swing_{tag}"]
        control += stress_lines(pairs, tag)
    control += [".endc"]
    body = circuit(band, VTUNES[1], vdd, reference) + "\n" + "\n".join(control)
    return spice.deck(f"* vco bench, band {band}", body, includes=["netlist/coil.spice"])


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
        ".control", "set num_threads=1",
        f"tran {STEP} {ns(end)} {ns(end - 10e-9)} {STEP}",
        f"meas tran tc when v(tp)=v(tn) rise=1 td={ns(end - 10e-9)}",
        f"meas tran td when v(tp)=v(tn) rise=33 td={ns(end - 10e-9)}",
        "meas tran ivt avg i(vvt) from=tc to=td",
        "echo ivt = $&ivt",
        ".endc",
    ]
    body = circuit(band, low, vdd, reference, source=source) + "\n" + "\n".join(control)
    return spice.deck(f"* vco bench, band {band} near vdd/2, ramp {ramp} V", body,
                      includes=["netlist/coil.spice"])


def gain_deck(band, vdd, reference):
    """The same band at vdd/2 and 50 mV either side, each from its own operating point."""
    control = [".control", "set num_threads=1"]
    for tag, offset in (("minus", -0.05), ("hold", 0), ("plus", 0.05)):
        control += [f"alter vvt dc = {vdd / 2 + offset:.4f}", f"tran {STEP} {ns(STOP)} {ns(SETTLE)} {STEP}"]
        control += frequency_lines(tag)
        if tag == "hold":
            control += ["meas tran idd avg i(vsupply) from=ta_hold to=tb_hold",
                        "echo current = $&idd",
                        "let vdiff = v(tp) - v(tn)",
                        "meas tran swing max vdiff from=ta_hold to=tb_hold",
                        "echo swing = $&swing"]
    control += [".endc"]
    body = circuit(band, vdd / 2, vdd, reference) + "\n" + "\n".join(control)
    return spice.deck(f"* vco bench, band {band} around vdd/2", body, includes=["netlist/coil.spice"])


def drift_deck(band, vdd, temp):
    reference = reference_current(temp)
    control = [".control", "set num_threads=1", f"tran {STEP} {ns(STOP)} {ns(SETTLE)} {STEP}",
               *frequency_lines("temp"), ".endc"]
    body = circuit(band, vdd / 2, vdd, reference) + f"\n.temp {temp}\n" + "\n".join(control)
    return spice.deck(f"* vco bench, band {band} at {temp} C", body, includes=["netlist/coil.spice"])


def main():
    vdd = supply()
    pairs = device_pairs()
    reference = reference_current()

    def run_band(band):
        expect = [f"{kind}_b{band}_{index}" for kind in ("f", "swing", "mos", "mosat", "passive", "passiveat")
                  for index in range(len(VTUNES))]
        return spice.run(f"vco_band{band}", band_deck(band, vdd, reference, pairs), expect)

    # two ngspice runs at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(run_band, BANDS))
    values = {key: value for result in results for key, value in result.items()}
    table = tuning.table_from_values(values, BANDS, VTUNES)
    summary = tuning.summarize(table)

    hold = vdd / 2
    ramp = 0.1
    band = tuning.nearest_band(table, TARGET, hold)
    jobs = [("vco_flat", ramp_deck(band, vdd, reference, 0), ["ivt"]),
            ("vco_ramp", ramp_deck(band, vdd, reference, ramp), ["ivt"]),
            ("vco_gain", gain_deck(band, vdd, reference), ["f_minus", "f_hold", "f_plus", "current", "swing"]),
            ("vco_hot", drift_deck(band, vdd, 125), ["f_temp"]),
            ("vco_cold", drift_deck(band, vdd, -40), ["f_temp"])]
    with ThreadPoolExecutor(max_workers=2) as pool:
        flat_run, ramp_run, gain_run, hot, cold = pool.map(lambda job: spice.run(*job), jobs)
    for name, temp in (("vco_hot", 125), ("vco_cold", -40)):
        log = (spice.workdir() / f"{name}.log").read_text()
        if f"TEMP = {float(temp):f}" not in log:
            raise spice.SimError(f"{name} did not run at {temp} C; see its log")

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
    spice.figure("current_ma", gain_run["current"] * 1e3)
    spice.figure("ib_ua", reference * 1e6)
    spice.figure("drift_mhz", (hot["f_temp"] - cold["f_temp"]) / 1e6)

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
    if worst > RATING_V:
        print(f"{device} exceeds the {RATING_V} V rating of the kit's 1.8 V devices", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
