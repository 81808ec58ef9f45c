import math

import numpy as np
import pytest

from farq import edges, spice
from farq.model import blocks
from farq.model.loop import FilterResponse, LoopParams, transimpedance, vctrl_impedance

ELEMENTS = {"r1_ohm": 3.9e3, "c1_f": 41e-12, "c2_f": 0.45e-12, "r3_ohm": 720.0, "c3_f": 0.37e-12}
GUESS = {"r1_ohm": 4.5e3, "c1_f": 37e-12, "c2_f": 0.5e-12, "r3_ohm": 600.0, "c3_f": 0.5e-12}


def response_of(elements, c_vtune):
    p = LoopParams(icp_a=1.0, kvco_hz_per_v=1.0, c_vtune_f=c_vtune, **elements)
    f = np.logspace(3, 10, 281)
    return FilterResponse(f, transimpedance(p, f)), FilterResponse(f, vctrl_impedance(p, f))


def test_fit_recovers_known_elements():
    values, error = blocks.fit_filter(*response_of(ELEMENTS, 0.6e-12), 0.6e-12, GUESS)
    assert error < 1e-4
    for name, value in ELEMENTS.items():
        assert values[name] == pytest.approx(value, rel=5e-3)


def test_fit_keeps_the_vtune_capacitance_out_of_c3():
    values, _ = blocks.fit_filter(*response_of(ELEMENTS, 0.6e-12), 0.3e-12, GUESS)
    assert values["c3_f"] == pytest.approx(0.67e-12, rel=1e-3)


def test_fit_reports_a_response_no_network_matches():
    response, input_response = response_of(ELEMENTS, 0.6e-12)
    bent = FilterResponse(response.f_hz, response.z_ohm * (1 + 0.3 * (response.f_hz > 3e6)))
    _, error = blocks.fit_filter(bent, input_response, 0.6e-12, GUESS)
    assert error > 0.05


def test_cycle_tone_of_a_pulse_train():
    # a 100 ps pulse of 300 uA each 4 ns: fundamental 2 Q f sinc, Q = 30 fC
    period = 4e-9
    time = np.linspace(0, 3 * period, 30001)
    current = np.where((time % period) < 100e-12, 300e-6, 0.0)
    tone = blocks.cycle_tone(time, current, period, 1 / period)
    expected = 2 * 30e-15 / period * math.sin(math.pi * 0.025) / (math.pi * 0.025)
    assert abs(tone) == pytest.approx(expected, rel=1e-2)


def test_cycle_tone_of_a_doublet_is_small():
    period = 4e-9
    time = np.linspace(0, 3 * period, 30001)
    phase = time % period
    current = np.where(phase < 100e-12, 300e-6, 0.0) - np.where((phase >= 100e-12) & (phase < 200e-12), 300e-6, 0.0)
    tone = blocks.cycle_tone(time, current, period, 1 / period)
    assert abs(tone) < 0.2 * 2 * 30e-15 / period


def test_vco_deck_needs_the_bias_currents():
    with pytest.raises(spice.SimError, match="bias"):
        blocks.vco_deck(blocks.TRANSISTOR, 1.8, [(4, 0.9)])


def test_vco_deck_takes_the_bias_currents():
    text = blocks.vco_deck(blocks.TRANSISTOR, 1.8, [(4, 0.9)],
                           currents={"ib_vco": 19.4e-6, "ib_div2": 21e-6})
    assert "iib_vco vdd ib_vco 1.940000e-05" in text
    assert "iib_div2 vdd ib_div2 2.100000e-05" in text
    assert "20u" not in text


# feedback path

def noise_raw(rows, names, points=None):
    """An ngspice ASCII noise plot of the given vectors, one row of values a frequency."""
    lines = ["Title: * test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points or len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.12e}")
        lines += [f"\t{value:.12e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


DEVICE_NAMES = ["frequency", "inoise_spectrum",
                "onoise.m.xret.xm1.mnfet", "onoise.m.xret.xm1.mnfet.id",
                "onoise.m.xret.xm1.mnfet.1overf", "onoise_r.xret.xrl.rbody",
                "onoise.m.xc2c.xm1.mnfet", "onoise.m.xc2c.xm1.mnfet.id", "onoise_spectrum"]


def device_rows(scale=1.0):
    rows = []
    for f, (flicker, drain, load, other) in ((1e3, (4e-8, 3e-8, 1e-8, 2e-8)),
                                             (1e6, (4e-9, 3e-8, 1e-8, 2e-8))):
        device = math.hypot(flicker, drain)
        total = math.sqrt(device ** 2 + load ** 2 + other ** 2) * scale
        rows.append([f, 1.0, device, drain, flicker, load, other, other, total])
    return rows


def test_device_noise_sums_each_instance(tmp_path):
    path = tmp_path / "device.raw"
    path.write_text(noise_raw(device_rows(), DEVICE_NAMES))
    f, shares = blocks.read_device_noise(path, ["xret", "xc2c"])
    assert np.allclose(f, [1e3, 1e6])
    assert np.allclose(shares["xret"], [(4e-8) ** 2 + (3e-8) ** 2 + (1e-8) ** 2,
                                        (4e-9) ** 2 + (3e-8) ** 2 + (1e-8) ** 2], rtol=1e-9)
    assert np.allclose(shares["xc2c"], [(2e-8) ** 2] * 2, rtol=1e-9)


def test_device_noise_refuses_bad_plots(tmp_path):
    path = tmp_path / "device.raw"
    path.write_text(noise_raw(device_rows(), DEVICE_NAMES))
    with pytest.raises(spice.SimError, match="xqdet"):
        blocks.read_device_noise(path, ["xret", "xqdet"])
    path.write_text(noise_raw(device_rows(scale=1.5), DEVICE_NAMES))
    with pytest.raises(spice.SimError, match="add up"):
        blocks.read_device_noise(path, ["xret"])
    path.write_text(noise_raw(device_rows(), DEVICE_NAMES, points=3))
    with pytest.raises(spice.SimError, match="readable"):
        blocks.read_device_noise(path, ["xret"])
    path.write_text(noise_raw(device_rows(), DEVICE_NAMES).replace("Values:", "Data:"))
    with pytest.raises(spice.SimError, match="readable"):
        blocks.read_device_noise(path, ["xret"])
    with pytest.raises(spice.SimError, match="readable"):
        blocks.read_device_noise(tmp_path / "missing.raw", ["xret"])


def edge_train(time, crossings, slew, swing=0.5):
    """A differential signal that crosses zero at each of crossings, alternately rising and falling."""
    value = np.full_like(time, -swing)
    for k, at in enumerate(crossings):
        ramp = np.clip((time - at) * slew, -swing, swing)
        value = np.where(time >= at - swing / slew, ramp if k % 2 == 0 else -ramp, value)
    return value


def feedback_trace(path, retimer_crossings=(10.5e-9, 11.0e-9)):
    step = blocks.FEEDBACK_STEP
    time = np.arange(8e-9, 14e-9 + step / 2, step)
    clock = 0.3 * np.sin(2 * math.pi * 2e9 * (time - 8.45e-9))
    columns = {
        "v(s_retimer)": edge_train(time, retimer_crossings, 5e9),
        "v(s_retimer_clock)": clock,
        "v(s_fb_converter)": edge_train(time, [t + 50e-12 for t in retimer_crossings], 8e9),
        "v(s_chain)": edge_train(time, [10.25e-9, 10.75e-9], 4e9),
        "v(s_chain_level)": np.full_like(time, 1.62),
        "v(s_sample)": clock,
    }
    header = "time " + " ".join(columns)
    np.savetxt(path, np.column_stack([time, *columns.values()]), header=header, comments="",
               fmt="%.12e")


def test_feedback_slews_of_known_edges(tmp_path):
    path = tmp_path / "feedback_path.dat"
    feedback_trace(path)
    slews = {}
    level, setup, hold = blocks.feedback_slews(path, slews)
    assert level == pytest.approx(1.62)
    assert slews["retimer"] == pytest.approx(5e9, rel=1e-6)
    assert slews["fb_converter"] == pytest.approx(8e9, rel=1e-6)
    assert slews["retimer_clock"] == pytest.approx(2 * math.pi * 2e9 * 0.3, rel=1e-3)
    # sampling edges at 8.45 ns and every 0.5 ns after; chain edges at 10.25 and 10.75 ns
    assert setup == pytest.approx(200e-12, abs=1e-13)
    assert hold == pytest.approx(300e-12, abs=1e-13)


def test_feedback_slews_refuses_an_undivided_retimer(tmp_path):
    path = tmp_path / "feedback_path.dat"
    feedback_trace(path, retimer_crossings=8.2e-9 + 0.25e-9 * np.arange(22))
    with pytest.raises(spice.SimError, match="divided clock"):
        blocks.feedback_slews(path, {})
    feedback_trace(path, retimer_crossings=())
    with pytest.raises(spice.SimError, match="divided clock"):
        blocks.feedback_slews(path, {})


def test_feedback_slews_needs_every_trace(tmp_path):
    path = tmp_path / "feedback_path.dat"
    feedback_trace(path)
    text = path.read_text().replace("v(s_sample)", "v(s_other)")
    path.write_text(text)
    with pytest.raises(edges.TraceError, match="s_sample"):
        blocks.feedback_slews(path, {})


def test_feedback_slews_take_the_retimed_pulse(tmp_path):
    # fb leaves the retimer as a 0.5 ns pulse once a divided period, four edges in the window
    path = tmp_path / "feedback_path.dat"
    feedback_trace(path, retimer_crossings=(8.7e-9, 9.2e-9, 12.67e-9, 13.17e-9))
    slews = {}
    blocks.feedback_slews(path, slews)
    assert slews["retimer"] == pytest.approx(5e9, rel=1e-6)


def fake_bands(monkeypatch, frequencies):
    measured = []

    def table_points(top, vdd, folder, points, name="vco_table"):
        measured.extend(band for band, _ in points)
        return {(band, vtune): frequencies[band] for band, vtune in points}

    monkeypatch.setattr(blocks, "table_points", table_points)
    return measured


@pytest.mark.parametrize("lowest, nearest", [(3.68e9, 5), (3.50e9, 7), (3.98e9, 0), (3.71e9, 4)])
def test_band_search_finds_the_band_nearest_the_target(monkeypatch, tmp_path, lowest, nearest):
    frequencies = [lowest + 70e6 * band for band in range(8)]
    measured = fake_bands(monkeypatch, frequencies)
    middle = blocks.nearest_bands(blocks.TRANSISTOR, 1.8, tmp_path)
    assert min(middle, key=lambda band: abs(middle[band] - blocks.F_TARGET)) == nearest
    assert len(measured) == len(set(measured)) < 8 or nearest in (0, 7)


def test_band_search_measures_every_band_where_they_do_not_rise(monkeypatch, tmp_path):
    frequencies = [3.70e9, 3.77e9, 3.84e9, 3.91e9, 3.95e9, 3.90e9, 4.03e9, 4.12e9]
    measured = fake_bands(monkeypatch, frequencies)
    middle = blocks.nearest_bands(blocks.TRANSISTOR, 1.8, tmp_path)
    assert sorted(measured) == list(range(8))
    assert min(middle, key=lambda band: abs(middle[band] - blocks.F_TARGET)) == 6
