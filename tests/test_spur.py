# =============================================================================
# test_spur.py   Known answers for the reference-spur measurement
# =============================================================================

import math

import numpy as np
import pytest

from caudal import spur
from caudal.measure import MeasureError

F_REF = 31.25e6
T_REF = 1 / F_REF


def ripple(first, second, third=0.0, drift=0.0, cycles=12, phase=0.7, seed=1):
    """vctrl near 0.9 V on an uneven time grid, with harmonics of F_REF and a drift (V per cycle)."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(5e-12, 40e-12, int(cycles * T_REF / 20e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= cycles * T_REF]
    angle = 2 * np.pi * F_REF * time
    value = (0.9 + drift * time / T_REF + first * np.cos(angle + phase) + second * np.cos(2 * angle - 0.4)
             + third * np.sin(3 * angle))
    return time, value


# -----------------------------------------------------------------------------
# Fundamental
# -----------------------------------------------------------------------------

def test_fundamental_known_amplitude():
    time, value = ripple(100e-6, 250e-6, 80e-6, drift=20e-6)
    found = spur.fundamental(time, value, F_REF, 2 * T_REF, 10 * T_REF)
    assert found == pytest.approx(100e-6, rel=2e-3)


def test_fundamental_reads_f_ref_not_its_harmonic():
    time, value = ripple(250e-6, 100e-6)
    assert spur.fundamental(time, value, F_REF, 0.0, 8 * T_REF) == pytest.approx(250e-6, rel=2e-3)
    time, value = ripple(100e-6, 250e-6)
    assert spur.fundamental(time, value, F_REF, 0.0, 8 * T_REF) == pytest.approx(100e-6, rel=2e-3)
    assert spur.fundamental(time, value, 2 * F_REF, 0.0, 8 * T_REF) == pytest.approx(250e-6, rel=2e-3)


def test_drift_is_taken_out():
    steady = spur.fundamental(*ripple(50e-6, 0.0), F_REF, T_REF, 9 * T_REF)
    drifting = spur.fundamental(*ripple(50e-6, 0.0, drift=-40e-6), F_REF, T_REF, 9 * T_REF)
    assert drifting == pytest.approx(steady, rel=2e-3)
    assert steady == pytest.approx(50e-6, rel=2e-3)


def test_window_must_hold_whole_cycles():
    time, value = ripple(100e-6, 0.0)
    with pytest.raises(MeasureError):
        spur.fundamental(time, value, F_REF, 0.0, 7.5 * T_REF)
    with pytest.raises(MeasureError):
        spur.fundamental(time, value, F_REF, 0.0, 8.02 * T_REF)
    with pytest.raises(MeasureError):
        spur.fundamental(time, value, F_REF, 0.0, T_REF)
    with pytest.raises(MeasureError):
        spur.fundamental(time, value, F_REF, 6 * T_REF, 14 * T_REF)
    with pytest.raises(MeasureError):
        spur.fundamental(time, value, 0.0, 0.0, 8 * T_REF)


# -----------------------------------------------------------------------------
# Sideband
# -----------------------------------------------------------------------------

def test_spur_known_answer():
    assert spur.spur_dbc(300e6, 1e-3, F_REF) == pytest.approx(20 * math.log10(4.8e-3), abs=1e-9)
    assert spur.spur_dbc(300e6, 1e-3, F_REF) == pytest.approx(-46.375, abs=1e-3)
    time, value = ripple(100e-6, 250e-6, 80e-6, drift=20e-6)
    amplitude = spur.fundamental(time, value, F_REF, 2 * T_REF, 10 * T_REF)
    assert spur.spur_dbc(300e6, amplitude, F_REF) == pytest.approx(-66.375, abs=0.02)


def test_spur_refuses_no_ripple_or_no_gain():
    with pytest.raises(MeasureError):
        spur.spur_dbc(300e6, 0.0, F_REF)
    with pytest.raises(MeasureError):
        spur.spur_dbc(0.0, 1e-4, F_REF)


# -----------------------------------------------------------------------------
# Settled ripple
# -----------------------------------------------------------------------------

def test_settled_ripple_uses_the_last_cycles():
    time, value = ripple(60e-6, 200e-6, drift=5e-6, cycles=12.5)
    references = np.arange(13) * T_REF
    amplitude, first, second = spur.settled_ripple(time, value, references, F_REF)
    assert amplitude == pytest.approx(60e-6, rel=2e-3)
    assert first == pytest.approx(second, rel=5e-3)


def test_settled_ripple_refuses_a_changing_ripple():
    time, value = ripple(60e-6, 0.0, cycles=12)
    growing = 0.9 + (value - 0.9) * (1 + 0.02 * time / T_REF)
    references = np.arange(13) * T_REF
    with pytest.raises(MeasureError):
        spur.settled_ripple(time, growing, references, F_REF)
    shrinking = 0.9 + (value - 0.9) * (1.4 - 0.02 * time / T_REF)
    with pytest.raises(MeasureError):
        spur.settled_ripple(time, shrinking, references, F_REF)
    with pytest.raises(MeasureError):
        spur.settled_ripple(time, value, references[:8], F_REF)


# -----------------------------------------------------------------------------
# Wave files
# -----------------------------------------------------------------------------

def write_run(path, cycles=10):
    time, value = ripple(80e-6, 0.0, cycles=cycles)
    ref = np.where((time * F_REF) % 1 < 0.5, 1.8, 0.0)
    fb = np.zeros_like(time)
    np.savetxt(path, np.column_stack([time, ref, time, fb, time, value, time, np.full_like(time, 0.9)]))


def test_run_file_is_read(tmp_path):
    path = tmp_path / "spur1.txt"
    write_run(path)
    references, (time, vctrl) = spur.read_run(path, 1.8)
    assert references[0] == pytest.approx(T_REF, rel=1e-3)
    assert spur.settled_ripple(time, vctrl, references, F_REF)[0] == pytest.approx(80e-6, rel=5e-3)


def test_missing_or_garbled_run_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        spur.read_run(tmp_path / "absent.txt", 1.8)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0 0 0 0 0.9\n1e-9 0 1e-9 0 1e-9 nan\n2e-9 x 2e-9 0 2e-9 0.9\n")
    with pytest.raises(MeasureError):
        spur.read_run(garbled, 1.8)
    short = tmp_path / "short.txt"
    short.write_text("0 0 0 0\n1e-9 0 1e-9 0\n")
    with pytest.raises(MeasureError):
        spur.read_run(short, 1.8)
    flat = tmp_path / "flat.txt"
    flat.write_text("0 0 0 0 0 0.9\n1e-9 0 1e-9 0 1e-9 0.9\n")
    with pytest.raises(MeasureError):
        spur.read_run(flat, 1.8)
