import numpy as np
import pytest

from farq import edges, lock

VDD = 1.8
PERIOD = 4e-9
FIRST = 10e-9
EDGE = 50e-12
OVERLAP = 100e-12
SUPPLY = 16e-3


def pulses(time, spans):
    points, levels = [time[0]], [0.0]
    for start, stop in spans:
        points += [start, start + EDGE, stop + EDGE, stop + 2 * EDGE]
        levels += [0.0, VDD, VDD, 0.0]
    points.append(time[-1])
    levels.append(0.0)
    return np.interp(time, points, levels)


def loop_traces(errors, swap=False, step=5e-12, fb_present=None, tank_offset=0.3):
    """Closed-loop waveforms with a given fb phase error in every cycle.

    The tank's phase is VCO_PERIODS times the fb clock's, so a cycle's VCO count follows
    from how its phase error moves. fb_present=False drops that cycle's fb edge while the
    tank runs on.
    """
    errors = np.asarray(errors, dtype=float)
    cycles = len(errors)
    stop = FIRST + (cycles + 0.75) * PERIOD
    time = np.arange(0, stop, step)
    ref_edges = FIRST + PERIOD * np.arange(cycles + 1)
    fb_edges = ref_edges[:-1] + errors
    present = np.ones(cycles, dtype=bool) if fb_present is None else np.asarray(fb_present)
    ref = pulses(time, [(t - 0.5 * EDGE, t - 0.5 * EDGE + 0.5 * PERIOD) for t in ref_edges])
    # fb runs on past the last reference edge
    fb_all = np.append(fb_edges[present], ref_edges[-1] + errors[-1])
    fb = pulses(time, [(t - 0.5 * EDGE, t - 0.5 * EDGE + 0.5 * PERIOD) for t in fb_all])

    # UP from the ref edge and DN from the fb edge, both reset after the later one
    ends = np.where(present, np.maximum(ref_edges[:-1], fb_edges), ref_edges[:-1]) + OVERLAP
    up = pulses(time, list(zip(ref_edges[:-1] - 0.5 * EDGE, ends)))
    dn = pulses(time, list(zip(fb_edges[present] - 0.5 * EDGE, ends[present])))
    if swap:
        up, dn = dn, up

    points = np.concatenate(([0.0], fb_edges, [stop]))
    fb_phase = np.concatenate(([-fb_edges[0] / PERIOD], np.arange(cycles),
                               [cycles - 1 + (stop - fb_edges[-1]) / PERIOD]))
    tank = 0.4 * np.sin(2 * np.pi * (16 * np.interp(time, points, fb_phase) + tank_offset))
    return {
        "time": time,
        "ref": ref,
        "fb": fb,
        "tank_p": 1.2 + tank,
        "tank_n": 1.2 - tank,
        "vctrl": np.full(len(time), 0.85),
        "vtune": np.full(len(time), 0.85),
        "up": up,
        "dn": dn,
        "supply": np.full(len(time), -SUPPLY),
    }


def step_errors():
    errors = np.full(50, 5e-12)
    errors[:20] = 205e-12
    errors[20:25] = 35e-12
    return errors


def test_phase_step_settling():
    result = lock.judge(loop_traces(step_errors()), VDD)
    assert result.locked_cycles == 25
    assert result.phase_error_final == pytest.approx(5e-12, abs=0.05e-12)
    assert result.settle_time == pytest.approx(25 * PERIOD, abs=1e-12)
    assert result.power == pytest.approx(VDD * SUPPLY)
    assert result.vctrl_final == pytest.approx(0.85)
    assert result.phase_error[0] == pytest.approx(205e-12, abs=0.05e-12)
    figures = lock.figures(result)
    assert figures["vco_periods_last"] == 16
    assert figures["settle_time_ns"] == pytest.approx(100, abs=1e-3)
    assert figures["power_mw"] == pytest.approx(28.8)


def test_fb_leading_gives_a_negative_phase_error():
    errors = -step_errors()
    result = lock.judge(loop_traces(errors), VDD)
    assert result.phase_error_final == pytest.approx(-5e-12, abs=0.05e-12)
    assert result.phase_error[0] == pytest.approx(-205e-12, abs=0.05e-12)
    assert result.locked_cycles == 25


@pytest.mark.parametrize("excursion, wrong", [(250e-12, 15), (-250e-12, 17)])
def test_a_cycle_with_the_wrong_count_breaks_lock(excursion, wrong):
    errors = np.full(50, 5e-12)
    errors[41] += excursion
    result = lock.judge(loop_traces(errors), VDD)
    assert result.vco_periods[40] == wrong
    assert result.vco_periods[41] == 32 - wrong
    assert abs(result.phase_error[40]) < 10e-12
    assert not result.locked[40]
    assert result.locked[:40].all()
    assert result.locked_cycles == 8


def test_a_tank_edge_drifting_across_the_reference_edge_still_counts_16():
    # a tank edge 3 ps after the reference edge moves to 3 ps before it
    errors = np.full(50, 3e-12)
    errors[26:] = -3e-12
    traces = loop_traces(errors, tank_offset=0.0)
    result = lock.judge(traces, VDD)
    tank = traces["tank_p"] - traces["tank_n"]
    tank_edges = edges.crossings(traces["time"], tank, 0.0, True, 0.04)
    counts = edges.counts_per_cycle(np.append(result.ref_edges, result.ref_edges[-1] + PERIOD),
                                    tank_edges)
    assert list(counts[24:27]) == [16, 17, 16]
    assert (result.vco_periods == 16).all()
    assert result.locked_cycles == 50


def test_wrong_count_in_the_last_cycle():
    errors = np.full(50, 5e-12)
    errors[-1] = -245e-12
    result = lock.judge(loop_traces(errors), VDD)
    assert result.vco_periods[-2] == 17
    assert result.locked_cycles == 0
    assert lock.figures(result)["vco_periods_last"] == 16


def test_a_lost_tank_crossing_is_an_error_not_a_count_of_15():
    traces = loop_traces(np.full(50, 5e-12))
    tank = traces["tank_p"] - traces["tank_n"]
    rises = edges.crossings(traces["time"], tank, 0.0, True, 0.08)
    lost = rises[np.searchsorted(rises, FIRST + 30.5 * PERIOD)]
    span = np.abs(traces["time"] - lost) < 0.5 * PERIOD / 16
    traces["tank_p"] = np.where(span, 1.2 - np.abs(tank) / 2, traces["tank_p"])
    traces["tank_n"] = np.where(span, 1.2 + np.abs(tank) / 2, traces["tank_n"])
    with pytest.raises(edges.TraceError, match="cycle 30 .*tank crossing was lost"):
        lock.judge(traces, VDD)


def dither():
    """Locked at zero with fb alternately 6 ps late and 6 ps early over the last 20 cycles."""
    errors = np.zeros(50)
    errors[:10] = 150e-12
    errors[30:] = 6e-12 * (-1) ** np.arange(20)
    return errors


def test_charge_that_opposes_the_deviation_counts():
    result = lock.judge(loop_traces(dither()), VDD)
    assert result.phase_error_final == pytest.approx(0, abs=0.05e-12)
    assert result.net_up[-2] > result.net_up[-1]
    assert result.locked_cycles == 40


def test_swapped_pump_sign_breaks_lock():
    result = lock.judge(loop_traces(dither(), swap=True), VDD)
    assert result.locked_cycles == 0
    assert not result.locked[30:].any()
    assert result.locked[10:30].all()


def test_deviation_inside_the_deadband_needs_no_charge():
    errors = np.zeros(50)
    errors[30:] = 1.5e-12 * (-1) ** np.arange(20)
    result = lock.judge(loop_traces(errors, swap=True), VDD)
    assert result.locked_cycles == 50


def test_loop_that_never_settles():
    errors = 50e-12 * np.cos(np.arange(50))
    result = lock.judge(loop_traces(errors), VDD)
    assert result.locked_cycles <= 1
    figures = lock.figures(result)
    assert np.isnan(figures["settle_time_ns"]) or figures["settle_time_ns"] > 180


@pytest.mark.parametrize("dropped", [35, 45])
def test_an_fb_edge_dropped_by_the_divider_is_an_error(dropped):
    present = np.ones(50, dtype=bool)
    present[dropped] = False
    with pytest.raises(edges.TraceError, match="divider miscounted"):
        lock.judge(loop_traces(np.zeros(50), fb_present=present), VDD)


@pytest.mark.parametrize("level", [144e-12, -144e-12, 42e-12, -42e-12])
def test_a_flat_phase_error_beyond_the_bound_is_not_lock(level):
    errors = np.full(50, level)
    errors[:10] = 200e-12
    result = lock.judge(loop_traces(errors), VDD)
    assert result.phase_error_final == pytest.approx(level, abs=0.05e-12)
    assert (np.abs(result.deviation[10:]) < 0.05e-12).all()
    assert result.locked_cycles == 0


@pytest.mark.parametrize("level", [38e-12, -38e-12, 0.0])
def test_a_flat_phase_error_inside_the_bound_is_lock(level):
    errors = np.full(50, level)
    errors[:10] = 200e-12
    result = lock.judge(loop_traces(errors), VDD)
    assert result.locked_cycles == 40


def test_short_run_is_refused():
    with pytest.raises(edges.TraceError, match="too short"):
        lock.judge(loop_traces(np.zeros(20)), VDD)


def test_dead_tank_is_refused():
    traces = loop_traces(np.zeros(50))
    traces["tank_p"] = traces["tank_n"].copy()
    with pytest.raises(edges.TraceError):
        lock.judge(traces, VDD)


def test_irregular_reference_is_refused():
    traces = loop_traces(np.zeros(50))
    traces["ref"] = np.where((traces["time"] > 60e-9) & (traces["time"] < 62e-9), VDD,
                             traces["ref"])
    with pytest.raises(edges.TraceError, match="reference"):
        lock.judge(traces, VDD)


def write_run(folder, traces):
    columns = list(lock.COLUMNS.values())
    data = np.column_stack([traces["time"]] + [traces[role] for role in lock.COLUMNS])
    header = " ".join(["time"] + columns)
    np.savetxt(folder / lock.TRACE_FILE, data, header=header, comments=" ", fmt="%.12e")


def test_run_folder_round_trip(tmp_path, capsys):
    write_run(tmp_path, loop_traces(step_errors()))
    assert lock.main([str(tmp_path), "--vdd", "1.8"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["locked_cycles"]) == 25
    assert float(printed["phase_error_final_ps"]) == pytest.approx(5, abs=0.05)
    assert (tmp_path / lock.CYCLE_FILE).is_file()


def test_run_folder_with_a_gap_fails(tmp_path):
    traces = loop_traces(step_errors())
    keep = (traces["time"] < 100e-9) | (traces["time"] > 100.5e-9)
    write_run(tmp_path, {role: value[keep] for role, value in traces.items()})
    assert lock.main([str(tmp_path)]) == 1


def test_run_folder_without_traces_fails(tmp_path):
    assert lock.main([str(tmp_path)]) == 1


def test_lock_figure_from_a_run_folder(tmp_path):
    from farq import plots

    write_run(tmp_path, loop_traces(step_errors()))
    assert lock.main([str(tmp_path)]) == 0
    output = plots.lock_figure(tmp_path, tmp_path / "img" / "lock.png")
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_lock_figure_needs_a_judged_run(tmp_path):
    from farq import plots

    write_run(tmp_path, loop_traces(step_errors()))
    assert plots.main([str(tmp_path), "--output", str(tmp_path / "lock.png")]) == 1


# model against transistors on the phase step

def decay(step, cycles=40):
    return step * 0.8 ** np.arange(cycles)


@pytest.mark.parametrize("first, second", [(30e-12, -20e-12), (-20e-12, 30e-12)])
def test_step_error_is_the_largest_gap_over_the_step(first, second):
    transistor = decay(200e-12) + 20e-12
    model = decay(200e-12)
    model[5] += first
    model[12] += second
    assert lock.step_error_pct(model, transistor, 20e-12) == pytest.approx(15.0)


def test_step_error_of_a_step_from_fb_leading():
    transistor = decay(-180e-12) - 10e-12
    model = decay(-180e-12)
    model[3] -= 9e-12
    assert lock.step_error_pct(model, transistor, -10e-12) == pytest.approx(5.0)


def test_step_error_counts_the_static_offset_it_is_not_given():
    transistor = decay(200e-12) + 20e-12
    model = decay(200e-12)
    assert lock.step_error_pct(model, transistor, 20e-12) == pytest.approx(0.0, abs=1e-9)
    assert lock.step_error_pct(model, transistor) == pytest.approx(100 * 20 / 220)


def test_step_error_of_a_model_twice_as_slow():
    transistor = decay(200e-12)
    model = 200e-12 * 0.8 ** (np.arange(40) / 2)
    expected = 100 * np.max(np.abs(model - transistor)) / 200e-12
    assert lock.step_error_pct(model, transistor) == pytest.approx(expected)
    assert expected > 20


@pytest.mark.parametrize("model, transistor, offset", [
    (decay(200e-12, 39), decay(200e-12), 0.0),
    (decay(200e-12), np.append(decay(200e-12, 39), np.nan), 0.0),
    (decay(200e-12), decay(200e-12), np.nan),
    (decay(20e-12), decay(20e-12), 20e-12),
    ([], [], 0.0),
])
def test_step_error_refuses_bad_input(model, transistor, offset):
    with pytest.raises(edges.TraceError):
        lock.step_error_pct(model, transistor, offset)


def write_lock_and_step(folder):
    """One trace judged in two parts, as the loop bench judges its lock cycles and the
    cycles after its reference step."""
    traces = loop_traces(step_errors())
    write_run(folder, traces)
    split = FIRST + 20 * PERIOD + 0.5e-9
    early = traces["time"] <= split
    parts = [{role: value[keep] for role, value in traces.items()} for keep in (early, ~early)]
    lock.write_cycles(lock.judge(parts[0], VDD, min_cycles=10), folder)
    lock.write_cycles(lock.judge(parts[1], VDD, min_cycles=10), folder, "step_cycles.csv")


def test_lock_figure_with_the_step_cycles_and_the_model(tmp_path):
    from farq import plots

    write_lock_and_step(tmp_path)
    (tmp_path / plots.MODEL_FILE).write_text(
        "ref_edge_ns,transistor_ps,model_ps\n94.0,205.0,205.0\n98.0,205.0,190.0\n")
    output = plots.lock_figure(tmp_path, tmp_path / "lock.png")
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert plots.main([str(tmp_path), "--run", "step", "--output", str(tmp_path / "step.png")]) == 0


def test_lock_figure_with_a_garbled_model_table_fails(tmp_path):
    from farq import plots

    write_lock_and_step(tmp_path)
    (tmp_path / plots.MODEL_FILE).write_text("ref_edge_ns,transistor_ps,model_ps\n10.0,x,1\n")
    assert plots.main([str(tmp_path), "--output", str(tmp_path / "lock.png")]) == 1
