import re
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from farq import spice
from farq.benches import div2, divider

ROOT = Path(__file__).parent.parent
EXTRACTED = Path(__file__).parent / "cases" / "div2_extracted.spice"
# a cut-down div2 schematic: the loads, one bias resistor, one transistor and a wire capacitor
SCHEMATIC = (Path(__file__).parent / "cases" / "div2_loads.spice").read_text()


def lengths(text, pattern):
    return [float(value) for value in re.findall(rf"(?im)^(?:{pattern}).*\bl=([\d.]+)", text)]


def test_schematic_loads_lengthened_and_nothing_else():
    cell, load = divider.scaled_div2(SCHEMATIC, 1.45)
    assert cell.startswith(".subckt div2_fosc inp inn en ib ip in qp qn vdd vss\n")
    assert lengths(cell, "XRL") == pytest.approx([3.51 * 1.45] * 4)
    assert lengths(cell, "XRB1") == [20]
    assert "ps='2*int((nf+2)/2) * (W/nf + 0.29)'" in cell
    assert load.splitlines() == [".subckt div2_fosc_load out supply body",
                                 "XRL1P out supply body sky130_fd_pr__res_high_po W=1.41 L=5.0895 mult=1 m=1",
                                 ".ends"]


def test_extracted_loads_found_by_what_they_join():
    cell, load = divider.scaled_div2(EXTRACTED.read_text(), 2.0)
    assert lengths(cell, r"X(?:11|12|20) ") == pytest.approx([7.02] * 3)
    assert lengths(cell, r"X(?:21|22) ") == pytest.approx([3.51] * 2)
    assert lengths(cell, "X8 ") == [20]
    assert "Cw6 ip in 1.2e-15" in cell
    assert "X11 out supply body sky130_fd_pr__res_high_po w=1.41 l=7.02" in load


def test_cell_without_a_load():
    broken = SCHEMATIC.replace("XRL2N qn vdd", "XRL2N qn vb")
    with pytest.raises(spice.SimError, match="div2: .*qn"):
        divider.scaled_div2(broken, 1.2)


def test_cell_missing():
    with pytest.raises(spice.SimError, match="no subcircuit div2"):
        divider.scaled_div2(SCHEMATIC.replace("div2", "div3"), 1.2)


def test_each_output_carries_what_it_drives_in_the_ip():
    deck = (ROOT / "benches" / "div2.sp").read_text()
    loads = re.findall(r"(?m)^cload_\w+ (\w+) vss \{c_(\w+)\}$", deck)
    found = {output: Counter(load for node, load in loads if node == output) for output in divider.OUTPUTS}
    phase_i = Counter({"mmd": 1, "retime_twin": 1, "c2c": 2})
    phase_q = Counter({"mmd_twin": 1, "retime": 1, "c2c": 2})
    assert found == {"ip": phase_i, "in": phase_i, "qp": phase_q, "qn": phase_q}
    assert {load for _, load in loads} == set(div2.LOADS)


def test_typed_values_cover_the_corners():
    limits = tomllib.loads((ROOT / "signoff" / "div2.limits.toml").read_text())
    assert set(div2.BIAS_IB) == {corner["name"] for corner in limits["corner"]}
    assert all(1e-15 < farads < 50e-15 for farads in div2.LOADS.values())
    assert set(div2.LOADS) == set(divider.LOAD_PINS)
