"""Lock transient figure from a finished loop run folder."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib
import numpy as np

from farq import edges, lock


def read_cycles(folder, name=lock.CYCLE_FILE):
    path = Path(folder) / name
    if not path.is_file():
        raise edges.TraceError(f"{path}: no cycle table; judge the run first")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise edges.TraceError(f"{path}: empty cycle table")
    try:
        return {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}
    except (TypeError, ValueError) as error:
        raise edges.TraceError(f"{path}: unreadable row ({error})") from None


RUNS = {
    "whole": (lock.CYCLE_FILE, lock.TRACE_FILE, lock.COLUMNS["vctrl"], "near lock"),
    "step": ("step_cycles.csv", lock.TRACE_FILE, lock.COLUMNS["vctrl"], "from the step"),
    "settle": ("settle_cycles.csv", "settle.dat", "v(vctrl)", "settling run"),
    "long": (lock.CYCLE_FILE, lock.TRACE_FILE, lock.COLUMNS["vctrl"], "from 200 ps"),
}
MODEL_FILE = "model_cycles.csv"


def lock_figure(folder, output, run="whole"):
    """Phase error per cycle and vctrl of one run; the whole-IP figure adds the cycles after
    the reference step and the model's response to them where the folder holds them."""
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    shown = [run]
    if run == "whole" and (folder / RUNS["step"][0]).is_file():
        shown.append("step")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5.0, 3.6), dpi=120)

    tables = [read_cycles(folder, RUNS[name][0]) for name in shown]
    # each part of a shared trace is drawn in the colour of the cycles that it holds
    bounds = [-np.inf] + [table["ref_edge_ns"][0] - 2.0 for table in tables[1:]] + [np.inf]
    for k, (name, cycles) in enumerate(zip(shown, tables)):
        _, trace_name, column, label = RUNS[name]
        raw = edges.read_wrdata(folder / trace_name, [column])
        line, = top.plot(cycles["ref_edge_ns"], cycles["phase_error_ps"], ".-", markersize=3,
                         linewidth=0.8, label=label)
        locked = cycles["locked"] > 0
        top.plot(cycles["ref_edge_ns"][locked], cycles["phase_error_ps"][locked], "o",
                 markersize=4, markerfacecolor="none", color=line.get_color())
        time = raw["time"] * 1e9
        part = (time >= bounds[k]) & (time <= bounds[k + 1])
        bottom.plot(time[part], raw[column][part], linewidth=0.6, color=line.get_color())

    if "step" in shown and (folder / MODEL_FILE).is_file():
        model = read_cycles(folder, MODEL_FILE)
        top.plot(model["ref_edge_ns"], model["model_ps"], "--", linewidth=0.8,
                 color="black", label="model")

    top.axhspan(-lock.PHASE_BOUND * 1e12, lock.PHASE_BOUND * 1e12, color="tab:green",
                alpha=0.12, linewidth=0)
    top.set_ylabel("phase error (ps)")
    top.grid(True, linewidth=0.3)
    top.legend(loc="upper right", fontsize=7)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(True, linewidth=0.3)

    figure.tight_layout()
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    plt.close(figure)
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the lock transient of a loop run folder")
    parser.add_argument("folder")
    parser.add_argument("--output", default="doc/img/lock_tt.png")
    parser.add_argument("--run", choices=sorted(RUNS), default="whole",
                        help="the whole-IP run, its cycles after the step alone or the settling run")
    args = parser.parse_args(argv)
    try:
        lock_figure(args.folder, args.output, args.run)
    except edges.TraceError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
