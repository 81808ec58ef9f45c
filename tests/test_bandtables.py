import pytest

from farq import bandtables

OSCILLATOR = {"kvco_hz_per_v": 3.5e8, "c_vtune_f": 5.3e-13}
RUN = {"bench": "vco", "corner": "tt_27c_1v80", "commit": "0" * 40,
       "command": "signoff sim signoff/farq.toml vco --corner tt_27c_1v80", "vdd_v": 1.8}


def log_text(bands=2, skip=None):
    lines = ["f_low_ghz = 3.6"]
    for band in range(bands):
        for index, vtune in enumerate(("0p5", "0p9", "1p3")):
            if (band, vtune) != skip:
                lines.append(f"f_b{band}_v{vtune}_ghz = {3.6 + 0.07 * band + 0.1 * index:.4f}")
    lines += ["f_b0_0 = 3.6E+09", "kvco_mhz_v = 350", "cvtune_ff = 530"]
    return "\n".join(lines)


def test_parse_reads_every_band_in_hertz():
    table = bandtables.parse_figures(log_text())
    assert sorted(table) == [0, 1]
    assert table[1][0.9] == pytest.approx(3.77e9)
    assert list(table[0]) == [0.5, 0.9, 1.3]


def test_parse_fails_on_a_missing_point_or_an_empty_log():
    with pytest.raises(ValueError):
        bandtables.parse_figures(log_text(skip=(1, "0p9")))
    with pytest.raises(ValueError, match="no f_b"):
        bandtables.parse_figures("vco_low = 3.6\n")
    with pytest.raises(ValueError, match="twice"):
        bandtables.parse_figures(log_text() + "\nf_b0_v0p5_ghz = 3.7\n")


def test_oscillator_figures_in_loop_units():
    values = bandtables.parse_oscillator(log_text())
    assert values["kvco_hz_per_v"] == pytest.approx(350e6)
    assert values["c_vtune_f"] == pytest.approx(530e-15)
    with pytest.raises(ValueError, match="cvtune_ff"):
        bandtables.parse_oscillator(log_text().replace("cvtune_ff", "cvtune"))
    with pytest.raises(ValueError, match="kvco_mhz_v"):
        bandtables.parse_oscillator(log_text() + "\nkvco_mhz_v = 360\n")
    with pytest.raises(ValueError):
        bandtables.parse_oscillator(log_text().replace("kvco_mhz_v = 350", "kvco_mhz_v = -350"))


def test_round_trip(tmp_path):
    table = bandtables.parse_figures(log_text(bands=3))
    path = tmp_path / "bands.toml"
    path.write_text(bandtables.render(table, RUN, OSCILLATOR))
    run, loaded, oscillator = bandtables.load(path)
    assert run == RUN
    assert loaded == table
    assert oscillator == pytest.approx(OSCILLATOR)


def test_load_fails_on_garbled_or_anonymous_files(tmp_path):
    table = bandtables.parse_figures(log_text())
    text = bandtables.render(table, RUN, OSCILLATOR)
    cases = {
        "no_gain.toml": text.replace("kvco_hz_per_v", "# kvco_hz_per_v"),
        "zero_gain.toml": text.replace("kvco_hz_per_v = 3.500000e+08", "kvco_hz_per_v = 0.0"),
        "missing.toml": None,
        "no_run.toml": text.replace('commit = "' + "0" * 40 + '"\n', ""),
        "broken.toml": text.replace("[bands.1]", "[bands.1"),
        "gap.toml": text.replace("[bands.1]", "[bands.2]"),
        "word.toml": text.replace('"0.9" = 3.700000e+09', '"0.9" = "fast"'),
    }
    for name, content in cases.items():
        path = tmp_path / name
        if content is not None:
            path.write_text(content)
        with pytest.raises(ValueError):
            bandtables.load(path)


def test_unknown_corner_fails():
    assert bandtables.corner_supply("ss_125c_1v71") == pytest.approx(1.71)
    with pytest.raises(ValueError, match="unknown corner"):
        bandtables.corner_supply("nokit_27c_1v80")
