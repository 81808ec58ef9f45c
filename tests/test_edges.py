import numpy as np
import pytest

from farq import edges


def trapezoid(time, rises, width, edge, low=0.0, high=1.8):
    """Pulses that start rising at each time in rises, with linear edges."""
    points, levels = [time[0]], [low]
    for start in rises:
        points += [start, start + edge, start + edge + width, start + 2 * edge + width]
        levels += [low, high, high, low]
    points.append(time[-1])
    levels.append(low)
    return np.interp(time, points, levels)


def uneven_grid(stop, step, seed=1):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.0, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


# crossings

def test_rising_crossings_interpolate_between_samples():
    time = uneven_grid(40e-9, 5e-12)
    starts = 2e-9 + 4e-9 * np.arange(9)
    wave = trapezoid(time, starts, 1.9e-9, 100e-12)
    found = edges.crossings(time, wave, 0.9, True, 0.18)
    assert np.allclose(found, starts + 50e-12, atol=1e-15)


def test_falling_crossings_are_apart_from_rising():
    time = uneven_grid(40e-9, 5e-12)
    starts = 2e-9 + 4e-9 * np.arange(9)
    wave = trapezoid(time, starts, 1.0e-9, 100e-12)
    falls = edges.crossings(time, wave, 0.9, False, 0.18)
    assert np.allclose(falls, starts + 1.15e-9, atol=1e-15)


def test_ringing_inside_hysteresis_gives_one_edge():
    time = np.linspace(0, 1e-9, 1001)
    wave = np.interp(time, [0, 0.4e-9, 0.45e-9, 0.5e-9, 0.55e-9, 0.7e-9, 1e-9],
                     [0.0, 0.95, 0.85, 0.95, 0.85, 1.8, 1.8])
    assert len(edges.crossings(time, wave, 0.9, True, 0.0)) == 3
    found = edges.crossings(time, wave, 0.9, True, 0.18)
    assert len(found) == 1
    assert found[0] == pytest.approx(0.4e-9 * 0.9 / 0.95, abs=1e-15)


def test_crossings_reject_unequal_lengths():
    with pytest.raises(edges.TraceError):
        edges.crossings(np.arange(10.0), np.arange(9.0), 0.5)


# periods and duty

def test_periods_of_a_known_clock():
    time = uneven_grid(20e-9, 2e-12)
    wave = np.sin(2 * np.pi * 2.0e9 * time)
    found = edges.periods(edges.crossings(time, wave, 0.0, True, 0.1))
    assert np.allclose(found, 0.5e-9, rtol=1e-3)


@pytest.mark.parametrize("width, expected", [(1.1e-9, 0.3), (2.7e-9, 0.7)])
def test_duty_in_both_directions(width, expected):
    time = uneven_grid(40e-9, 5e-12)
    starts = 2e-9 + 4e-9 * np.arange(9)
    wave = trapezoid(time, starts, width, 100e-12)
    assert np.allclose(edges.duty(time, wave, 0.9, 0.18), expected, atol=1e-9)


def test_duty_needs_a_whole_period():
    time = np.linspace(0, 10e-9, 1001)
    wave = trapezoid(time, [2e-9], 1e-9, 100e-12)
    with pytest.raises(edges.TraceError):
        edges.duty(time, wave, 0.9, 0.18)


# phase error

def test_phase_error_sign_follows_fb():
    ref = 10e-9 + 4e-9 * np.arange(5)
    assert np.allclose(edges.phase_errors(ref, ref + 50e-12, 4e-9), 50e-12)
    assert np.allclose(edges.phase_errors(ref, ref - 50e-12, 4e-9), -50e-12)


@pytest.mark.parametrize("before, after, expected", [(30e-12, 70e-12, -30e-12),
                                                    (70e-12, 30e-12, 30e-12)])
def test_phase_error_takes_the_nearer_fb_edge(before, after, expected):
    ref = np.array([10e-9])
    fb = np.array([10e-9 - before, 10e-9 + after])
    assert edges.phase_errors(ref, fb, 4e-9)[0] == pytest.approx(expected, abs=1e-18)


def test_phase_error_without_a_nearby_fb_edge_is_nan():
    ref = np.array([10e-9, 14e-9, 18e-9])
    fb = np.array([10.1e-9, 20.5e-9])
    errors = edges.phase_errors(ref, fb, 4e-9)
    assert errors[0] == pytest.approx(0.1e-9)
    assert np.isnan(errors[1])
    assert np.isnan(edges.phase_errors(ref, [], 4e-9)).all()


# counts per cycle

def test_counts_per_reference_cycle():
    ref = 4e-9 * np.arange(5)
    vco = np.concatenate([ref[k] + (np.arange(n) + 0.3) * 4e-9 / n
                          for k, n in enumerate([16, 15, 17, 16])])
    assert list(edges.counts_per_cycle(ref, vco)) == [16, 15, 17, 16]


# phase of a clock

def test_edge_phase_interpolates_between_edges():
    clock = np.array([1e-9, 2e-9, 4e-9, 5e-9])
    found = edges.edge_phase(clock, [1.5e-9, 3e-9, 4.25e-9])
    assert np.allclose(found, [0.5, 1.5, 2.25])


@pytest.mark.parametrize("at, expected", [(0.5e-9, -0.25), (5.5e-9, 3.5)])
def test_edge_phase_extrapolates_with_the_end_period(at, expected):
    clock = np.array([1e-9, 3e-9, 4e-9, 5e-9])
    assert edges.edge_phase(clock, [at])[0] == pytest.approx(expected)


@pytest.mark.parametrize("at", [-1.5e-9, 7.5e-9])
def test_edge_phase_far_outside_the_edges_fails(at):
    with pytest.raises(edges.TraceError, match="outside"):
        edges.edge_phase(np.array([1e-9, 3e-9, 4e-9, 5e-9]), [at])


@pytest.mark.parametrize("clock", [[1e-9], [1e-9, 3e-9, 2e-9]])
def test_edge_phase_needs_rising_edges(clock):
    with pytest.raises(edges.TraceError):
        edges.edge_phase(np.array(clock), [2e-9])


# integrals

def test_window_integrals_of_a_ramp():
    time = uneven_grid(10e-9, 10e-12)
    value = 2.0 * time / 1e-9
    found = edges.window_integrals(time, value, [1e-9, 3.3e-9], [2e-9, 7.7e-9])
    expected = [1e-9 * (4 - 1), 1e-9 * (7.7 ** 2 - 3.3 ** 2)]
    assert np.allclose(found, expected, rtol=1e-9)
    assert edges.window_mean(time, np.full(len(time), 0.016), 2e-9, 9e-9) == pytest.approx(0.016)


def test_window_outside_the_trace_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(edges.TraceError):
        edges.window_integrals(time, time, [0.5e-9], [1.5e-9])


# reading wrdata

HEADER = " time                v(ref)              v(fb)             \n"


def write(path, rows, header=HEADER):
    path.write_text(header + "".join(" ".join(f"{x:.12e}" for x in row) + "\n" for row in rows))
    return path


def rows(count=100, step=5e-12):
    return [(k * step, 0.1 * k, 1.8 - 0.1 * k) for k in range(count)]


def test_read_wrdata(tmp_path):
    traces = edges.read_wrdata(write(tmp_path / "a.dat", rows()), ["v(ref)", "v(fb)"], 5e-12)
    assert traces["time"][-1] == pytest.approx(99 * 5e-12)
    assert traces["v(fb)"][1] == pytest.approx(1.7)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(edges.TraceError, match="no such"):
        edges.read_wrdata(tmp_path / "none.dat", ["v(ref)"])


def test_read_wrdata_missing_column(tmp_path):
    with pytest.raises(edges.TraceError, match="no column"):
        edges.read_wrdata(write(tmp_path / "a.dat", rows()), ["v(ref)", "v(x1.tp)"])


def test_read_wrdata_garbage(tmp_path):
    path = write(tmp_path / "a.dat", rows())
    text = path.read_text().splitlines()
    text[40] = " 1.0e-10 garbage 0.3"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(edges.TraceError, match="unreadable"):
        edges.read_wrdata(path, ["v(ref)"])


def test_read_wrdata_truncated_line(tmp_path):
    path = write(tmp_path / "a.dat", rows())
    path.write_text(path.read_text() + " 1.0e-9 0.2\n")
    with pytest.raises(edges.TraceError):
        edges.read_wrdata(path, ["v(ref)"])


def test_read_wrdata_gap(tmp_path):
    data = rows()
    data = data[:50] + [(t + 1e-9, a, b) for t, a, b in data[50:]]
    with pytest.raises(edges.TraceError, match="gap"):
        edges.read_wrdata(write(tmp_path / "a.dat", data), ["v(ref)"], 5e-12)


def test_read_wrdata_time_going_back(tmp_path):
    data = rows()
    data[60] = (data[58][0], 0.0, 0.0)
    with pytest.raises(edges.TraceError, match="does not rise"):
        edges.read_wrdata(write(tmp_path / "a.dat", data), ["v(ref)"], 5e-12)


def test_read_wrdata_nan(tmp_path):
    data = rows()
    data[10] = (data[10][0], float("nan"), 0.0)
    with pytest.raises(edges.TraceError):
        edges.read_wrdata(write(tmp_path / "a.dat", data), ["v(ref)"], 5e-12)


def test_read_wrdata_without_header(tmp_path):
    with pytest.raises(edges.TraceError, match="header"):
        edges.read_wrdata(write(tmp_path / "a.dat", rows(), header=""), ["v(ref)"])
