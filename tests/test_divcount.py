import math

import numpy as np
import pytest

from farq import divcount

PERIOD = 250e-12


def divided(ratio, cycles, delay=40e-12):
    inputs = PERIOD * np.arange(cycles)
    outputs = inputs[::ratio] + delay
    return inputs, outputs


# counting

def test_counts_sixteen_inputs_per_output():
    inputs, outputs = divided(16, 160)
    assert divcount.cycle_counts(inputs, outputs) == [16] * 9


def test_count_of_half_ratio_is_an_error():
    inputs, outputs = divided(8, 160)
    counts = divcount.cycle_counts(inputs, outputs)
    assert not divcount.ratio_error(counts, 8)
    assert divcount.ratio_error(counts, 16)


def test_one_swallowed_cycle_is_an_error():
    inputs, outputs = divided(16, 160)
    outputs = np.concatenate((outputs[:5], outputs[5:] + PERIOD))
    counts = divcount.cycle_counts(inputs, outputs)
    assert counts[4] == 17
    assert divcount.ratio_error(counts, 16)


def test_start_up_count_is_skipped():
    inputs, outputs = divided(18, 180)
    counts = [5] + divcount.cycle_counts(inputs, outputs)
    assert not divcount.ratio_error(counts, 18, settle=1)
    assert divcount.ratio_error(counts, 18, settle=0)


def test_missing_output_is_an_error():
    inputs, _ = divided(16, 160)
    counts = divcount.cycle_counts(inputs, [1e-9])
    assert counts == []
    assert divcount.ratio_error(counts, 16)


def test_garbled_edges_raise():
    inputs, outputs = divided(16, 160)
    with pytest.raises(divcount.CountError):
        divcount.cycle_counts(inputs, outputs[::-1])
    with pytest.raises(divcount.CountError):
        divcount.cycle_counts(np.append(inputs, math.nan), outputs)
    with pytest.raises(divcount.CountError):
        divcount.ratio_error([16, 16], 0)


# retiming margins

def test_margins_of_known_skew():
    clock = 500e-12 * np.arange(40)
    data = np.array([2.1e-9, 6.1e-9, 10.1e-9])
    setup, hold = divcount.margins(data, clock)
    assert setup == pytest.approx(400e-12)
    assert hold == pytest.approx(100e-12)


def test_margins_take_the_worst_edge_in_either_order():
    clock = 500e-12 * np.arange(40)
    early = np.array([2.1e-9, 6.3e-9])
    late = np.array([2.3e-9, 6.1e-9])
    assert divcount.margins(early, clock) == pytest.approx((200e-12, 100e-12))
    assert divcount.margins(late, clock) == pytest.approx((200e-12, 100e-12))


def test_falling_clock_edges_give_other_margins():
    falling = 250e-12 + 500e-12 * np.arange(40)
    data = np.array([2.1e-9, 6.1e-9])
    assert divcount.margins(data, falling) == pytest.approx((150e-12, 350e-12))


def test_margins_without_surrounding_clock_raise():
    with pytest.raises(divcount.CountError):
        divcount.margins([1e-9], [2e-9, 2.5e-9])
    with pytest.raises(divcount.CountError):
        divcount.margins([], [0.0, 1e-9])


def test_output_edge_on_an_input_edge_still_counts_sixteen():
    inputs = PERIOD * np.arange(200)
    outputs = 16 * PERIOD * np.arange(10) + np.array([1e-12, -1e-12] * 5)
    assert divcount.cycle_counts(inputs, outputs) == [16] * 9


def test_interval_between_whole_cycles_is_an_error():
    inputs = PERIOD * np.arange(200)
    outputs = np.array([0.0, 16.5 * PERIOD, 32.5 * PERIOD])
    counts = divcount.cycle_counts(inputs, outputs)
    assert counts == [-1, 16]
    assert divcount.ratio_error(counts, 16)


def test_irregular_input_edges_raise():
    inputs = PERIOD * np.arange(200)
    inputs[100:] += 0.3 * PERIOD
    with pytest.raises(divcount.CountError):
        divcount.cycle_counts(inputs, [0.0, 4e-9])


# lock

def test_locked_divider_does_not_drift():
    inputs = PERIOD * np.arange(100)
    outputs = inputs[5::2] + 30e-12
    assert divcount.phase_drift(inputs, outputs, 2) == pytest.approx(0, abs=1e-9)


def test_free_running_divider_drifts():
    inputs = PERIOD * np.arange(100)
    outputs = 2.04 * PERIOD * np.arange(20)
    assert divcount.cycle_counts(inputs, outputs) == [2] * 19
    assert divcount.phase_drift(inputs, outputs, 2) == pytest.approx(19 * 0.04)
    assert divcount.phase_drift(inputs, outputs, 3) > 10


def test_drift_needs_edges():
    with pytest.raises(divcount.CountError):
        divcount.phase_drift([0.0, PERIOD, 2 * PERIOD], [1e-9], 2)
