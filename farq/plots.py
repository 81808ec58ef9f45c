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
    "whole": (lock.CYCLE_FILE, lock.TRACE_FILE, lock.COLUMNS["vctrl"]),
    "settle": ("settle_cycles.csv", "settle.dat", "v(vctrl)"),
}


def lock_figure(folder, output, run="whole"):
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cycle_name, trace_name, column = RUNS[run]
    cycles = read_cycles(folder, cycle_name)
    raw = edges.read_wrdata(Path(folder) / trace_name, [column])
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5.0, 3.6), dpi=120)

    top.plot(cycles["ref_edge_ns"], cycles["phase_error_ps"], ".-", markersize=3, linewidth=0.8)
    locked = cycles["locked"] > 0
    top.plot(cycles["ref_edge_ns"][locked], cycles["phase_error_ps"][locked], ".", markersize=3,
             color="tab:green", label="locked")
    top.set_ylabel("phase error (ps)")
    top.grid(True, linewidth=0.3)
    top.legend(loc="upper right", fontsize=7)

    bottom.plot(raw["time"] * 1e9, raw[column], linewidth=0.6)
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
                        help="the whole-IP run or the settling run of a split loop bench")
    args = parser.parse_args(argv)
    try:
        lock_figure(args.folder, args.output, args.run)
    except edges.TraceError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
