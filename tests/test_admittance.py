import math

import numpy as np
import pytest

from farq.admittance import AdmittanceError, capacitance, fundamental

F = 2e9
OMEGA = 2 * math.pi * F


def pin(farads, ohms=5e3, points=4001, seed=1):
    """A pin at 1.55 V with a distorted 2 GHz swing, its current C dv/dt + v/R, on uneven steps."""
    rng = np.random.default_rng(seed)
    time = np.sort(np.concatenate([[0.0, 3e-9], rng.uniform(0, 3e-9, points - 2)]))
    volts = 1.55 + 0.25 * np.sin(OMEGA * time) + 0.06 * np.sin(3 * OMEGA * time + 0.4)
    slope = 0.25 * OMEGA * np.cos(OMEGA * time) + 0.06 * 3 * OMEGA * np.cos(3 * OMEGA * time + 0.4)
    return time, volts, farads * slope + (volts - 1.55) / ohms


def test_sine_amplitude():
    time = np.linspace(0, 3e-9, 3001)
    assert abs(fundamental(time, 0.3 * np.sin(OMEGA * time) + 1.0, F, 0.5e-9, 4)) == pytest.approx(0.3, rel=1e-3)


def test_capacitance_of_a_known_pin():
    time, volts, amps = pin(10e-15)
    assert capacitance(time, volts, amps, F, 0.5e-9, 4) == pytest.approx(10e-15, rel=0.01)


def test_current_out_of_the_pin_reads_negative():
    time, volts, amps = pin(10e-15)
    assert capacitance(time, volts, -amps, F, 0.5e-9, 4) == pytest.approx(-10e-15, rel=0.01)


def test_window_beyond_the_trace():
    time, volts, amps = pin(10e-15)
    with pytest.raises(AdmittanceError, match="does not hold"):
        capacitance(time, volts, amps, F, 1.5e-9, 4)


def test_pin_without_swing():
    time = np.linspace(0, 3e-9, 3001)
    with pytest.raises(AdmittanceError, match="no swing"):
        capacitance(time, np.full_like(time, 1.5), np.zeros_like(time), F, 0.5e-9, 4)


@pytest.mark.parametrize("garble", ["nan", "backwards", "short"])
def test_garbled_trace(garble):
    time, volts, amps = pin(10e-15)
    if garble == "nan":
        volts[100] = math.nan
    elif garble == "backwards":
        time = time[::-1]
    else:
        volts = volts[:-1]
    with pytest.raises(AdmittanceError):
        capacitance(time, volts, amps, F, 0.5e-9, 4)


def test_no_whole_cycle():
    time, volts, amps = pin(10e-15)
    with pytest.raises(AdmittanceError, match="cycles"):
        capacitance(time, volts, amps, F, 0.5e-9, 0)
