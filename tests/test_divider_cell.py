import re
from pathlib import Path

import pytest

from farq import spice
from farq.benches import divider

CASES = Path(__file__).parent / "cases" / "div2"


@pytest.fixture
def netlist(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))

    def use(name):
        monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / name))
    return use


@pytest.mark.parametrize("name", ["schematic.spice", "extracted.spice"])
def test_loads_scaled(netlist, name):
    netlist(name)
    cell, load = divider.scaled_div2(divider.div2_text("simulated"), 1.45)
    scaled = f"{2.96 * 1.45:.4g}"
    loads = [line for line in cell.splitlines() if re.search(rf"(?i)\bl={scaled}\b", line)]
    assert all(re.search(rf"(?i)\bl={2.96 * 1.45:.4g}\b", line) for line in loads)
    assert load.lower().startswith(".subckt div2_fosc_load ")
    # the 0.35 um bias resistor keeps its length
    assert re.search(r"(?im)0p35\s+l=20\b|W=0\.35 L=20\b", cell)
    assert cell.lower().startswith(".subckt div2_fosc ")


def test_clock_device_schematic(netlist):
    netlist("schematic.spice")
    assert divider.div2_device("xm1c1", "s1", "ckp", "t1") == "xdiv2.xm1c1"
    assert divider.div2_device("xm2c1", "s2", "ckn", "t2") == "xdiv2.xm2c1"


def test_clock_device_extracted_takes_drain_first(netlist):
    netlist("extracted.spice")
    # X0 runs from t1 to s1, source first; X1 is the same device drain first
    assert divider.div2_device("xm1c1", "s1", "ckp", "t1") == "xdiv2.x1"
    assert divider.div2_device("xm2c1", "s2", "ckn", "t2") == "xdiv2.x2"


def test_clock_device_missing(netlist):
    netlist("extracted.spice")
    with pytest.raises(spice.SimError):
        divider.div2_device("xm2c2", "h2", "ckp", "t2")


def test_no_netlist(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(spice.SimError):
        divider.scaled_div2(divider.div2_text("simulated"), 1.0)


def test_three_loads_refused(netlist, tmp_path, monkeypatch):
    text = (CASES / "extracted.spice").read_text().replace("X7 vdd qn vss sky130_fd_pr__res_high_po_1p41 l=2.96\n", "")
    broken = tmp_path / "three.spice"
    broken.write_text(text)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(broken))
    with pytest.raises(spice.SimError):
        divider.scaled_div2(divider.div2_text("simulated"), 1.0)
