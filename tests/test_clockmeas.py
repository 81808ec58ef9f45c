import numpy as np
import pytest

from farq import clockmeas
from farq.clockmeas import ClockError

PERIOD = 500e-12
VDD = 1.8


def clock(delay_deg, duty=0.5, cycles=8, edge=40e-12, step=1e-12):
    """Trapezoidal clock whose 50 % crossings are exact."""
    time = np.arange(0, cycles * PERIOD, step)
    start = delay_deg / 360 * PERIOD
    phase = np.mod(time - start, PERIOD)
    high = duty * PERIOD
    value = np.clip((phase + edge / 2) / edge, 0, 1)
    falling = np.clip((high + edge / 2 - phase) / edge, 0, 1)
    value = np.minimum(value, falling)
    wrap = phase > PERIOD - edge / 2
    value[wrap] = np.clip((phase[wrap] - PERIOD + edge / 2) / edge, 0, 1)
    return time, VDD * value


def rising_edges(delay_deg, **kwargs):
    time, value = clock(delay_deg, **kwargs)
    return clockmeas.crossings(time, value, VDD / 2)[0]


# duty

@pytest.mark.parametrize("target", [0.49, 0.5, 0.51])
def test_duty_known(target):
    time, value = clock(30, duty=target)
    assert clockmeas.duty(time, value, VDD / 2) == pytest.approx(target, abs=2e-4)


def test_duty_of_complement():
    time, value = clock(30, duty=0.49)
    assert clockmeas.duty(time, VDD - value, VDD / 2) == pytest.approx(0.51, abs=2e-4)


def test_period_known():
    time, value = clock(0)
    assert clockmeas.period(time, value, VDD / 2) == pytest.approx(PERIOD, rel=1e-4)


# phase

@pytest.mark.parametrize("skew", [88, 89, 91, 92])
def test_spacing_known(skew):
    reference = rising_edges(0)
    later = rising_edges(skew)
    assert clockmeas.delay_degrees(reference, later, PERIOD) == pytest.approx(skew, abs=0.02)


@pytest.mark.parametrize("skew", [88, 92])
def test_spacing_both_orders(skew):
    first = rising_edges(0)
    second = rising_edges(skew)
    forward = clockmeas.delay_degrees(first, second, PERIOD)
    backward = clockmeas.delay_degrees(second, first, PERIOD)
    assert forward == pytest.approx(skew, abs=0.02)
    assert backward == pytest.approx(360 - skew, abs=0.02)


def test_spacings_of_four_phases():
    rising = {"ck0": rising_edges(0), "ck90": rising_edges(88), "ck180": rising_edges(180),
              "ck270": rising_edges(271)}
    result = clockmeas.spacings(rising, PERIOD)
    assert result["ck0_ck90"] == pytest.approx(88, abs=0.02)
    assert result["ck90_ck180"] == pytest.approx(92, abs=0.02)
    assert result["ck180_ck270"] == pytest.approx(91, abs=0.02)
    assert result["ck270_ck0"] == pytest.approx(89, abs=0.02)


def test_falling_edges_do_not_move_spacing():
    narrow = rising_edges(90, duty=0.45)
    wide = rising_edges(90, duty=0.55)
    reference = rising_edges(0)
    assert clockmeas.delay_degrees(reference, narrow, PERIOD) == pytest.approx(
        clockmeas.delay_degrees(reference, wide, PERIOD), abs=0.02)


@pytest.mark.parametrize("values", [[89.0, 91.5, 90.2], [90.2, 91.5, 89.0]])
def test_worst_error_either_order(values):
    worst, error = clockmeas.worst_error(values, 90)
    assert worst == 91.5
    assert error == pytest.approx(1.5)


def test_worst_error_keeps_sign():
    assert clockmeas.worst_error([88.0, 91.0], 90)[1] == pytest.approx(-2.0)


# wrong or garbled input

def test_swapped_phases_raise():
    rising = {"ck0": rising_edges(0), "ck90": rising_edges(180), "ck180": rising_edges(90),
              "ck270": rising_edges(270)}
    with pytest.raises(ClockError, match="360"):
        clockmeas.spacings(rising, PERIOD)


def test_missing_phase_raises():
    with pytest.raises(ClockError, match="ck270"):
        clockmeas.spacings({"ck0": rising_edges(0), "ck90": rising_edges(90), "ck180": rising_edges(180)},
                           PERIOD)


def test_flat_waveform_raises():
    time = np.linspace(0, 4e-9, 400)
    with pytest.raises(ClockError):
        clockmeas.duty(time, np.full_like(time, 0.3), VDD / 2)


def test_glitch_raises():
    time, value = clock(0)
    glitch = (time > 1.2e-9) & (time < 1.21e-9)
    value[glitch] = 0.0
    with pytest.raises(ClockError):
        clockmeas.duty(time, value, VDD / 2)


def test_nan_raises():
    time, value = clock(0)
    value[100] = np.nan
    with pytest.raises(ClockError, match="non-finite"):
        clockmeas.duty(time, value, VDD / 2)


def test_unsorted_time_raises():
    time, value = clock(0)
    time[10], time[11] = time[11], time[10]
    with pytest.raises(ClockError, match="increase"):
        clockmeas.crossings(time, value, VDD / 2)


def test_length_mismatch_raises():
    time, value = clock(0)
    with pytest.raises(ClockError, match="equal length"):
        clockmeas.crossings(time, value[:-1], VDD / 2)


def test_zero_period_raises():
    with pytest.raises(ClockError, match="period"):
        clockmeas.delay_degrees(rising_edges(0), rising_edges(90), 0)


# one window of four phases, as the quad bench reads each segment

def four_phases(offsets_deg, duties):
    waves = [clock(k * 90 + offset, duty=duty) for k, (offset, duty) in enumerate(zip(offsets_deg, duties))]
    return waves[0][0], [value for _, value in waves]


def window_rises(offsets_deg, duties=(0.5,) * 4):
    time, values = four_phases(offsets_deg, duties)
    return [clockmeas.window_edges(time, value, VDD / 2, 1e-9, PERIOD, 2)[0] for value in values]


def test_window_edges_known():
    time, value = clock(30, duty=0.47)
    rise, duty = clockmeas.window_edges(time, value, VDD / 2, 1e-9, PERIOD, 2)
    assert (rise - 1e-9) == pytest.approx(30 / 360 * PERIOD, abs=0.05e-12)
    assert duty == pytest.approx(0.47, abs=2e-4)


@pytest.mark.parametrize("late", [1, 2, 3])
def test_rising_spacings_known(late):
    offsets = [0, 0, 0, 0]
    offsets[late] = 1.5
    result = clockmeas.rising_spacings(window_rises(offsets), PERIOD)
    assert result[late - 1] == pytest.approx(91.5, abs=0.02)
    assert result[late] == pytest.approx(88.5, abs=0.02)
    assert sum(result) == pytest.approx(360, abs=1e-6)


def test_rising_spacings_both_orders():
    # ck90 late and ck180 early read as mirror images, with no duty in them
    late = clockmeas.rising_spacings(window_rises([0, 2, 0, 0], (0.45, 0.5, 0.55, 0.5)), PERIOD)
    early = clockmeas.rising_spacings(window_rises([0, 0, -2, 0], (0.55, 0.5, 0.45, 0.5)), PERIOD)
    assert late[:2] == pytest.approx([92, 88], abs=0.02)
    assert early[1:3] == pytest.approx([88, 92], abs=0.02)


def test_swapped_rising_edge_raises():
    rises = window_rises([0, 0, 0, 0])
    rises[1], rises[2] = rises[2], rises[1]
    with pytest.raises(ClockError, match="out of order"):
        clockmeas.rising_spacings(rises, PERIOD)


def test_window_needs_whole_cycles():
    time, value = clock(0, cycles=3)
    with pytest.raises(ClockError, match="rising edges"):
        clockmeas.window_edges(time, value, VDD / 2, 1.1e-9, PERIOD, 2)


def test_window_wrong_period_raises():
    time, value = clock(0)
    with pytest.raises(ClockError, match="period"):
        clockmeas.window_edges(time, value, VDD / 2, 0.2e-9, PERIOD / 2, 2)


def test_average_of_a_known_duty():
    time, value = clock(0, duty=0.4)
    assert clockmeas.average(time, value, 1e-9, 3e-9) == pytest.approx(0.4 * VDD, abs=1e-3)


def test_average_outside_trace_raises():
    time, value = clock(0)
    with pytest.raises(ClockError, match="outside"):
        clockmeas.average(time, value, 3e-9, 5e-9)


def test_spacings_garbled_raises():
    with pytest.raises(ClockError):
        clockmeas.rising_spacings([0.0, 1e-10, float("nan"), 3e-10], PERIOD)
