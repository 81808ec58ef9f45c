import math

import numpy as np
import pytest

from farq.model.loop import (FIRST_CUT, FilterResponse, LoopError, LoopParams, bandwidth_hz,
                             open_loop, phase_margin_deg, transimpedance, vctrl_impedance)

# a second-order type-II loop: R1 C1 alone, the other elements made negligible
ICP, KVCO, N, R1, C1 = 100e-6, 200e6, 16, 10e3, 100e-12


def second_order(delay_s=0.0):
    return LoopParams(icp_a=ICP, kvco_hz_per_v=KVCO, r1_ohm=R1, c1_f=C1, c2_f=1e-21,
                      r3_ohm=1e-6, c3_f=1e-21, c_vtune_f=0.0, n=N, delay_s=delay_s)


def closed_form():
    # G(s) = K (1 + s tau) / s^2, |G(j wc)| = 1 gives wc^2 = (K^2 tau^2 + sqrt(K^4 tau^4 + 4 K^2)) / 2
    gain = ICP * KVCO / (N * C1)
    tau = R1 * C1
    wc = math.sqrt((gain ** 2 * tau ** 2 + math.sqrt(gain ** 4 * tau ** 4 + 4 * gain ** 2)) / 2)
    return wc / (2 * math.pi), math.degrees(math.atan(wc * tau))


def test_second_order_bandwidth_and_margin():
    fc, margin = closed_form()
    assert bandwidth_hz(second_order()) == pytest.approx(fc, rel=1e-4)
    assert phase_margin_deg(second_order()) == pytest.approx(margin, abs=0.01)


def test_second_order_delay_costs_its_phase():
    fc, margin = closed_form()
    delay = 2e-9
    assert bandwidth_hz(second_order(delay)) == pytest.approx(fc, rel=1e-4)
    assert phase_margin_deg(second_order(delay)) == pytest.approx(margin - 360 * fc * delay,
                                                                  abs=0.01)


def test_second_order_gain_factors():
    fc, _ = closed_form()
    base = abs(open_loop(second_order(), fc))
    assert base == pytest.approx(1, rel=1e-4)
    doubled = LoopParams.from_dict({**second_order().to_dict(), "icp_a": 2 * ICP})
    assert abs(open_loop(doubled, fc)) == pytest.approx(2, rel=1e-4)


def test_rc_network_at_its_zero():
    # with C2 and C3 negligible, Z at w = 1 / (R1 C1) is R1 (1 - j)
    f = 1 / (2 * math.pi * R1 * C1)
    z = vctrl_impedance(second_order(), f)
    assert abs(z) == pytest.approx(R1 * math.sqrt(2), rel=1e-6)
    assert math.degrees(np.angle(z)) == pytest.approx(-45, abs=1e-4)


@pytest.mark.parametrize("f", [1e5, 5e6, 3e8])
def test_third_order_network(f):
    p = LoopParams(icp_a=1e-4, kvco_hz_per_v=1e8, r1_ohm=4e3, c1_f=30e-12, c2_f=0.6e-12,
                   r3_ohm=800.0, c3_f=0.4e-12, c_vtune_f=0.5e-12)
    w = 2 * math.pi * f
    branch1 = 4e3 + 1 / (1j * w * 30e-12)
    branch3 = 800 + 1 / (1j * w * 0.9e-12)
    z = 1 / (1j * w * 0.6e-12 + 1 / branch1 + 1 / branch3)
    expected = z * (1 / (1j * w * 0.9e-12)) / branch3
    assert complex(transimpedance(p, f)) == pytest.approx(expected, rel=1e-9)


def test_measured_response_gives_the_same_loop():
    f = np.logspace(4, 9, 501)
    response = FilterResponse(f, transimpedance(FIRST_CUT, f))
    assert bandwidth_hz(FIRST_CUT, response) == pytest.approx(bandwidth_hz(FIRST_CUT), rel=1e-3)
    assert phase_margin_deg(FIRST_CUT, response) == pytest.approx(phase_margin_deg(FIRST_CUT),
                                                                  abs=0.1)


def test_measured_response_with_halved_impedance():
    f = np.logspace(4, 9, 501)
    response = FilterResponse(f, 0.5 * transimpedance(FIRST_CUT, f))
    assert bandwidth_hz(FIRST_CUT, response) < 0.75 * bandwidth_hz(FIRST_CUT)


@pytest.mark.parametrize("f, z, match", [
    ([1, 2, 3], [1, 1, 1], "four or more"),
    ([1, 2, 3, 4], [1, 1, math.nan, 1], "not finite"),
    ([1, 3, 2, 4], [1, 1, 1, 1], "rising"),
    ([1, 2, 3, 4], [1, 0, 1, 1], "zero"),
])
def test_garbled_response_raises(f, z, match):
    with pytest.raises(LoopError, match=match):
        FilterResponse(f, z)


def test_response_outside_its_span_raises():
    f = np.logspace(4, 9, 51)
    response = FilterResponse(f, transimpedance(FIRST_CUT, f))
    with pytest.raises(LoopError, match="outside"):
        response(2e9)
