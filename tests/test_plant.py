from pathlib import Path

import numpy as np
import pytest

from farq import bandtables, plant
from farq.model import cycles
from farq.model.detector import Detector, skewed

CASES = Path(__file__).resolve().parent / "cases" / "logic"
LOOP_CASE = CASES / "loop_tt_27c_1v80.toml"
OSCILLATOR = bandtables.load(CASES / "bands_tt_27c_1v80.toml")[2]


def straight(hold_hz, bands=8, step_hz=90e6, gain=300e6):
    return {band: {v: hold_hz + step_hz * (band - 4) + gain * (v - 0.9) for v in (0.5, 0.9, 1.3)}
            for band in range(bands)}


def make(hold_hz=4.0e9, **options):
    _, params = plant.load_loop(LOOP_CASE, OSCILLATOR)
    tuning = plant.Tuning(straight(hold_hz), params.vdd_v)
    return plant.Plant(params, tuning, **options)


def held_chunks(model, count, band=4, **changes):
    values = dict(en=1, hold=1, band=band, slip_clr=0, skew_codes=[16] * 4, duty_codes=[16] * 4,
                  det_sel=0, det_chop=0)
    values.update(changes)
    return [model.chunk(**values) for _ in range(count)]


def test_loop_case_loads_with_its_sources():
    source, params = plant.load_loop(LOOP_CASE, OSCILLATOR)
    assert params.icp_a == pytest.approx(299e-6)
    assert "pump" in source and "oscillator" in source
    assert params.kvco_hz_per_v == OSCILLATOR["kvco_hz_per_v"]


def test_oscillator_figures_come_from_one_place(tmp_path):
    path = tmp_path / "twice.toml"
    path.write_text(open(LOOP_CASE).read().replace("[params]", "[params]\nc_vtune_f = 5e-13"))
    with pytest.raises(ValueError, match="band table"):
        plant.load_loop(path, OSCILLATOR)
    with pytest.raises(ValueError, match="missing"):
        plant.load_loop(LOOP_CASE, {"kvco_hz_per_v": 3e8})


def test_loop_case_fails_when_missing_or_garbled(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        plant.load_loop(tmp_path / "none.toml", OSCILLATOR)
    text = open(LOOP_CASE).read()
    for name, content in {"anonymous.toml": text.split("[params]")[1].join(["[params]", ""]),
                          "short.toml": text.replace("icp_a", "# icp_a"),
                          "broken.toml": text.replace("[params]", "[params")}.items():
        path = tmp_path / name
        path.write_text(content)
        with pytest.raises(ValueError):
            plant.load_loop(path, OSCILLATOR)


def test_tuning_stops_at_the_pump_range_and_takes_caps():
    base = cycles.table_tuning(straight(4.0e9))
    tuning = plant.Tuning(straight(4.0e9), 1.8, floor_hz={4: 4.02e9}, ceiling_hz={3: 3.97e9})
    assert tuning(5, 1.6) == pytest.approx(base(5, 1.6))
    assert tuning(5, 1.75) == pytest.approx(base(5, 1.6))
    assert tuning(5, 0.0) == pytest.approx(base(5, 0.2))
    assert tuning(4, 0.5) == pytest.approx(4.02e9)
    assert tuning(3, 1.3) == pytest.approx(3.97e9)
    tuning.shift_hz = -50e6
    assert tuning(6, 0.9) == pytest.approx(base(6, 0.9) - 50e6)


def test_tuning_interpolates_as_the_model_does():
    table = {0: {0.5: 3.6e9, 0.9: 3.75e9, 1.3: 3.8e9}, 1: {0.5: 3.7e9, 0.9: 3.8e9, 1.3: 3.95e9}}
    tuning = plant.Tuning(table, 1.8)
    model = cycles.table_tuning(table)
    for band in (0, 1):
        for vtune in np.linspace(0.2, 1.6, 57):
            assert tuning(band, vtune) == pytest.approx(model(band, vtune), rel=1e-12)
    with pytest.raises(ValueError):
        tuning(2, 0.9)
    with pytest.raises(ValueError):
        plant.Tuning({0: {0.5: 3.6e9}}, 1.8)


@pytest.mark.parametrize("hold_hz, per_chunk", [(4.0e9, 4), (8.0e9, 8)])
def test_fb_edges_follow_the_band_under_hold(hold_hz, per_chunk):
    model = make(hold_hz)
    chunks = held_chunks(model, 60)
    edges = [len(chunk.fb_edges_s) for chunk in chunks[-20:]]
    assert sum(edges) == 20 * per_chunk
    times = np.concatenate([np.array(c.fb_edges_s) + k * plant.CLK_S for k, c in enumerate(chunks[-20:])])
    assert np.diff(times) == pytest.approx(plant.CLK_S / per_chunk, rel=1e-3)
    assert all(0 <= edge < plant.CLK_S for chunk in chunks for edge in chunk.fb_edges_s)


def test_a_band_above_counts_faster():
    model = make()
    low = sum(len(c.fb_edges_s) for c in held_chunks(model, 128, band=4)[8:])
    high = sum(len(c.fb_edges_s) for c in held_chunks(model, 128, band=6)[8:])
    assert low == pytest.approx(480, abs=1)
    assert high == pytest.approx(480 * (4.18 / 4.0), abs=2)


def test_vctrl_stops_at_the_pump_range():
    # 4.3 GHz at every vtune the loop can reach: vctrl runs down to the pump's limit
    model = make(4.3e9)
    held_chunks(model, 10)
    chunks = held_chunks(model, 300, hold=0)
    assert chunks[-1].vctrl_v == pytest.approx(plant.HEADROOM_V)
    assert model.loop.state[2] >= plant.HEADROOM_V


def test_dead_or_disabled_oscillator_gives_no_edge():
    assert not any(c.fb_edges_s for c in held_chunks(make(dead=True), 20))
    chunks = held_chunks(make(), 20, en=0)
    assert not any(c.fb_edges_s for c in chunks)
    assert all(c.det == 0 for c in chunks)


def test_slip_is_sticky_until_cleared():
    model = make(3.9e9)
    held_chunks(model, 10)
    slipping = held_chunks(model, 40, hold=0)
    first = next(k for k, chunk in enumerate(slipping) if chunk.slip)
    assert all(chunk.slip == 1 for chunk in slipping[first:])

    # no slip is detected under hold, so only slip_clr can lower the flag
    assert all(chunk.slip == 1 for chunk in held_chunks(model, 20))
    assert held_chunks(model, 1, slip_clr=1)[0].slip == 0
    assert all(chunk.slip == 0 for chunk in held_chunks(model, 20))


def test_det_comes_from_the_detector_with_the_codes():
    clocks = skewed(500e-12, [0, 2, 0, 0], [50] * 4)
    model = make(clocks=clocks, detector=Detector(1.8))
    assert held_chunks(model, 60, det_sel=5)[-1].det == 1
    # six steps earlier (2.4 degrees) turns the answer
    codes = [16, 10, 16, 16]
    assert held_chunks(model, 60, det_sel=5, skew_codes=codes)[-1].det == 0


def test_float_loop_follows_the_model():
    _, params = plant.load_loop(LOOP_CASE, OSCILLATOR)
    tuning = plant.Tuning(straight(4.05e9), params.vdd_v)
    reference = cycles.PhaseLoop(params, tuning, 4, 0.9)
    loop = plant.FloatLoop(params, tuning, 4, 0.9)
    for hold in (True, False, False, True, False):
        expected = reference.advance(40, hold=hold)
        got = loop.advance(40, hold=hold)
        assert got.fb_edges_s == pytest.approx(expected.fb_edges_s, rel=0, abs=1e-15)
        assert list(got.slip) == list(expected.slip)
        assert loop.state == pytest.approx(list(reference.state), rel=1e-9, abs=1e-9)


def test_observed_bus_unpacks_in_order():
    widths = [width for _, width in plant.OUTPUTS]
    values = {name: (1 << width) - 1 - k % 2 for k, (name, width) in enumerate(plant.OUTPUTS)}
    bits = "".join(format(values[name], f"0{width}b") for name, width in plant.OUTPUTS)
    assert len(bits) == sum(widths) == 64
    assert plant.unpack(bits) == values
    unknown = plant.unpack("x" + bits[1:])
    assert unknown["en"] is None and unknown["hold"] == values["hold"]
    assert plant.unpack(bits[:5] + "z" + bits[6:])["slip_clr"] is None
    with pytest.raises(ValueError):
        plant.unpack(bits + "0")


def test_testbench_concatenates_the_outputs_in_the_same_order():
    text = (Path(__file__).parent / "logic" / "logic_bench.sv").read_text()
    concatenation = text.split("assign observed = {")[1].split("}")[0]
    assert [name.strip() for name in concatenation.split(",")] == [name for name, _ in plant.OUTPUTS]


def test_fb_plan_holds_the_rises():
    word = plant.plan([0, 4000, 15999], 1)
    low = (1 << plant.SLOT_BITS) - 1
    assert [word >> (k * plant.SLOT_BITS) & low for k in range(3)] == [0, 4000, 15999]
    assert word >> (plant.SLOTS * plant.SLOT_BITS) == 1 << 4 | 3
    assert plant.plan([], 0) == 0
    with pytest.raises(ValueError):
        plant.plan([100] * (plant.SLOTS + 1), 0)
    with pytest.raises(ValueError):
        plant.plan([-1], 0)
    with pytest.raises(ValueError):
        plant.plan([(1 << plant.SLOT_BITS) - plant.HIGH_PS], 0)
