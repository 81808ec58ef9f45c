import pytest

from farq import trimrule
from farq.model import detector
from farq.model.detector import Detector, skewed, trimmed

PERIOD = 500e-12


def plant(offsets_deg, duties_pct, offset_v=0.0):
    base = skewed(PERIOD, offsets_deg, duties_pct)
    det = Detector(vdd_v=1.8, offset_v=offset_v)

    def decide(kind, index, chop, skew_codes, duty_codes):
        select = index + (4 if kind == "skew" else 0)
        return det.decide(trimmed(base, skew_codes, duty_codes), select, chop)
    return base, decide


def test_search_finds_the_flip_code():
    # det high from code 21 up in both chop states: last low code 20, new code 21
    code, count = trimrule.search(lambda chop, code: int(code >= 21))
    assert code == 21
    assert count == 10


def test_search_takes_the_midpoint_of_the_chop_states():
    code, _ = trimrule.search(lambda chop, code: int(code >= (19 if chop else 25)))
    assert code == 22


def test_search_clips_at_the_top():
    assert trimrule.search(lambda chop, code: 0)[0] == 31
    assert trimrule.search(lambda chop, code: 1)[0] == 1


@pytest.mark.parametrize("offset_v", [0.0, 0.01, -0.01])
def test_trim_brings_skew_and_duty_back(offset_v):
    base, decide = plant([0, 3.1, -2.2, 1.7], [48.2, 51.9, 50.8, 49.1], offset_v)
    skew, duty, decisions, passes = trimrule.trim(decide)
    result = trimmed(base, skew, duty)
    # the midpoint of two quantised flip codes leaves up to 0.7 degree with ck0 fixed
    assert detector.spacing_error_deg(result) < 0.8
    assert detector.duty_error_pct(result) < 0.3
    assert skew[0] == trimrule.MID
    assert 70 <= decisions <= 220


def test_trim_moves_codes_the_right_way():
    # ck90 late and ck0 wide: its skew code must fall and ck0's duty code too
    _, decide = plant([0, 2.0, 0, 0], [51.5, 50, 50, 50])
    skew, duty, _, _ = trimrule.trim(decide)
    assert skew[1] < trimrule.MID
    assert duty[0] < trimrule.MID


def test_wrong_sense_runs_to_a_rail():
    # a detector of the wrong sense drives a late output later still
    _, decide = plant([0, 2.0, 0, 0], [50] * 4)

    def inverted(*args):
        return 1 - decide(*args)
    skew, _, _, _ = trimrule.trim(inverted)
    assert skew[1] == 31


def test_bad_decision_raises():
    with pytest.raises(ValueError, match="0 or 1"):
        trimrule.search(lambda chop, code: 2)
