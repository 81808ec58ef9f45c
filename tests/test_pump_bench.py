import re
from pathlib import Path

import numpy as np
import pytest

from farq import spice
from farq.benches import pump


def test_offset_schedule_holds_each_offset_for_its_cycles():
    rises, offsets = pump.offset_schedule()
    assert len(rises) == pump.WARMUP + pump.CYCLES_EACH * len(pump.OFFSETS)
    assert np.all(np.diff(rises) == pytest.approx(pump.PERIOD))
    for group, offset in enumerate(pump.OFFSETS):
        read = pump.WARMUP + group * pump.CYCLES_EACH + pump.CYCLES_EACH - 1
        assert offsets[read] == offset
        assert offsets[read - 1] == offset


def test_schedule_reaches_both_sides_near_lock_and_far():
    offsets = np.array(pump.OFFSETS)
    near = offsets[np.abs(offsets) <= pump.NEAR_LOCK]
    assert near.min() == -pump.NEAR_LOCK and near.max() == pump.NEAR_LOCK
    assert np.count_nonzero(offsets > 30e-12) >= 2 and np.count_nonzero(offsets < -30e-12) >= 2


def test_transfer_record_holds_whole_periods_of_every_tone():
    (_, body), rises = pump.transfer_deck(0.9, 3e-12)
    record = (len(rises) - 1 - pump.SMALL_SETTLE) * pump.PERIOD
    for harmonic in pump.SMALL_HARMONICS:
        periods = record * pump.SMALL_BASE * harmonic
        assert periods == pytest.approx(round(periods)) and round(periods) >= 1
    tones = re.findall(r"^vtone\d+ .* sin\(0 ([\d.e-]+) ([\d.e+-]+) ", body, re.M)
    assert [float(f) for _, f in tones] == pytest.approx(
        [pump.SMALL_BASE * h for h in pump.SMALL_HARMONICS])
    assert "vbase tone4 0 0.9" in body


def test_transfer_deck_moves_fb_by_the_offset():
    (_, body), rises = pump.transfer_deck(0.9, 7e-12)
    ref = re.search(r"^vref ref_src 0 pwl\(0.000p 0.0 ([\d.]+)p", body, re.M)
    fb = re.search(r"^vfb fb_src 0 pwl\(0.000p 0.0 ([\d.]+)p", body, re.M)
    assert float(fb.group(1)) - float(ref.group(1)) == pytest.approx(7.0, abs=0.002)


def test_hold_deck_slips_fb_through_every_phase_of_ref_twice():
    _, body = pump.hold_deck()
    fb = re.search(r"^vfb fb_src 0 pwl\(([^)]*)\)", body, re.M).group(1).split()
    times = [float(word.rstrip("p")) * 1e-12 for word in fb[0::2]]
    rises = np.array(times[1:-1:4]) + pump.EDGE / 2
    assert np.diff(rises) == pytest.approx(pump.PERIOD * 1.05)
    lag = (rises[-1] - rises[0]) * (1 - 1 / 1.05)
    assert lag >= 2 * pump.PERIOD
    stop = float(re.search(r"^tran 10p ([\d.]+)n", body, re.M).group(1)) * 1e-9
    assert stop > rises[-1] + pump.PERIOD


def test_spur_record_holds_the_cycles_read_after_release():
    (_, body), rises = pump.spur_deck(1.8, -19e-12)
    stop = float(re.search(r"^tran 2p ([\d.]+)n", body, re.M).group(1)) * 1e-9
    release = float(re.search(r"^vgate gate 0 pwl\(0 1 ([\d.]+)n", body, re.M).group(1)) * 1e-9
    start = rises[pump.SPUR_RELEASE + 2] - pump.PERIOD / 2
    assert release == pytest.approx(start - 2 * pump.PERIOD, abs=1e-12)
    assert start + (pump.SPUR_CYCLES - 2) * pump.PERIOD < stop


def test_transfer_deck_reads_as_before_the_shared_text(tmp_path, monkeypatch):
    # tests/cases/decks/pump_transfer.sp was written by pump.transfer_deck(0.9, 7e-12) on commit bfe922a,
    # before the pump decks took their common text from benches/pump_common.sp
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* corner\n")
    cells.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    (title, body), _ = pump.transfer_deck(0.9, 7e-12)
    text = spice.deck(title, body).replace(str(header), "HEADER").replace(str(cells), "CELLS")
    assert text == (Path(__file__).parent / "cases" / "decks" / "pump_transfer.sp").read_text()


def test_slip_schedule_holds_the_offset_in_lock_and_slips_both_ways():
    rises, phases = pump.slip_schedule(-40e-12)
    lock, slip = pump.SLIP_LOCK, pump.SLIP_SET
    assert np.diff(rises) == pytest.approx(pump.PERIOD)
    assert list(phases[:lock]) == [-40e-12] * lock
    assert list(phases[lock:lock + slip]) == [1.5e-9] * slip
    assert list(phases[lock + slip:2 * lock + slip]) == [-40e-12] * lock
    assert list(phases[2 * lock + slip:]) == [-1.5e-9] * slip


def test_slip_deck_moves_fb_by_the_offset_and_reads_at_half_supply():
    _, body = pump.slip_deck(1.71, 40e-12)
    ref = re.search(r"^vref ref_src 0 pwl\(0.000p 0.0 ([\d.]+)p", body, re.M)
    fb = re.search(r"^vfb fb_src 0 pwl\(0.000p 0.0 ([\d.]+)p", body, re.M)
    assert float(fb.group(1)) - float(ref.group(1)) == pytest.approx(40.0, abs=0.002)
    assert "trig v(fb) val=0.8550 rise=3 targ v(xpfd.upany) val=0.8550 rise=3" in body


@pytest.mark.parametrize("offset, tag", [(-40e-12, "early_40ps"), (0.0, "at_0ps"), (40e-12, "late_40ps")])
def test_slip_tag_names_the_side(offset, tag):
    assert pump.slip_tag(offset) == tag


class Done:
    def __init__(self, value):
        self.value = value

    def result(self):
        return self.value


def slip_result(tag, clear=1.0, lag=1.0, lead=1.0, times=(500e-12, 450e-12)):
    return ({f"slip_clear_{tag}": clear, f"slip_set_lag_{tag}": lag, f"slip_set_lead_{tag}": lead},
            dict(zip(pump.CLEAR_NAMES, times)))


def test_slip_checks_pass_only_when_every_offset_is_right():
    good = pump.slip_checks([Done(slip_result("a")), Done(slip_result("b", times=(300e-12, 620e-12)))])
    assert good["slip_flag_ok"] == 1.0
    assert good["slip_clear_least_ps"] == pytest.approx(300.0)
    for bad in (slip_result("b", clear=0.0), slip_result("b", lag=0.0), slip_result("b", lead=0.0)):
        assert pump.slip_checks([Done(slip_result("a")), Done(bad)])["slip_flag_ok"] == 0.0
        assert pump.slip_checks([Done(bad), Done(slip_result("a"))])["slip_flag_ok"] == 0.0


def test_slip_run_reads_the_flag_against_half_supply(corner, tmp_path, monkeypatch):
    levels = {"lock_first": 0.02, "lag_set": 1.7, "lock_again": 0.95, "lead_set": 1.7,
              "lag_clear": 420e-12, "lead_clear": 380e-12}
    asked = []

    def run(name, text, expect, cwd=None):
        asked.extend(expect)
        return dict(levels)

    monkeypatch.setattr(spice, "run", run)
    flags, times = pump.slip_run(tmp_path, 1.8, 0.0)
    assert flags == {"slip_clear_at_0ps": 0.0, "slip_set_lag_at_0ps": 1.0, "slip_set_lead_at_0ps": 1.0}
    assert times == {"lag_clear": 420e-12, "lead_clear": 380e-12}
    # spice.run fails a run that leaves any of these unprinted
    assert set(asked) == set(levels)
