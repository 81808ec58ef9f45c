import json
import os
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from farq.benches import flow

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_slacks_of_a_session():
    assert flow.slacks(case("timing_slow.log")) == {"setup": 0.3545, "hold": 0.3336}


def test_slacks_fail_when_missing_garbled_or_untimed():
    text = case("timing_slow.log")
    with pytest.raises(flow.BenchError, match="hold"):
        flow.slacks(text.replace("slack hold 0.3336", ""))
    with pytest.raises(flow.BenchError):
        flow.slacks(text.replace("slack setup 0.3545", "slack setup -"))
    with pytest.raises(flow.BenchError):
        flow.slacks(text.replace("slack setup 0.3545", "slack setup 0.3545 ns"))
    with pytest.raises(flow.BenchError, match="no setup path"):
        flow.slacks(text.replace("slack setup 0.3545", "slack setup 1000000000000000019884624838656.0000"))
    with pytest.raises(flow.BenchError, match="two"):
        flow.slacks(text + "slack hold 0.1\n")
    with pytest.raises(flow.BenchError):
        flow.slacks("")


def test_worst_corner_in_both_orders():
    by_corner = {"slow": {"setup": 0.35, "hold": 0.33}, "fast": {"setup": 2.81, "hold": -0.16}}
    assert flow.worst(by_corner, "setup") == ("slow", 0.35)
    assert flow.worst(by_corner, "hold") == ("fast", -0.16)
    swapped = {"fast": {"setup": 0.35, "hold": 0.33}, "slow": {"setup": 2.81, "hold": -0.16}}
    assert flow.worst(swapped, "setup") == ("fast", 0.35)
    assert flow.worst(swapped, "hold") == ("slow", -0.16)
    assert flow.worst(dict(reversed(list(by_corner.items()))), "hold") == ("fast", -0.16)


def test_antennas_take_the_last_report():
    assert flow.antennas(case("timing_slow.log")) == (0, 0)
    text = ("[INFO ANT-0002] Found 3 net violations.\n[INFO ANT-0001] Found 5 pin violations.\n"
            "[INFO ANT-0002] Found 1 net violations.\n[INFO ANT-0001] Found 2 pin violations.\n")
    assert flow.antennas(text) == (1, 2)
    with pytest.raises(flow.BenchError):
        flow.antennas("[INFO ANT-0002] Found 3 net violations.\n")
    with pytest.raises(flow.BenchError):
        flow.antennas(text.replace("Found 2 pin", "Found two pin"))


def test_drc_report_entries():
    assert flow.drc_entries(case("route_drc.rpt")) == 3
    assert flow.drc_entries("") == 0
    assert flow.drc_entries("\n\n") == 0


def test_drc_report_with_a_stray_line_fails():
    with pytest.raises(flow.BenchError):
        flow.drc_entries(case("route_drc.rpt") + "Short on met1\n")
    with pytest.raises(flow.BenchError):
        flow.drc_entries("\tsrcs: net:a net:b\n" + case("route_drc.rpt"))


def test_router_log_gives_the_last_iteration():
    assert flow.routed_violations(case("route.log")) == 0
    unfinished = case("route.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(flow.BenchError, match="complete"):
        flow.routed_violations(unfinished)
    stopped = "\n".join(line for line in case("route.log").splitlines()
                        if "= 0." not in line)
    assert flow.routed_violations(stopped) == 38
    with pytest.raises(flow.BenchError):
        flow.routed_violations("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(flow.BenchError):
        flow.routed_violations(case("route.log").replace("= 0.", "= none."))


def test_metrics_of_the_block():
    values = flow.metrics(case("metrics.json"))
    assert values["cells"] == 2081
    assert values["area_um2"] == pytest.approx(14158.6)
    # a fraction in the metrics, a percentage in the figure
    assert values["utilisation_pct"] == pytest.approx(37.2384)


def test_metrics_fail_when_missing_or_garbled():
    data = json.loads(case("metrics.json"))
    for key in ("finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell",
                "finish__design__instance__utilization__stdcell"):
        without = {name: value for name, value in data.items() if name != key}
        with pytest.raises(flow.BenchError, match="lack"):
            flow.metrics(json.dumps(without))
        with pytest.raises(flow.BenchError, match="not a number"):
            flow.metrics(json.dumps({**data, key: "N/A"}))
    with pytest.raises(flow.BenchError, match="empty"):
        flow.metrics(json.dumps({**data, "finish__design__instance__count__stdcell": 0}))
    with pytest.raises(flow.BenchError):
        flow.metrics(case("metrics.json")[:-20])


def test_corners_match_the_flow_configuration():
    config = (flow.ROOT / "flow" / "config.mk").read_text()
    slow = re.search(r"^export SLOW_LIB_FILES = .*/(\S+)$", config, re.M).group(1)
    fast = re.search(r"^export FAST_LIB_FILES = .*/(\S+)$", config, re.M).group(1)
    assert (slow, fast) == (flow.CORNERS["slow"][0], flow.CORNERS["fast"][0])
    assert re.search(r"^export CORNERS = slow fast$", config, re.M)


def test_corner_files_exist_in_the_kit():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    for liberty, rules in flow.CORNERS.values():
        assert (kit / "libs.ref" / "sky130_fd_sc_hd" / "lib" / liberty).is_file()
        assert (kit / "libs.tech" / "openlane" / f"rules.openrcx.sky130A.{rules}.calibre").is_file()


@pytest.mark.parametrize("cores, threads", [(1, 1), (2, 1), (3, 1), (4, 2), (8, 2), (64, 2)])
def test_flow_threads_follow_the_machine(tmp_path, monkeypatch, cores, threads):
    seen = {}

    def stopped(command, cwd, stdout, stderr, env):
        seen.update(env)
        return SimpleNamespace(returncode=2)

    monkeypatch.setattr(flow.subprocess, "run", stopped)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(range(cores)))
    with pytest.raises(flow.BenchError, match="exit 2"):
        flow.run_flow(tmp_path)
    assert seen["NUM_CORES"] == str(threads)
    assert seen["OMP_WAIT_POLICY"] == "PASSIVE"


def test_global_routing_hook_is_set_and_present():
    config = (flow.ROOT / "flow" / "config.mk").read_text()
    hook = re.search(r"^export PRE_GLOBAL_ROUTE_TCL = \$\(LOGIC_ROOT\)/(\S+)$", config, re.M)
    assert hook
    script = (flow.ROOT / hook.group(1)).read_text()
    assert re.search(r"^set_global_routing_layer_adjustment met1 0\.\d+$", script, re.M)
    assert re.search(r"^set_routing_layers -signal met1-met4 -clock met3-met4$", script, re.M)
