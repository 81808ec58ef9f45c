import math

import numpy as np
import pytest

from farq.model import coldstart
from farq.model.cycles import table_tuning
from farq.model.loop import FIRST_CUT
from farq.benches import model as bench
from farq.model import plot
from farq.model.loop import FilterResponse, transimpedance


def band_table(lowest, step=75e6, kvco=220e6):
    return {band: {0.5: lowest + band * step - 0.4 * kvco, 0.9: lowest + band * step,
                   1.3: lowest + band * step + 0.4 * kvco} for band in range(8)}


@pytest.fixture(scope="module")
def typical():
    return coldstart.cold_start(FIRST_CUT, table_tuning(band_table(3.72e9)))


def test_search_lands_on_the_band_nearest_the_target(typical):
    # band 4 runs at 4.02 GHz at the hold voltage, 514.6 counts
    assert typical.band == 4
    assert [band for band, _ in typical.searched] == [4, 2, 3, 4]
    assert typical.searched[0][1] == pytest.approx(512 * 4.02 / 4.0, abs=1)


def test_lock_time_is_the_sequencer_time_when_the_loop_settles_in_a_window(typical):
    assert typical.lock_time_s == pytest.approx(coldstart.lock_time_budget_s(), abs=5e-9)
    assert typical.lock_time_s == pytest.approx(15.36e-6, abs=0.01e-6)
    assert typical.acquire_counts == [512, 512]


def test_vctrl_at_lock_pulls_the_band_to_the_target(typical):
    # 20 MHz above at 0.9 V, so about 91 mV lower at 220 MHz/V
    assert typical.vctrl_v == pytest.approx(0.9 - 20e6 / 220e6, abs=0.01)


def test_a_band_table_that_misses_the_target_never_locks():
    tuning = table_tuning(band_table(4.5e9, step=10e6, kvco=20e6))
    with pytest.raises(ValueError, match="no lock"):
        coldstart.cold_start(FIRST_CUT, tuning)


def test_spur_from_a_known_tone():
    f = np.logspace(3, 10, 141)
    response = FilterResponse(f, transimpedance(FIRST_CUT, f))
    spur, ripple = bench.spur_dbc(FIRST_CUT, response, 1e-6)
    z = abs(complex(transimpedance(FIRST_CUT, 250e6)))
    assert ripple == pytest.approx(z * 1e-6, rel=0.01)
    assert spur == pytest.approx(20 * math.log10(220e6 * z * 1e-6 / 500e6), abs=0.1)
    louder, _ = bench.spur_dbc(FIRST_CUT, response, 2e-6)
    assert louder - spur == pytest.approx(6.02, abs=0.01)


def test_spectra_table_round_trip(tmp_path):
    f = np.logspace(3, 9, 7)
    bench.write_spectra(tmp_path / "pn.csv", f, {"vco": np.full(7, 8e-12), "pump": 1e-12 / f})
    frequencies, spectra = plot.read_spectra(tmp_path / "pn.csv")
    assert np.allclose(frequencies, f)
    # ck0 at half the frequency: a quarter of the phase, then L = S / 2
    assert np.allclose(spectra["vco"], 10 * np.log10(1e-12))
    plot.phase_noise_figure(tmp_path / "pn.csv", tmp_path / "pn.png", "test")
    assert (tmp_path / "pn.png").stat().st_size > 1000


@pytest.mark.parametrize("text", ["", "frequency_hz,vco\n1e3,-100\n1e4,nan\n",
                                  "frequency_hz,vco\n1e3,-100,3\n1e4,-101,3\n", "f,vco\n1,2\n3,4\n"])
def test_garbled_spectra_table_fails(tmp_path, text):
    (tmp_path / "pn.csv").write_text(text)
    with pytest.raises(ValueError):
        plot.read_spectra(tmp_path / "pn.csv")


def test_missing_spectra_table_fails(tmp_path):
    with pytest.raises(ValueError, match="no phase noise table"):
        plot.read_spectra(tmp_path / "pn.csv")
