# =============================================================================
# test_step_error.py   Phase-step comparison of model and transistors
# =============================================================================

import numpy as np
import pytest

from caudal.measure import MeasureError, step_error, step_features

PERIOD = 32e-9


def second_order(gain=1.0, damping=0.8, natural_hz=1.2e6, start=150e-12, offset=0.0, count=60):
    """Phase error of a type-II loop after a phase step, sampled at REF edges; gain scales the loop gain."""
    time = np.arange(count) * PERIOD
    wn = 2 * np.pi * natural_hz * np.sqrt(gain)
    zeta = damping * np.sqrt(gain)
    sigma, wd = zeta * wn, wn * np.sqrt(1 - zeta ** 2)
    return offset + start * np.exp(-sigma * time) * (np.cos(wd * time) - sigma / wd * np.sin(wd * time))


# sequence with a known crossing (2.5 periods) and overshoot (0.3), settled at zero
SETTLED = [0] * 12
KNOWN = [100, 60, 20, -20, -30, -10, -2, 1] + SETTLED


# -----------------------------------------------------------------------------
# Features
# -----------------------------------------------------------------------------

def test_known_crossing_and_overshoot():
    crossing, overshoot = step_features(KNOWN, PERIOD)
    assert crossing == pytest.approx(2.5 * PERIOD)
    assert overshoot == pytest.approx(0.3)


def test_offset_and_sign_do_not_matter():
    shifted = -0.5 * np.array(KNOWN, float) + 40
    crossing, overshoot = step_features(shifted, PERIOD)
    assert crossing == pytest.approx(2.5 * PERIOD)
    assert overshoot == pytest.approx(0.3)


def test_plan_response_crosses_near_150_ns():
    crossing, overshoot = step_features(second_order(), PERIOD)
    assert 135e-9 < crossing < 155e-9
    assert 0.15 < overshoot < 0.2


# -----------------------------------------------------------------------------
# Comparison
# -----------------------------------------------------------------------------

def test_known_answer():
    model = [100, 50, 0, -25, -30, -10, -2, 1] + SETTLED
    # crossing 2.0 against 2.5 periods, 20 %; overshoot 0.3 both
    assert step_error(KNOWN, model, PERIOD) == pytest.approx(20.0)


def test_equal_responses_agree():
    assert step_error(second_order(), second_order(offset=30e-12), PERIOD) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("damping", [0.5, 0.6, 0.7, 0.8])
def test_model_at_0_7_of_the_loop_gain_fails_the_limit(damping):
    transistor = second_order(damping=damping)
    assert step_error(transistor, second_order(gain=0.7, damping=damping), PERIOD) > 22


def test_loop_gain_of_1_05_passes():
    assert step_error(second_order(), second_order(gain=1.05), PERIOD) < 20


def test_larger_error_is_kept_in_both_orders():
    later = [100, 60, 20, -20, -30, -10, -2, 1] + SETTLED
    deeper = [100, 50, 0, -25, -45, -10, -2, 1] + SETTLED
    # against KNOWN: crossing 20 % and overshoot 50 %
    assert step_error(KNOWN, deeper, PERIOD) == pytest.approx(50.0)
    # against deeper (crossing 2.0, overshoot 0.45): crossing 25 %, overshoot 33.3 %
    assert step_error(deeper, later, PERIOD) == pytest.approx(100 * 0.15 / 0.45)
    shallow = [100, 50, 0, -25, -31, -10, -2, 1] + SETTLED
    # crossing 25 % beats overshoot 3.2 %
    assert step_error(shallow, KNOWN, PERIOD) == pytest.approx(25.0)


def test_transistor_run_is_the_reference():
    model = [100, 50, 0, -25, -30, -10, -2, 1] + SETTLED
    assert step_error(KNOWN, model, PERIOD) == pytest.approx(20.0)
    assert step_error(model, KNOWN, PERIOD) == pytest.approx(25.0)


# -----------------------------------------------------------------------------
# Refused inputs
# -----------------------------------------------------------------------------

def test_no_zero_crossing_is_refused():
    overdamped = 150 * np.exp(-np.arange(40) / 4.0)
    with pytest.raises(MeasureError):
        step_error(overdamped, second_order(), PERIOD)
    with pytest.raises(MeasureError):
        step_error(second_order(), overdamped, PERIOD)


def test_no_overshoot_is_refused():
    # crosses, then falls to the end of the run without turning
    falling = [100, 60, 20] + [-20 - 10 * k for k in range(20)]
    with pytest.raises(MeasureError):
        step_features(falling, PERIOD)
    flat = [100, 60, 20, -0.5, -1, -0.5, 0, 0] + SETTLED
    with pytest.raises(MeasureError):
        step_features(flat, PERIOD)


@pytest.mark.parametrize("garbled", [[], [100, 50, 0], [100, np.nan, 0, -25, -30, -10, -2, 1] + SETTLED,
                                     [[100, 50], [0, -25]], [0] * 20, ["a"] * 20])
def test_garbled_input_is_refused(garbled):
    with pytest.raises((MeasureError, ValueError)):
        step_error(garbled, KNOWN, PERIOD)


def test_unequal_lengths_are_refused():
    with pytest.raises(MeasureError):
        step_error(KNOWN, KNOWN[:-1], PERIOD)


def test_bad_period_is_refused():
    with pytest.raises(MeasureError):
        step_error(KNOWN, KNOWN, 0.0)
