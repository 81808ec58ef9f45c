"""Band tables and oscillator figures from the vco bench, kept as test cases with the run that made them.

    python3 -m farq.bandtables LOG --corner CORNER --commit SHA --output FILE

LOG is the vco bench's command.log from `signoff sim signoff/farq.toml vco --corner CORNER`.
"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from farq import tuning

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "farq.limits.toml"
FIGURE = re.compile(r"^\s*f_b(\d+)_v(\d+)p(\d+)_ghz\s*=\s*(\S+)\s*$")
RUN_KEYS = ("bench", "corner", "commit", "command", "vdd_v")
# loop parameter: (bench figure, scale)
OSCILLATOR = {"kvco_hz_per_v": ("kvco_mhz_v", 1e6), "c_vtune_f": ("cvtune_ff", 1e-15)}


def corner_supply(corner, limits=LIMITS):
    corners = tomllib.loads(Path(limits).read_text()).get("corner", [])
    for entry in corners:
        if entry.get("name") == corner:
            return float(entry["vdd"])
    raise ValueError(f"unknown corner {corner!r}; {limits} names {[c.get('name') for c in corners]}")


def parse_figures(text):
    """{band: {vtune: Hz}} from the f_bB_vVpV_ghz lines of a vco bench log."""
    table = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        band = int(match.group(1))
        vtune = float(f"{match.group(2)}.{match.group(3)}")
        try:
            value = float(match.group(4))
        except ValueError:
            raise ValueError(f"unreadable frequency in line {line.strip()!r}") from None
        if vtune in table.get(band, {}):
            raise ValueError(f"band {band} at {vtune} V appears twice")
        table.setdefault(band, {})[vtune] = value * 1e9
    if not table:
        raise ValueError("no f_bB_vVpV_ghz figure found; is this a vco bench log?")
    return tuning.check_table(table)


def parse_oscillator(text):
    """The oscillator's gain and vtune capacitance near vdd/2, as loop parameters."""
    values = {}
    for name, (figure, scale) in OSCILLATOR.items():
        found = re.findall(rf"^\s*{figure}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"expected one {figure} figure in the log, found {len(found)}")
        value = float(found[0]) * scale
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{figure} is {found[0]}")
        values[name] = value
    return values


def render(table, run, oscillator):
    lines = ["# Written by python3 -m farq.bandtables from the vco bench run named below; do not edit.",
             "[run]"]
    for key in RUN_KEYS:
        value = run[key]
        lines.append(f"{key} = {value!r}".replace("'", '"') if isinstance(value, str) else f"{key} = {value}")
    lines += ["", "[oscillator]"]
    lines += [f"{name} = {oscillator[name]:.6e}" for name in OSCILLATOR]
    for band, row in table.items():
        lines += ["", f"[bands.{band}]"]
        lines += [f'"{vtune:.1f}" = {freq:.6e}' for vtune, freq in row.items()]
    return "\n".join(lines) + "\n"


def load(path):
    """(run, table, oscillator) from a band table case file; ValueError on anything missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"band table {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"band table {path} is not valid TOML: {error}") from None
    run = data.get("run")
    if not isinstance(run, dict) or any(key not in run for key in RUN_KEYS):
        raise ValueError(f"band table {path} must name its run: {', '.join(RUN_KEYS)}")
    if not math.isfinite(float(run["vdd_v"])) or float(run["vdd_v"]) <= 0:
        raise ValueError(f"band table {path} has supply {run['vdd_v']}")
    bands = data.get("bands")
    if not isinstance(bands, dict):
        raise ValueError(f"band table {path} has no [bands]")
    try:
        table = {int(band): {float(vtune): freq for vtune, freq in row.items()} for band, row in bands.items()}
    except (TypeError, ValueError, AttributeError) as error:
        raise ValueError(f"band table {path} is garbled: {error}") from None
    oscillator = data.get("oscillator")
    if not isinstance(oscillator, dict) or sorted(oscillator) != sorted(OSCILLATOR):
        raise ValueError(f"band table {path} must give {', '.join(OSCILLATOR)} in [oscillator]")
    for name, value in oscillator.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise ValueError(f"band table {path} has {name} = {value!r}")
    return run, tuning.check_table(table), oscillator


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("log", type=Path)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--output", type=Path, required=True)
    args = parser.parse_args(argv)
    if not re.fullmatch(r"[0-9a-f]{40}", args.commit):
        parser.error(f"commit must be a full 40-digit hash, got {args.commit!r}")
    try:
        vdd = corner_supply(args.corner)
        text = args.log.read_text()
        table = parse_figures(text)
        oscillator = parse_oscillator(text)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    run = {"bench": "vco", "corner": args.corner, "commit": args.commit,
           "command": f"signoff sim signoff/farq.toml vco --corner {args.corner}", "vdd_v": vdd}
    args.output.write_text(render(table, run, oscillator))
    return 0


if __name__ == "__main__":
    sys.exit(main())
