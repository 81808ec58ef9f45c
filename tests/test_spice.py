import math

import pytest

from farq import spice

DIVIDER = """resistor divider
v1 in 0 1.8
r1 in mid 1k
r2 mid 0 3k
.control
set num_threads=1
op
let vmid = v(mid)
echo "vmid = $&vmid"
{extra}
.endc
.end
"""


def divider(extra=""):
    return DIVIDER.format(extra=extra)


# figure

def test_figure_prints_name_and_value(capsys):
    spice.figure("loop.pm_deg", 63.13)
    line = capsys.readouterr().out
    assert line == "loop.pm_deg = 63.13\n"
    match = spice.VALUE.match(line.strip())
    assert match and match.group(1) == "loop.pm_deg" and float(match.group(2)) == 63.13


def test_figure_keeps_sign_and_exponent(capsys):
    spice.figure("spur_dbc", -6.25e-5)
    assert float(capsys.readouterr().out.split("=")[1]) == -6.25e-5


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, None])
def test_figure_refuses_missing_value(value, capsys):
    with pytest.raises(spice.SimError, match="no finite value"):
        spice.figure("vco.f_low", value)
    assert capsys.readouterr().out == ""


# run

def test_run_reads_value(tmp_path):
    values = spice.run("divider", divider(), expect=["vmid"], cwd=tmp_path)
    assert values["vmid"] == pytest.approx(1.35, rel=1e-6)
    assert (tmp_path / "divider.sp").is_file()
    assert (tmp_path / "divider.log").is_file()


def test_run_logs_its_time(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(spice, "RUNS", [])
    values = spice.run("divider", divider(), expect=["vmid"], cwd=tmp_path)
    assert values["_cpu_s"] >= 0 and values["_wall_s"] > 0
    assert [name for name, _, _, _ in spice.RUNS] == ["divider"]
    spice.report_time(0.0)
    captured = capsys.readouterr()
    assert captured.err.startswith("divider: ")
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    assert set(figures) == {"wall_s", "cpu_s"}
    assert float(figures["cpu_s"]) == pytest.approx(values["_cpu_s"], abs=1e-5)


def test_run_keeps_ngspice_accounting(tmp_path):
    text = divider("tran 1n 100n 0 1n")
    values = spice.run("divider", text, expect=["vmid"], cwd=tmp_path)
    assert "rusage all" in (tmp_path / "divider.sp").read_text()
    # two nodes, the source branch and ground
    assert values["_equations"] == 4
    assert 100 <= values["_timepoints"] <= 200
    assert values["_rejected"] == 0
    assert values["_iterations"] >= values["_timepoints"]


def test_accounting_goes_last_in_control_ahead_of_quit():
    text = "t\n.control\ntran 1p 1n\nquit\n.endc\n.end\n"
    assert spice.accounted(text) == "t\n.control\ntran 1p 1n\nrusage all\nquit\n.endc\n.end\n"
    text = "t\n.control\nop\n.endc\n.end\n"
    assert spice.accounted(text) == "t\n.control\nop\nrusage all\n.endc\n.end\n"
    assert spice.accounted("t\nv1 a 0 1\n.op\n.end\n") == "t\nv1 a 0 1\n.op\n.end\n"


def test_accounting_sums_nothing_that_is_not_printed():
    log = "Circuit Equations = 12\nTransient timepoints = 40\nRejected timepoints = 2\nStack = 0 bytes.\n"
    assert spice.accounting(log) == {"equations": 12, "timepoints": 40, "rejected": 2}
    assert spice.accounting("garbled\n= 3\n") == {}


def test_describe_gives_points_and_iterations():
    line = spice.describe("vco", 2.0, 1.0, {"timepoints": 1000, "rejected": 3, "iterations": 3500,
                                            "equations": 90})
    assert line == ("vco: 2.0 s wall, 1.0 s CPU, 1000 time points (3 rejected), 3.50 iterations a point, "
                    "1.00 ms a point, 90 equations")
    assert spice.describe("op", 1.0, 0.5, {}) == "op: 1.0 s wall, 0.5 s CPU"


def test_run_rejected_deck(tmp_path):
    text = divider().replace("r2 mid 0 3k", "r2 mid 0 3k\nx1 mid 0 nosuchcell")
    with pytest.raises(spice.SimError, match="divider"):
        spice.run("divider", text, expect=["vmid"], cwd=tmp_path)


def test_run_error_in_control(tmp_path):
    text = divider().replace("v(mid)", "v(nonode)")
    with pytest.raises(spice.SimError, match="invalid|no such"):
        spice.run("divider", text, expect=["vmid"], cwd=tmp_path)


def test_run_missing_expected_value(tmp_path):
    with pytest.raises(spice.SimError, match="no value for vtop"):
        spice.run("divider", divider(), expect=["vmid", "vtop"], cwd=tmp_path)


def test_run_nan_value(tmp_path):
    with pytest.raises(spice.SimError, match="no value for vbad"):
        spice.run("divider", divider('echo "vbad = nan"'), expect=["vmid", "vbad"], cwd=tmp_path)


# corner files

@pytest.fixture
def corner(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* models\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return header, netlist


def test_corner_files_found(corner):
    assert spice.corner_files() == list(corner)


def test_corner_files_without_header(corner, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(spice.SimError, match="SIGNOFF_HEADER"):
        spice.corner_files()
    with pytest.raises(spice.SimError, match="SIGNOFF_HEADER"):
        spice.deck("title", "")


def test_corner_files_with_missing_file(corner, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(spice.SimError, match="SIGNOFF_NETLIST"):
        spice.corner_files()


def test_corner_name_unset(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(spice.SimError, match="SIGNOFF_CORNER"):
        spice.corner_name()


def test_deck_order(corner):
    header, netlist = corner
    text = spice.deck("title line", "r1 a 0 1k", includes=["netlist/coil.spice"], params={"vdd": 1.8})
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1:3] == [f".include {header}", f".include {netlist}"]
    assert lines[3].endswith("netlist/coil.spice")
    assert lines[4:] == [".param vdd=1.8", "r1 a 0 1k", ".end"]


# shared text

def test_a_section_stands_in_place_of_its_field(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "BENCHES", tmp_path)
    (tmp_path / "shared.sp").write_text("* shared text\n** not a deck\n** {supply}: the supply\n"
                                        "vdd vdd 0 {level}\n** a note\n** {load}\nr1 vdd 0 {load_r}\n")
    (tmp_path / "deck.sp").write_text("two parts\n** by hand\n{supply}\nc1 vdd 0 1p\n{load}\n.end\n")
    title, body = spice.template("deck.sp", parts=("shared.sp",), level=1.8, load_r="1k")
    assert title == "two parts"
    assert body == "vdd vdd 0 1.8\nc1 vdd 0 1p\nr1 vdd 0 1k\n.end"


def test_a_field_that_only_a_section_holds_is_refused_without_it(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "BENCHES", tmp_path)
    (tmp_path / "shared.sp").write_text("* shared text\n** {supply}\nvdd vdd 0 {level}\n")
    (tmp_path / "deck.sp").write_text("one part\n{supply}\n")
    with pytest.raises(spice.SimError, match="no field level"):
        spice.template("deck.sp", level=1.8)


def test_parallel_runs_follow_the_cores(monkeypatch):
    for cores, most, expected in ((8, 2, 2), (8, 3, 3), (4, 3, 2), (3, 2, 1), (2, 2, 1), (1, 2, 1)):
        monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid, n=cores: set(range(n)))
        assert spice.parallel_runs(most) == expected
