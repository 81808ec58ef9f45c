import math

import pytest

from farq import tuning

MHZ = 1e6
NS = 1e-9


def edges_of(frequency, start, stop):
    """Rising edges of a tank whose frequency is a function of time."""
    edges = [start]
    while edges[-1] < stop:
        edges.append(edges[-1] + 1 / frequency(edges[-1]))
    return edges


def decaying(final, offset, tau, start=0.0):
    return lambda time: final + offset * math.exp(-(time - start) / tau)


def test_trajectory_of_a_steady_tank():
    times, freqs = tuning.frequency_trajectory([k * 250e-12 for k in range(20)], cycles=8)
    assert len(freqs) == 12
    assert times[0] == pytest.approx(8 * 250e-12)
    assert all(freq == pytest.approx(4.0e9) for freq in freqs)


def test_known_settling_time():
    # 25 MHz decaying with 5 ns comes within 1 MHz at 5 ln 25 = 16.1 ns
    edges = edges_of(decaying(4.0e9, 25 * MHZ, 5 * NS), 0.2 * NS, 80 * NS)
    times, freqs = tuning.frequency_trajectory(edges, cycles=8)
    settle, final = tuning.settling_time(times, freqs, 0.0, 1 * MHZ, 10 * NS)
    assert final == pytest.approx(4.0e9, abs=0.1 * MHZ)
    # the 8-cycle window dates each point at its last edge, 2 ns late at most
    assert 16.1 * NS <= settle <= 18.2 * NS


def test_falling_and_rising_drift_alike():
    for sign in (1, -1):
        edges = edges_of(decaying(4.0e9, sign * 25 * MHZ, 10 * NS), 0.0, 120 * NS)
        times, freqs = tuning.frequency_trajectory(edges, cycles=8)
        settle, _ = tuning.settling_time(times, freqs, 0.0, 1 * MHZ, 10 * NS)
        assert 32.2 * NS <= settle <= 34.3 * NS


def test_settling_counts_from_the_event():
    change = 60 * NS
    edges = edges_of(decaying(3.9e9, -20 * MHZ, 4 * NS, change), change, change + 60 * NS)
    times, freqs = tuning.frequency_trajectory(edges, cycles=8)
    settle, final = tuning.settling_time(times, freqs, change, 1 * MHZ, 10 * NS)
    assert final == pytest.approx(3.9e9, abs=0.1 * MHZ)
    assert 12.0 * NS <= settle <= 14.1 * NS


def test_record_too_short_to_settle_fails():
    # the first loop's drift: still 1 MHz a few nanoseconds when the record ends
    edges = edges_of(decaying(4.0e9, 25 * MHZ, 37 * NS), 0.0, 60 * NS)
    times, freqs = tuning.frequency_trajectory(edges, cycles=8)
    with pytest.raises(ValueError, match="still moves"):
        tuning.settling_time(times, freqs, 0.0, 1 * MHZ, 10 * NS)


@pytest.mark.parametrize("edges", [
    [],
    [0.0, 1e-9],
    [0.0, 2e-10, 1e-10, 3e-10, 4e-10, 5e-10, 6e-10, 7e-10, 8e-10, 9e-10, 1e-9],
    [0.0, float("nan")] + [k * 1e-10 for k in range(2, 12)],
])
def test_garbled_edges_fail(edges):
    with pytest.raises(ValueError):
        tuning.frequency_trajectory(edges, cycles=8)


def test_garbled_trajectory_fails():
    times = [k * NS for k in range(1, 30)]
    freqs = [4.0e9] * len(times)
    with pytest.raises(ValueError):
        tuning.settling_time(times, freqs[:-1], 0.0, 1 * MHZ, 10 * NS)
    with pytest.raises(ValueError):
        tuning.settling_time(times[::-1], freqs, 0.0, 1 * MHZ, 10 * NS)
    with pytest.raises(ValueError):
        tuning.settling_time(times, freqs, 5 * NS, 1 * MHZ, 10 * NS)
    with pytest.raises(ValueError):
        tuning.settling_time(times, freqs, 0.0, 0.0, 10 * NS)
    with pytest.raises(ValueError):
        tuning.settling_time(times, freqs, 0.0, 1 * MHZ, 40 * NS)
    with pytest.raises(ValueError):
        tuning.settling_time(times, [4.0e9] * 28 + [float("inf")], 0.0, 1 * MHZ, 10 * NS)


def test_supply_jitter_known_answer():
    # far above the bandwidth the integral is (K v)^2 / f_low when the loop is negligible
    jitter = tuning.supply_jitter(350 * MHZ, 100e-9, 4.0e9, 1.0, f_low=1e6, f_high=1e12)
    assert jitter == pytest.approx(math.sqrt((350e6 * 100e-9) ** 2 / 1e6) / (2 * math.pi * 4.0e9), rel=1e-3)
    # 5 MHz loop, 10 kHz to 100 MHz: (K v)^2 / fc x (atan 20 - atan 0.002)
    jitter = tuning.supply_jitter(350 * MHZ, 100e-9, 4.0e9, 5e6)
    expect = math.sqrt(35.0 ** 2 / 5e6 * (math.atan(20) - math.atan(0.002))) / (2 * math.pi * 4.0e9)
    assert jitter == pytest.approx(expect)
    # jitter scales with pushing, not its square, and not with its sign
    assert tuning.supply_jitter(-175 * MHZ, 100e-9, 4.0e9, 5e6) == pytest.approx(jitter / 2)


def test_supply_jitter_garbled_input_fails():
    for args in ((float("nan"), 1e-7, 4e9, 5e6), (3.5e8, -1e-7, 4e9, 5e6), (3.5e8, 1e-7, 0.0, 5e6),
                 (3.5e8, 1e-7, 4e9, 0.0)):
        with pytest.raises(ValueError):
            tuning.supply_jitter(*args)
    with pytest.raises(ValueError):
        tuning.supply_jitter(3.5e8, 1e-7, 4e9, 5e6, f_low=1e8, f_high=1e4)
