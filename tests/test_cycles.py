import math
from dataclasses import replace

import numpy as np
import pytest

from farq.model.cycles import PhaseLoop, step_response, table_tuning
from farq.model.loop import FIRST_CUT, LoopParams

F_TARGET = 4e9
PERIOD = 4e-9


def linear_table(kvco, centre=F_TARGET, vtune=0.9, bands=(0,)):
    return {band: {0.0: centre + 80e6 * band - kvco * vtune,
                   1.8: centre + 80e6 * band + kvco * (1.8 - vtune)} for band in bands}


# a slow second-order loop, so that the sampled loop follows the continuous one
SLOW = LoopParams(icp_a=300e-6, kvco_hz_per_v=200e6, r1_ohm=2.3e3, c1_f=100e-12, c2_f=0.5e-12,
                  r3_ohm=1.0, c3_f=0.01e-12, c_vtune_f=0.0, delay_s=0.0, vdd_v=1.8,
                  vtune_lock_v=0.9)


def analytic_error(step, time):
    wn2 = SLOW.icp_a * SLOW.kvco_hz_per_v / (SLOW.n * SLOW.c1_f)
    wn = math.sqrt(wn2)
    zeta = SLOW.r1_ohm * SLOW.c1_f * wn / 2
    wd = wn * math.sqrt(1 - zeta ** 2)
    decay = np.exp(-zeta * wn * time)
    return step * decay * (np.cos(wd * time) - zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * time))


@pytest.mark.parametrize("step", [60e-12, -60e-12])
def test_second_order_step_response(step):
    tuning = table_tuning(linear_table(SLOW.kvco_hz_per_v))
    cycles = 600
    errors = step_response(SLOW, tuning, 0, 0.9, step, cycles)
    expected = analytic_error(step, np.arange(cycles) * PERIOD)
    assert errors[0] == pytest.approx(step, rel=1e-3)
    assert np.max(np.abs(errors - expected)) < 0.03 * abs(step)
    # the undershoot has the opposite sign to the step
    assert np.sign(errors.min() if step > 0 else errors.max()) == -np.sign(step)


def test_sign_follows_the_step():
    tuning = table_tuning(linear_table(FIRST_CUT.kvco_hz_per_v))
    late = step_response(FIRST_CUT, tuning, 0, 0.9, 100e-12, 30)
    early = step_response(FIRST_CUT, tuning, 0, 0.9, -100e-12, 30)
    assert late[0] > 0 and early[0] < 0
    assert np.allclose(late[:10], -early[:10], atol=3e-12)


def test_lock_counts_sixteen_periods():
    tuning = table_tuning(linear_table(FIRST_CUT.kvco_hz_per_v))
    record = PhaseLoop(FIRST_CUT, tuning, 0, 0.9, 20e-12).advance(200)
    assert np.allclose(record.vco_periods[-20:], 16, atol=1e-3)
    assert np.all(np.abs(record.phase_error_s[-20:]) < 0.1e-12)
    assert np.allclose(np.diff(record.fb_edges_s[-20:]), PERIOD, atol=1e-14)
    assert np.allclose(record.ref_edge_s, np.arange(200) * PERIOD)
    assert not record.slip.any()
    assert record.vctrl_v[-1] == pytest.approx(0.9, abs=1e-3)


def test_state_carries_over_between_calls():
    tuning = table_tuning(linear_table(FIRST_CUT.kvco_hz_per_v))
    whole = PhaseLoop(FIRST_CUT, tuning, 0, 0.9, 150e-12).advance(40)
    loop = PhaseLoop(FIRST_CUT, tuning, 0, 0.9, 150e-12)
    first, second = loop.advance(25), loop.advance(15)
    joined = np.concatenate((first.phase_error_s, second.phase_error_s))
    assert np.allclose(joined, whole.phase_error_s, atol=1e-15)
    assert second.ref_edge_s[0] == pytest.approx(25 * PERIOD)


@pytest.mark.parametrize("vctrl, slow", [(0.0, True), (1.8, False)])
def test_frequency_offset_pulls_in(vctrl, slow):
    # 200 MHz below the target at vctrl 0 V, so fb lags; 196 MHz above at 1.8 V, so fb leads.
    # Either way the error passes the slip window by the fourth cycle, and the loop pulls in
    tuning = table_tuning({0: {0.0: 3.80e9, 1.8: 4.196e9}})
    record = PhaseLoop(FIRST_CUT, tuning, 0, vctrl).advance(300)
    assert not record.slip[:3].any()
    assert record.slip[3:20].all()
    assert (record.vco_periods[:3].mean() < 15.5) == slow
    assert not record.slip[-50:].any()
    assert np.all(np.abs(record.phase_error_s[-20:]) < 1e-12)
    assert record.vtune_v[-1] == pytest.approx(0.909, abs=2e-3)


@pytest.mark.parametrize("error, slips", [(0.40e-9, False), (0.50e-9, True), (-0.40e-9, False),
                                           (-0.50e-9, True)])
def test_slip_window_on_either_side(error, slips):
    tuning = table_tuning(linear_table(FIRST_CUT.kvco_hz_per_v))
    record = PhaseLoop(FIRST_CUT, tuning, 0, 0.9, error).advance(1)
    assert bool(record.slip[0]) == slips


def test_hold_ties_vctrl_to_half_supply_and_frees_on_a_reference_edge():
    tuning = table_tuning(linear_table(FIRST_CUT.kvco_hz_per_v, bands=(0, 1)))
    loop = PhaseLoop(FIRST_CUT, tuning, 1, 1.2)
    held = loop.advance(500, hold=True)
    assert not held.slip.any()
    assert held.vctrl_v[-1] == pytest.approx(0.9, abs=5e-3)
    assert held.vco_periods[-1] == pytest.approx(16 * 4.08e9 / F_TARGET, rel=2e-3)
    released = loop.advance(400, band=0)
    assert np.all(np.abs(released.phase_error_s[-10:]) < 1e-12)
    assert released.vco_periods[-1] == pytest.approx(16, abs=1e-3)


def test_table_tuning_interpolates_and_extends():
    tuning = table_tuning({3: {0.5: 3.9e9, 0.9: 4.0e9, 1.3: 4.2e9}})
    assert tuning(3, 0.7) == pytest.approx(3.95e9)
    assert tuning(3, 1.1) == pytest.approx(4.1e9)
    assert tuning(3, 1.5) == pytest.approx(4.3e9)
    assert tuning(3, 0.3) == pytest.approx(3.85e9)


@pytest.mark.parametrize("table", [
    {},
    {0: {0.5: 4e9}},
    {0: {0.5: 4e9, 0.9: "fast"}},
    {0: {0.5: 4e9, 0.9: math.nan}},
    {0: {0.5: 4e9, 0.9: -1.0}},
    {"zero": {0.5: 4e9, 0.9: 4.1e9}},
    [(0.5, 4e9)],
])
def test_garbled_table_raises(table):
    with pytest.raises(ValueError):
        table_tuning(table)


def test_missing_band_raises():
    tuning = table_tuning(linear_table(220e6))
    with pytest.raises(ValueError, match="band 5"):
        tuning(5, 0.9)
    with pytest.raises(ValueError, match="band 5"):
        PhaseLoop(FIRST_CUT, tuning, 5, 0.9)


@pytest.mark.parametrize("kwargs, match", [
    ({"phase_error_s": 3e-9}, "half a period"),
    ({"vctrl_v": math.nan}, "vctrl_v"),
])
def test_bad_start_raises(kwargs, match):
    tuning = table_tuning(linear_table(220e6))
    arguments = {"vctrl_v": 0.9, "phase_error_s": 0.0, **kwargs}
    with pytest.raises(ValueError, match=match):
        PhaseLoop(FIRST_CUT, tuning, 0, **arguments)


def test_bad_cycles_raise():
    loop = PhaseLoop(FIRST_CUT, table_tuning(linear_table(220e6)), 0, 0.9)
    with pytest.raises(ValueError, match="cycles"):
        loop.advance(0)
    with pytest.raises(ValueError):
        PhaseLoop(replace(FIRST_CUT).to_dict(), table_tuning(linear_table(220e6)), 0, 0.9)


def test_vctrl_stays_within_the_pump_compliance():
    # no vtune reaches the target, so the pump drives vctrl to its top and stops there
    tuning = table_tuning({0: {0.0: 3.0e9, 1.8: 3.2e9}})
    record = PhaseLoop(FIRST_CUT, tuning, 0, 0.9).advance(300)
    assert record.vctrl_v.max() < 1.8 - 0.15
    assert record.vctrl_v[-1] == pytest.approx(1.6, abs=0.05)
    assert record.slip[-20:].mean() > 0.5
