"""Logic bench: cases around the model in cocotb on Icarus, the Icarus reset test, lint, synthesis and the output registers."""

import os
import re
import shutil
import subprocess
import sys
import json
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from farq import spice

ROOT = Path(__file__).resolve().parents[2]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "farq_logic"
TESTBENCH = ROOT / "tests" / "logic" / "logic_bench.sv"
CASES_MODULE = "logic_cases"
# every case the bench must run; one that does not run counts as failed
CASES = [
    "cold_start_tt", "cold_start_ss", "cold_start_ff", "between_bands_upper", "between_bands_lower",
    "no_band_reaches", "dead_oscillator", "stalled_high", "slip_recalibrates",
    "slip_without_recalibration", "drift_after_lock", "trim_with_offset", "trim_wide", "registers", "reset_during_search",
]
TOOLS = ("iverilog", "vvp", "verilator", "yosys")
# Q of any flip-flop cell, coarse or mapped; latches are not flip-flops
FLOP = re.compile(r"^\$_?(a|al|s)?dff", re.I)


class BenchError(RuntimeError):
    pass


def workdir():
    path = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    path.mkdir(parents=True, exist_ok=True)
    return path


def figure(name, value):
    print(f"{name} = {value:g}", flush=True)


def run(command, log, cwd, env=None):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT, env=env)
    return result.returncode, Path(log).read_text()


def reset_test(folder):
    vvp = folder / "reset.vvp"
    code, text = run(["iverilog", "-g2012", "-o", str(vvp), "-s", "reset_tb", *map(str, RTL),
                      str(ROOT / "tests" / "logic" / "reset_tb.sv")], folder / "reset_build.log", folder)
    if code != 0:
        raise BenchError(f"iverilog could not build the reset test; see {folder / 'reset_build.log'}")
    code, text = run(["vvp", "-n", str(vvp)], folder / "reset.log", folder)
    if code != 0:
        raise BenchError(f"the reset test exited {code}; see {folder / 'reset.log'}")
    for line in text.splitlines():
        if line.startswith("unknown output bit"):
            print(line, file=sys.stderr)
    return reset_figures(text)


def reset_figures(text):
    """(unknown bits, checks) from the reset test's log."""
    unknown = re.search(r"^reset_unknown_bits = (\d+)$", text, re.M)
    checks = re.search(r"^reset_checks = (\d+)$", text, re.M)
    if not unknown or not checks or int(checks.group(1)) == 0:
        raise BenchError("the reset test did not finish its checks")
    return int(unknown.group(1)), int(checks.group(1))


def cases(folder):
    from cocotb_tools.runner import get_runner

    build = folder / "cases"
    if build.exists():
        shutil.rmtree(build)
    runner = get_runner("icarus")
    runner.build(sources=[*RTL, TESTBENCH], hdl_toplevel=TESTBENCH.stem, build_dir=build,
                 timescale=("1ps", "1ps"), log_file=folder / "cases_build.log")
    # the runner hands its own sys.path to the simulator's Python
    for entry in (str(ROOT), str(ROOT / "tests" / "logic")):
        if entry not in sys.path:
            sys.path.insert(0, entry)
    results = build / "results.xml"
    log = folder / "cases.log"
    try:
        runner.test(test_module=CASES_MODULE, hdl_toplevel=TESTBENCH.stem, build_dir=build, test_dir=build,
                    results_xml=str(results), extra_env={"FARQ_ROOT": str(ROOT)},
                    timescale=("1ps", "1ps"), log_file=log, seed=1)
    except SystemExit as error:
        raise BenchError(f"cocotb exited {error.code}; see {log}") from None
    if not results.is_file():
        raise BenchError(f"cocotb wrote no results; see {log}")

    for line in log.read_text().splitlines():
        note = re.search(r"\sINFO\s+test\s+(.*)$", line)
        if note or line.startswith("case "):
            print(note.group(1) if note else line, file=sys.stderr)
    ran, failed, missing = tally(results, CASES)
    for name in missing:
        print(f"case {name}: did not run", file=sys.stderr)
    return ran, failed


def tally(results, expected):
    """(cases run, cases failed or not run, names not run) from cocotb's results file."""
    try:
        root = ElementTree.parse(results).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"cannot read {results}: {error}") from None
    outcome = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"{results} holds a test case without a name")
        if case.find("skipped") is not None:
            continue
        outcome[name] = case.find("failure") is None and case.find("error") is None
    extra = [name for name in outcome if name not in expected]
    if extra:
        raise BenchError(f"cases not listed in the bench: {', '.join(extra)}")
    missing = [name for name in expected if name not in outcome]
    failed = sum(1 for passed in outcome.values() if not passed) + len(missing)
    return len(outcome), failed, missing


def lint(folder):
    code, text = run(["verilator", "--lint-only", "-Wall", "--top-module", TOP, *map(str, RTL)],
                     folder / "lint.log", folder)
    warnings = len(re.findall(r"^%(Warning|Error)", text, re.M))
    if code != 0 and warnings == 0:
        raise BenchError(f"verilator failed; see {folder / 'lint.log'}")
    return warnings


def synthesis(folder):
    script = f"read_slang {' '.join(map(str, RTL))} --top {TOP}; synth -top {TOP}; stat"
    code, text = run(["yosys", "-p", script], folder / "synth.log", folder)
    cells = re.findall(r"^\s+(\d+) cells$", text, re.M)
    if code != 0 or not cells:
        raise BenchError(f"yosys could not synthesise the logic; see {folder / 'synth.log'}")
    return int(cells[-1])


def unregistered_outputs(sources, top, folder):
    """Output port bits that neither a flip-flop nor a constant drives, after flat synthesis."""
    netlist = Path(folder) / f"{top}_flat.json"
    script = (f"read_slang {' '.join(map(str, sources))} --top {top}; synth -flatten -top {top}; "
              f"write_json {netlist}")
    code, _ = run(["yosys", "-q", "-p", script], Path(folder) / f"{top}_flat.log", folder)
    if code != 0 or not netlist.is_file():
        raise BenchError(f"yosys could not synthesise {top} flat; see {Path(folder) / f'{top}_flat.log'}")
    return output_drivers(json.loads(netlist.read_text()), top)


def output_drivers(netlist, top):
    """'port[bit]: driver' for each output bit of top in a Yosys JSON netlist not driven by a Q or a constant."""
    try:
        module = netlist["modules"][top]
    except KeyError:
        raise BenchError(f"the netlist holds no module {top}") from None
    drivers = {}
    for cell in module.get("cells", {}).values():
        for pin, direction in cell.get("port_directions", {}).items():
            if direction == "output":
                for bit in cell["connections"][pin]:
                    drivers[bit] = (cell["type"], pin)
    inputs = {bit for port in module["ports"].values() if port["direction"] != "output" for bit in port["bits"]}

    found = []
    for name, port in module["ports"].items():
        if port["direction"] != "output":
            continue
        for index, bit in enumerate(port["bits"]):
            if bit in ("0", "1"):
                continue
            kind, pin = drivers.get(bit, (None, None))
            if kind and FLOP.match(kind) and pin == "Q":
                continue
            if kind:
                driver = f"{kind} {pin}"
            else:
                driver = "input port" if bit in inputs else "no driver"
            found.append(f"{name}[{index}]: {driver}")
    return found


def main():
    start = time.time()
    # the whole-IP runs of the loop bench set the sign-off's length
    os.nice(spice.BACKGROUND)
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        print(f"error: missing tools: {', '.join(missing)}", file=sys.stderr)
        return 1
    try:
        import cocotb_tools.runner  # noqa: F401
    except ImportError:
        print("error: cocotb is not installed (pip install -r requirements.txt)", file=sys.stderr)
        return 1
    if not RTL:
        print("error: no SystemVerilog in rtl/", file=sys.stderr)
        return 1

    folder = workdir()
    try:
        unknown, checks = reset_test(folder)
        figure("reset_unknown_bits", unknown)
        figure("reset_checks", checks)
        figure("lint_warnings", lint(folder))
        figure("synth_cells", synthesis(folder))
        unregistered = unregistered_outputs(RTL, TOP, folder)
        for bit in unregistered:
            print(f"output not from a flip-flop: {bit}", file=sys.stderr)
        figure("unregistered_output_bits", len(unregistered))
        ran, failed = cases(folder)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figure("cases", ran)
    # the port check counts as one more check of the bench
    figure("failures", failed + (1 if unregistered else 0))
    figure("wall_s", time.time() - start)
    return 0


if __name__ == "__main__":
    sys.exit(main())
