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
