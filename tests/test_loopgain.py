import math
from dataclasses import replace

import numpy as np
import pytest

from farq.model.loop import (FIRST_CUT, LoopError, LoopParams, closed_loop, crossover, open_loop,
                             open_loop_phase, phase_step, size_loop)

# the plan's earlier filter, found short of margin at the design review
OLD_CUT = LoopParams(icp_a=400e-6, r1_ohm=8e3, c1_f=16e-12, c2_f=1e-12, r3_ohm=10e3, c3_f=0.5e-12,
                     kvco_hz_per_v=160e6, n=16, delay_s=0.0)


# known answers from the design review

def test_old_cut_without_sampling_delay():
    fc, margin = crossover(OLD_CUT)
    assert fc == pytest.approx(4.516e6, rel=0.01)
    assert margin == pytest.approx(49.8, abs=1)


def test_old_cut_with_sampling_delay():
    fc, margin = crossover(replace(OLD_CUT, delay_s=2e-9))
    assert fc == pytest.approx(4.516e6, rel=0.01)
    assert margin == pytest.approx(46.5, abs=1)


def test_old_cut_with_varactor():
    fc, margin = crossover(replace(OLD_CUT, delay_s=2e-9, c_vtune_f=0.3e-12))
    assert fc == pytest.approx(4.302e6, rel=0.01)
    assert margin == pytest.approx(40.6, abs=1)


def test_first_cut():
    assert FIRST_CUT.delay_s == pytest.approx(2e-9)
    fc, margin = crossover(FIRST_CUT)
    assert fc == pytest.approx(4.803e6, rel=0.01)
    assert margin == pytest.approx(63.1, abs=1)


def test_first_cut_over_spreads():
    # Icp follows 1/R because it is set by a fraction of vdd across res_high_po
    results = []
    for r in (0.8, 1.2):
        for c in (0.885, 1.115):
            for k in (0.8, 1.2):
                for v in (0.8, 1.2):
                    p = replace(FIRST_CUT, icp_a=FIRST_CUT.icp_a / r, r1_ohm=FIRST_CUT.r1_ohm * r,
                                r3_ohm=FIRST_CUT.r3_ohm * r, c1_f=FIRST_CUT.c1_f * c, c2_f=FIRST_CUT.c2_f * c,
                                c3_f=FIRST_CUT.c3_f * c, kvco_hz_per_v=FIRST_CUT.kvco_hz_per_v * k,
                                c_vtune_f=FIRST_CUT.c_vtune_f * v)
                    results.append(crossover(p))
    bandwidths, margins = zip(*results)
    assert 3.5e6 < min(bandwidths) and max(bandwidths) < 6.5e6
    assert min(margins) > 59


def test_unity_gain_at_crossover():
    fc, margin = crossover(FIRST_CUT)
    assert abs(open_loop(FIRST_CUT, fc)) == pytest.approx(1, rel=1e-6)
    assert 180 + math.degrees(np.angle(open_loop(FIRST_CUT, fc))) == pytest.approx(margin, abs=1e-6)


@pytest.mark.parametrize("field, factor", [("icp_a", 2), ("icp_a", 0.5), ("kvco_hz_per_v", 2),
                                           ("kvco_hz_per_v", 0.5),
                                           ("kvco_hz_per_v", 2 * math.pi), ("n", 2)])
def test_gain_errors_are_caught(field, factor):
    fc, _ = crossover(replace(FIRST_CUT, **{field: getattr(FIRST_CUT, field) * factor}))
    assert abs(fc / 4.803e6 - 1) > 0.2


def test_gain_scales_with_icp_and_kvco_over_n():
    f = np.logspace(5, 8, 31)
    base = open_loop(FIRST_CUT, f)
    scaled = open_loop(replace(FIRST_CUT, icp_a=2 * FIRST_CUT.icp_a,
                               kvco_hz_per_v=3 * FIRST_CUT.kvco_hz_per_v, n=48), f)
    assert np.allclose(scaled, 2 * base, rtol=1e-12)


def test_low_frequency_gain_is_two_integrators():
    f = 1e3
    p = FIRST_CUT
    expected = p.icp_a * p.kvco_hz_per_v / (p.n * (p.c1_f + p.c2_f + p.c_tune_f) * (2 * math.pi * f) ** 2)
    assert abs(open_loop(p, f)) == pytest.approx(expected, rel=1e-3)
    assert open_loop_phase(p, f) == pytest.approx(-180, abs=0.5)


# closed loop

def test_closed_loop_tracks_below_and_rejects_above():
    assert abs(closed_loop(FIRST_CUT, 1e4)) == pytest.approx(1, abs=1e-3)
    assert abs(closed_loop(FIRST_CUT, 200e6)) < 0.01


def test_closed_loop_at_crossover_follows_margin():
    fc, margin = crossover(FIRST_CUT)
    expected = 1 / (2 * math.sin(math.radians(margin) / 2))
    assert abs(closed_loop(FIRST_CUT, fc)) == pytest.approx(expected, rel=1e-6)


# phase step

@pytest.fixture(scope="module")
def step_200ps():
    return phase_step(FIRST_CUT, step=200e-12, stop=1e-6, points=2001)


def test_step_starts_at_full_error(step_200ps):
    assert step_200ps.error[0] == pytest.approx(200e-12, rel=1e-3)
    assert abs(step_200ps.vtune[0]) < 1e-4


def test_step_settles_to_zero(step_200ps):
    assert abs(step_200ps.error[-1]) < 1e-12
    assert abs(step_200ps.vtune[-1]) < 1e-3


def test_step_moves_feedback_by_the_step(step_200ps):
    p = FIRST_CUT
    moved = p.kvco_hz_per_v / (p.n * p.f_ref_hz) * np.trapezoid(step_200ps.vtune, step_200ps.time)
    assert moved == pytest.approx(200e-12, rel=0.02)


def test_step_vtune_peak_follows_pump_drive(step_200ps):
    p = FIRST_CUT
    drive = p.icp_a * p.f_ref_hz * 200e-12 * p.r1_ohm
    assert step_200ps.vtune.max() == pytest.approx(drive, rel=0.25)
    assert step_200ps.vtune.min() > -0.1 * drive


def test_step_settles_within_loop_run(step_200ps):
    outside = np.nonzero(np.abs(step_200ps.error) > 10e-12)[0]
    assert step_200ps.time[outside[-1]] < 0.4e-6


def test_step_sign_follows_step(step_200ps):
    late = phase_step(FIRST_CUT, step=-200e-12, stop=1e-6, points=2001)
    assert np.allclose(late.error, -step_200ps.error, atol=1e-15)
    assert np.allclose(late.vtune, -step_200ps.vtune, atol=1e-9)


def test_step_feels_the_sampling_delay():
    stop = 0.2e-6
    plain = phase_step(replace(FIRST_CUT, delay_s=0.0), stop=stop)
    sampled = phase_step(FIRST_CUT, stop=stop)
    assert sampled.error.min() < plain.error.min()


# sizing

@pytest.mark.parametrize("kvco", [110e6, 440e6])
def test_icp_scales_inversely_with_kvco(kvco):
    sized = size_loop(FIRST_CUT, kvco, FIRST_CUT.c_vtune_f, scale="icp")
    assert sized.icp_a == pytest.approx(FIRST_CUT.icp_a * 220e6 / kvco, rel=1e-6)
    assert crossover(sized) == pytest.approx(crossover(FIRST_CUT), rel=1e-6)


def test_icp_sizing_counts_the_varactor():
    sized = size_loop(FIRST_CUT, 260e6, 0.7e-12, scale="icp")
    fc, margin = crossover(sized)
    assert sized.c_vtune_f == 0.7e-12 and sized.kvco_hz_per_v == 260e6
    assert fc == pytest.approx(4.803e6, rel=1e-3)
    assert margin == pytest.approx(63, abs=3)
    assert margin < crossover(FIRST_CUT)[1]


def test_filter_sizing_holds_margin():
    sized = size_loop(FIRST_CUT, 180e6, 0.3e-12, scale="filter")
    fc, margin = crossover(sized)
    assert sized.icp_a == FIRST_CUT.icp_a
    assert sized.r1_ohm == pytest.approx(FIRST_CUT.r1_ohm * 220 / 180, rel=1e-6)
    assert sized.c3_f + sized.c_vtune_f == pytest.approx(FIRST_CUT.c_tune_f * 180 / 220, rel=1e-6)
    assert fc == pytest.approx(4.803e6, rel=1e-3)
    assert margin == pytest.approx(crossover(FIRST_CUT)[1], abs=1e-6)


def test_sizing_to_a_given_bandwidth():
    fc, margin = crossover(size_loop(FIRST_CUT, 220e6, 0.5e-12, bandwidth=5e6))
    assert fc == pytest.approx(5e6, rel=1e-3)
    assert margin == pytest.approx(63, abs=1)


def test_filter_sizing_refuses_a_large_varactor():
    with pytest.raises(LoopError, match="scale Icp instead"):
        size_loop(FIRST_CUT, 180e6, 0.7e-12, scale="filter")


# bad inputs

@pytest.mark.parametrize("field", ["icp_a", "r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f",
                                   "kvco_hz_per_v", "n", "f_ref_hz", "vdd_v"])
@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf])
def test_bad_parameter_raises(field, value):
    with pytest.raises(LoopError, match=f"^{field} must"):
        replace(FIRST_CUT, **{field: value})


@pytest.mark.parametrize("value", [-1e-12, math.nan, math.inf, "0.5p", None])
def test_bad_vtune_capacitance_raises(value):
    with pytest.raises(LoopError, match="c_vtune_f"):
        replace(FIRST_CUT, c_vtune_f=value)


def test_non_numeric_parameter_raises():
    with pytest.raises(LoopError, match="icp_a must be a number"):
        replace(FIRST_CUT, icp_a="305u")
    with pytest.raises(LoopError, match="delay_s must be a number"):
        replace(FIRST_CUT, delay_s=True)


def test_dict_round_trip():
    assert LoopParams.from_dict(FIRST_CUT.to_dict()) == FIRST_CUT
    assert all(isinstance(value, float) for value in FIRST_CUT.to_dict().values())


@pytest.mark.parametrize("name", ["icp_a", "c_vtune_f", "delay_s", "vtune_lock_v"])
def test_dict_missing_value_raises(name):
    values = FIRST_CUT.to_dict()
    del values[name]
    with pytest.raises(ValueError, match=name):
        LoopParams.from_dict(values)


@pytest.mark.parametrize("value", [math.nan, math.inf, "fast", None])
def test_dict_bad_value_raises(value):
    values = FIRST_CUT.to_dict()
    values["kvco_hz_per_v"] = value
    with pytest.raises(ValueError, match="kvco_hz_per_v"):
        LoopParams.from_dict(values)


def test_dict_unknown_value_raises():
    with pytest.raises(ValueError, match="kvco_mhz"):
        LoopParams.from_dict({**FIRST_CUT.to_dict(), "kvco_mhz": 220.0})


@pytest.mark.parametrize("f", [0.0, -1e6, math.nan, []])
def test_bad_frequency_raises(f):
    with pytest.raises(LoopError, match="frequencies"):
        open_loop(FIRST_CUT, f)


def test_parameters_must_be_loop_params():
    with pytest.raises(LoopError, match="LoopParams"):
        crossover({"icp_a": 305e-6})


def test_no_crossover_raises():
    with pytest.raises(LoopError, match="does not cross"):
        crossover(replace(FIRST_CUT, icp_a=1e-18))


@pytest.mark.parametrize("kwargs, match", [({"step": math.nan}, "step"), ({"stop": 0.0}, "stop"),
                                           ({"points": 1}, "points")])
def test_bad_step_arguments_raise(kwargs, match):
    with pytest.raises(LoopError, match=match):
        phase_step(FIRST_CUT, **kwargs)


@pytest.mark.parametrize("kvco, cvar", [(0.0, 0.5e-12), (-220e6, 0.5e-12), (math.nan, 0.5e-12),
                                        (220e6, -0.1e-12)])
def test_bad_measurement_raises(kvco, cvar):
    with pytest.raises(LoopError):
        size_loop(FIRST_CUT, kvco, cvar)


def test_unknown_scale_raises():
    with pytest.raises(LoopError, match="scale"):
        size_loop(FIRST_CUT, 220e6, 0.5e-12, scale="r1")

