import re

import pytest

from farq import trimrule
from farq.benches import quad

RAW = """Title: * quad bench, duty warm-up
Plotname: Transient Analysis
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(ip)\tvoltage
\t2\tv(xqdet.half)\tvoltage
\t3\tv(m.xbias.xma1.msky130_fd_pr__nfet_01v8_lvt#body)\tvoltage
\t4\tv(sel0)\tvoltage
\t5\ti(vsupply)\tcurrent
Values:
 0\t1.998e-08
\t1.5
\t0.8967
\t0.1
\t1.8
\t-1e-3
 1\t2e-08
\t1.62
\t0.8968
\t0.2
\t1.8
\t-2e-3
"""


def test_last_point_is_read_without_device_nodes_or_currents(tmp_path):
    raw = tmp_path / "state.raw"
    raw.write_text(RAW)
    assert quad.final_voltages(raw) == {"ip": 1.62, "xqdet.half": 0.8968, "sel0": 1.8}


def test_cut_raw_file_fails(tmp_path):
    raw = tmp_path / "state.raw"
    raw.write_text(RAW.rsplit("\t", 2)[0])
    with pytest.raises(quad.spice.SimError, match="numbers under"):
        quad.final_voltages(raw)
    raw.write_text(RAW.split("Values:")[0])
    with pytest.raises(quad.spice.SimError, match="no values"):
        quad.final_voltages(raw)


def test_warmup_ends_on_a_whole_tank_period():
    periods = quad.WARMUP * quad.F_TANK
    assert periods == pytest.approx(round(periods), abs=1e-6)
    assert quad.START - quad.WARMUP > 1.99e-9


def test_read_run_keeps_the_segment_times_and_holds_no_driven_node(corner):
    plan = quad.segments()
    deck = quad.path_deck("characterise", plan, "trace.txt", {"ip": 1.62, "xqdet.half": 0.8968, "sel0": 1.8})
    assert ".ic v(ip)=1.62 v(xqdet.half)=0.8968\n" in deck
    assert "v(sel0)=" not in deck and "{vdd-0.3}" not in deck

    chop = next(line for line in deck.splitlines() if line.startswith("vchop "))
    times = [float(value) for value in re.findall(r"\S+", chop[chop.index("(") + 1:-1])[0::2]]
    changes = [quad.START + index * quad.SEGMENT + quad.SHIFT - quad.WARMUP for index in range(1, len(plan))]
    assert times[1::2] == pytest.approx(changes, rel=1e-4)
    stop = re.search(r"^tran \S+ (\S+) 0", deck, re.M).group(1)
    assert float(stop) == pytest.approx(quad.START + len(plan) * quad.SEGMENT - quad.WARMUP)

    # the strobe restarts where the warm-up left it, one period after its first edge at 4 ns
    delay = re.search(r"^\.param clkdelay=(\S+)", deck, re.M).group(1)
    assert (float(delay) + quad.WARMUP - quad.STROBE_DELAY) % quad.STROBE_PERIOD == pytest.approx(0, abs=1e-15)


def test_warmup_holds_the_first_segment_and_reads_the_initial_vdd_half(corner):
    mid = [trimrule.MID] * 4
    plan = [("duty", mid, [quad.DUTY_PROBE] * 4, 1, 0), ("other", mid, mid, 5, 1)]
    deck = quad.warmup_deck("duty", plan, "state.raw")
    assert ".ic v(ip)={vdd} v(in)={vdd-0.3}" in deck
    assert "vchop chop 0 pwl(0 0)" in deck and "vsel0 sel0 0 pwl(0 1.8)" in deck
    assert re.search(r"^tran 1e-11 2e-08 ", deck, re.M)
    assert 'echo "half0 = $&half0"' in deck
