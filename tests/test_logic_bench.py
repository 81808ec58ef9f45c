import subprocess

import pytest

from farq.benches import logic

CASES = ["first", "second", "third"]


def results(tmp_path, body):
    path = tmp_path / "results.xml"
    path.write_text('<?xml version="1.0"?><testsuites><testsuite name="logic_cases">'
                    + body + "</testsuite></testsuites>")
    return path


def case(name, inner=""):
    return f'<testcase classname="logic_cases" name="{name}">{inner}</testcase>'


def test_every_case_passing(tmp_path):
    path = results(tmp_path, "".join(case(name) for name in CASES))
    assert logic.tally(path, CASES) == (3, 0, [])


def test_failed_and_missing_cases_count_as_failures(tmp_path):
    body = case("first") + case("second", '<failure message="lock dropped"/>')
    assert logic.tally(results(tmp_path, body), CASES) == (2, 2, ["third"])
    body = case("first", "<error/>") + case("second", "<skipped/>") + case("third")
    assert logic.tally(results(tmp_path, body), CASES) == (2, 2, ["second"])


def test_unlisted_or_unreadable_results_fail(tmp_path):
    with pytest.raises(logic.BenchError, match="not listed"):
        logic.tally(results(tmp_path, "".join(case(n) for n in CASES + ["fourth"])), CASES)
    broken = tmp_path / "broken.xml"
    broken.write_text("<testsuites><testsuite>")
    with pytest.raises(logic.BenchError):
        logic.tally(broken, CASES)
    with pytest.raises(logic.BenchError):
        logic.tally(tmp_path / "none.xml", CASES)


def test_reset_figures():
    text = "unknown output bit 3\nreset_checks = 592\nreset_unknown_bits = 1\n"
    assert logic.reset_figures(text) == (1, 592)
    with pytest.raises(logic.BenchError):
        logic.reset_figures("reset_checks = 592\n")
    with pytest.raises(logic.BenchError):
        logic.reset_figures("reset_checks = 0\nreset_unknown_bits = 0\n")


def test_bench_lists_every_case_of_the_module():
    source = (logic.ROOT / "tests" / "logic" / f"{logic.CASES_MODULE}.py").read_text()
    defined = [line.split("(")[0].split()[-1] for line, before in
               zip(source.splitlines()[1:], source.splitlines()) if before.strip() == "@cocotb.test()"]
    assert sorted(defined) == sorted(logic.CASES)


PLANTED = logic.ROOT / "tests" / "cases" / "logic" / "decoded_output.sv"


def test_output_check_finds_the_planted_decode(tmp_path):
    found = logic.unregistered_outputs([PLANTED], "decoded_output", tmp_path)
    assert sorted(bit.split(":")[0] for bit in found) == ["done[0]", "echo[0]"]
    assert "echo[0]: input port" in found


def test_output_check_passes_flops_and_constants(tmp_path):
    assert logic.unregistered_outputs([PLANTED], "registered_output", tmp_path) == []


def test_every_output_of_the_logic_leaves_a_flop(tmp_path):
    assert logic.unregistered_outputs(logic.RTL, logic.TOP, tmp_path) == []


def test_output_drivers_of_a_small_netlist():
    netlist = {"modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2]},
                  "y": {"direction": "output", "bits": [3, 4, "0", 2, 5]}},
        "cells": {"q": {"type": "$_DFF_PN0_", "port_directions": {"D": "input", "Q": "output"},
                        "connections": {"D": [2], "Q": [3]}},
                  "l": {"type": "$_DLATCH_P_", "port_directions": {"D": "input", "Q": "output"},
                        "connections": {"D": [2], "Q": [4]}}}}}}
    assert logic.output_drivers(netlist, "top") == ["y[1]: $_DLATCH_P_ Q", "y[3]: input port",
                                                     "y[4]: no driver"]
    with pytest.raises(logic.BenchError):
        logic.output_drivers(netlist, "other")


def test_testbench_builds_around_the_logic(tmp_path):
    result = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp"), "-s",
                             logic.TESTBENCH.stem, *map(str, logic.RTL), str(logic.TESTBENCH)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
