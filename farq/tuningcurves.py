"""Tuning curves of the eight bands, run on the corner files of a finished vco bench folder."""

import argparse
import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
import numpy as np

from farq import spice
from farq.benches import vco

VTUNES = tuple(round(0.4 + 0.1 * k, 2) for k in range(11))
CSV_NAME = "tuning_curves.csv"


def use_folder(folder):
    """Point the bench helpers at the header and cells of a vco bench run folder."""
    folder = Path(folder)
    for var, name in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        path = folder / name
        if not path.is_file():
            raise spice.SimError(f"{path}: missing; give a run folder of the vco bench")
        os.environ[var] = str(path)
    work = folder / "tuning"
    work.mkdir(exist_ok=True)
    os.environ["SIGNOFF_DIR"] = str(work)
    return work


def band_deck(band, references):
    control = []
    for index, vtune in enumerate(VTUNES):
        control += [f"alter vvt dc = {vtune}",
                    f"tran {vco.STEP} {vco.ns(vco.STOP)} {vco.ns(vco.SETTLE)} {vco.STEP}"]
        control += vco.frequency_lines(f"b{band}_{index}")
    return vco.oscillator_deck(f"band {band}", band, VTUNES[0], references, control,
                               title=f"* tuning curve of band {band}")


def sweep(references):
    """Frequency of every band at every point of VTUNES, as {band: array}."""
    def run_band(band):
        names = [f"f_b{band}_{index}" for index in range(len(VTUNES))]
        values = spice.run(f"tuning_band{band}", band_deck(band, references), names)
        return np.array([values[name] for name in names])

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(vco.BANDS, pool.map(run_band, vco.BANDS)))


def write_table(path, curves):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vtune_v"] + [f"band{band}_ghz" for band in curves])
        for index, vtune in enumerate(VTUNES):
            writer.writerow([f"{vtune:.2f}"] + [f"{curves[band][index] / 1e9:.5f}"
                                                 for band in curves])


def figure(curves, output, corner):
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plot, axes = plt.subplots(figsize=(5.0, 3.4), dpi=120)
    for band, frequencies in curves.items():
        axes.plot(VTUNES, frequencies / 1e9, ".-", markersize=3, linewidth=0.8,
                  label=f"band {band}")
    axes.axhspan(vco.SENSE_LOW / 1e9, vco.SENSE_HIGH / 1e9, color="tab:green", alpha=0.12,
                 linewidth=0)
    axes.axhline(vco.TARGET / 1e9, color="black", linewidth=0.6)
    axes.set_xlabel("vctrl (V), through the loop filter")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"oscillator bands at {corner}", fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2, loc="upper left")
    plot.tight_layout()
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    plot.savefig(output)
    plt.close(plot)
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description="tuning curves of the eight bands")
    parser.add_argument("folder", help="a run folder of the vco bench")
    parser.add_argument("--output", default="doc/img/tuning_tt.png")
    args = parser.parse_args(argv)
    try:
        work = use_folder(args.folder)
        curves = sweep(vco.reference_currents())
    except spice.SimError as error:
        print(f"tuning curves: {error}", file=sys.stderr)
        return 1
    write_table(work / CSV_NAME, curves)
    figure(curves, args.output, Path(args.folder).name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
