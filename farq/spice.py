"""Running ngspice decks for the command benches."""

import math
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
BENCHES = ROOT / "benches"
FIELD = re.compile(r"\{(\w+)\}")
SECTION = re.compile(r"\*\* \{(\w+)\}")
# parameters that every corner header defines
HEADER_PARAMETERS = ("vdd",)
FAILED = re.compile(r"error|failed|aborted|singular|timestep too small|not found|no such", re.I)
# ngspice's own accounting, which 'rusage all' prints after the analyses
ACCOUNTING = {
    "equations": "Circuit Equations",
    "timepoints": "Transient timepoints",
    "rejected": "Rejected timepoints",
    "iterations": "Transient iterations",
    "analysis_s": "Total analysis time (seconds)",
    "load_s": "Transient load time",
}
ACCOUNTING_LINE = re.compile(r"^(%s) = ([-+0-9.eE]+)\s*$" % "|".join(re.escape(v) for v in ACCOUNTING.values()))


class SimError(RuntimeError):
    pass


def corner_files():
    """Model header and cell netlist that signoff hands to a command bench."""
    paths = []
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(var)
        if not value or not Path(value).is_file():
            raise SimError(f"{var} is not set to a file; run the bench through signoff")
        paths.append(Path(value))
    return paths


def workdir():
    path = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bench")
    path.mkdir(parents=True, exist_ok=True)
    return path


def corner_name():
    name = os.environ.get("SIGNOFF_CORNER")
    if not name:
        raise SimError("SIGNOFF_CORNER is not set; run the bench through signoff")
    return name


def deck(title, body, includes=(), params=None):
    """A whole deck: title, model header, cells, upper levels, parameters, body."""
    header, netlist = corner_files()
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / p}" for p in includes]
    for key, value in (params or {}).items():
        lines.append(f".param {key}={value}")
    lines.append(body)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def sections(name):
    """The sections of the shared text benches/NAME, each under its '** {key}' heading.

    Lines ahead of the first heading (the file's title and notes) belong to no section.
    """
    result = {}
    key = None
    for line in (BENCHES / name).read_text().removesuffix("\n").split("\n"):
        heading = SECTION.match(line)
        if heading:
            key = heading.group(1)
            result[key] = []
        elif key and not line.startswith("**"):
            result[key].append(line)
    return result


def template(name, parts=(), **fields):
    """Title and body of the deck benches/NAME with its {field} placeholders filled.

    Lines that begin with ** are notes for whoever reads or runs the deck by hand, and
    stay out of the deck a bench writes. A field alone on its line that is given None
    takes its line out. A {name} that no field fills stays, for a .param of the deck.
    A {key} alone on its line that names a section of one of the shared texts in parts
    takes that section's lines, which are then filled like the deck's own.
    """
    shared = {}
    for part in parts:
        shared.update(sections(part))
    lines = []
    for line in (BENCHES / name).read_text().removesuffix("\n").split("\n"):
        if line.startswith("**"):
            continue
        alone = FIELD.fullmatch(line)
        lines += shared[alone.group(1)] if alone and alone.group(1) in shared else [line]
    unused = sorted(set(fields) - {key for line in lines for key in FIELD.findall(line)})
    if unused:
        raise SimError(f"benches/{name} has no field {', '.join(unused)}")

    def fill(match):
        key = match.group(1)
        return str(fields[key]) if key in fields else match.group(0)

    kept = []
    for line in lines:
        alone = FIELD.fullmatch(line)
        if alone and alone.group(1) in fields and fields[alone.group(1)] is None:
            continue
        kept.append(FIELD.sub(fill, line))
    return kept[0], "\n".join(kept[1:])


def unfilled(text):
    """Placeholders of a deck that neither the corner header nor a .param of the deck defines."""
    names = set(HEADER_PARAMETERS)
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            names.update(re.findall(r"(\w+)\s*=", line))
    return sorted(set(FIELD.findall(text)) - names)


def bench_deck(name, includes=(), params=None, title=None, **fields):
    """A whole deck from benches/NAME, as deck() would write it from the same text."""
    heading, body = template(name, **fields)
    text = deck(title or heading, body, includes, params)
    missing = unfilled(text)
    if missing:
        raise SimError(f"benches/{name}: {', '.join(missing)} left unfilled")
    return text


def parallel_runs(most=2):
    """ngspice runs that a bench keeps going at once: up to most, and one a core pair.

    signoff runs one bench a core, so a bench of two runs at once puts about two
    simulations on each core, and on a machine of two or three cores a bench runs one.
    """
    return max(1, min(most, len(os.sched_getaffinity(0)) // 2))


# niceness of every ngspice run; the loop bench's runs set the sign-off's length, so the
# other benches raise it for theirs
NICE = 0
BACKGROUND = 10

# name, wall and CPU seconds of every run so far, for the bench's log
RUNS = []
_LOCK = threading.Lock()


def accounted(text):
    """The deck with 'rusage all' as the last command of its .control block, ahead of any quit."""
    lines = text.split("\n")
    starts = [k for k, line in enumerate(lines) if line.strip().lower() == ".control"]
    if not starts:
        return text
    for k in range(starts[-1] + 1, len(lines)):
        if lines[k].strip().lower() in ("quit", "exit", ".endc"):
            return "\n".join(lines[:k] + ["rusage all"] + lines[k:])
    return text


def accounting(log_text):
    """ngspice's accounting from a run's log, summed over its analyses; empty without rusage."""
    found = {}
    names = {line: key for key, line in ACCOUNTING.items()}
    for line in log_text.splitlines():
        match = ACCOUNTING_LINE.match(line.strip())
        if match:
            found[names[match.group(1)]] = float(match.group(2))
    return found


def run(name, text, expect, cwd=None):
    """Run one deck in batch mode; return every 'name = value' it printed.

    Raises SimError when ngspice fails, prints an error, or leaves any
    expected value unprinted or not finite. ngspice's accounting of the run
    comes back under keys that begin with an underscore.
    """
    cwd = Path(cwd or workdir())
    path = cwd / f"{name}.sp"
    path.write_text(accounted(text))
    log = cwd / f"{name}.log"
    niceness = NICE
    start = time.time()
    # wait4 reaps the run itself, so its CPU time is its own even with other runs beside it
    with open(log, "w") as output:
        proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=cwd, stdout=output,
                                stderr=subprocess.STDOUT,
                                preexec_fn=(lambda: os.nice(niceness)) if niceness else None)
        try:
            _, status, usage = os.wait4(proc.pid, 0)
        except BaseException:
            proc.kill()
            proc.wait()
            raise
        proc.returncode = os.waitstatus_to_exitcode(status)
    elapsed = time.time() - start
    cpu = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    values = {}
    errors = []
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
        elif FAILED.search(line) and "warning" not in line.lower():
            errors.append(line.strip())
    if proc.returncode != 0:
        raise SimError(f"{name}: ngspice exited {proc.returncode}; see {log}")
    if errors:
        raise SimError(f"{name}: {errors[0]}; see {log}")
    missing = [key for key in expect if key not in values or not math.isfinite(values[key])]
    if missing:
        raise SimError(f"{name}: no value for {', '.join(missing)}; see {log}")
    values["_wall_s"] = elapsed
    values["_cpu_s"] = cpu
    counts = accounting(text)
    values.update({f"_{key}": value for key, value in counts.items()})
    with _LOCK:
        RUNS.append((name, elapsed, cpu, counts))
    return values


def figure(name, value):
    """Print a figure the way signoff reads it."""
    if value is None or not math.isfinite(value):
        raise SimError(f"figure {name} has no finite value")
    print(f"{name} = {value:.6g}", flush=True)


def describe(name, wall, cpu, counts):
    """One log line of a run's time and ngspice's accounting of it."""
    line = f"{name}: {wall:.1f} s wall, {cpu:.1f} s CPU"
    points = counts.get("timepoints", 0)
    if points:
        line += (f", {points:.0f} time points ({counts.get('rejected', 0):.0f} rejected), "
                 f"{counts.get('iterations', 0) / points:.2f} iterations a point, "
                 f"{1e3 * cpu / points:.2f} ms a point")
    if "equations" in counts:
        line += f", {counts['equations']:.0f} equations"
    return line


def report_time(start):
    """Log each ngspice run's wall and CPU time, and print the bench's own as figures."""
    for name, wall, cpu, counts in RUNS:
        print(describe(name, wall, cpu, counts), file=sys.stderr, flush=True)
    figure("wall_s", time.time() - start)
    figure("cpu_s", sum(cpu for _, _, cpu, _ in RUNS))
