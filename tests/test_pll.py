# =============================================================================
# test_pll.py   Codes, timeline and lock point of the loop benches
# =============================================================================

import numpy as np
import pytest

from caudal import pll
from caudal.measure import MeasureError


def test_divider_code_covers_every_ratio():
    for ratio in range(16, 25):
        program, swallow = pll.divider_code(ratio)
        assert 4 * program + swallow == ratio
        assert 4 <= program <= 6 and 0 <= swallow <= 3
    assert pll.divider_code(20) == (5, 0)
    with pytest.raises(ValueError):
        pll.divider_code(25)
    with pytest.raises(ValueError):
        pll.divider_code(15)


def test_static_codes_bits():
    levels = pll.static_codes(20, 5, 8, (8, 0, 0))
    assert [levels[f"n{k}"] for k in range(5)] == [0, 0, 1, 0, 1]
    assert [levels[f"gain{k}"] for k in range(4)] == [0, 0, 0, 1]
    assert [levels[f"band{k}"] for k in range(3)] == [1, 0, 1]
    assert [levels[f"p{k}"] for k in range(3)] == [1, 0, 1]
    assert levels["en1_1"] == 1 and levels["en1_2"] == 0
    assert sum(levels[f"s1_{k}"] for k in range(8)) == 8
    assert sum(levels[f"s2_{k}"] for k in range(8)) == 0
    with pytest.raises(ValueError):
        pll.static_codes(20, 0, 8, (9, 0, 0))


def test_lock_point_known_line():
    voltages = [0.5, 0.9, 1.3]
    frequencies = [500e6 + 300e6 * (v - 0.5) for v in voltages]
    vlock, gain = pll.lock_point(frequencies, voltages, 625e6)
    assert vlock == pytest.approx(0.5 + 125 / 300)
    assert gain == pytest.approx(300e6)


def test_lock_point_order_does_not_matter():
    voltages = [1.3, 0.5, 0.9]
    frequencies = [740e6, 500e6, 600e6]
    vlock, gain = pll.lock_point(frequencies, voltages, 625e6)
    assert vlock == pytest.approx(0.9 + 25 / 350)
    assert gain == pytest.approx(350e6)


def test_lock_point_out_of_range_and_falling_fail():
    with pytest.raises(MeasureError):
        pll.lock_point([500e6, 600e6], [0.5, 1.3], 625e6)
    with pytest.raises(MeasureError):
        pll.lock_point([700e6, 600e6], [0.5, 1.3], 625e6)


def test_timeline_follows_the_plan():
    timeline = pll.Timeline(first_ref=40e-9)
    assert timeline.join == pytest.approx(0.8e-6 + 1e-9, abs=pll.REF_PERIOD)
    assert timeline.ring_on - timeline.join == pytest.approx(pll.REF_PERIOD)
    assert len(timeline.steps) == 8
    assert np.diff(timeline.steps) == pytest.approx(np.full(7, 8 * pll.REF_PERIOD))
    assert 2.6e-6 < timeline.steps[-1] < 2.75e-6
    assert timeline.stop_time - timeline.steps[-1] >= 0.45e-6
    with pytest.raises(ValueError):
        pll.Timeline(first_ref=10e-9)


def test_segment_schedule_ends_four_each():
    timeline = pll.Timeline(first_ref=40e-9)
    events = pll.segment_schedule(timeline)
    rises = [name for name, (kind, _) in events.items() if kind == "rise"]
    falls = [name for name, (kind, _) in events.items() if kind == "fall"]
    assert sorted(rises) == sorted([f"s2_{k}" for k in range(4)] + [f"s3_{k}" for k in range(4)])
    assert sorted(falls) == [f"s1_{k}" for k in range(4, 8)]
    running = [8, 0, 0]
    totals = []
    for time in timeline.steps:
        for name, (kind, when) in events.items():
            if when == time:
                running[int(name[1]) - 1] += 1 if kind == "rise" else -1
        totals.append(sum(running))
    assert running == [4, 4, 4]
    assert all(b >= a for a, b in zip(totals, totals[1:]))


def test_pwl_levels_toggle():
    text = pll.pwl(1.8, 0.0, [1e-9, 2e-9], slew=1e-10)
    values = [float(word) for word in text[4:-1].split()]
    assert values[1::2] == [0.0, 0.0, 1.8, 1.8, 0.0]
