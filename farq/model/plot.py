"""Phase noise at ck0 by source, from a model bench run folder."""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

LABELS = {
    "vco": "oscillator",
    "pump": "pump",
    "filter": "filter resistors",
    "reference_path": "reference input flop",
    "feedback_div2": "divide-by-2 into the retimer",
    "feedback_retimer": "retimer, output and clock",
    "feedback_converter": "fb converter",
    "feedback_flop": "fb flop",
    "output_path": "divide-by-2 and output converter",
    "reference": "reference source (-150 dBc/Hz, apart)",
    "supply": "supply pushing at 100 nV/rtHz (apart)",
}
APART = ("reference", "supply")


def read_spectra(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no phase noise table; run the model bench first")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("frequency_hz,"):
        raise ValueError(f"{path}: no header line")
    names = lines[0].split(",")[1:]
    try:
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable row ({error})") from None
    if data.shape[1] != len(names) + 1 or len(data) < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: {data.shape[1]} columns under {len(names) + 1} names")
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(names)}


def phase_noise_figure(table, output, title):
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f, spectra = read_spectra(table)
    keep = (f >= 1e3) & (f <= 1e9)
    figure, axis = plt.subplots(figsize=(8, 5))
    inside = [name for name in spectra if name not in APART]
    total = 10 * np.log10(sum(10 ** (spectra[name] / 10) for name in inside))
    axis.semilogx(f[keep], total[keep], color="black", linewidth=2, label="sum of the row's sources")
    for name, values in spectra.items():
        style = "--" if name in APART else "-"
        axis.semilogx(f[keep], values[keep], style, label=LABELS.get(name, name))
    axis.axvspan(1e4, 1e8, color="0.92", zorder=0)
    axis.set_xlabel("offset from 2.0 GHz (Hz)")
    axis.set_ylabel("L(f) at ck0 (dBc/Hz), estimate")
    axis.set_ylim(-190, -70)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="lower left")
    axis.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase noise by source at ck0")
    parser.add_argument("folder", help="model bench run folder")
    parser.add_argument("--output", required=True)
    parser.add_argument("--title", default="model bench, tt_27c_1v80, schematic: phase noise "
                                           "estimate by source (10 kHz to 100 MHz shaded)")
    args = parser.parse_args(argv)
    try:
        phase_noise_figure(Path(args.folder) / "phase_noise.csv", args.output, args.title)
    except (ValueError, OSError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
