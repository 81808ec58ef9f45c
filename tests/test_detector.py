import math

import pytest

from farq.model import detector
from farq.model.detector import Clocks, Detector, skewed, trimmed

PERIOD = 500e-12
SKEW = 5   # det_sel for ck90 in skew mode
DUTY = 1   # det_sel for ck90 in duty mode


def ck90_at(degrees, duty_pct=50.0):
    return skewed(PERIOD, [0, degrees - 90, 0, 0], [50, duty_pct, 50, 50])


def test_gate_average_of_exact_quadrature():
    clocks = detector.ideal(PERIOD)
    det = Detector(vdd_v=1.8)
    p, q = det.inputs(clocks, SKEW, 0)
    assert p == pytest.approx(0.45, abs=1e-9)
    assert q == pytest.approx(0.45, abs=1e-9)


def test_gate_counts_rising_edges_only():
    # ck90 two degrees late widens the first spacing by exactly 5 mV a degree
    det = Detector(vdd_v=1.8)
    p, q = det.inputs(ck90_at(92), SKEW, 0)
    assert p - q == pytest.approx(4 * 1.8 / 360, rel=1e-6)
    # a duty change on ck180 moves no rising edge
    clocks = skewed(PERIOD, [0, 0, 0, 0], [50, 50, 47, 50])
    p, q = det.inputs(clocks, SKEW, 0)
    assert p == pytest.approx(q, abs=1e-12)


@pytest.mark.parametrize("chop", [0, 1])
def test_spacing_in_both_orders(chop):
    det = Detector(vdd_v=1.8)
    assert det.decide(ck90_at(92), SKEW, chop) == 1
    assert det.decide(ck90_at(88), SKEW, chop) == 0
    assert det.decide(ck90_at(91), SKEW, chop) == 1
    assert det.decide(ck90_at(89), SKEW, chop) == 0


@pytest.mark.parametrize("chop", [0, 1])
def test_duty_in_both_orders(chop):
    det = Detector(vdd_v=1.8)
    assert det.decide(ck90_at(90, 51), DUTY, chop) == 1
    assert det.decide(ck90_at(90, 49), DUTY, chop) == 0


def test_offset_changes_sign_with_chop():
    # 15 mV outweighs a 1.2 degree difference (6 mV), so chop decides the answer
    det = Detector(vdd_v=1.8, offset_v=0.015)
    clocks = skewed(PERIOD, [0, -0.6, 0, 0], [50] * 4)
    assert det.decide(clocks, SKEW, 0) == 1
    assert det.decide(clocks, SKEW, 1) == 0
    det = Detector(vdd_v=1.8, path_offset_v=-0.015)
    assert det.decide(clocks, SKEW, 0) == 0
    assert det.decide(clocks, SKEW, 1) == 1


def test_skew_selects_the_neighbours():
    # ck270 is compared through ck180 to ck270 against ck270 to the next ck0
    det = Detector(vdd_v=1.8)
    late = skewed(PERIOD, [0, 0, 0, 2], [50] * 4)
    early = skewed(PERIOD, [0, 0, 0, -2], [50] * 4)
    assert det.decide(late, 7, 0) == 1
    assert det.decide(early, 7, 0) == 0
    # its neighbours see it from the other side
    assert det.decide(early, 6, 0) == 1
    assert det.decide(early, 4, 0) == 1
    assert det.decide(late, 6, 0) == 0
    assert det.decide(late, 4, 0) == 0


def test_trim_codes_move_edges_and_duty():
    base = detector.ideal(PERIOD)
    moved = trimmed(base, [16, 21, 16, 16], [16, 16, 10, 16])
    assert detector.spacings_deg(moved)[0] == pytest.approx(92.0)
    assert detector.spacings_deg(moved)[1] == pytest.approx(88.0)
    assert moved.duty[2] == pytest.approx(0.482)
    assert detector.spacing_error_deg(moved) == pytest.approx(2.0)
    assert detector.duty_error_pct(moved) == pytest.approx(1.8)


def test_strobe_settles_to_the_settled_decision():
    det = Detector(vdd_v=1.8)
    late = ck90_at(90.8)
    results = [det.strobe(late, SKEW, 0, 16e-9) for _ in range(40)]
    assert results[-1] == det.decide(late, SKEW, 0) == 1
    early = ck90_at(89.2)
    results = [det.strobe(early, SKEW, 1, 16e-9) for _ in range(100)]
    assert results[-1] == 0
    assert det.state[0][1] == pytest.approx(det.inputs(early, SKEW, 1)[0], abs=1e-4)


def test_ladder_is_slow_enough_to_matter():
    # the ladder's slow pole is near 170 ns, so a strobe soon after a change
    # still reads the old inputs
    det = Detector(vdd_v=1.8)
    for _ in range(100):
        det.strobe(ck90_at(90, 53), DUTY, 0, 16e-9)
    results = [det.strobe(ck90_at(90, 47), DUTY, 0, 16e-9) for _ in range(64)]
    assert results[:3] == [1, 1, 1]
    assert results[-1] == 0


def test_swapped_pin_fails():
    with pytest.raises(ValueError, match="order"):
        Clocks(PERIOD, (0, PERIOD / 2, PERIOD / 4, 3 * PERIOD / 4), (0.5,) * 4)


@pytest.mark.parametrize("period, rises, duties", [
    (PERIOD, (0, 1e-10, 2e-10), (0.5,) * 3),
    (PERIOD, (0, 1.25e-10, math.nan, 3.75e-10), (0.5,) * 4),
    (PERIOD, (0, 1.25e-10, 2.5e-10, 3.75e-10), (0.5, 1.2, 0.5, 0.5)),
    (-PERIOD, (0, 1.25e-10, 2.5e-10, 3.75e-10), (0.5,) * 4),
    (PERIOD, (0, "x", 2.5e-10, 3.75e-10), (0.5,) * 4),
])
def test_garbled_clocks_fail(period, rises, duties):
    with pytest.raises(ValueError):
        Clocks(period, rises, duties)


def test_garbled_select_and_codes_fail():
    det = Detector()
    clocks = detector.ideal(PERIOD)
    with pytest.raises(ValueError):
        det.decide(clocks, 8, 0)
    with pytest.raises(ValueError):
        det.decide(clocks, SKEW, 2)
    with pytest.raises(ValueError):
        trimmed(clocks, [16, 16, 16, 32], [16] * 4)
    with pytest.raises(ValueError):
        Detector(offset_v=math.nan)
