# =============================================================================
# test_loop_bench.py   Cost projection of the loop bench
# =============================================================================

import pytest

from benches.loop import BOUND_ITERATIONS, projected_iterations


def test_costliest_rate_in_either_order():
    assert projected_iterations(800, [225, 359]) == pytest.approx(287_200)
    assert projected_iterations(800, [359, 225]) == pytest.approx(287_200)


def test_bound_lies_between_typical_and_fast_cold():
    assert projected_iterations(800, [162, 225]) < BOUND_ITERATIONS
    assert projected_iterations(800, [359]) > BOUND_ITERATIONS
    assert projected_iterations(400, [359]) < BOUND_ITERATIONS


@pytest.mark.parametrize("length, rates", [(800, []), (800, [225, 0]), (0, [225]), (-5, [225])])
def test_no_projection_from_missing_runs(length, rates):
    with pytest.raises(ValueError):
        projected_iterations(length, rates)
