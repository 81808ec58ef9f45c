import math

import numpy as np
import pytest

from farq.pumpmeas import (PumpError, admittance, charge_slope, cycle_charges, frequency, local_slopes,
                           overlap, side_currents, spur_dbc, tone_amplitude, tone_transfer,
                           zero_charge_offset)

ICP = 305e-6
PERIOD = 4e-9


def pulse(time, rise, fall, edge=20e-12):
    """Unit trapezoid rising at rise and falling at fall, edges 20 ps wide."""
    up = np.clip((time - rise) / edge + 0.5, 0, 1)
    down = np.clip((fall - time) / edge + 0.5, 0, 1)
    return np.minimum(up, down)


def pump_current(offset, cycles=3, overlap_time=400e-12):
    """Pump output current for fb lagging ref by offset: UP from ref, DN from fb."""
    time = np.linspace(0, cycles * PERIOD, cycles * 4000 + 1)
    current = np.zeros_like(time)
    for k in range(cycles):
        ref = k * PERIOD + 1e-9
        fb = ref + offset
        reset = max(ref, fb) + overlap_time
        current += ICP * (pulse(time, ref, reset) - pulse(time, fb, reset))
    edges = np.arange(cycles + 1) * PERIOD + 0.5e-9
    edges[-1] = min(edges[-1], time[-1])
    return time, current, edges


# net charge per cycle

def test_cycle_charge_of_a_known_lag():
    time, current, edges = pump_current(60e-12)
    charges = cycle_charges(time, current, edges[:3])
    assert charges == pytest.approx([ICP * 60e-12] * 2, rel=0.01)


def test_cycle_charge_sign_follows_dn():
    time, current, edges = pump_current(-60e-12)
    charges = cycle_charges(time, current, edges[:3])
    assert charges == pytest.approx([-ICP * 60e-12] * 2, rel=0.01)


def test_cycle_charges_reject_falling_edges():
    time, current, edges = pump_current(0.0)
    with pytest.raises(PumpError):
        cycle_charges(time, current, edges[::-1])


def test_cycle_charges_reject_window_outside_trace():
    time, current, _ = pump_current(0.0)
    with pytest.raises(PumpError):
        cycle_charges(time, current, [0.0, 20e-9])


# zero crossing

def test_zero_charge_offset_known_answer():
    offsets = np.array([-60e-12, -20e-12, 20e-12, 60e-12])
    charges = ICP * (offsets - 25e-12)
    assert zero_charge_offset(offsets, charges) == pytest.approx(25e-12, abs=0.1e-12)


def test_zero_charge_offset_in_either_order():
    offsets = np.array([60e-12, -20e-12, 20e-12, -60e-12])
    charges = ICP * (offsets + 13e-12)
    assert zero_charge_offset(offsets, charges) == pytest.approx(-13e-12, abs=0.1e-12)


def test_zero_charge_offset_from_simulated_current():
    offsets = [-40e-12, -10e-12, 20e-12, 50e-12]
    charges = []
    for offset in offsets:
        time, current, edges = pump_current(offset)
        charges.append(cycle_charges(time, current, edges[1:3])[0] + ICP * 8e-12)
    assert zero_charge_offset(offsets, charges) == pytest.approx(-8e-12, abs=0.3e-12)
    assert charge_slope(offsets, charges) == pytest.approx(ICP, rel=0.01)


def test_zero_charge_offset_rejects_swapped_sign():
    offsets = np.array([-60e-12, -20e-12, 20e-12, 60e-12])
    with pytest.raises(PumpError, match="swapped"):
        zero_charge_offset(offsets, -ICP * (offsets - 25e-12))


def test_zero_charge_offset_without_sign_change():
    offsets = np.array([-60e-12, -20e-12, 20e-12])
    with pytest.raises(PumpError, match="sign"):
        zero_charge_offset(offsets, ICP * (offsets + 100e-12))


@pytest.mark.parametrize("offsets, charges", [
    ([], []),
    ([1e-12], [1e-15]),
    ([1e-12, 2e-12], [1e-15]),
    ([1e-12, float("nan")], [1e-15, 2e-15]),
    (["a", "b"], [1e-15, 2e-15]),
    ([1e-12, 1e-12], [-1e-15, 1e-15]),
])
def test_zero_charge_offset_rejects_garbled_input(offsets, charges):
    with pytest.raises(PumpError):
        zero_charge_offset(offsets, charges)


# overlap

def test_overlap_known_answer():
    time = np.linspace(0, 4e-9, 8001)
    up = 1.8 * pulse(time, 1.0e-9, 1.45e-9)
    dn = 1.8 * pulse(time, 1.05e-9, 1.45e-9)
    assert overlap(time, up, dn, 0.9, 0.5e-9, 3e-9) == pytest.approx(400e-12, abs=1e-12)


def test_overlap_is_symmetric_in_up_and_dn():
    time = np.linspace(0, 4e-9, 8001)
    early = 1.8 * pulse(time, 1.0e-9, 1.5e-9)
    late = 1.8 * pulse(time, 1.2e-9, 1.45e-9)
    assert overlap(time, early, late, 0.9, 0.5e-9, 3e-9) == pytest.approx(250e-12, abs=1e-12)
    assert overlap(time, late, early, 0.9, 0.5e-9, 3e-9) == pytest.approx(250e-12, abs=1e-12)


def test_overlap_needs_a_pulse_on_each():
    time = np.linspace(0, 4e-9, 8001)
    up = 1.8 * pulse(time, 1.0e-9, 1.45e-9)
    with pytest.raises(PumpError, match="dn"):
        overlap(time, up, np.zeros_like(time), 0.9, 0.5e-9, 3e-9)


# ripple and spur

def test_tone_amplitude_ignores_drift_and_dc():
    time = np.linspace(0, 40e-9, 20001)
    value = 0.9 + 2e3 * time + 1e-3 * np.sin(2 * math.pi * 250e6 * time + 0.7)
    assert tone_amplitude(time, value, 250e6, 8e-9, 6) == pytest.approx(1e-3, rel=0.01)


def test_tone_amplitude_window_outside_trace():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(PumpError):
        tone_amplitude(time, np.zeros_like(time), 250e6, 8e-9, 2)


def test_spur_known_answer():
    # 220 MHz/V and 0.1 mV of 250 MHz ripple: beta 88 urad, sideband -87.13 dBc
    assert spur_dbc(220e6, 1e-4, 250e6) == pytest.approx(-87.13, abs=0.02)


def test_spur_grows_6db_when_ripple_doubles():
    assert spur_dbc(220e6, 2e-4, 250e6) - spur_dbc(220e6, 1e-4, 250e6) == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("kvco, ripple, fref", [
    (220e6, 0.0, 250e6), (0.0, 1e-4, 250e6), (220e6, 1e-4, 0.0), (None, 1e-4, 250e6),
    (float("nan"), 1e-4, 250e6),
])
def test_spur_rejects_bad_input(kvco, ripple, fref):
    with pytest.raises(PumpError):
        spur_dbc(kvco, ripple, fref)


# oscillator frequency

def test_frequency_of_a_sine():
    time = np.linspace(0, 5e-9, 50001)
    value = 0.9 + 0.3 * np.sin(2 * math.pi * 4.02e9 * time)
    assert frequency(time, value, 0.9, 1e-9) == pytest.approx(4.02e9, rel=1e-4)


def test_frequency_needs_edges():
    time = np.linspace(0, 5e-9, 501)
    with pytest.raises(PumpError):
        frequency(time, np.full_like(time, 0.9), 0.9, 1e-9)


# currents on each side and slopes near lock

def kinked(offsets, up=300e-6, dn=250e-6, skew=6e-12):
    """Charge of a pump whose UP and DN currents differ, with its zero at skew."""
    offsets = np.asarray(offsets) - skew
    return np.where(offsets > 0, up * offsets, dn * offsets)


def test_side_currents_known_answer():
    offsets = [-120e-12, -40e-12, -10e-12, 0.0, 10e-12, 40e-12, 120e-12]
    up, dn = side_currents(offsets, kinked(offsets), 30e-12)
    assert up == pytest.approx(300e-6, rel=1e-6)
    assert dn == pytest.approx(250e-6, rel=1e-6)


def test_side_currents_swap_with_the_pump():
    offsets = [40e-12, -120e-12, 120e-12, -40e-12]
    up, dn = side_currents(offsets, kinked(offsets, up=250e-6, dn=300e-6), 30e-12)
    assert (up, dn) == (pytest.approx(250e-6, rel=1e-6), pytest.approx(300e-6, rel=1e-6))


def test_side_currents_need_two_offsets_a_side():
    with pytest.raises(PumpError, match="two offsets"):
        side_currents([-120e-12, -40e-12, 40e-12], [-1e-14, -5e-15, 5e-15], 30e-12)


def test_local_slopes_show_a_kink():
    offsets = [20e-12, -20e-12, 10e-12, -10e-12, 0.0]
    middles, slopes = local_slopes(offsets, kinked(offsets, skew=0.0))
    assert list(middles) == pytest.approx([-15e-12, -5e-12, 5e-12, 15e-12])
    assert list(slopes) == pytest.approx([250e-6, 250e-6, 300e-6, 300e-6])


def test_local_slopes_reject_repeats():
    with pytest.raises(PumpError):
        local_slopes([0.0, 0.0, 1e-12], [0.0, 1e-15, 2e-15])


# charge against a moving control voltage

def tones(transfer, frequency, cycles=100, extra=None):
    times = 4e-9 * (np.arange(cycles) + 0.5)
    volts = 0.9 + 4e-3 * np.sin(2 * math.pi * frequency * times + 0.3)
    if extra is not None:
        volts = volts + 4e-3 * np.sin(2 * math.pi * extra * times)
    tone = 4e-3 * np.exp(1j * (2 * math.pi * frequency * times + 0.3))
    charges = 2e-15 + np.imag(transfer * tone) / 1.0
    return times, charges, volts


def test_tone_transfer_known_answer():
    # a charge a cycle in quadrature ahead of vctrl, as a capacitance would give
    transfer = 3e-14 * np.exp(0.5j * math.pi)
    times, charges, volts = tones(transfer, 10e6)
    assert tone_transfer(times, charges, volts, 10e6) == pytest.approx(transfer, rel=1e-6)


def test_tone_transfer_separates_tones():
    transfer = -2e-14 + 1e-14j
    times, charges, volts = tones(transfer, 5e6, extra=10e6)
    assert tone_transfer(times, charges, volts, 5e6) == pytest.approx(transfer, rel=1e-3)


def test_tone_transfer_rejects_part_of_a_period():
    times, charges, volts = tones(1e-14, 10e6, cycles=90)
    with pytest.raises(PumpError, match="whole number"):
        tone_transfer(times, charges, volts, 3.3e6)


def test_tone_transfer_needs_the_tone():
    times, charges, volts = tones(1e-14, 10e6)
    with pytest.raises(PumpError, match="no tone"):
        tone_transfer(times, charges, np.full_like(volts, 0.9), 10e6)


@pytest.mark.parametrize("times, charges, volts", [
    ([], [], []),
    ([0, 1, 2, 3], [0, 1, 2], [0, 1, 2, 3]),
    ([0, 1, 1, 3], [0, 1, 2, 3], [0, 1, 2, 3]),
    ([0, 1, 2, float("nan")], [0, 1, 2, 3], [0, 1, 2, 3]),
])
def test_tone_transfer_rejects_garbled_input(times, charges, volts):
    with pytest.raises(PumpError):
        tone_transfer(times, charges, volts, 1.0)


def test_admittance_of_a_capacitor_and_a_conductance():
    # a 2 pF load takes charge 2 pF dv, so the pump's transfer is -2 pF jw per cycle rate
    fref, frequency = 250e6, 10e6
    omega = 2 * math.pi * frequency
    conductance, capacitance = admittance(-(5e-6 + 1j * omega * 2e-12) / fref, fref, frequency)
    assert conductance == pytest.approx(5e-6, rel=1e-9)
    assert capacitance == pytest.approx(2e-12, rel=1e-9)
    conductance, capacitance = admittance((5e-6 + 1j * omega * 2e-12) / fref, fref, frequency)
    assert (conductance, capacitance) == (pytest.approx(-5e-6), pytest.approx(-2e-12))
