# =============================================================================
# test_measure.py   Known answers for the waveform measurements
# =============================================================================

import numpy as np
import pytest

from caudal import measure
from caudal.measure import MeasureError


def clock(frequency, delay=0.0, stop=100e-9, step=1e-12, low=0.0, high=1.8):
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < 0.5, high, low)


def ramp_clock(frequency, delay=0.0, stop=100e-9, step=2e-12):
    """Sine-like clock with finite edges, first rising crossing of 0.9 V at delay."""
    time = np.arange(0.0, stop, step)
    return time, 0.9 + 0.9 * np.sin(2 * np.pi * frequency * (time - delay))


# -----------------------------------------------------------------------------
# Edges and frequency
# -----------------------------------------------------------------------------

def test_crossing_times_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.8, 1.8, 0.0])
    assert measure.crossings(time, value, 0.9, "rise") == pytest.approx([0.5])
    assert measure.crossings(time, value, 0.9, "fall") == pytest.approx([2.5])


def test_rise_and_fall_are_not_swapped():
    time, value = ramp_clock(625e6, delay=0.3e-9, stop=10e-9)
    rises = measure.crossings(time, value, 0.9, "rise")
    falls = measure.crossings(time, value, 0.9, "fall")
    assert rises[0] == pytest.approx(0.3e-9, abs=2e-12)
    assert falls[0] == pytest.approx(0.3e-9 + 0.8e-9, abs=2e-12)


def test_frequency_known_answer():
    time, value = ramp_clock(625e6, stop=50e-9)
    edges = measure.crossings(time, value, 0.9)
    assert measure.frequency(edges) == pytest.approx(625e6, rel=1e-4)
    assert measure.frequency(edges) != pytest.approx(312.5e6, rel=0.1)


def test_settled_frequency_refuses_a_moving_clock():
    edges = np.arange(0, 60) * 1.6e-9
    assert measure.settled_frequency(edges, 0, 90e-9) == pytest.approx(625e6, rel=1e-9)
    slowing = np.cumsum(np.linspace(1.6e-9, 1.6032e-9, 60))
    with pytest.raises(MeasureError):
        measure.settled_frequency(slowing, 0, 90e-9)
    speeding = np.cumsum(np.linspace(1.6032e-9, 1.6e-9, 60))
    with pytest.raises(MeasureError):
        measure.settled_frequency(speeding, 0, 90e-9)
    assert measure.settled_frequency(slowing, 0, 90e-9, tolerance=3e-3) == pytest.approx(624.4e6, rel=1e-3)


def test_frequency_needs_edges():
    with pytest.raises(MeasureError):
        measure.frequency([1e-9, 2e-9])


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0, 0.5], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, float("nan")], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")


# -----------------------------------------------------------------------------
# Phase against the reference
# -----------------------------------------------------------------------------

def test_phase_error_sign_and_size():
    reference = np.arange(10) * 32e-9
    late = reference + 40e-12
    early = reference - 40e-12
    assert measure.phase_errors(reference, late, 0, 1) == pytest.approx(np.full(10, 40e-12))
    assert measure.phase_errors(reference, early, 0, 1) == pytest.approx(np.full(10, -40e-12))


def test_lock_error_takes_the_worst_in_either_order():
    reference = np.arange(10) * 32e-9
    feedback = reference.copy()
    feedback[2] += 30e-12
    feedback[7] -= 45e-12
    assert measure.lock_error(reference, feedback, 0, 1) == pytest.approx(45e-12)
    feedback = reference.copy()
    feedback[2] -= 45e-12
    feedback[7] += 30e-12
    assert measure.lock_error(reference, feedback, 0, 1) == pytest.approx(45e-12)


def test_lock_error_window_and_count():
    reference = np.arange(20) * 32e-9
    feedback = reference + 10e-12
    feedback[3] += 500e-12
    assert measure.lock_error(reference, feedback, 10 * 32e-9, 20 * 32e-9) == pytest.approx(10e-12)
    with pytest.raises(MeasureError):
        measure.lock_error(reference, feedback, 15 * 32e-9, 20 * 32e-9, cycles=10)
    with pytest.raises(MeasureError):
        measure.lock_error(reference, [], 0, 1)


def locked_clocks(moves, cycles=40, ratio=20, period=1.6e-9):
    """REF, an output of period and FB of ratio periods; moves maps a REF edge number to a phase jump from there."""
    reference = np.arange(cycles) * ratio * period
    output = np.arange(-ratio, (cycles + 1) * ratio) * period
    for edge, jump in moves.items():
        output[output > (edge - 0.5) * ratio * period] += jump
    return reference, output, output[::ratio]


def test_join_step_from_baseline():
    period, window = 1.6e-9, 32e-9
    reference, output, feedback = locked_clocks({20: 60e-12, 30: -25e-12})
    step = measure.join_step(reference, output, feedback, period, (0, 10 * window), (10 * window, 40 * window))
    assert step == pytest.approx(60e-12)
    reference, output, feedback = locked_clocks({20: -60e-12, 30: 25e-12})
    assert measure.join_step(reference, output, feedback, period, (0, 10 * window), (10 * window, 40 * window)) == \
        pytest.approx(60e-12)
    reference, output, feedback = locked_clocks({20: 25e-12, 30: -60e-12})
    assert measure.join_step(reference, output, feedback, period, (0, 10 * window), (10 * window, 40 * window)) == \
        pytest.approx(35e-12)


def test_join_step_counts_whole_output_periods():
    period, window = 1.6e-9, 32e-9
    for jump in (2.1e-9, -2.1e-9, 1.0e-9):
        reference, output, feedback = locked_clocks({20: jump})
        step = measure.join_step(reference, output, feedback, period, (0, 10 * window), (10 * window, 40 * window))
        assert step == pytest.approx(abs(jump), abs=1e-15)


def test_join_step_missing_output_fails():
    period = 1.6e-9
    reference = np.arange(10) * 32e-9
    with pytest.raises(MeasureError):
        measure.join_step(reference, np.array([5e-9]), reference, period, (0, 5 * 32e-9), (5 * 32e-9, 10 * 32e-9))
    reference, output, feedback = locked_clocks({20: 17e-9})
    with pytest.raises(MeasureError):
        measure.join_step(reference, output, feedback, period, (0, 10 * 32e-9), (10 * 32e-9, 40 * 32e-9))


# -----------------------------------------------------------------------------
# Supply power
# -----------------------------------------------------------------------------

def test_average_power_known_answer():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(time < 50e-9, 10e-3, 20e-3)
    assert measure.average_power(time, current, 1.8, 0, 40e-9) == pytest.approx(18e-3, rel=1e-3)
    assert measure.average_power(time, current, 1.8, 60e-9, 100e-9) == pytest.approx(36e-3, rel=1e-3)


def test_average_power_window_outside_run_fails():
    time = np.linspace(0, 100e-9, 11)
    with pytest.raises(MeasureError):
        measure.average_power(time, np.ones(11), 1.8, 50e-9, 200e-9)
    with pytest.raises(MeasureError):
        measure.average_power(time, np.ones(11), 0.0, 0, 50e-9)


# -----------------------------------------------------------------------------
# Waveform files
# -----------------------------------------------------------------------------

def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 0.0 0.0 1.0\n 1e-9 1.8 1e-9 2.0\n 2e-9 0.0 2e-9 3.0\n")
    waves = measure.read_wrdata(path, ["a", "b"])
    assert list(waves["b"][1]) == [1.0, 2.0, 3.0]


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 0.0 0.0\n 1e-9 1.8 1e-9\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["a", "b"])
    path.write_text("0.0 abc\n1 2\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["a"])
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["a"])


# -----------------------------------------------------------------------------
# Divider count and correction sign
# -----------------------------------------------------------------------------

def test_edges_between_counts_ratio():
    period = 1.6e-9
    output = np.arange(0, 400) * period + 0.1e-9
    feedback = np.arange(0, 20) * 20 * period
    counts = measure.edges_between(feedback, output)
    assert list(counts) == [20] * 19
    assert list(measure.edges_between(feedback, output[::2])) == [10] * 19
    with pytest.raises(MeasureError):
        measure.edges_between([1e-9], output)


def test_count_error_known_answer():
    period = 1.6e-9
    output = np.arange(0, 400) * period + 0.1e-9
    feedback = np.arange(0, 20) * 20 * period
    assert measure.count_error(feedback, output, 20, 0, 12 * 32e-9) == 0
    assert measure.count_error(feedback, output[::2], 20, 0, 12 * 32e-9) == 10
    extra = np.sort(np.append(output, [5 * 32e-9 + 0.5e-9]))
    assert measure.count_error(feedback, extra, 20, 0, 12 * 32e-9) == 1


def test_count_error_needs_ten_periods():
    period = 1.6e-9
    output = np.arange(0, 400) * period + 0.1e-9
    feedback = np.arange(0, 20) * 20 * period
    with pytest.raises(MeasureError):
        measure.count_error(feedback[:2], output, 20, 0, 12 * 32e-9)
    with pytest.raises(MeasureError):
        measure.count_error(feedback, output, 20, 0, 5 * 32e-9)
    with pytest.raises(MeasureError):
        measure.count_error(feedback, output, 20, 100e-6, 101e-6)


def test_charge_steps_known_answer():
    time = np.linspace(0, 100e-9, 1001)
    # 1 mV onto C2 at 10 ns, then shared into C1 (ratio 19): vctrl and vz meet at 0.05 mV
    vctrl = np.where(time < 10e-9, 0.0, 1e-3)
    vctrl = np.where(time < 50e-9, vctrl, 0.05e-3)
    vz = np.where(time < 50e-9, 0.0, 0.05e-3)
    steps = measure.charge_steps(time, vctrl, vz, [5e-9, 30e-9, 70e-9, 90e-9], 19)
    assert steps == pytest.approx([1e-3, 0.0, 0.0], abs=1e-12)
    steps = measure.charge_steps(time, -vctrl, -vz, [5e-9, 70e-9], 19)
    assert steps == pytest.approx([-1e-3], abs=1e-12)
    with pytest.raises(MeasureError):
        measure.charge_steps(time, vctrl, vz, [5e-9, 200e-9], 19)
    with pytest.raises(MeasureError):
        measure.charge_steps(time, vctrl, vz[:10], [5e-9, 30e-9], 19)


def test_wrong_corrections_sign():
    errors = np.array([20e-12, -20e-12, 1e-13, 30e-12, -8e-12])
    charges = np.array([2e-3, -2e-3, -1e-4, 3e-3, -1e-3])
    assert measure.wrong_corrections(errors, charges, 2e-12) == 0
    assert measure.wrong_corrections(errors, -charges, 2e-12) == 4
    swapped = charges.copy()
    swapped[[0, 4]] = swapped[[4, 0]]
    assert measure.wrong_corrections(errors, swapped, 2e-12) == 2
    with pytest.raises(MeasureError):
        measure.wrong_corrections(errors, errors[:2], 2e-12)


def test_wrong_corrections_need_four_judged_cycles():
    errors = np.array([20e-12, 1e-12, -1e-12, 30e-12])
    with pytest.raises(MeasureError):
        measure.wrong_corrections(errors, np.sign(errors), 2e-12)
    with pytest.raises(MeasureError):
        measure.wrong_corrections(np.full(10, 1e-12), np.ones(10), 2e-12)


# -----------------------------------------------------------------------------
# Phase spacing
# -----------------------------------------------------------------------------

def sixteen_phases(period=1.6e-9, skew=None, cycles=10):
    skew = skew or {}
    return [np.arange(cycles) * period + k * period / 16 + skew.get(k, 0.0) for k in range(16)]


def test_spacing_of_ideal_phases_is_zero():
    assert measure.spacing_error(sixteen_phases(), 0, 10 * 1.6e-9) == pytest.approx(0, abs=1e-15)


def test_spacing_finds_a_late_phase_either_way():
    assert measure.spacing_error(sixteen_phases(skew={5: 7e-12}), 0, 16e-9) == pytest.approx(7e-12)
    assert measure.spacing_error(sixteen_phases(skew={5: -7e-12}), 0, 16e-9) == pytest.approx(7e-12)
    assert measure.spacing_error(sixteen_phases(skew={3: 4e-12, 11: -9e-12}), 0, 16e-9) == pytest.approx(9e-12)


def test_spacing_of_swapped_phases_is_large():
    phases = sixteen_phases()
    phases[4], phases[12] = phases[12], phases[4]
    assert measure.spacing_error(phases, 0, 16e-9) > 0.3e-9


def test_spacing_missing_phase_fails():
    phases = sixteen_phases()
    phases[7] = np.array([])
    with pytest.raises(MeasureError):
        measure.spacing_error(phases, 0, 16e-9)
