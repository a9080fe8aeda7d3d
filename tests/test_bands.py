# =============================================================================
# test_bands.py   Known answers for band coverage
# =============================================================================

import pytest

from caudal.bands import coverage, nearest_band, order_errors, pick_band, step_band
from caudal.measure import MeasureError
from caudal.startup import lock_point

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


# -----------------------------------------------------------------------------
# Band bit order
# -----------------------------------------------------------------------------

BINARY = {code: 700e6 / (1 + 0.05 * code) for code in range(8)}


def test_binary_bands_are_in_order():
    assert order_errors(BINARY) == []


def test_swapped_outer_bits_are_caught():
    swapped = {code: BINARY[(code & 2) | ((code & 1) << 2) | ((code & 4) >> 2)] for code in range(8)}
    assert order_errors(swapped) == [(1, 2), (2, 4), (3, 4)]


def test_each_bit_alone_and_adjacent_swap():
    lower = dict(BINARY)
    lower[1], lower[2] = BINARY[2], BINARY[1]
    assert order_errors(lower) == [(1, 2)]
    upper = dict(BINARY)
    upper[3], upper[4] = BINARY[4], BINARY[3]
    assert order_errors(upper) == [(3, 4)]


def test_equal_readings_are_not_in_order():
    flat = dict(BINARY)
    flat[4] = flat[2]
    assert (2, 4) in order_errors(flat)


def test_moving_readings_are_judged_when_their_spans_part():
    # Halves of a drifting window, 0.4 % apart, in either order; steps between bands are about 5 %.
    moving = {code: (f, f * 1.004) for code, f in BINARY.items()}
    assert order_errors(moving) == []
    falling = {code: (f * 1.004, f) for code, f in BINARY.items()}
    assert order_errors(falling) == []
    swapped = {code: moving[(code & 2) | ((code & 1) << 2) | ((code & 4) >> 2)] for code in range(8)}
    assert order_errors(swapped) == [(1, 2), (2, 4), (3, 4)]


def test_overlapping_spans_are_refused_in_either_order():
    close = dict(BINARY)
    close[2] = (BINARY[4] * 0.99, BINARY[4] * 1.01)
    with pytest.raises(MeasureError, match="undecided"):
        order_errors(close)
    close[2] = (BINARY[4] * 1.01, BINARY[4] * 0.99)
    with pytest.raises(MeasureError, match="undecided"):
        order_errors(close)


def test_missing_code_fails():
    with pytest.raises(MeasureError):
        order_errors({0: 7e8, 1: 6e8, 2: 5e8, 4: 4e8})


# -----------------------------------------------------------------------------
# Band step from one probe
# -----------------------------------------------------------------------------

def test_step_band_moves_toward_the_target():
    assert step_band(695e6, 3, 625e6, 1.14) == 4
    assert step_band(625e6, 3, 625e6, 1.14) == 3
    assert step_band(625e6 / 1.14 ** 2, 3, 625e6, 1.14) == 1
    assert step_band(625e6 * 1.14 ** 2, 3, 625e6, 1.14) == 5


def test_step_band_stays_in_range():
    assert step_band(5e9, 3, 625e6, 1.14) == 7
    assert step_band(1e8, 3, 625e6, 1.14) == 0


def test_step_band_refuses_a_missing_reading():
    with pytest.raises(MeasureError):
        step_band(0.0, 3, 625e6, 1.14)
    with pytest.raises(MeasureError):
        step_band(700e6, 3, 625e6, 1.0)


# -----------------------------------------------------------------------------
# Band nearest 625 MHz
# -----------------------------------------------------------------------------

def test_nearest_band_holds_the_target_near_its_middle():
    table = ladder(800e6, 1.1, 1.2)
    # middles: band 2 at 727 MHz, band 3 at 661, band 4 at 601
    assert nearest_band(table, "one", range(8), LOW, HIGH, 625e6) == 4
    assert nearest_band(table, "one", range(8), LOW, HIGH, 700e6) == 2
    assert nearest_band(table, "one", reversed(range(8)), LOW, HIGH, 625e6) == 4


def test_nearest_band_passes_over_a_band_that_misses_the_target():
    table = ladder(800e6, 1.1, 1.2)
    # band 4 would be nearer by its middle, but stops short of the target
    table[("one", 4, HIGH)] = 610e6
    assert nearest_band(table, "one", range(8), LOW, HIGH, 625e6) == 3


def test_nearest_band_refuses_an_uncovered_target_or_missing_point():
    table = ladder(800e6, 1.1, 1.2)
    with pytest.raises(MeasureError):
        nearest_band(table, "one", range(8), LOW, HIGH, 2e9)
    del table[("one", 5, LOW)]
    with pytest.raises(MeasureError):
        nearest_band(table, "one", range(8), LOW, HIGH, 625e6)


# -----------------------------------------------------------------------------
# Gain at 625 MHz from a band's three one-ring points
# -----------------------------------------------------------------------------

def band_curve(v):
    return 500e6 + 300e6 * (v - 0.5) - 100e6 * (v - 0.5) ** 2


def test_gain_at_625_from_the_band_ends_and_middle():
    voltages = [LOW, 0.9, HIGH]
    # 625 MHz lies at 1.0 V, where the slope is 300 - 2 x 100 x 0.5 MHz/V
    kvco = lock_point(voltages, [band_curve(v) for v in voltages], target=625e6, reach=0.0)[1]
    assert kvco == pytest.approx(200e6, rel=1e-9)


def test_gain_at_625_refuses_a_band_that_misses_it():
    voltages = [LOW, 0.9, HIGH]
    with pytest.raises(MeasureError):
        lock_point(voltages, [band_curve(v) for v in voltages], target=700e6, reach=0.0)
    with pytest.raises(MeasureError):
        lock_point(voltages, [band_curve(v) for v in reversed(voltages)], target=625e6, reach=0.0)
