import math

import numpy as np
import pytest

from farq import spice
from farq.model import blocks
from farq.model.loop import FilterResponse, LoopParams, transimpedance, vctrl_impedance

ELEMENTS = {"r1_ohm": 3.9e3, "c1_f": 41e-12, "c2_f": 0.45e-12, "r3_ohm": 720.0, "c3_f": 0.37e-12}
GUESS = {"r1_ohm": 4.5e3, "c1_f": 37e-12, "c2_f": 0.5e-12, "r3_ohm": 600.0, "c3_f": 0.5e-12}


def response_of(elements, c_vtune):
    p = LoopParams(icp_a=1.0, kvco_hz_per_v=1.0, c_vtune_f=c_vtune, **elements)
    f = np.logspace(3, 10, 281)
    return FilterResponse(f, transimpedance(p, f)), FilterResponse(f, vctrl_impedance(p, f))


def test_fit_recovers_known_elements():
    values, error = blocks.fit_filter(*response_of(ELEMENTS, 0.6e-12), 0.6e-12, GUESS)
    assert error < 1e-4
    for name, value in ELEMENTS.items():
        assert values[name] == pytest.approx(value, rel=5e-3)


def test_fit_keeps_the_vtune_capacitance_out_of_c3():
    values, _ = blocks.fit_filter(*response_of(ELEMENTS, 0.6e-12), 0.3e-12, GUESS)
    assert values["c3_f"] == pytest.approx(0.67e-12, rel=1e-3)


def test_fit_reports_a_response_no_network_matches():
    response, input_response = response_of(ELEMENTS, 0.6e-12)
    bent = FilterResponse(response.f_hz, response.z_ohm * (1 + 0.3 * (response.f_hz > 3e6)))
    _, error = blocks.fit_filter(bent, input_response, 0.6e-12, GUESS)
    assert error > 0.05


def test_cycle_tone_of_a_pulse_train():
    # a 100 ps pulse of 300 uA each 4 ns: fundamental 2 Q f sinc, Q = 30 fC
    period = 4e-9
    time = np.linspace(0, 3 * period, 30001)
    current = np.where((time % period) < 100e-12, 300e-6, 0.0)
    tone = blocks.cycle_tone(time, current, period, 1 / period)
    expected = 2 * 30e-15 / period * math.sin(math.pi * 0.025) / (math.pi * 0.025)
    assert abs(tone) == pytest.approx(expected, rel=1e-2)


def test_cycle_tone_of_a_doublet_is_small():
    period = 4e-9
    time = np.linspace(0, 3 * period, 30001)
    phase = time % period
    current = np.where(phase < 100e-12, 300e-6, 0.0) - np.where((phase >= 100e-12) & (phase < 200e-12), 300e-6, 0.0)
    tone = blocks.cycle_tone(time, current, period, 1 / period)
    assert abs(tone) < 0.2 * 2 * 30e-15 / period


def test_vco_deck_needs_the_bias_currents():
    with pytest.raises(spice.SimError, match="bias"):
        blocks.vco_deck(blocks.TRANSISTOR, 1.8, [(4, 0.9)])


def test_vco_deck_takes_the_bias_currents():
    text = blocks.vco_deck(blocks.TRANSISTOR, 1.8, [(4, 0.9)],
                           currents={"ib_vco": 19.4e-6, "ib_div2": 21e-6})
    assert "iib_vco vdd ib_vco 1.940000e-05" in text
    assert "iib_div2 vdd ib_div2 2.100000e-05" in text
    assert "20u" not in text
