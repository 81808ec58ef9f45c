import numpy as np
import pytest

from farq import quadtransient, spice, tuningcurves
from farq.benches import div2, loop, pump, qdet, qdetdirect, quad, vco
from farq.model import blocks

BENCHES = spice.ROOT / "benches"
# the divider's parts and the quad path, which their scripts join into decks
PARTS = ("divider_", "quad_path")
CURRENTS = {"ib_vco": 19.4e-6, "ib_div2": 20.0e-6}
REFERENCES = {"ib": 19.4e-6, "ib_div2": 20.0e-6}


class Branch:
    fraction = 1 / 3

    def cards(self, top):
        return [f"xcopy0 {top} vss vss sky130_fd_pr__res_high_po_0p69 L=14.81 mult=1 m=1"]


@pytest.fixture
def used(tmp_path, monkeypatch):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt_27c_1v80\n.temp 27\n.param vdd=1.8\n")
    cells.write_text(".subckt bias en vdd vss\n.ends\n.subckt qdet avgp vdd vss\n"
                     "xmc1 dl avgp tail vdd sky130_fd_pr__pfet_01v8 L=0.3 W=2 nf=1\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    names = set()
    template = spice.template

    def recorded(name, parts=(), **fields):
        names.update((name, *parts))
        return template(name, parts, **fields)

    monkeypatch.setattr(spice, "template", recorded)
    # the bias runs of the vco bench and the model are the only decks that run on the way
    monkeypatch.setattr(spice, "run", lambda name, text, expect, cwd=None: dict.fromkeys(expect, 20e-6))
    return names


def bench_decks(tmp_path):
    vdd = 1.8
    bias = {node: np.array([0.84, 0.95]) for node in ("tp", "tn", "ct")}
    nets = ["x1.vctrl", "x1.vtune", "x1.xlpf.nz"]
    decks = [
        vco.band_deck(4, vdd, REFERENCES, []), vco.ramp_deck(4, vdd, REFERENCES, 0.1),
        vco.gain_deck(4, vdd, REFERENCES), vco.corner_deck(4, 1.71, -40),
        vco.push_deck(4, 0.9, 1.85, REFERENCES), vco.settling_deck(5, 4, vdd, REFERENCES, "vco_settling.txt"),
        vco.swing_deck(4, REFERENCES),
        tuningcurves.band_deck(4, REFERENCES), quadtransient.deck(tmp_path, 2e-6, vdd),
        spice.deck(*pump.static_deck(0.9)[0]), spice.deck(*pump.transfer_deck(0.9, 5e-12)[0]),
        spice.deck(*pump.spur_deck(vdd, 5e-12)[0]), spice.deck(*pump.vco_deck(vdd)),
        spice.deck(*pump.hold_deck()), spice.deck(*pump.slip_deck(1.8, 40e-12)),
        div2.deck("tail reference", ["op"], Branch()),
        spice.deck(*loop.loop_body("pre-run", 4, 0.89, nets, "method=trap klu", "loop_pre.dat", 16e-9,
                                      early_stop="stop when time > 1.1n when v(fb) > 1.44")),
        spice.deck(*loop.loop_body("run", 4, 0.89, nets, "method=trap klu", "loop.dat", 150e-9,
                                      loop.pwl(loop.transitions(6.5e-9, 4e-9, 30, 80e-9, 2e-10)),
                                      loop.pwl(loop.transitions(6.5e-9, 16e-9, 9, 80e-9, 2e-10)))),
        spice.deck(*loop.settle_body(0.89, 4e8, 6.4e-13, nets, 4.2e-9)[0]),
        spice.deck("* sweep", blocks.vco_deck(blocks.TRANSISTOR, vdd, [(4, 0.9)], currents=CURRENTS)),
        spice.deck("* sweep", blocks.vco_deck(loop.TOPS["behavioural"], vdd, [(4, None)],
                                              vtune_source="vtune vtune 0 0.9", currents=CURRENTS)),
        blocks.filter_deck(6.4e-13), blocks.isf_deck(vdd, 4, 0.9, CURRENTS, "tail"),
        blocks.bias_noise_deck(vdd, 4, 0.9, CURRENTS, bias),
        blocks.bias_noise_deck(vdd, 4, 0.9, CURRENTS, bias, with_coil=True),
        blocks.pushing_deck(vdd, 4, 0.9, 1.75, CURRENTS), blocks.pump_noise_deck(0.9),
        blocks.filter_noise_deck(6.4e-13), blocks.output_deck(vdd, 4, 0.9, CURRENTS),
        blocks.feedback_deck(vdd, 4, 0.9, CURRENTS), blocks.feedback_noise_deck(0.76, 1.6),
        blocks.output_noise_deck(vdd, 4, 0.9, CURRENTS, 0.76), blocks.pfd_deck(0.9), blocks.pfd_noise_deck(vdd),
        qdet.average_deck(qdet.cases()[0], 1), qdet.flip_deck("qdet", ""),
        qdet.flip_deck("qdet_offset", qdet.offset_copy()), quad.comparator_deck("1"),
        qdetdirect.direct_deck(qdet.cases()[0], 1, (0.574, 0.594), "direct.txt"),
    ]
    vco.reference_currents(125, 1.89)
    blocks.bias_currents(vdd, tmp_path)
    return decks


def test_every_deck_in_benches_opens_with_its_title():
    for path in BENCHES.glob("*.sp"):
        title = path.read_text().split("\n", 1)[0]
        assert title.strip() and not title.startswith((".", "+", "**")), path.name


def test_every_bench_deck_says_how_to_run_it_by_hand():
    for path in BENCHES.glob("*.sp"):
        if not path.name.startswith(PARTS):
            assert path.read_text().split("\n")[1].startswith("** "), path.name


def test_every_template_fills_with_no_placeholder_left(used, tmp_path):
    for text in bench_decks(tmp_path):
        assert text.endswith("\n.end\n")
        assert not spice.unfilled(text), text.split("\n", 1)[0]
        assert "\n**" not in text
    templates = {path.name for path in BENCHES.glob("*.sp") if not path.name.startswith(PARTS + ("dev_",))}
    assert used == templates


def test_a_missing_field_is_refused(used):
    with pytest.raises(spice.SimError, match="left unfilled"):
        spice.bench_deck("model_filter_ac.sp", sweep="dec 10 1e3 1e10")


def test_an_unknown_field_is_refused(used):
    with pytest.raises(spice.SimError, match="no field"):
        spice.bench_deck("model_filter_ac.sp", c_vtune="1p", sweep="dec 10 1e3 1e10", step="1p")
