# =============================================================================
# test_trim.py   Known answers for the trim bank figures
# =============================================================================

import math

import pytest

from caudal import trim
from caudal.measure import MeasureError

FREE = 625e6
# bit drops in Hz: a binary bank whose top bit is 2 % light, so the 15-16 carry is the smallest step
WEIGHTS = (100e3, 200e3, 400e3, 800e3, 0.98 * 1600e3)


def bank(codes=trim.SWEEP, start=626e6, weights=WEIGHTS):
    return {code: start - sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in codes}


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
# Bit steps and best code
# -----------------------------------------------------------------------------

def test_bit_steps_known_answer():
    assert trim.bit_steps(bank()) == pytest.approx(WEIGHTS)


def test_predicted_adds_the_bits_of_a_code():
    seen = bank()
    assert trim.predicted(seen, 5) == pytest.approx(626e6 - 500e3)
    assert trim.predicted(seen, 31) == pytest.approx(seen[31])


def test_best_code_lands_on_the_target():
    seen = bank()
    # code 12 drops 1.2 MHz, 13 drops 1.3 MHz and 14 drops 1.4 MHz; a tie goes to the lower code
    assert trim.best_code(seen, 626e6 - 1.2e6) == 12
    assert trim.best_code(seen, 626e6 - 1.25e6) == 12
    assert trim.best_code(seen, 626e6 - 1.38e6) == 14
    assert trim.best_code(seen, 630e6) == 0
    assert trim.best_code(seen, 600e6) == 31


def test_best_code_needs_every_bit_alone():
    seen = bank()
    del seen[8]
    with pytest.raises(MeasureError):
        trim.best_code(seen, FREE)


# -----------------------------------------------------------------------------
# Least bit, reversals and range
# -----------------------------------------------------------------------------

def test_largest_step_known_answer():
    # a heavy bit 2 makes the 3-4 carry 400 kHz and the 7-8 carry 200 kHz the other way
    heavy = bank(weights=(100e3, 200e3, 700e3, 800e3, 1600e3))
    assert trim.largest_step(heavy, FREE) == pytest.approx(100 * 400e3 / FREE)
    assert trim.reversals(heavy) == [7, 15]
    assert trim.largest_step(bank(), FREE) == pytest.approx(100 * 100e3 / FREE)


def test_largest_step_takes_the_worst_carry_at_either_end():
    top = bank(weights=(100e3, 200e3, 400e3, 800e3, 2000e3))
    bottom = bank(weights=(300e3, 400e3, 800e3, 1600e3, 3200e3))
    assert trim.largest_step(top, FREE) == pytest.approx(100 * 500e3 / FREE)
    assert trim.largest_step(bottom, FREE) == pytest.approx(100 * 300e3 / FREE)


def test_largest_step_counts_a_reversed_carry_by_its_size():
    light = bank(weights=(100e3, 200e3, 400e3, 800e3, 1000e3))
    assert trim.largest_step(light, FREE) == pytest.approx(100 * 500e3 / FREE)
    assert trim.reversals(light) == [15]
    assert trim.reversals(bank()) == []
    assert trim.reversals(bank(weights=(100e3, 200e3, 400e3, 800e3, 1700e3))) == []


def test_largest_step_needs_every_carry():
    seen = bank()
    del seen[3]
    with pytest.raises(MeasureError):
        trim.largest_step(seen, FREE)
    with pytest.raises(MeasureError):
        trim.largest_step(bank(), 0.0)


def test_reach_known_answer_and_sign():
    seen = bank()
    faster, slower = trim.reach(seen, FREE)
    assert faster == pytest.approx(100 * 0.98 * 1600e3 / FREE)
    assert slower == pytest.approx(100 * 1500e3 / FREE)
    # a bank wired the wrong way round pulls the wrong way on both sides
    backwards = {code: 2 * 626e6 - value for code, value in seen.items()}
    assert all(pull < 0 for pull in trim.reach(backwards, FREE))


def test_reach_needs_both_ends_and_the_middle():
    seen = bank()
    del seen[31]
    with pytest.raises(MeasureError):
        trim.reach(seen, FREE)


def test_worst_bank_over_ring_counts_in_either_order():
    fine = bank(weights=(100e3, 200e3, 400e3, 800e3, 1600e3))
    coarse = bank(start=627e6, weights=(150e3, 300e3, 600e3, 1200e3, 2000e3))
    expected = (100 * 250e3 / FREE, 100 * 1500e3 / FREE)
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


def test_spacing_refuses_a_corner_without_stated_codes():
    from benches.spacing import stated

    band, vctrl, code2, code3 = stated("tt")
    assert all(code in range(32) for code in (code2, code3))
    with pytest.raises(MeasureError):
        stated("nocorner")
