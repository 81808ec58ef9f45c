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

FORCE_RANGE = 0.06
HALVINGS = 9
# the forced detector and its flip search, which the quad bench's comparator deck shares
FORCED = ("qdet_forced.sp",)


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


def clock_fields(ck90_deg, ck180_deg, duty0, duty90):
    """Delay and width of each clock source, as a converter drives the detector."""
    fields = {"edge": f"{EDGE:.3g}", "period": f"{PERIOD:.3g}"}
    for name, at, duty in (("ck0", 0, duty0), ("ck90", ck90_deg, duty90), ("ck180", ck180_deg, 50),
                           ("ck270", 270, 50)):
        fields[f"{name}_delay"] = f"{100e-12 + at / 360 * PERIOD:.5g}"
        fields[f"{name}_width"] = f"{duty / 100 * PERIOD - EDGE:.5g}"
    return fields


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


def clock_pulse(delay, width):
    return f"0 {supply():.3f} {delay} {EDGE:.3g} {EDGE:.3g} {width} {PERIOD:.3g}"


def average_lines(case, chop):
    """The control lines that set one case and chop state, run it and print its averages."""
    name, ck90, ck180, duty0, duty90, select, _ = case
    vdd = supply()
    fields = clock_fields(ck90, ck180, duty0, duty90)
    lines = [f"alter @v{clock}[pulse] = [ {clock_pulse(fields[f'{clock}_delay'], fields[f'{clock}_width'])} ]"
             for clock in ("ck0", "ck90", "ck180", "ck270")]
    lines += [f"alter vsel{k} dc = {(select >> k & 1) * vdd:.3f}" for k in range(3)]
    lines += [f"alter vchop dc = {chop * vdd:.3f}", f"tran 2p {STOP + 50e-12:.4g} 0 2p"]
    for key, vector in (("gp", "v(xdut.gp)"), ("gq", "v(xdut.gq)"), ("clock0", "v(ck0)"), ("clock90", "v(ck90)")):
        lines.append(f"meas tran {key} avg {vector} from={START:.4g} to={STOP:.4g}")
    lines.append("let half = v(xdut.half)[0]")
    tag = f"{name}_chop{chop}"
    lines += [f'echo "{tag}_{key} = $&{key}"' for key in ("gp", "gq", "clock0", "clock90", "half")]
    lines.append("destroy all")
    return lines


def averages_deck(runs):
    cases = "\n".join(line for case, chop in runs for line in average_lines(case, chop))
    return spice.bench_deck("qdet_average.sp", runs=", ".join(f"{case[0]} at chop {chop}" for case, chop in runs),
                            edge=f"{EDGE:.3g}", period=f"{PERIOD:.3g}", cases=cases)


def average_deck(case, chop):
    return averages_deck([(case, chop)])


def inputs(case, chop, values):
    """Settled averages on the comparator's first and second inputs."""
    tag = f"{case[0]}_chop{chop}"
    select = case[5]
    if select >= 4:
        return values[f"{tag}_gp"], values[f"{tag}_gq"]
    own = values[f"{tag}_clock0"] if select == 0 else values[f"{tag}_clock90"]
    half = values[f"{tag}_half"]
    return (own, half) if chop == 0 else (half, own)


def run_averages(name, runs):
    expect = [f"{case[0]}_chop{chop}_{key}" for case, chop in runs
              for key in ("gp", "gq", "clock0", "clock90", "half")]
    values = spice.run(name, averages_deck(runs), expect)
    return {(case[0], chop): inputs(case, chop, values) for case, chop in runs}


def path_inputs(case, chop):
    return run_averages(f"qdet_{case[0]}_chop{chop}", [(case, chop)])[case[0], chop]


def forced(instance, vdd):
    """Fields of the forced detector and its flip search at the skew and duty common modes."""
    return {"instance": instance, "range": FORCE_RANGE, "halvings": HALVINGS, "skew_common": f"{vdd / 4:.4f}",
            "duty_common": f"{vdd / 2:.4f}", "threshold": f"{vdd / 2:.3f}"}


def flip_deck(subcircuit, copy):
    return spice.bench_deck("qdet_comparator.sp", parts=FORCED, subcircuit=subcircuit, copy=copy,
                            **forced("xdut", supply()))


def flips(subcircuit, copy=""):
    values = spice.run(f"qdet_flip_{subcircuit}", flip_deck(subcircuit, copy), ["flip_skew", "flip_duty"])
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
    # one deck a chop state, since reading the PDK costs about as much as a case's run
    with ThreadPoolExecutor(max_workers=spice.parallel_runs()) as pool:
        average_jobs = [pool.submit(run_averages, f"qdet_averages_chop{chop}", [(case, chop) for case in cases()])
                        for chop in (0, 1)]
        plain_job = pool.submit(flips, "qdet")
        offset_job = pool.submit(flips, "qdet_offset", offset_copy())
        averages = {}
        for job in average_jobs:
            averages.update(job.result())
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
