import re

import numpy as np
import pytest

from farq import edges
from farq.benches import loop

COLUMNS = ["v(ref)", "v(fb)", "v(phase)", "v(vctrl)", "v(vtune)", "v(up)", "v(dn)", "i(vdd)"]


def write_settle(folder, time, phase):
    rows = np.zeros((len(time), len(COLUMNS) + 1))
    rows[:, 0] = time
    rows[:, 3] = phase
    header = "time " + " ".join(COLUMNS)
    np.savetxt(folder / loop.SETTLE_FILE, rows, header=header, comments="")


def test_vco_edges_follow_the_fitted_phase(tmp_path):
    time = np.linspace(0, 8e-9, 4001)
    offset = 2e6 * time
    write_settle(tmp_path, time, offset)
    _, vco_edges = loop.settle_traces(tmp_path)
    rate = loop.F_TARGET + 2e6
    assert len(vco_edges) == int(np.floor(rate * time[-1])) + 1
    assert np.allclose(np.diff(vco_edges), 1 / rate, rtol=1e-6)


def test_excess_phase_of_a_slow_oscillator_gives_fewer_edges(tmp_path):
    time = np.linspace(0, 4e-9, 2001)
    write_settle(tmp_path, time, -1.0 / 4e-9 * time)
    _, vco_edges = loop.settle_traces(tmp_path)
    assert len(vco_edges) == 16


def test_phase_that_falls_back_raises(tmp_path):
    time = np.linspace(0, 4e-9, 2001)
    write_settle(tmp_path, time, -loop.F_TARGET * 1.5 * time)
    with pytest.raises(edges.TraceError):
        loop.settle_traces(tmp_path)


def test_missing_column_raises(tmp_path):
    (tmp_path / loop.SETTLE_FILE).write_text("time v(ref)\n0 0\n1e-9 1\n")
    with pytest.raises(edges.TraceError):
        loop.settle_traces(tmp_path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(edges.TraceError):
        loop.settle_traces(tmp_path)


# phase error of a settling trace

from farq import lock

VDD = 1.8


def settled_trace(folder, offset, step):
    """A locked settling run whose fb edge lies offset after the reference's mid-swing."""
    time = np.arange(0, 40 / loop.F_REF + 10e-9, step)
    period = 1 / loop.F_REF
    ramp = loop.EDGE_TIME
    since = np.mod(time - 4e-9, period)
    reference = VDD * np.clip(np.minimum(since, period / 2 + ramp - since) / ramp, 0, 1)
    reference[time < 4e-9] = 0
    first_fb = 4e-9 + ramp / 2 + offset
    cycle = loop.F_TARGET * (time - first_fb) / 16
    fb = VDD / 2 * (1 + np.tanh(loop.FB_SHARPNESS * np.sin(2 * np.pi * cycle)))
    rows = np.zeros((len(time), len(COLUMNS) + 1))
    rows[:, 0], rows[:, 1], rows[:, 2] = time, reference, fb
    rows[:, 4] = rows[:, 5] = 0.9
    np.savetxt(folder / loop.SETTLE_FILE, rows, header="time " + " ".join(COLUMNS),
               comments="")


@pytest.mark.parametrize("offset", [-30e-12, 30e-12])
def test_settling_trace_gives_its_own_phase_error(tmp_path, offset):
    settled_trace(tmp_path, offset, loop.SETTLE_STEP)
    traces, vco_edges = loop.settle_traces(tmp_path)
    result = lock.judge(traces, VDD, vco_edges)
    assert np.allclose(result.phase_error, offset, atol=0.5e-12)
    assert result.phase_error_final == pytest.approx(offset, abs=0.5e-12)
    assert result.locked_cycles == len(result.phase_error)


# on a 200 ps grid the same edges read -18.3 and -0.1 ps
@pytest.mark.parametrize("offset", [-30e-12, 30e-12])
def test_settling_trace_too_coarse_for_its_edges_is_refused(tmp_path, offset):
    settled_trace(tmp_path, offset, 200e-12)
    with pytest.raises(edges.TraceError, match="gap"):
        loop.settle_traces(tmp_path)


def test_settling_deck_keeps_the_step_of_its_traces():
    (_, body), _ = loop.settle_body(0.9, 4e8, 6.4e-13, ["x1.vctrl", "x1.vtune"], 4.2e-9)
    tran = [line.split() for line in body.splitlines() if line.startswith("tran ")]
    assert len(tran) == 1 and float(tran[0][4]) == loop.SETTLE_STEP


# model against the step run

from types import SimpleNamespace

from farq.model import cycles
from farq.model.loop import LoopParams

PARAMS = LoopParams(icp_a=300e-6, kvco_hz_per_v=380e6, r1_ohm=4.46e3, c1_f=37e-12,
                    c2_f=0.5e-12, r3_ohm=595.0, c3_f=0.48e-12, c_vtune_f=0.58e-12, n=16,
                    f_ref_hz=250e6, delay_s=2e-9, vdd_v=1.8, vtune_lock_v=0.9)
TABLE = {4: {0.5: 4e9 - 0.4 * 380e6, 1.3: 4e9 + 0.4 * 380e6}}


def model_step(step):
    return cycles.step_response(PARAMS, cycles.table_tuning(TABLE), 4, 0.9, step,
                                loop.STEP_CYCLES)


def run_near_lock(offset, ripple):
    errors = offset + ripple * (-1.0) ** np.arange(loop.STEP_CYCLES)
    return SimpleNamespace(phase_error=errors, phase_error_final=offset)


def step_run(errors):
    return SimpleNamespace(phase_error=np.asarray(errors),
                           ref_edges=4e-9 * np.arange(len(errors)))


def test_model_against_a_step_run_with_a_static_offset(tmp_path):
    errors = model_step(190e-12) + 10e-12
    errors[7] += 19e-12
    found = loop.model_comparison(tmp_path, PARAMS, TABLE, 4, 0.9, step_run(errors), 10e-12)
    assert found == pytest.approx(10.0, abs=0.1)
    table = np.loadtxt(tmp_path / loop.MODEL_CYCLE_FILE, delimiter=",", skiprows=1)
    assert table[0, 1] == pytest.approx(200, abs=0.2)
    assert table[0, 2] == pytest.approx(200, abs=0.2)
    assert table[7, 1] - table[7, 2] == pytest.approx(19, abs=0.2)


def test_step_figures_need_a_step_ten_times_the_ripple(tmp_path):
    errors = model_step(190e-12) + 10e-12
    ok = loop.step_figures(run_near_lock(10e-12, 8e-12), step_run(errors), PARAMS, TABLE, 4,
                           0.9, tmp_path)
    assert ok["step_error_pct"] == pytest.approx(0.0, abs=0.1)
    assert ok["step_residual_pct"] == pytest.approx(100 * 8 / 190, rel=1e-3)
    too_small = loop.step_figures(run_near_lock(10e-12, 20e-12), step_run(errors), PARAMS,
                                  TABLE, 4, 0.9, tmp_path)
    assert "step_error_pct" not in too_small
    assert too_small["step_offset_ps"] == pytest.approx(10)


def test_a_static_offset_alone_does_not_stop_the_comparison(tmp_path):
    errors = model_step(190e-12) - 25e-12
    found = loop.step_figures(run_near_lock(-25e-12, 1e-12), step_run(errors), PARAMS, TABLE,
                              4, 0.9, tmp_path)
    assert found["step_error_pct"] == pytest.approx(0.0, abs=0.1)


def test_step_figures_need_every_cycle(tmp_path):
    errors = (model_step(190e-12) + 10e-12)[:30]
    found = loop.step_figures(run_near_lock(10e-12, 1e-12), step_run(errors), PARAMS, TABLE, 4,
                              0.9, tmp_path)
    assert "step_error_pct" not in found


def test_step_figures_with_a_band_the_table_lacks(tmp_path):
    errors = model_step(190e-12) + 10e-12
    found = loop.step_figures(run_near_lock(10e-12, 1e-12), step_run(errors), PARAMS, TABLE, 5,
                              0.9, tmp_path)
    assert "step_error_pct" not in found


def test_the_model_runs_on_the_settled_fit_not_the_short_band_table(tmp_path):
    errors = model_step(190e-12) + 10e-12
    shifted = {4: {v: f + 20e6 for v, f in TABLE[4].items()}}
    found = loop.model_comparison(tmp_path, PARAMS, shifted, 4, 0.9, step_run(errors), 10e-12)
    assert found == pytest.approx(0.0, abs=0.1)
    tuning = loop.local_tuning(PARAMS, 4)
    assert tuning(4, 0.95) == pytest.approx(4e9 + 0.05 * 380e6)


# whole-IP deck and its trace

PERIOD = 1 / loop.F_REF


def test_reference_steps_after_the_lock_cycles():
    start = 6e-9
    step_at = start + (loop.LOCK_CYCLES + 0.75) * PERIOD
    times = loop.transitions(start, PERIOD, loop.LOCK_CYCLES + 33, step_at, loop.REF_STEP)
    rises, falls = times[0::2], times[1::2]
    assert len(rises) == loop.LOCK_CYCLES + 33
    assert np.allclose(np.diff(rises[:loop.LOCK_CYCLES + 1]), PERIOD)
    assert rises[loop.LOCK_CYCLES + 1] - rises[loop.LOCK_CYCLES] == pytest.approx(
        PERIOD + loop.REF_STEP)
    assert np.allclose(np.diff(rises[loop.LOCK_CYCLES + 1:]), PERIOD)
    assert np.allclose(falls - rises, PERIOD / 2)


def pwl_points(text):
    values = re.sub(r"[()+\n]|pwl", " ", text).replace("{vdd}", str(VDD)).split()
    points = np.array(values, dtype=float).reshape(-1, 2)
    return points[:, 0], points[:, 1]


def test_pwl_source_has_real_edges():
    times = loop.transitions(4e-9, PERIOD, 3)
    time, level = pwl_points(loop.pwl(times))
    assert np.all(np.diff(time) > 0)
    sample = np.interp([4e-9 + loop.EDGE_TIME / 2, 5e-9, 6e-9 + loop.EDGE_TIME / 2, 7e-9],
                       time, level)
    assert np.allclose(sample, [VDD / 2, VDD, VDD / 2, 0])


def test_pre_run_deck_stops_after_the_first_fb_edge(tmp_path, monkeypatch):
    written = {}
    monkeypatch.setattr(loop.spice, "deck", lambda title, body, includes: body)
    monkeypatch.setattr(loop.spice, "run", lambda name, text, expect, cwd: written.update(
        {name: text}) or {"stop_time": 7e-9})
    loop.pre_run(loop.TOPS["behavioural"], VDD, tmp_path, 5, 0.9, ["x1.vctrl"])
    lines = written["loop_pre"].splitlines()
    stop = next(k for k, line in enumerate(lines) if line.startswith("stop when"))
    assert lines[stop].split() == ["stop", "when", "time", ">", "1.1e-09", "when", "v(fb)", ">",
                                   "1.44"]
    assert stop < next(k for k, line in enumerate(lines) if line.startswith("tran "))
    assert "vref ref_source 0 0" in lines


def test_loop_deck_runs_to_its_last_edge_with_the_step_bound():
    times = loop.transitions(6e-9, PERIOD, 4)
    _, body = loop.loop_body("run", 5, 0.9, ["x1.vctrl"], "method=trap", lock.TRACE_FILE,
                             20e-9, loop.pwl(times), loop.pwl(times[:2]))
    assert not any(line.startswith("stop when") for line in body.splitlines())
    tran = [line.split() for line in body.splitlines() if line.startswith("tran ")]
    assert len(tran) == 1 and float(tran[0][2]) == 20e-9 and float(tran[0][4]) == loop.STEP
    assert set(re.findall(r"\{(\w+)\}", body)) == {"vdd"}


def test_window_keeps_every_trace_in_step():
    time = np.linspace(0, 20e-9, 2001)
    traces = {"time": time, "ref": np.sin(time), "fb": np.cos(time)}
    part = loop.window(traces, 10e-9, 12e-9)
    assert part["time"][0] >= 10e-9 and part["time"][-1] <= 12e-9
    assert all(len(values) == len(part["time"]) for values in part.values())
