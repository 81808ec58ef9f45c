import pytest

from farq import spice
from farq.benches import vco

REFERENCE = {"ib": 19.4e-6, "ib_div2": 20.0e-6}


@pytest.fixture
def corner(tmp_path, monkeypatch):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt_27c_1v80\n.param vdd=1.8\n")
    cells.write_text(".subckt vco vtune b0 b1 b2 en ib tp tn ct vdd vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def fake_run(miss):
    def run(name, text, expect, cwd=None):
        band = int(name.removeprefix("vco_swing"))
        values = {}
        for index, vtune in enumerate(vco.VTUNES):
            values[f"f_b{band}_{index}"] = 3.6e9 + 70e6 * band + 300e6 * (vtune - 0.5)
            values[f"swing_b{band}_{index}"] = 0.6 + 0.05 * band
            values[f"miss_b{band}_{index}"] = miss
        return values
    return run


def test_swing_tables_hold_every_band_and_point(corner, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run(0.5e-3))
    table, swings = vco.swing_tables(REFERENCE)
    assert sorted(table) == list(vco.BANDS)
    assert sorted(swings[3]) == list(vco.VTUNES)
    assert swings[3][0.9] == pytest.approx(0.75)
    assert table[2][1.3] == pytest.approx(3.6e9 + 140e6 + 240e6)


def test_a_preset_that_misses_stops_the_bench(corner, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run(-2 * vco.COMMON_TOLERANCE))
    with pytest.raises(spice.SimError, match="from its preset"):
        vco.swing_tables(REFERENCE)


def test_swing_deck_presets_every_point_and_the_settling_run_does_not(corner):
    text = vco.swing_deck(4, REFERENCE)
    assert ".ic v(tp)={common} v(tn)={common}" in text
    assert vco.PRESET_KICK in text
    assert text.count(f"tran {vco.STEP} ") == len(vco.VTUNES)
    assert text.count(f"tran {vco.SCOUT_STEP} ") == len(vco.VTUNES)
    settling = vco.settling_deck(5, 4, 1.8, REFERENCE, "vco_settling.txt")
    assert vco.KICK in settling
    assert ".ic" not in settling
