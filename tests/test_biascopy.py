import pytest

from farq import biascopy
from farq.netlist import NetlistError

DIVIDER = [f"XRD{n} {a} {b} vss sky130_fd_pr__res_high_po_0p35 L=40 mult=1 m=1" for n, (a, b) in enumerate(
    [("dv1", "vdd_sw"), ("dv2", "dv1"), ("dv3", "dv2"), ("vfr", "dv3"), ("dv5", "vfr"), ("dsw", "dv5")])]
STRING = [f"XRV{n} {a} {b} vss sky130_fd_pr__res_high_po_0p69 L=14.81 mult=1 m=1" for n, (a, b) in enumerate(
    [("rv1", "vrs"), ("rv2", "rv1"), ("rv3", "rv2"), ("vss", "rv3")])]
OTHER = ["XRS vss ns vss sky130_fd_pr__res_high_po_0p69 L=24.6 mult=1 m=1",
         "XMNV vpr vg vrs vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=2 mult=1 m=1"]


def bias(lines):
    return "\n".join([".subckt bias en ib_div2 vdd vss", *lines, ".ends"])


def test_law_of_the_bias_cell():
    law = biascopy.law(bias(DIVIDER + STRING + OTHER))
    assert law.fraction == pytest.approx(1 / 3)
    assert [one.name for one in law.string] == ["XRV0", "XRV1", "XRV2", "XRV3"]
    assert law.squares == pytest.approx(4 * 14.81 / 0.69)


def test_fraction_follows_the_tap():
    moved = [line.replace("vfr", "dvx").replace("dv3", "vfr") for line in DIVIDER]
    assert biascopy.law(bias(moved + STRING)).fraction == pytest.approx(1 / 2)


def test_fraction_weighs_squares():
    longer = [DIVIDER[0].replace("L=40", "L=120")] + DIVIDER[1:]
    assert biascopy.law(bias(longer + STRING)).fraction == pytest.approx(80 / 320)


def test_copy_keeps_each_piece_turned_as_drawn():
    cards = biascopy.law(bias(DIVIDER + STRING)).cards("copy")
    assert cards[0] == "xcopy0 xcopy_1 copy vss sky130_fd_pr__res_high_po_0p69 L=14.81 mult=1 m=1"
    assert cards[-1] == "xcopy3 vss xcopy_3 vss sky130_fd_pr__res_high_po_0p69 L=14.81 mult=1 m=1"
    assert len(cards) == 4


def test_divider_without_the_tap():
    renamed = [line.replace("vfr", "vmid") for line in DIVIDER]
    with pytest.raises(NetlistError, match="no tap vfr"):
        biascopy.law(bias(renamed + STRING))


def test_string_missing():
    with pytest.raises(NetlistError, match="vrs"):
        biascopy.law(bias(DIVIDER + OTHER))


def test_string_with_a_branch():
    with pytest.raises(NetlistError, match="node rv2 has 2 resistors"):
        biascopy.law(bias(DIVIDER + STRING + ["XRX rv2 ns2 vss sky130_fd_pr__res_high_po_0p69 L=5"]))
