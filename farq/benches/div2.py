import sys
import time

from farq import biascopy, divcount, edges, netlist, sensitivity, spice
from farq.benches import divider

BIAS_NETLIST = spice.ROOT / "build" / "xschem" / "bias.spice"
DRIVES = (0.01, 0.4)
STEPS = 6

# input capacitance of one clock pin of each load at 2 GHz, driven by the divide-by-2 as in the IP
LOADS = {"mmd": 9.92e-15, "mmd_twin": 6.02e-15, "retime": 9.86e-15, "retime_twin": 5.92e-15, "c2c": 13.82e-15}
LOADS_RUN = "the divider bench's input run (divider_inputs), run alone through signoff sim at tt_27c_1v80 on commit 7ce8c0d"

# the bias cell's ib_div2 into the div2 cell
BIAS_IB = {"tt_27c_1v80": 20.02e-6, "ss_125c_1v71": 16.14e-6, "ff_m40c_1v89": 24.95e-6}
BIAS_RUN = ("the divider bench's first self-oscillation run (divider_fosc0), run alone through signoff sim"
            " at each corner on commit 7ce8c0d")


def log(message):
    print(message, file=sys.stderr, flush=True)


def law():
    if not BIAS_NETLIST.is_file():
        raise spice.SimError(f"{BIAS_NETLIST} is missing; run make netlists")
    return biascopy.law(BIAS_NETLIST.read_text())


def deck(run, analysis, branch, fin=divider.F_VCO, amp=0.0):
    params = {"fraction": f"{branch.fraction:.6g}", "tankcm": f"{divider.supply() / 2:.3f}",
              "fin": f"{fin:.6g}", "amp": f"{amp:.6g}"}
    params |= {f"c_{load}": f"{farads:.4g}" for load, farads in LOADS.items()}
    return spice.bench_deck("div2.sp", [], params, run=run, copy="\n".join(branch.cards("copy")),
                            analysis="\n".join(analysis))


def reference(branch):
    """The current into ib at the operating point."""
    analysis = ["op", "let copy = i(vmeter_ib)", "echo ib_copy = $&copy"]
    return spice.run("div2_reference", deck("tail reference", analysis, branch), ["ib_copy"])["ib_copy"]


def divides(branch, fin, amp, tag):
    stop = 0.5e-9 + 12 / fin
    step = 1 / (50 * fin)
    trace = f"div2_sense_{tag}.txt"
    vectors = "v(inp) v(inn) v(ip) v(in)"
    analysis = [f"save {vectors}", f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                "set wr_singlescale", "set wr_vecnames", f"wrdata {trace} {vectors}"]
    spice.run(f"div2_sense_{tag}", deck(f"sensitivity {tag}", analysis, branch, fin, amp), [])
    return divider.judged(trace, amp)


def least_swing(branch, fin):
    tag = f"{fin / 1e9:.2f}".replace(".", "g")
    names = iter(["top", *range(STEPS)])

    def trial(drive):
        passed, swing = divides(branch, fin, drive, f"{tag}_{next(names)}")
        log(f"{fin / 1e9:.2f} GHz, drive {drive * 1e3:.1f} mV a side, {swing * 1e3:.1f} mV at the pins:"
            f" {'divides' if passed else 'fails'}")
        return passed, swing

    return sensitivity.least_drive(trial, *DRIVES, STEPS)[1]


def main():
    start = time.time()
    corner = spice.corner_name()
    branch = law()
    log(f"tail reference: {branch.fraction:.4f} vdd across {branch.squares:.1f} squares of"
        f" {', '.join(one.model for one in branch.string)}")
    spice.figure("ib_copy_ua", 1e6 * reference(branch))
    if corner in BIAS_IB:
        spice.figure("ib_bias_ua", 1e6 * BIAS_IB[corner])
        log(f"ib_bias_ua: the bias cell's ib_div2 from {BIAS_RUN}")
    else:
        log(f"no divider bench run gives the bias cell's ib_div2 at {corner}")

    log(f"load capacitances from {LOADS_RUN}")
    for load, farads in LOADS.items():
        spice.figure(f"load_{load}_ff", 1e15 * farads)

    least = {fin: least_swing(branch, fin) for fin in divider.SENSE_FREQUENCIES}
    for fin, swing in least.items():
        spice.figure(f"least_swing_{fin / 1e9:.2f}ghz_mv".replace(".", "p"), 1e3 * swing)
    worst_frequency, worst_swing = sensitivity.worst(least)
    log(f"the larger least swing is at {worst_frequency / 1e9:.2f} GHz")
    spice.figure("least_swing_mv", 1e3 * worst_swing)
    spice.figure("wall_s", time.time() - start)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, divcount.CountError, edges.TraceError, netlist.NetlistError,
            sensitivity.SensitivityError) as error:
        log(f"div2 bench: {error}")
        sys.exit(1)
