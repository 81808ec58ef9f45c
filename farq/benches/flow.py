"""Flow bench: the logic through the stock OpenROAD flow, then each corner timed alone."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from farq import spice

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "farq_logic" / "base"
RESULTS = WORK / "results" / STAGE
LOGS = WORK / "logs" / STAGE
REPORTS = WORK / "reports" / STAGE
SCRIPT = ROOT / "flow" / "run.sh"
TIMING = ROOT / "flow" / "timing.tcl"
SDC = ROOT / "flow" / "constraint.sdc"
TOOLS = ("make", "yosys", "openroad", "klayout")

# corner: the kit's Liberty and the extraction rules for its wiring
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "max"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "min"),
}
DERATE = 0.05

# ORFS metrics of the finished block: figure, key, scale
METRICS = [
    ("cells", "finish__design__instance__count__stdcell", 1.0),
    ("area_um2", "finish__design__instance__area__stdcell", 1.0),
    ("utilisation_pct", "finish__design__instance__utilization__stdcell", 100.0),
]

# a slack this large is OpenSTA's infinity: nothing was timed
NO_PATH = 1e20


class BenchError(RuntimeError):
    pass


def workdir():
    path = Path(os.environ.get("SIGNOFF_DIR") or WORK.parent / "flow_bench")
    path.mkdir(parents=True, exist_ok=True)
    return path


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what}: {text!r} is not finite")
    return value


def count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise BenchError(f"{what}: {text!r} is not a count")
    return int(text)


def slacks(text):
    """{'setup': ns, 'hold': ns} from a timing session's output."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("slack"):
            continue
        match = re.fullmatch(r"slack (setup|hold) (\S+)", line.strip())
        if not match:
            raise BenchError(f"unreadable slack line {line!r}")
        kind = match.group(1)
        if kind in found:
            raise BenchError(f"two {kind} slacks in one session")
        value = number(match.group(2), f"{kind} slack")
        if abs(value) >= NO_PATH:
            raise BenchError(f"no {kind} path was timed")
        found[kind] = value
    missing = [kind for kind in ("setup", "hold") if kind not in found]
    if missing:
        raise BenchError(f"no {' or '.join(missing)} slack in the session's output")
    return found


def antennas(text):
    """(nets, pins) that break the antenna rules, from check_antennas' last report."""
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\S+) net violations\.$", text, re.M)
    pins = re.findall(r"^\[INFO ANT-0001\] Found (\S+) pin violations\.$", text, re.M)
    if not nets or not pins:
        raise BenchError("check_antennas gave no count of violations")
    return count(nets[-1], "antenna nets"), count(pins[-1], "antenna pins")


def drc_entries(text):
    """Violations listed in a detailed router's DRC report."""
    entries = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            entries += 1
        elif not (line[0].isspace() and entries):
            raise BenchError(f"unreadable line in the DRC report: {line!r}")
    return entries


def routed_violations(text):
    """Violations left after the detailed router's last iteration, from its log."""
    found = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", text, re.M)
    if not found:
        raise BenchError("the router's log gives no count of violations")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.$", text, re.M):
        raise BenchError("the router's log does not show detailed routing complete")
    return count(found[-1], "route violations")


def metrics(text):
    """{figure: value} from the flow's final metrics."""
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"unreadable metrics: {error}") from None
    values = {}
    for name, key, scale in METRICS:
        if key not in data:
            raise BenchError(f"the metrics lack {key}")
        if isinstance(data[key], bool) or not isinstance(data[key], (int, float)):
            raise BenchError(f"{key} is {data[key]!r}, not a number")
        values[name] = number(str(data[key]), key) * scale
    if values["cells"] <= 0 or values["area_um2"] <= 0 or values["utilisation_pct"] <= 0:
        raise BenchError("the metrics give an empty block")
    return values


def worst(by_corner, kind):
    """(corner, slack) of the least slack of one kind over the corners."""
    corner = min(sorted(by_corner), key=lambda name: by_corner[name][kind])
    return corner, by_corner[corner][kind]


def run_flow(folder):
    log = folder / "flow.log"
    # The flow gets as many threads as a bench has runs. Idle OpenMP threads must sleep,
    # because on a loaded machine global placement's spinning threads tripled its CPU time.
    environment = dict(os.environ, NUM_CORES=str(spice.parallel_runs()), OMP_WAIT_POLICY="PASSIVE")
    with open(log, "w") as output:
        result = subprocess.run([str(SCRIPT)], cwd=ROOT, stdout=output, stderr=subprocess.STDOUT,
                                env=environment)
    if result.returncode != 0:
        raise BenchError(f"the flow stopped (exit {result.returncode}); see {log}")
    for path in (RESULTS / "6_final.odb", RESULTS / "6_final.gds", LOGS / "6_report.json"):
        if not path.is_file():
            raise BenchError(f"the flow wrote no {path.name}; see {log}")


def timing(corner, folder):
    liberty, rules = CORNERS[corner]
    pdk = Path(os.environ["PDK_ROOT"]) / "sky130A"
    reports = folder / corner
    reports.mkdir(exist_ok=True)
    environment = dict(
        os.environ,
        LOGIC_CORNER=corner,
        LOGIC_LIBERTY=str(pdk / "libs.ref" / "sky130_fd_sc_hd" / "lib" / liberty),
        LOGIC_RCX_RULES=str(pdk / "libs.tech" / "openlane" / f"rules.openrcx.sky130A.{rules}.calibre"),
        LOGIC_ODB=str(RESULTS / "6_final.odb"),
        LOGIC_SPEF=str(reports / "6_final.spef"),
        LOGIC_SDC=str(SDC),
        LOGIC_REPORTS=str(reports),
        LOGIC_DERATE=str(DERATE),
    )
    log = reports / "timing.log"
    with open(log, "w") as output:
        result = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(TIMING)],
                                cwd=reports, stdout=output, stderr=subprocess.STDOUT, env=environment)
    text = read(log)
    if result.returncode != 0 or re.search(r"^\[ERROR", text, re.M):
        raise BenchError(f"the {corner} timing session failed; see {log}")
    return {**slacks(text), "antennas": antennas(text)}


def main():
    start = time.time()
    # the whole-IP runs of the loop bench set the sign-off's length
    os.nice(spice.BACKGROUND)
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    missing += [name for name in ("FLOW_HOME", "PDK_ROOT") if not os.environ.get(name)]
    if missing:
        print(f"error: missing on this machine: {', '.join(missing)}", file=sys.stderr)
        return 1

    folder = workdir()
    try:
        run_flow(folder)
        flow_wall = time.time() - start
        drc = drc_entries(read(REPORTS / "5_route_drc.rpt"))
        logged = routed_violations(read(LOGS / "5_2_route.log"))
        if drc != logged:
            raise BenchError(f"the DRC report lists {drc} violations and the router's log {logged}")
        block = metrics(read(LOGS / "6_report.json"))
        with ThreadPoolExecutor(len(CORNERS)) as pool:
            by_corner = dict(zip(CORNERS, pool.map(lambda corner: timing(corner, folder), CORNERS)))
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    antenna_nets = max(values["antennas"][0] for values in by_corner.values())
    antenna_pins = max(values["antennas"][1] for values in by_corner.values())
    for corner, values in by_corner.items():
        print(f"{corner}: setup slack {values['setup']:.4f} ns, hold slack {values['hold']:.4f} ns",
              file=sys.stderr)
        spice.figure(f"setup_slack_{corner}_ns", values["setup"])
        spice.figure(f"hold_slack_{corner}_ns", values["hold"])
    spice.figure("setup_slack_ns", worst(by_corner, "setup")[1])
    spice.figure("hold_slack_ns", worst(by_corner, "hold")[1])
    spice.figure("drc_violations", drc)
    spice.figure("antenna_nets", antenna_nets)
    spice.figure("antenna_pins", antenna_pins)
    spice.figure("violations", drc + antenna_nets)
    for name, value in block.items():
        spice.figure(name, value)
    spice.figure("flow_wall_s", flow_wall)
    spice.figure("wall_s", time.time() - start)
    return 0


if __name__ == "__main__":
    sys.exit(main())
