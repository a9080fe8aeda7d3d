# =============================================================================
# test_trim.py   Known answers for the trim bank figures
# =============================================================================

import math

import pytest

from caudal import trim
from caudal.measure import MeasureError

FREE = 625e6


def bank(start=626e6, steps=None):
    """Readings of all 32 codes falling by the given one-code steps (Hz); 100 kHz each unless given."""
    steps = steps or {}
    seen, frequency = {}, start
    for code in range(32):
        seen[code] = frequency
        frequency -= steps.get(code, 100e3)
    return seen


# -----------------------------------------------------------------------------
# Readings
# -----------------------------------------------------------------------------

def test_readings_pair_codes_with_frequencies():
    assert trim.readings((0, 16), (626e6, 625e6)) == {0: 626e6, 16: 625e6}


@pytest.mark.parametrize("codes, found", [
    ((0, 16), (626e6,)),
    ((0, 0), (626e6, 625e6)),
    ((0, 32), (626e6, 625e6)),
    ((0, -1), (626e6, 625e6)),
    ((0, 16), (626e6, math.nan)),
    ((0, 16), (626e6, 0.0)),
    ((0, 16), (626e6, "625e6")),
    ((), ()),
])
def test_readings_refuse_garbled_input(codes, found):
    with pytest.raises(MeasureError):
        trim.readings(codes, found)


# -----------------------------------------------------------------------------
# Best code, least step, reversals and range
# -----------------------------------------------------------------------------

def test_best_code_is_the_nearest_reading():
    seen = bank()
    assert trim.best_code(seen, 626e6 - 1.2e6) == 12
    assert trim.best_code(seen, 626e6 - 1.24e6) == 12
    assert trim.best_code(seen, 626e6 - 1.26e6) == 13
    # a tie goes to the lower code
    assert trim.best_code(seen, 626e6 - 1.25e6) == 12
    assert trim.best_code(seen, 630e6) == 0
    assert trim.best_code(seen, 600e6) == 31


def test_best_code_needs_every_code():
    seen = bank()
    del seen[8]
    with pytest.raises(MeasureError):
        trim.best_code(seen, FREE)


def test_largest_step_known_answer():
    assert trim.largest_step(bank(), FREE) == pytest.approx(100 * 100e3 / FREE)
    assert trim.largest_step(bank(steps={20: 250e3}), FREE) == pytest.approx(100 * 250e3 / FREE)


def test_largest_step_takes_the_worst_at_either_end():
    low = bank(steps={0: 300e3, 30: 200e3})
    high = bank(steps={0: 200e3, 30: 300e3})
    assert trim.largest_step(low, FREE) == pytest.approx(100 * 300e3 / FREE)
    assert trim.largest_step(high, FREE) == pytest.approx(100 * 300e3 / FREE)


def test_largest_step_counts_a_reversed_step_by_its_size():
    reversed_carry = bank(steps={15: -400e3})
    assert trim.largest_step(reversed_carry, FREE) == pytest.approx(100 * 400e3 / FREE)
    assert trim.reversals(reversed_carry) == [15]
    assert trim.reversals(bank(steps={7: 0.0, 23: -1e3})) == [7, 23]
    assert trim.reversals(bank()) == []


def test_largest_step_needs_every_code_and_a_reference():
    seen = bank()
    del seen[3]
    with pytest.raises(MeasureError):
        trim.largest_step(seen, FREE)
    with pytest.raises(MeasureError):
        trim.largest_step(bank(), 0.0)


def test_reach_known_answer_and_sign():
    seen = bank(steps={code: 50e3 for code in range(16)})
    faster, slower = trim.reach(seen, FREE)
    assert faster == pytest.approx(100 * 16 * 50e3 / FREE)
    assert slower == pytest.approx(100 * 15 * 100e3 / FREE)
    # a bank wired the wrong way round pulls the wrong way on both sides
    backwards = {code: 2 * 626e6 - value for code, value in seen.items()}
    assert all(pull < 0 for pull in trim.reach(backwards, FREE))


def test_reach_needs_both_ends_and_the_middle():
    seen = bank()
    del seen[31]
    with pytest.raises(MeasureError):
        trim.reach(seen, FREE)


def test_worst_bank_over_ring_counts_in_either_order():
    fine = bank(steps={code: 60e3 for code in range(16)})
    coarse = bank(start=627e6, steps={code: 150e3 for code in range(16, 31)})
    expected = (100 * 150e3 / FREE, 100 * 16 * 60e3 / FREE)
    assert trim.worst_bank([fine, coarse], FREE) == pytest.approx(expected)
    assert trim.worst_bank([coarse, fine], FREE) == pytest.approx(expected)
    with pytest.raises(MeasureError):
        trim.worst_bank([], FREE)


# -----------------------------------------------------------------------------
# Join shift
# -----------------------------------------------------------------------------

def test_worst_shift_keeps_the_larger_with_its_sign_in_either_order():
    assert trim.worst_shift(FREE, [FREE * 1.0002, FREE * 0.9997]) == pytest.approx(-0.03)
    assert trim.worst_shift(FREE, [FREE * 0.9997, FREE * 1.0002]) == pytest.approx(-0.03)
    assert trim.worst_shift(FREE, [FREE * 1.0004, FREE * 0.9999]) == pytest.approx(0.04)
    assert trim.worst_shift(FREE, [FREE * 0.9999, FREE * 1.0004]) == pytest.approx(0.04)


@pytest.mark.parametrize("single, others", [(FREE, []), (0.0, [FREE]), (FREE, [math.nan]), (FREE, [-FREE])])
def test_worst_shift_refuses_missing_or_garbled_readings(single, others):
    with pytest.raises(MeasureError):
        trim.worst_shift(single, others)


# -----------------------------------------------------------------------------
# Stated operating point of the spacing and trim benches
# -----------------------------------------------------------------------------

def test_every_corner_states_a_band_and_voltage_inside_the_control_range():
    from benches.spacing import OPERATING_POINT

    assert set(OPERATING_POINT) == {"tt", "ss_hot", "ff_cold"}
    for band, vctrl in OPERATING_POINT.values():
        assert band in range(8) and 0.5 <= vctrl <= 1.3


def test_spacing_refuses_a_corner_without_a_stated_point():
    from benches.spacing import stated

    band, vctrl = stated("tt")
    assert band in range(8) and 0.5 <= vctrl <= 1.3
    with pytest.raises(MeasureError):
        stated("nocorner")


def test_join_mismatch_refuses_a_corner_without_stated_codes():
    from benches.join_mismatch import trim_codes

    assert all(code in range(32) for code in trim_codes("tt"))
    with pytest.raises(MeasureError):
        trim_codes("ss_hot")
