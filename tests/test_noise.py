import math

import numpy as np
import pytest

from farq.model import noise

F0 = 4e9


def test_sinusoidal_isf_rms():
    theta = np.linspace(0, 2 * math.pi, 1000, endpoint=False)
    assert noise.rms(np.sin(theta)) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert noise.rms(2 * np.sin(theta)) == pytest.approx(math.sqrt(2), rel=1e-9)


def test_flat_phase_noise_integrates_in_closed_form():
    f = np.logspace(3, 10, 71)
    level = 1e-12
    expected = math.sqrt(level * (1e8 - 1e4)) / (2 * math.pi * F0)
    assert noise.jitter_s(f, np.full_like(f, level), F0) == pytest.approx(expected, rel=1e-4)
    assert noise.jitter_s(f, np.full_like(f, 4 * level), F0) == pytest.approx(2 * expected,
                                                                              rel=1e-4)


def test_one_over_f_squared_integrates_in_closed_form():
    f = np.logspace(3, 10, 71)
    spectrum = 1e-2 / f ** 2
    expected = 1e-2 * (1 / 1e4 - 1 / 1e8)
    assert noise.integrate(f, spectrum) == pytest.approx(expected, rel=1e-4)


def test_level_in_dbc():
    assert noise.flat_db_to_s_phi(-150) == pytest.approx(2e-15)


@pytest.mark.parametrize("f, s", [([1e3, 1e4], [1.0, math.nan]), ([1e4, 1e3], [1.0, 1.0]),
                                  ([1e5, 1e6], [1.0, 1.0]), ([1e3, 1e9], [1.0, 0.0])])
def test_bad_spectrum_raises(f, s):
    with pytest.raises(ValueError):
        noise.integrate(f, s)


def synthetic_kicks(sensitivity, charge, count=32, gap=8):
    period = 1 / F0
    kicks = np.array([30e-9 + k * gap * period + (k / count + 0.1 / count) * period
                      for k in range(count)])
    reference = np.arange(int(kicks[-1] / period) + gap + 2) * period
    shift = np.zeros_like(reference)
    for time in kicks:
        phase = 2 * math.pi * (time % period) / period
        # an advance of phase makes every later crossing earlier
        shift[reference > time] -= sensitivity(phase) * charge / (2 * math.pi * F0)
    return reference, reference + shift, kicks


def test_isf_recovers_a_known_sensitivity():
    def sensitivity(phase):
        return 1.8e12 * math.sin(phase) + 0.2e12

    reference, kicked, kicks = synthetic_kicks(sensitivity, 10e-15)
    phases, h = noise.isf_from_kicks(reference, kicked, kicks, 10e-15, F0)
    expected = np.array([sensitivity(p) for p in phases])
    assert np.allclose(h, expected, rtol=1e-6, atol=1e6)
    assert np.mean(h) == pytest.approx(0.2e12, rel=0.05)


def test_isf_sign_follows_the_shift():
    reference, kicked, kicks = synthetic_kicks(lambda phase: 1e12, 10e-15)
    _, h = noise.isf_from_kicks(reference, kicked, kicks, 10e-15, F0)
    assert np.all(h > 0)
    _, h = noise.isf_from_kicks(reference, 2 * reference - kicked, kicks, 10e-15, F0)
    assert np.all(h < 0)


def test_isf_refuses_a_large_kick():
    reference, kicked, kicks = synthetic_kicks(lambda phase: 1e12, 1e-11)
    with pytest.raises(ValueError, match="quarter"):
        noise.isf_from_kicks(reference, kicked, kicks, 1e-11, F0)


def test_isf_refuses_unpaired_crossings():
    reference, kicked, kicks = synthetic_kicks(lambda phase: 1e12, 10e-15)
    with pytest.raises(ValueError, match="paired"):
        noise.isf_from_kicks(reference, kicked[:-5], kicks, 10e-15, F0)


def test_white_noise_through_a_sinusoidal_isf():
    f = np.logspace(3, 10, 71)
    points = 16
    theta = 2 * math.pi * np.arange(points) / points
    h = 2e12 * np.sin(theta)
    spectra = np.full((points, len(f)), 1e-22)
    s_phi = noise.oscillator_phase_noise(f, h, spectra, 65)
    expected = 0.5 * (2e12) ** 2 * 1e-22 / (2 * math.pi * f) ** 2
    assert np.allclose(s_phi, expected, rtol=1e-9)


def test_flicker_enters_through_the_mean_of_the_isf():
    f = np.logspace(3, 10, 71)
    points = 16
    theta = 2 * math.pi * np.arange(points) / points
    h = 0.1e12 + 2e12 * np.sin(theta)
    spectra = np.tile(1e-22 * (1 + 1e6 / f), (points, 1))
    s_phi = noise.oscillator_phase_noise(f, h, spectra, 65)
    white = 1e-22 * (1 + 1e6 / f[65])
    expected = ((0.1e12) ** 2 * 1e-22 * (1 + 1e6 / f) + 0.5 * (2e12) ** 2 * white) \
        / (2 * math.pi * f) ** 2
    assert np.allclose(s_phi, expected, rtol=1e-9)
    # without the mean, the flicker does not reach the phase
    centred = noise.oscillator_phase_noise(f, h - 0.1e12, spectra, 65)
    assert np.allclose(s_phi - centred, (0.1e12) ** 2 * 1e-22 * (1 + 1e6 / f) / (2 * math.pi * f) ** 2,
                       rtol=1e-9)


def test_bad_noise_shapes_raise():
    with pytest.raises(ValueError, match="shape"):
        noise.oscillator_phase_noise(np.logspace(3, 4, 3), np.ones(4), np.ones((3, 3)), 0)
    with pytest.raises(ValueError):
        noise.oscillator_phase_noise(np.logspace(3, 4, 3), np.ones(3), -np.ones((3, 3)), 0)


def test_edge_spectrum_of_white_node_noise():
    f = np.logspace(3, 10, 701)
    s_t = noise.edge_spectrum(f, np.full_like(f, 1e-16), 1e10, 250e6)
    low = f < 125e6
    folded = 1e-16 / 1e20 * (1e10 - 125e6) * 2 / 250e6
    assert np.allclose(s_t[low], 1e-36 + folded, rtol=0.02)
    halved = noise.edge_spectrum(f, np.full_like(f, 1e-16), 2e10, 250e6)
    assert np.allclose(halved[low], s_t[low] / 4, rtol=1e-9)


def test_on_grid_is_periodic():
    phases = np.array([0.5, 2.0, 4.0])
    values = np.array([1.0, 2.0, 3.0])
    grid = np.array([0.5, 2.0, 2 * math.pi + 0.5])
    assert np.allclose(noise.on_grid(phases, values, grid), [1.0, 2.0, 1.0])
