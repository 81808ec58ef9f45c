"""ngspice's own accounting of the decks that a sign-off run wrote, each run again alone."""

import argparse
import csv
import fnmatch
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from farq import spice

# one folder of each kind of run: the pump's static runs and the quad samples are alike
RUNS = ("*/tt_27c_1v80", "pump/tt_27c_1v80_vctrl_0.9", "quad/tt_27c_1v80_sample_1")
COLUMNS = ("bench", "run", "deck", "cpu_s", "wall_s", "equations", "timepoints", "rejected",
           "iterations", "analysis_s", "load_s")


def decks(spec, patterns):
    """(bench, run folder, deck) of every deck in the run folders that patterns name."""
    found = []
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        name = f"{folder.parent.name}/{folder.name}"
        if any(fnmatch.fnmatchcase(name, pattern) for pattern in patterns):
            found += [(folder.parent.name, folder.name, deck) for deck in sorted(folder.glob("*.sp"))]
    if not found:
        raise SystemExit(f"profile: no deck under {spec} in {', '.join(patterns)}")
    return found


def rerun(bench, run, deck, scratch, init):
    """The deck again in a folder of its own, with 'rusage all' last; its CPU and accounting."""
    folder = scratch / bench / run
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / deck.name
    path.write_text(spice.accounted(deck.read_text()))
    log = path.with_suffix(".log")
    start = time.time()
    with open(log, "w") as output:
        proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, env={**os.environ, "SPICE_USERINIT_DIR": str(init)})
        _, status, usage = os.wait4(proc.pid, 0)
    counts = spice.accounting(log.read_text(errors="replace"))
    if os.waitstatus_to_exitcode(status) != 0 or "equations" not in counts:
        raise SystemExit(f"profile: {path} failed or printed no accounting; see {log}")
    return {"bench": bench, "run": run, "deck": deck.stem, "cpu_s": usage.ru_utime + usage.ru_stime,
            "wall_s": time.time() - start, **counts}


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the decks of a sign-off run again, with ngspice's accounting")
    parser.add_argument("spec", type=Path, help="the spec folder of a sign-off run, such as build/signoff/farq/spec")
    parser.add_argument("--runs", nargs="+", default=RUNS, help="BENCH/RUN patterns of the run folders to take")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--scratch", type=Path, default=Path("build/profile"))
    parser.add_argument("--output", type=Path, required=True, help="CSV, one row a deck")
    args = parser.parse_args(argv)
    init = args.spec.parent / "spice"
    if not (init / ".spiceinit").is_file():
        raise SystemExit(f"profile: {init}/.spiceinit is missing; the decks need signoff's")

    todo = decks(args.spec, args.runs)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        rows = list(pool.map(lambda item: rerun(*item, args.scratch, init.resolve()), todo))

    args.output.parent.mkdir(parents=True, exist_ok=True)
    with args.output.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS, restval="")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4g}" if isinstance(value, float) else value)
                             for key, value in row.items()})
    for row in rows:
        print(spice.describe(f"{row['bench']}/{row['run']}/{row['deck']}", row["wall_s"], row["cpu_s"], row))
    print(f"{len(rows)} decks, {sum(row['cpu_s'] for row in rows):.0f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
