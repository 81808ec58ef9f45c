import pytest

from farq.benches import model as bench
from farq.model import coldstart
from farq.model.cycles import table_tuning
from farq.model.loop import FIRST_CUT


def bent_table(lowest, step=75e6):
    # a steeper upper segment, so a stand-in along one gain is wrong on either side
    return {band: {0.5: lowest + band * step - 0.4 * 180e6, 0.9: lowest + band * step,
                   1.3: lowest + band * step + 0.4 * 260e6} for band in range(8)}


def lazy(whole):
    measured = []

    def measure(points):
        measured.extend(points)
        return {(band, vtune): whole[band][vtune] for band, vtune in points}

    table = {band: {} for band in whole}
    table[4][0.9], table[5][0.9] = whole[4][0.9], whole[5][0.9]
    return bench.cold_start(FIRST_CUT, table, measure, 220e6, {0.5, 0.9, 1.3}), table, measured


@pytest.fixture(scope="module")
def both():
    whole = bent_table(3.72e9)
    return whole, coldstart.cold_start(FIRST_CUT, table_tuning(whole)), lazy(whole)


def test_cold_start_on_the_points_it_reads_equals_the_whole_table(both):
    whole, expected, (found, table, measured) = both
    assert found == expected
    assert len(measured) == len(set(measured)) < 22
    for band, vtune in measured:
        assert table[band][vtune] == whole[band][vtune]


def test_cold_start_measures_the_bands_it_searched(both):
    _, expected, (_, _, measured) = both
    assert {band for band, _ in expected.searched} <= {band for band, _ in measured}
