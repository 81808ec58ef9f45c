"""The whole trim on transistors: the path of the quad bench with the trim logic in Icarus, one long transient."""

import argparse
import subprocess
import sys
from pathlib import Path

from farq import clockmeas, edges, spice

PERIOD = 500e-12
STEP = 4e-12
PHASES = clockmeas.PHASES
OUTPUTS = (["sel0", "sel1", "sel2", "chop"]
           + [f"{kind}{index}_{bit}" for kind in "sd" for index in range(4) for bit in range(5)] + ["done"])


def deck(folder, stop, vdd):
    header, cells = folder / "header.spice", folder / "cells.spice"
    for path in (header, cells):
        if not path.is_file():
            raise spice.SimError(f"{path}: no such file; give the folder of a quad bench run")
    digital = " ".join(f"{name}_d" for name in OUTPUTS)
    analog = " ".join(OUTPUTS[:-1]) + " done"
    measures = []
    for name in OUTPUTS[4:]:
        measures += [f"meas tran {name}_end find v({name}) at={stop:.6g}", f"echo {name} = $&{name}_end"]
    title, body = spice.template(
        "quad_transient.sp", run=folder.name, tankcm=f"{vdd / 2:.3f}",
        path=(spice.ROOT / "benches" / "quad_path.sp").read_text(), supply=vdd, digital=digital, analog=analog,
        step=f"{STEP:.3g}", stop=f"{stop:.6g}", record=f"{stop - 2.2e-9:.6g}",
        phases=" ".join(f"v({name})" for name in PHASES), measures="\n".join(measures))
    lines = [title, f".include {header}", f".include {cells}"]
    lines += [f".include {spice.ROOT / p}" for p in ("build/xschem/div23.spice", "build/xschem/retime.spice")]
    return "\n".join([*lines, body, ".end"]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="a quad bench run folder (header.spice, cells.spice)")
    parser.add_argument("--stop", type=float, default=18e-6, help="length of the transient, s")
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args()

    work = args.folder.resolve() / "transient"
    work.mkdir(exist_ok=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(work / "trim_harness.vvp"),
                    str(spice.ROOT / "benches" / "trim_harness.sv"), str(spice.ROOT / "rtl" / "trim.sv")],
                   check=True)
    values = spice.run("quad_transient", deck(args.folder.resolve(), args.stop, args.vdd), OUTPUTS[4:], cwd=work)
    codes = {}
    for kind in "sd":
        for index in range(4):
            codes[kind, index] = sum((values[f"{kind}{index}_{bit}"] > args.vdd / 2) << bit for bit in range(5))
    traces = edges.read_wrdata(work / "quad_transient.txt", [f"v({name})" for name in PHASES])
    begin = traces["time"][0] + 0.2e-9
    measured = [clockmeas.window_edges(traces["time"], traces[f"v({name})"], args.vdd / 2, begin, PERIOD, 2)
                for name in PHASES]
    spacings = clockmeas.rising_spacings([rise for rise, _ in measured], PERIOD)
    print(f"done = {int(values['done'] > args.vdd / 2)}")
    for index, name in enumerate(PHASES):
        print(f"skew_code_{name} = {codes['s', index]}")
        print(f"duty_code_{name} = {codes['d', index]}")
    print(f"spacing_error_deg = {max(abs(s - 90) for s in spacings):.4g}")
    print(f"duty_error_pct = {max(abs(d - 0.5) * 100 for _, d in measured):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, edges.TraceError, clockmeas.ClockError, subprocess.CalledProcessError) as error:
        print(f"quad transient: {error}", file=sys.stderr)
        sys.exit(1)
