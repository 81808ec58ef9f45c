import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from farq import clockmeas, edges, spice

PERIOD = 500e-12
EDGE = 40e-12
SPACINGS = (88, 89, 91, 92)
DUTIES = (49, 51)
OFFSET_V = 0.010

# averages over two periods once the 300 ohm sources and the detector's buffers have settled
START = 1.6e-9
STOP = START + 2 * PERIOD

# KLU gives the same averages for about 15 % less CPU. The comparator's flip search keeps the
# default solver, because KLU moved its flip point at the duty common mode by 7 mV.
SOLVER = ".options klu"

FORCE_RANGE = 0.06
HALVINGS = 9


def log(message):
    print(message, file=sys.stderr, flush=True)


def supply():
    return float(os.environ.get("SIGNOFF_VDD") or 1.8)


def offset_copy():
    """The qdet subcircuit as qdet_offset, with OFFSET_V in series with the comparator's first input."""
    text = spice.corner_files()[1].read_text()
    match = re.search(r"(?ims)^\.subckt\s+qdet\s.*?^\.ends", text)
    if not match:
        raise spice.SimError("the cell netlist holds no subcircuit qdet")
    cell = re.sub(r"(?im)^\.subckt\s+qdet\s", ".subckt qdet_offset ", match.group(0))
    cell, count = re.subn(r"(?im)^(xmc1\s+\S+\s+)avgp(\s)", r"\1avgp_offset\2", cell)
    if count != 1:
        raise spice.SimError(f"expected one comparator device XMC1 on avgp in qdet, found {count}")
    return cell.replace("\n.ends", f"\nvoffset avgp_offset avgp {OFFSET_V}\n.ends", 1)


def sources(ck90_deg, ck180_deg, duty0, duty90):
    """Clock sources through 300 ohm into 50 fF, as a converter drives the detector."""
    lines = []
    for name, at, duty in (("ck0", 0, duty0), ("ck90", ck90_deg, duty90), ("ck180", ck180_deg, 50),
                           ("ck270", 270, 50)):
        delay = 100e-12 + at / 360 * PERIOD
        width = duty / 100 * PERIOD - EDGE
        lines += [f"v{name} s{name} 0 pulse(0 {{vdd}} {delay:.5g} {EDGE:.3g} {EDGE:.3g} {width:.5g} {PERIOD:.3g})",
                  f"r{name} s{name} {name} 300", f"c{name} {name} 0 50f"]
    return "\n".join(lines)


def cases():
    """(name, ck90 degrees, ck180 degrees, ck0 duty, ck90 duty, det_sel, expected det at a right null)."""
    result = []
    for spacing in SPACINGS:
        # the skewed spacing enters the first path (ck90 read) and then the second (ck180 read)
        result.append((f"ck90_{spacing}_first", spacing, 180, 50, 50, 5, int(spacing > 90)))
        result.append((f"ck90_{spacing}_second", spacing, 180, 50, 50, 6, int(spacing < 90)))
    for duty in DUTIES:
        result.append((f"duty_ck0_{duty}", 90, 180, duty, 50, 0, int(duty > 50)))
        result.append((f"duty_ck90_{duty}", 90, 180, 50, duty, 1, int(duty > 50)))
    return result


def average_deck(case, chop):
    name, ck90, ck180, duty0, duty90, select, _ = case
    bits = [select >> k & 1 for k in range(3)]
    body = f"""{SOLVER}
xdut ck0 ck90 ck180 ck270 sel0 sel1 sel2 chop clk en ib det vdd vss qdet
vsupply vdd 0 {{vdd}}
vground vss 0 0
ven en 0 {{vdd}}
iib vdd ib 1u
vclk clk 0 0
{sources(ck90, ck180, duty0, duty90)}
vsel0 sel0 0 {bits[0] * supply():.3f}
vsel1 sel1 0 {bits[1] * supply():.3f}
vsel2 sel2 0 {bits[2] * supply():.3f}
vchop chop 0 {chop * supply():.3f}
.control
set num_threads=1
tran 2p {STOP + 50e-12:.4g} 0 2p
meas tran gp avg v(xdut.gp) from={START:.4g} to={STOP:.4g}
meas tran gq avg v(xdut.gq) from={START:.4g} to={STOP:.4g}
meas tran clock0 avg v(ck0) from={START:.4g} to={STOP:.4g}
meas tran clock90 avg v(ck90) from={START:.4g} to={STOP:.4g}
let half = v(xdut.half)[0]
echo "gp = $&gp"
echo "gq = $&gq"
echo "clock0 = $&clock0"
echo "clock90 = $&clock90"
echo "half = $&half"
.endc
"""
    return spice.deck(f"* qdet bench, {name} at chop {chop}", body)


def path_inputs(case, chop):
    """Settled averages on the comparator's first and second inputs."""
    expect = ["gp", "gq", "clock0", "clock90", "half"]
    values = spice.run(f"qdet_{case[0]}_chop{chop}", average_deck(case, chop), expect)
    select = case[5]
    if select >= 4:
        return values["gp"], values["gq"]
    own = values["clock0"] if select == 0 else values["clock90"]
    return (own, values["half"]) if chop == 0 else (values["half"], own)


def flip_search(vdd):
    """Control lines that bisect the comparator's flip point at the skew and duty common modes."""
    lines = []
    for mode, common in (("skew", vdd / 4), ("duty", vdd / 2)):
        lines += [f"let low = {-FORCE_RANGE}", f"let high = {FORCE_RANGE}", "let step = 0",
                  f"while step < {HALVINGS}",
                  "let middle = (low + high) / 2",
                  f"let forcep = {common:.4f} + middle / 2", f"let forceq = {common:.4f} - middle / 2",
                  "alter vforcep dc = $&forcep", "alter vforceq dc = $&forceq",
                  "tran 50p 9.5n",
                  "meas tran decision find v(det) at=9.4n",
                  f"if decision > {vdd / 2:.3f}", "let high = middle", "else", "let low = middle", "end",
                  "let step = step + 1", "end",
                  "let flip = (low + high) / 2", f"echo flip_{mode} = $&flip"]
    return lines


def forced_detector(instance, subcircuit, vdd):
    """The detector with static clocks and its averaging nodes held by vforcep and vforceq."""
    return f"""{instance} ck0 ck90 ck180 ck270 sel0 sel1 sel2 chop clk en ib det vdd vss {subcircuit}
vsupply vdd 0 {{vdd}}
vground vss 0 0
ven en 0 {{vdd}}
iib vdd ib 1u
vck0 ck0 0 0
vck90 ck90 0 0
vck180 ck180 0 {{vdd}}
vck270 ck270 0 {{vdd}}
vsel0 sel0 0 {{vdd}}
vsel1 sel1 0 0
vsel2 sel2 0 {{vdd}}
vchop chop 0 0
vclk clk 0 pulse(0 {{vdd}} 1n 100p 100p 7.9n 16n)
vforcep forcep 0 {vdd / 4:.4f}
vforceq forceq 0 {vdd / 4:.4f}
rforcep forcep {instance}.avgp 10
rforceq forceq {instance}.avgq 10
"""


def flip_deck(subcircuit, extra):
    vdd = supply()
    control = [".control", "set num_threads=1", *flip_search(vdd), ".endc"]
    body = f"{extra}\n" + forced_detector("xdut", subcircuit, vdd)
    return spice.deck(f"* qdet bench, comparator flip of {subcircuit}", body + "\n".join(control))


def flips(subcircuit, extra=""):
    values = spice.run(f"qdet_flip_{subcircuit}", flip_deck(subcircuit, extra), ["flip_skew", "flip_duty"])
    for mode in ("skew", "duty"):
        if abs(values[f"flip_{mode}"]) > 0.95 * FORCE_RANGE:
            raise spice.SimError(f"{subcircuit}: comparator flip point at the end of the search range")
    return {"skew": values["flip_skew"], "duty": values["flip_duty"]}


def decision(inputs, flip, chop):
    first, second = inputs
    return int(first - second - flip > 0) ^ chop


def null(points, flip, chop):
    """Input (degrees or percent) at which the decision of one chop state flips, by a straight-line fit."""
    signals = np.array([signal for signal, _ in points])
    differences = np.array([first - second - flip for _, (first, second) in points])
    slope, intercept = np.polyfit(signals, differences, 1)
    if abs(slope) < 1e-4:
        raise spice.SimError(f"the detector's inputs do not follow the skew at chop {chop}")
    return -intercept / slope


def judge(name, averages, flip):
    """Wrong decisions in each chop state, chopped nulls and wrong decisions through chopping."""
    wrong = []
    chopped_wrong = []
    nulls = {}
    for kind, select, expected_sign in (("skew", 5, 1), ("duty0", 0, 1)):
        for chop in (0, 1):
            points = [(case[1] if kind == "skew" else case[3], averages[case[0], chop])
                      for case in cases() if case[5] == select]
            nulls[kind, chop] = null(points, flip["skew" if kind == "skew" else "duty"], chop)
    for case in cases():
        mode = "skew" if case[5] >= 4 else "duty"
        for chop in (0, 1):
            if decision(averages[case[0], chop], flip[mode], chop) != case[6]:
                wrong.append(f"{case[0]} chop {chop}")
    skew_null = (nulls["skew", 0] + nulls["skew", 1]) / 2
    duty_null = (nulls["duty0", 0] + nulls["duty0", 1]) / 2
    for spacing in SPACINGS:
        if int(spacing > skew_null) != int(spacing > 90):
            chopped_wrong.append(f"ck90 at {spacing}")
    for duty in DUTIES:
        if int(duty > duty_null) != int(duty > 50):
            chopped_wrong.append(f"ck0 at {duty} %")
    log(f"{name}: nulls {nulls[('skew', 0)]:.3f} and {nulls[('skew', 1)]:.3f} degrees, duty "
        f"{nulls[('duty0', 0)]:.3f} and {nulls[('duty0', 1)]:.3f} %; wrong {wrong or 'none'}, "
        f"wrong through chopping {chopped_wrong or 'none'}")
    return wrong, chopped_wrong, skew_null, duty_null, nulls


def main():
    start = time.time()
    spice.NICE = spice.BACKGROUND
    jobs = [(case, chop) for case in cases() for chop in (0, 1)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        plain_job = pool.submit(flips, "qdet")
        offset_job = pool.submit(flips, "qdet_offset", offset_copy())
        average_jobs = [pool.submit(path_inputs, case, chop) for case, chop in jobs]
        averages = {(case[0], chop): job.result() for (case, chop), job in zip(jobs, average_jobs)}
        plain = plain_job.result()
        offset = offset_job.result()

    wrong, _, skew_null, duty_null, nulls = judge("detector", averages, plain)
    _, chopped_wrong, offset_skew_null, offset_duty_null, _ = judge("10 mV offset copy", averages, offset)
    spice.figure("wrong_decisions", len(wrong))
    spice.figure("wrong_offset_chopped", len(chopped_wrong))
    spice.figure("null_deg", abs(skew_null - 90))
    spice.figure("null_offset_deg", abs(offset_skew_null - 90))
    spice.figure("null_chop0_deg", nulls["skew", 0] - 90)
    spice.figure("null_chop1_deg", nulls["skew", 1] - 90)
    spice.figure("duty_null_pct", abs(duty_null - 50))
    spice.figure("duty_null_offset_pct", abs(offset_duty_null - 50))
    spice.figure("flip_skew_mv", 1e3 * plain["skew"])
    spice.figure("flip_duty_mv", 1e3 * plain["duty"])
    spice.figure("flip_offset_skew_mv", 1e3 * offset["skew"])
    spice.report_time(start)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, edges.TraceError, clockmeas.ClockError, ValueError) as error:
        log(f"qdet bench: {error}")
        sys.exit(1)
