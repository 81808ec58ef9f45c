import math

import pytest

from farq import tuning

GHZ = 1e9
MHZ = 1e6


def ladder(bands=4, step=60 * MHZ, gain=250 * MHZ, bottom=3.7 * GHZ):
    """Straight tuning lines, one per band, step apart at every vtune."""
    return {band: {vtune: bottom + band * step + gain * (vtune - 0.5) for vtune in (0.5, 0.9, 1.3)}
            for band in range(bands)}


def test_known_ladder():
    summary = tuning.summarize(ladder())
    assert summary.f_low == pytest.approx(3.70 * GHZ)
    assert summary.f_high == pytest.approx(3.70 * GHZ + 3 * 60 * MHZ + 200 * MHZ)
    # each band spans 200 MHz and the next starts 60 MHz higher
    for overlap in summary.overlaps.values():
        assert overlap == pytest.approx(140 * MHZ)
    assert sorted(summary.overlaps) == [(0, 1), (1, 2), (2, 3)]


def test_least_overlap_in_both_orders():
    table = ladder()
    for band in (2, 3):
        table[band] = {v: f + 100 * MHZ for v, f in table[band].items()}
    summary = tuning.summarize(table)
    assert summary.least_pair == (1, 2)
    assert summary.least_overlap == pytest.approx(40 * MHZ)

    table = ladder()
    table[3] = {v: f + 100 * MHZ for v, f in table[3].items()}
    table[1] = {v: f - 30 * MHZ for v, f in table[1].items()}
    summary = tuning.summarize(table)
    assert summary.least_pair == (2, 3)
    assert summary.least_overlap == pytest.approx(40 * MHZ)
    assert summary.overlaps[(0, 1)] == pytest.approx(170 * MHZ)


def test_gap_is_negative():
    table = ladder(step=250 * MHZ)
    summary = tuning.summarize(table)
    assert summary.least_overlap == pytest.approx(-50 * MHZ)


def test_swapped_band_order_raises():
    table = ladder()
    table[1], table[2] = table[2], table[1]
    with pytest.raises(ValueError, match="band 2 is not above band 1"):
        tuning.summarize(table)


def test_descending_codes_raise():
    table = {band: row for band, row in zip(range(4), reversed(list(ladder().values())))}
    with pytest.raises(ValueError, match="not above"):
        tuning.summarize(table)


def test_kvco_known_slope():
    row = ladder()[0]
    gain = tuning.kvco(row[0.5], row[1.3], 0.5, 1.3)
    assert gain == pytest.approx(250 * MHZ)
    assert tuning.kvco(row[1.3], row[0.5], 1.3, 0.5) == pytest.approx(250 * MHZ)
    assert tuning.kvco(row[0.9], row[0.5], 0.5, 0.9) == pytest.approx(-250 * MHZ)


def test_nearest_band_and_interpolation():
    table = ladder()
    # band 2 runs 3.82 GHz at 0.5 V to 4.02 GHz at 1.3 V
    assert tuning.interpolate(table[2], 0.7) == pytest.approx(3.87 * GHZ)
    assert tuning.nearest_band(table, 4.0 * GHZ, 0.9) == 3
    assert tuning.nearest_band(table, 3.87 * GHZ, 0.9) == 1
    with pytest.raises(ValueError, match="outside"):
        tuning.interpolate(table[0], 1.5)


def test_table_from_values():
    values = {f"f_b{band}_{index}": 3.7 * GHZ + 60 * MHZ * band + 100 * MHZ * index
              for band in range(3) for index in range(3)}
    table = tuning.table_from_values(values, range(3), (0.5, 0.9, 1.3))
    assert table[2][1.3] == pytest.approx(3.7 * GHZ + 120 * MHZ + 200 * MHZ)
    del values["f_b1_2"]
    with pytest.raises(ValueError, match="f_b1_2"):
        tuning.table_from_values(values, range(3), (0.5, 0.9, 1.3))


@pytest.mark.parametrize("damage", ["text", "nan", "negative", "missing band", "missing point", "one band"])
def test_garbled_tables_raise(damage):
    table = ladder()
    if damage == "text":
        table[1][0.9] = "4.0e9x"
    elif damage == "nan":
        table[2][1.3] = math.nan
    elif damage == "negative":
        table[0][0.5] = -3.7 * GHZ
    elif damage == "missing band":
        del table[2]
    elif damage == "missing point":
        del table[3][0.9]
    elif damage == "one band":
        table = {0: table[0]}
    with pytest.raises(ValueError):
        tuning.summarize(table)


def test_kvco_rejects_bad_input():
    with pytest.raises(ValueError):
        tuning.kvco(4.0 * GHZ, 4.1 * GHZ, 0.9, 0.9)
    with pytest.raises(ValueError):
        tuning.kvco(4.0 * GHZ, math.nan, 0.85, 0.95)
    with pytest.raises(ValueError):
        tuning.kvco("4.0e9", 4.1 * GHZ, 0.85, 0.95)


def swing_table(table, low=0.70, slope=0.1):
    """Swing rising with vtune, band 0 the smallest, 10 mV more a band."""
    return {band: {vtune: low + 0.01 * band + slope * (vtune - 0.5) for vtune in row} for band, row in table.items()}


def test_least_swing_in_range_interpolates_to_the_range_edge():
    # bands 60 MHz apart, 250 MHz/V: band 0 spans 3.70 to 3.90 GHz and misses 3.92 to 4.08
    table = ladder()
    swing, (band, freq) = tuning.least_swing_in_range(table, swing_table(table), 3.92 * GHZ, 4.08 * GHZ)
    # band 3 spans 3.88 to 4.08 GHz and reaches 3.92 GHz at vtune 0.66 V, below bands 1 and 2 there
    assert band == 3
    assert freq == pytest.approx(3.92 * GHZ)
    assert swing == pytest.approx(0.73 + 0.1 * 0.16)


def test_least_swing_in_both_orders():
    table = ladder()
    swings = swing_table(table)
    swings[1] = {vtune: value - 0.1 for vtune, value in swings[1].items()}
    swing, (band, freq) = tuning.least_swing_in_range(table, swings, 3.92 * GHZ, 4.08 * GHZ)
    # band 1 spans 3.76 to 3.96 GHz and reaches 3.92 GHz at vtune 1.14 V
    assert band == 1
    assert freq == pytest.approx(3.92 * GHZ)
    assert swing == pytest.approx(0.61 + 0.1 * 0.64)

    swings = swing_table(table, slope=-0.1)
    swing, (band, freq) = tuning.least_swing_in_range(table, swings, 3.92 * GHZ, 4.08 * GHZ)
    # swing now falls with vtune: band 1 at the top of its range is the least
    assert (band, freq) == (1, pytest.approx(3.96 * GHZ))
    assert swing == pytest.approx(0.71 - 0.08)


def test_least_swing_fails_out_of_range_or_garbled():
    table = ladder()
    with pytest.raises(ValueError, match="no band reaches"):
        tuning.least_swing_in_range(table, swing_table(table), 4.5 * GHZ, 4.6 * GHZ)
    swings = swing_table(table)
    del swings[2][0.9]
    with pytest.raises(ValueError):
        tuning.least_swing_in_range(table, swings, 3.92 * GHZ, 4.08 * GHZ)
    with pytest.raises(ValueError):
        tuning.least_swing_in_range(table, swing_table(table), 4.08 * GHZ, 3.92 * GHZ)


def test_band_step_takes_the_larger_neighbour():
    table = ladder()
    table[3] = {vtune: freq + 30 * MHZ for vtune, freq in table[3].items()}
    assert tuning.band_step(table, 2, 0.9) == pytest.approx(90 * MHZ)
    assert tuning.band_step(table, 1, 0.9) == pytest.approx(60 * MHZ)
    assert tuning.band_step(table, 0, 0.9) == pytest.approx(60 * MHZ)
    with pytest.raises(ValueError):
        tuning.band_step(table, 5, 0.9)


def reach_points(gain=300 * MHZ, drift=20 * MHZ):
    """Band frequencies at vtune 0.5, vdd/2 and 1.3 V, hot drift higher than cold."""
    points = {}
    for supply in (1.71, 1.89):
        hold = supply / 2
        for temp, shift in ((-40, 0.0), (125, drift)):
            centre = 4.0 * GHZ + shift
            points[(supply, temp)] = (centre - gain * (hold - 0.5), centre, centre + gain * (1.3 - hold))
    return points


def test_reach_left_known_answer():
    # placement 30 + 7.8 + 7 MHz; at 1.89 V vtune 0.945 leaves 0.355 V up and 0.445 V down
    up, down = tuning.reach_left(reach_points(), (-40, 125), 60 * MHZ, 7.8 * MHZ, 7 * MHZ)
    assert up == pytest.approx(300 * 0.355 * MHZ - 44.8 * MHZ - 20 * MHZ)
    # at 1.71 V vtune 0.855 leaves 0.355 V down as well: the same figure
    assert down == pytest.approx(300 * 0.355 * MHZ - 44.8 * MHZ - 20 * MHZ)


def test_reach_left_drift_sign_in_both_orders():
    rising = tuning.reach_left(reach_points(drift=20 * MHZ), (-40, 125), 60 * MHZ, 7.8 * MHZ, 7 * MHZ)
    falling = tuning.reach_left(reach_points(drift=-20 * MHZ), (-40, 125), 60 * MHZ, 7.8 * MHZ, 7 * MHZ)
    assert rising == pytest.approx(falling)
    swapped = tuning.reach_left(reach_points(), (125, -40), 60 * MHZ, 7.8 * MHZ, 7 * MHZ)
    assert swapped == pytest.approx(rising)
    # a larger drift costs exactly its difference
    larger = tuning.reach_left(reach_points(drift=50 * MHZ), (-40, 125), 60 * MHZ, 7.8 * MHZ, 7 * MHZ)
    assert larger[0] == pytest.approx(rising[0] - 30 * MHZ)


def test_reach_left_fails_on_garbled_points():
    points = reach_points()
    del points[(1.89, 125)]
    with pytest.raises(ValueError):
        tuning.reach_left(points, (-40, 125), 60 * MHZ, 7.8 * MHZ, 7 * MHZ)
    points = reach_points()
    low, hold, high = points[(1.71, -40)]
    points[(1.71, -40)] = (high, hold, low)
    with pytest.raises(ValueError):
        tuning.reach_left(points, (-40, 125), 60 * MHZ, 7.8 * MHZ, 7 * MHZ)
    points = reach_points()
    points[(1.71, 27)] = points[(1.71, -40)]
    with pytest.raises(ValueError):
        tuning.reach_left(points, (-40, 125), 60 * MHZ, 7.8 * MHZ, 7 * MHZ)
    with pytest.raises(ValueError):
        tuning.reach_left(reach_points(), (-40, -40), 60 * MHZ, 7.8 * MHZ, 7 * MHZ)
    with pytest.raises(ValueError):
        tuning.reach_left(reach_points(), (-40, 125), float("nan"), 7.8 * MHZ, 7 * MHZ)
