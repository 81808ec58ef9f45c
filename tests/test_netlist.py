from pathlib import Path

import pytest

from farq import netlist
from farq.netlist import NetlistError

EXTRACTED = Path(__file__).parent / "cases" / "div2_extracted.spice"

# a cut-down div2 schematic: the loads, one bias resistor, one transistor and a wire capacitor
SCHEMATIC = (Path(__file__).parent / "cases" / "div2_loads.spice").read_text()
OUTPUTS = ("ip", "in", "qp", "qn")


def test_subcircuit_joins_continuations_and_drops_comments():
    ports, lines = netlist.subcircuit(SCHEMATIC, "div2")
    assert ports == ["inp", "inn", "en", "ib", "ip", "in", "qp", "qn", "vdd", "vss"]
    assert not any(line.startswith("*") for line in lines)
    assert any(line.startswith("XM1T1") and "ps='2*int" in line for line in lines)


def test_missing_subcircuit():
    with pytest.raises(NetlistError, match="no subcircuit div23"):
        netlist.subcircuit(SCHEMATIC, "div23")


def test_resistor_sizes_from_parameters_and_model_name():
    lines = ["X1 a b vss sky130_fd_pr__res_high_po w=1.41 l=3.51",
             "X2 b c vss sky130_fd_pr__res_high_po_0p69 l=14.81 m=2",
             "X3 c d vss sky130_fd_pr__nfet_01v8 l=0.15 w=1"]
    first, second = netlist.resistors(lines)
    assert (first.width, first.length, first.count) == (1.41, 3.51, 1)
    assert (second.width, second.length, second.count) == (0.69, 14.81, 2)
    assert second.squares == pytest.approx(14.81 / 0.69 / 2)
    assert first.ends == ("a", "b") and first.body == "vss"


@pytest.mark.parametrize("line", ["X1 a b vss sky130_fd_pr__res_high_po w=1.41",
                                  "X1 a b vss sky130_fd_pr__res_high_po w=1.41 l='units*3'",
                                  "X1 a b vss sky130_fd_pr__res_high_po w=1.41 l=-3"])
def test_resistor_without_a_plain_length(line):
    with pytest.raises(NetlistError, match="L"):
        netlist.resistors([line])


def test_card_scales_the_length_alone():
    (load,) = netlist.resistors(["XRL1P ip vdd vss sky130_fd_pr__res_high_po W=1.41 L=3.51 mult=1 m=1"])
    assert load.card(scale=2) == "XRL1P ip vdd vss sky130_fd_pr__res_high_po W=1.41 L=7.02 mult=1 m=1"
    assert load.card(("out", "supply"), "body", 1.2, "X9") == \
        "X9 out supply body sky130_fd_pr__res_high_po W=1.41 L=4.212 mult=1 m=1"


def test_schematic_loads_one_resistor_each():
    ports, lines = netlist.subcircuit(SCHEMATIC, "div2")
    loads = netlist.load_networks(ports, netlist.resistors(lines), "vdd", OUTPUTS)
    assert {output: [one.name for one in network] for output, network in loads.items()} == \
        {"ip": ["XRL1P"], "in": ["XRL1N"], "qp": ["XRL2P"], "qn": ["XRL2N"]}


def test_extracted_loads_in_pieces_and_turned_round():
    ports, lines = netlist.subcircuit(EXTRACTED.read_text(), "div2")
    loads = netlist.load_networks(ports, netlist.resistors(lines), "vdd", OUTPUTS)
    assert sorted(len(network) for network in loads.values()) == [1, 1, 1, 2]
    assert sum(one.length for one in loads["qn"]) == pytest.approx(3.51)
    assert loads["in"][0].ends == ("vdd", "in")


def test_output_without_load():
    ports, lines = netlist.subcircuit(SCHEMATIC, "div2")
    kept = [line for line in lines if not line.startswith("XRL2N")]
    with pytest.raises(NetlistError, match="no res_high_po joins qn to vdd"):
        netlist.load_networks(ports, netlist.resistors(kept), "vdd", OUTPUTS)


def test_load_joined_to_another_port():
    ports, lines = netlist.subcircuit(SCHEMATIC, "div2")
    lines.append("X9 ip ib vss sky130_fd_pr__res_high_po w=1.41 l=1")
    with pytest.raises(NetlistError, match="port ib"):
        netlist.load_networks(ports, netlist.resistors(lines), "vdd", OUTPUTS)


def test_series_path_in_order_and_branch_refused():
    found = netlist.resistors(["X1 a m1 vss sky130_fd_pr__res_high_po_0p35 l=1",
                               "X2 m2 m1 vss sky130_fd_pr__res_high_po_0p35 l=2",
                               "X3 m2 b vss sky130_fd_pr__res_high_po_0p35 l=3"])
    path = netlist.series_path(found, "a", "b")
    assert [one.name for one in path] == ["X1", "X2", "X3"]
    assert netlist.path_nodes(path, "a") == ["a", "m1", "m2", "b"]
    branched = found + netlist.resistors(["X4 m1 c vss sky130_fd_pr__res_high_po_0p35 l=1"])
    with pytest.raises(NetlistError, match="node m1 has 2 resistors"):
        netlist.series_path(branched, "a", "b")
