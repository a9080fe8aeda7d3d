# =============================================================================
# test_bands.py   Known answers for band coverage
# =============================================================================

import pytest

from caudal.bands import coverage, pick_band
from caudal.measure import MeasureError

LOW, HIGH = 0.5, 1.3


def ladder(bottom, step, span, pattern="one"):
    """Bands falling by step per code from code 0, each spanning span (ratio of top to bottom)."""
    table = {}
    for band in range(8):
        start = bottom / step ** band
        table[(pattern, band, LOW)] = start
        table[(pattern, band, HIGH)] = start * span
    return table


def test_coverage_known_answer():
    table = ladder(800e6, 1.1, 1.2)
    fmin, fmax, overlap = coverage(table, ["one"], range(8), LOW, HIGH)
    assert fmin == pytest.approx(800e6 / 1.1 ** 7)
    assert fmax == pytest.approx(960e6)
    assert overlap == pytest.approx(100 * (1.2 / 1.1 - 1))


def test_coverage_takes_the_worst_pattern_in_either_order():
    good = ladder(800e6, 1.1, 1.2, "one")
    poor = ladder(780e6, 1.1, 1.15, "three")
    table = good | poor
    first = coverage(table, ["one", "three"], range(8), LOW, HIGH)
    second = coverage(table, ["three", "one"], range(8), LOW, HIGH)
    assert first == second
    assert first[0] == pytest.approx(800e6 / 1.1 ** 7)
    assert first[1] == pytest.approx(780e6 * 1.15)
    assert first[2] == pytest.approx(100 * (1.15 / 1.1 - 1))


def test_gap_gives_negative_overlap():
    table = ladder(800e6, 1.3, 1.2)
    assert coverage(table, ["one"], range(8), LOW, HIGH)[2] < 0


def test_falling_band_or_missing_point_fails():
    table = ladder(800e6, 1.1, 1.2)
    table[("one", 3, HIGH)] = table[("one", 3, LOW)] * 0.9
    with pytest.raises(MeasureError):
        coverage(table, ["one"], range(8), LOW, HIGH)
    table = ladder(800e6, 1.1, 1.2)
    del table[("one", 5, LOW)]
    with pytest.raises(MeasureError):
        coverage(table, ["one"], range(8), LOW, HIGH)


def test_pick_band_keeps_the_slowest_that_reaches():
    assert pick_band({3: 542e6, 1: 655.7e6, 2: 596.7e6}, 625e6) == 1
    assert pick_band({1: 655.7e6, 2: 626e6, 3: 542e6}, 625e6) == 2
    assert pick_band({3: 700e6, 5: 660e6, 6: 640e6, 7: 630e6}, 625e6) == 7
    assert pick_band({7: 630e6, 6: 640e6, 5: 660e6, 3: 700e6}, 625e6) == 7


def test_pick_band_without_reach_takes_the_fastest():
    assert pick_band({3: 450e6, 1: 530e6, 0: 560e6}, 625e6) == 0
    with pytest.raises(MeasureError):
        pick_band({}, 625e6)
