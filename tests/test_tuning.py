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
