# =============================================================================
# test_pll.py   Codes, timeline and lock point of the loop benches
# =============================================================================

import pytest

from caudal import pll
from caudal.measure import MeasureError
from caudal.startup import lock_point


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


def test_timeline_follows_the_plan():
    timeline = pll.Timeline(first_ref=40e-9)
    assert timeline.edge(1) == pytest.approx(40e-9)
    assert timeline.en1 - timeline.edge(20) == pytest.approx(1e-9)
    assert timeline.en2 - timeline.en1 == pytest.approx(pll.REF_PERIOD)
    assert timeline.drive - timeline.en2 == pytest.approx(2 * pll.REF_PERIOD)
    assert 1.05e-6 < timeline.stop_time < 1.1e-6
    assert timeline.stop_time > timeline.edge(33)
    start, stop = timeline.window(10, 19)
    assert start < timeline.edge(10) < timeline.edge(19) < stop < timeline.en1


def test_timeline_started_in_lock_keeps_the_edges():
    whole = pll.Timeline(first_ref=40e-9)
    split = pll.Timeline(first_ref=whole.edge(10), first=10)
    assert split.edge(10) == pytest.approx(whole.edge(10))
    assert split.en1 == pytest.approx(whole.en1)
    assert split.drive == pytest.approx(whole.drive)
    assert split.stop_time == pytest.approx(whole.stop_time)
    with pytest.raises(ValueError):
        pll.Timeline(first_ref=10e-9)
    with pytest.raises(ValueError):
        pll.Timeline(first_ref=40e-9, en1=22, en2=21)


def test_drive_step_goes_from_one_ring_to_three():
    changes = pll.drive_step()
    rises = sorted(name for name, level in changes.items() if level)
    falls = sorted(name for name, level in changes.items() if not level)
    assert rises == sorted([f"s2_{k}" for k in range(4)] + [f"s3_{k}" for k in range(4)])
    assert falls == [f"s1_{k}" for k in range(4, 8)]
    assert pll.drive_step((4, 4, 4), (8, 0, 0)) == {name: 1 - level for name, level in changes.items()}


# -----------------------------------------------------------------------------
# Secant on the control voltage
# -----------------------------------------------------------------------------

def curved(voltage):
    """A tuning curve that bends, 625 MHz at 0.955 V."""
    return 300e6 + 400e6 * voltage - 1e8 * (voltage - 0.2) ** 2, None


def test_secant_lands_within_the_tolerance():
    runs = []

    def frequency_at(voltage):
        runs.append(voltage)
        return curved(voltage)

    voltage, found, _, points = pll.secant(frequency_at, 0.7, 350e6, 625e6)
    assert abs(found - 625e6) <= 5e-5 * 625e6
    assert voltage == pytest.approx(0.9550, abs=2e-4)
    assert len(points) == len(runs) <= 4


def test_secant_stops_on_its_count():
    with pytest.raises(MeasureError):
        pll.secant(curved, 0.2, 350e6, 625e6, runs=2)
    with pytest.raises(MeasureError):
        pll.secant(curved, 0.7, 350e6, 625e6, tolerance=1e-12, runs=3)


def test_secant_accepts_only_inside_the_tolerance():
    found = pll.secant(lambda v: (625e6 * (1 + 4e-5), "first"), 0.8, 350e6, 625e6)
    assert found[2] == "first" and len(found[3]) == 1
    with pytest.raises(MeasureError):
        pll.secant(lambda v: (625e6 * (1 + 6e-5), None), 0.8, 350e6, 625e6)


def test_secant_refuses_a_falling_curve():
    with pytest.raises(MeasureError):
        pll.secant(lambda v: (900e6 - 300e6 * v, None), 0.5, 300e6, 625e6)


def test_pwl_levels_toggle():
    text = pll.pwl(1.8, 0.0, [1e-9, 2e-9], slew=1e-10)
    values = [float(word) for word in text[4:-1].split()]
    assert values[1::2] == [0.0, 0.0, 1.8, 1.8, 0.0]


# -----------------------------------------------------------------------------
# Lock point from ring points
# -----------------------------------------------------------------------------

def tuning(v):
    return 625e6 + 238e6 * (v - 0.75) - 220e6 * (v - 0.75) ** 2


def test_lock_point_from_a_parabola():
    voltages = [0.70, 0.75, 1.05]
    vlock, kvco, curvature = lock_point(voltages, [tuning(v) for v in voltages])
    assert vlock == pytest.approx(0.75, abs=1e-9)
    assert kvco == pytest.approx(238e6, rel=1e-6)
    assert curvature == pytest.approx(-220e6, rel=1e-6)


def test_lock_point_chord_bent_by_curvature():
    voltages = [0.67, 0.77]
    vlock, kvco, _ = lock_point(voltages, [tuning(v) for v in voltages], curvature=-220e6)
    assert vlock == pytest.approx(0.75, abs=1e-9)
    assert kvco == pytest.approx(238e6, rel=1e-6)
    # a plain chord is off by the bend
    _, chord, _ = lock_point(voltages, [tuning(v) for v in voltages])
    assert chord == pytest.approx(238e6 + 220e6 * 0.06, rel=1e-6)


def test_lock_point_target_moves_the_voltage():
    voltages = [0.70, 0.80]
    vlock, _, _ = lock_point(voltages, [tuning(v) for v in voltages], target=tuning(0.78), curvature=-220e6)
    assert vlock == pytest.approx(0.78, abs=1e-9)


def test_lock_point_refuses_bad_points():
    with pytest.raises(MeasureError):
        lock_point([0.7, 0.8], [630e6, 620e6])
    with pytest.raises(MeasureError):
        lock_point([0.7, 0.8], [700e6, 710e6])
    with pytest.raises(MeasureError):
        lock_point([0.7, 0.7], [620e6, 630e6])
    with pytest.raises(MeasureError):
        lock_point([0.7], [620e6])
    with pytest.raises(MeasureError):
        lock_point([0.7, 0.8], [620e6, float("nan")])
