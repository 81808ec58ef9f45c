import numpy as np
import pytest

from farq import edges
from farq.benches import qdetdirect

VDD = 1.8
FLIP = -12.5e-3
HEADER = "time v(det) v(clk) v(xdut.avgp) v(xdut.avgq)"


def write_trace(path, decisions, start, drift_tau, final=20e-3):
    """A made-up trace: strobes as the deck gives them, det after each and a settling difference."""
    stop = qdetdirect.stop_time(len(decisions))
    time = np.arange(0.0, stop, qdetdirect.SAMPLE)
    phase = (time - qdetdirect.STROBE_DELAY) % qdetdirect.STROBE_PERIOD
    clk = np.where((time >= qdetdirect.STROBE_DELAY) & (phase < 8e-9), VDD, 0.0)
    det = np.zeros_like(time)
    for index, decision in enumerate(decisions):
        edge = qdetdirect.STROBE_DELAY + index * qdetdirect.STROBE_PERIOD
        det[time >= edge + 1e-9] = decision * VDD
    difference = final + (start - final) * np.exp(-time / drift_tau)
    avgq = np.full_like(time, 0.58)
    rows = np.column_stack([time, det, clk, avgq + difference, avgq])
    np.savetxt(path, rows, header=HEADER, comments="")
    return path


def test_a_settled_high_decision(tmp_path):
    trace = write_trace(tmp_path / "high.txt", [1] * qdetdirect.STROBES, 18e-3, 30e-9)
    rising, reads, differences = qdetdirect.read_strobes(trace, VDD)
    assert rising[0] == pytest.approx(qdetdirect.STROBE_DELAY, abs=2 * qdetdirect.SAMPLE)
    assert list(reads) == [1] * qdetdirect.STROBES
    assert differences[-1] == pytest.approx(20e-3, abs=0.1e-3)
    decision, drift, distance = qdetdirect.settled(reads, differences, FLIP)
    assert decision == 1
    assert distance == pytest.approx(32.5e-3, abs=0.1e-3)
    assert drift < 0.05 * distance


def test_a_settled_low_decision_after_an_early_high(tmp_path):
    decisions = [1, 1] + [0] * (qdetdirect.STROBES - 2)
    trace = write_trace(tmp_path / "low.txt", decisions, -15e-3, 30e-9, final=-30e-3)
    _, reads, differences = qdetdirect.read_strobes(trace, VDD)
    assert list(reads) == decisions
    assert qdetdirect.settled(reads, differences, FLIP)[0] == 0


def test_strobes_that_still_change_are_unsettled():
    with pytest.raises(qdetdirect.Unsettled, match="last 3 strobes"):
        qdetdirect.settled([0, 0, 0, 1, 1, 0], np.full(6, 0.0), FLIP)


def test_a_difference_still_moving_is_unsettled(tmp_path):
    # 70 mV closing with 200 ns still moves some 3 mV a strobe period at the last strobe
    trace = write_trace(tmp_path / "slow.txt", [0] * qdetdirect.STROBES, 40e-3, 200e-9, final=-30e-3)
    _, reads, differences = qdetdirect.read_strobes(trace, VDD)
    with pytest.raises(qdetdirect.Unsettled, match="moved"):
        qdetdirect.settled(reads, differences, FLIP)


def test_a_garbled_trace_fails(tmp_path):
    trace = write_trace(tmp_path / "garbled.txt", [1] * qdetdirect.STROBES, 18e-3, 30e-9)
    lines = trace.read_text().splitlines()
    lines[500] = lines[500][:12] + " ngspice stopped"
    trace.write_text("\n".join(lines) + "\n")
    with pytest.raises(edges.TraceError):
        qdetdirect.read_strobes(trace, VDD)


def test_a_short_trace_fails(tmp_path):
    trace = write_trace(tmp_path / "short.txt", [1] * qdetdirect.STROBES, 18e-3, 30e-9)
    lines = trace.read_text().splitlines()
    trace.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(edges.TraceError, match="strobes read"):
        qdetdirect.read_strobes(trace, VDD)


def test_a_missing_trace_or_column_fails(tmp_path):
    with pytest.raises(edges.TraceError, match="no such"):
        qdetdirect.read_strobes(tmp_path / "none.txt", VDD)
    trace = write_trace(tmp_path / "columns.txt", [1] * qdetdirect.STROBES, 18e-3, 30e-9)
    text = trace.read_text().replace("v(xdut.avgq)", "v(xdut.mq)", 1)
    trace.write_text(text)
    with pytest.raises(edges.TraceError, match="no column"):
        qdetdirect.read_strobes(trace, VDD)


def test_det_between_the_rails_fails(tmp_path):
    trace = write_trace(tmp_path / "between.txt", [1] * qdetdirect.STROBES, 18e-3, 30e-9)
    rows = np.loadtxt(trace, skiprows=1)
    rows[rows[:, 0] > qdetdirect.STROBE_DELAY + 3 * qdetdirect.STROBE_PERIOD, 1] = 0.5 * VDD
    np.savetxt(trace, rows, header=HEADER, comments="")
    with pytest.raises(edges.TraceError, match="det at"):
        qdetdirect.read_strobes(trace, VDD)
