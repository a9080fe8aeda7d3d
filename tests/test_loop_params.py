# =============================================================================
# test_loop_params.py   Loop filter design and behavioural loop checks
# =============================================================================

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import loop_params  # noqa: E402

NOMINAL = dict(icp=100e-6, kvco=300e6, n=20)
FREF = 31.25e6


# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

def test_design_nominal_values():
    values = loop_params.design(fc=1.9e6, b=20, **NOMINAL)
    assert values.r == pytest.approx(8377.6, rel=2e-3)
    assert values.c1 == pytest.approx(44.716e-12, rel=2e-3)
    assert values.c2 == pytest.approx(2.3535e-12, rel=2e-3)
    assert values.c1 / values.c2 == pytest.approx(19, rel=1e-9)


def test_design_scales_with_pump_current():
    nominal = loop_params.design(fc=1.9e6, b=20, **NOMINAL)
    doubled = loop_params.design(fc=1.9e6, b=20, icp=200e-6, kvco=300e6, n=20)
    assert doubled.c1 == pytest.approx(89.43e-12, rel=2e-3)
    assert doubled.r == pytest.approx(nominal.r / 2, rel=1e-9)


# -----------------------------------------------------------------------------
# Analysis
# -----------------------------------------------------------------------------

def test_analysis_recovers_design():
    values = loop_params.design(fc=1.9e6, b=20, **NOMINAL)
    margins = loop_params.analyse(values.r, values.c1, values.c2, **NOMINAL)
    expected = math.degrees(math.atan(math.sqrt(20)) - math.atan(1 / math.sqrt(20)))
    assert margins.fc == pytest.approx(1.9e6, rel=1e-4)
    assert margins.phase_margin_deg == pytest.approx(expected, abs=0.01)
    assert 64.5 < margins.phase_margin_deg < 65.1


def test_analysis_catches_doubled_pump_current():
    values = loop_params.design(fc=1.9e6, b=20, **NOMINAL)
    margins = loop_params.analyse(values.r, values.c1, values.c2,
                                  icp=200e-6, kvco=300e6, n=20)
    assert margins.fc == pytest.approx(3.534e6, rel=5e-3)
    assert margins.phase_margin_deg == pytest.approx(60.56, abs=0.1)


def test_sampled_margin_matches_alias_sum():
    values = loop_params.design(fc=1.9e6, b=20, **NOMINAL)
    w = 2 * math.pi * 1.9e6
    s = 1j * (w + 2 * math.pi * FREF * np.arange(-200000, 200001))
    total = values.c1 + values.c2
    continuous = (NOMINAL["icp"] * NOMINAL["kvco"] / (NOMINAL["n"] * total)
                  * (1 + s * values.r * values.c1)
                  / (s ** 2 * (1 + s * values.r * values.c1 * values.c2 / total)))
    closed_form = loop_params.open_loop(np.array([w]), values.r, values.c1, values.c2,
                                        fref=FREF, sampling="impulse", **NOMINAL)[0]
    assert closed_form == pytest.approx(np.sum(continuous), rel=1e-4)

    sampled = loop_params.analyse(values.r, values.c1, values.c2, fref=FREF,
                                  sampling="impulse", **NOMINAL)
    assert sampled.phase_margin_deg == pytest.approx(62.03, abs=0.1)
    assert sampled.fc == pytest.approx(1.939e6, rel=5e-3)


def test_hold_margin_subtracts_half_period():
    values = loop_params.design(fc=1.9e6, b=20, **NOMINAL)
    continuous = loop_params.analyse(values.r, values.c1, values.c2, **NOMINAL)
    held = loop_params.analyse(values.r, values.c1, values.c2, fref=FREF, sampling="hold", **NOMINAL)
    delay = math.degrees(2 * math.pi * 1.9e6 / (2 * FREF))
    assert held.phase_margin_deg == pytest.approx(continuous.phase_margin_deg - delay, abs=0.01)


# -----------------------------------------------------------------------------
# Garbled input
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("field, value", [
    ("icp", 0.0), ("icp", -1e-4), ("kvco", float("nan")), ("n", float("inf")),
    ("fc", -1.9e6), ("b", 1.0), ("b", "twenty"), ("kvco", None),
])
def test_design_rejects_garbled_input(field, value):
    arguments = dict(fc=1.9e6, b=20, **NOMINAL)
    arguments[field] = value
    with pytest.raises(ValueError):
        loop_params.design(**arguments)


@pytest.mark.parametrize("field, value", [
    ("r", 0.0), ("c1", -45e-12), ("c2", float("nan")), ("icp", 0.0),
])
def test_analysis_rejects_garbled_input(field, value):
    arguments = dict(r=8.4e3, c1=45e-12, c2=2.3e-12, **NOMINAL)
    arguments[field] = value
    with pytest.raises(ValueError):
        loop_params.analyse(**arguments)


def test_sampled_analysis_needs_reference():
    with pytest.raises(ValueError):
        loop_params.analyse(8.4e3, 45e-12, 2.3e-12, sampling="impulse", **NOMINAL)
    with pytest.raises(ValueError):
        loop_params.analyse(8.4e3, 45e-12, 2.3e-12, fref=FREF, sampling="zoh", **NOMINAL)


# -----------------------------------------------------------------------------
# Behavioural loop deck
# -----------------------------------------------------------------------------

def run_loop(tmp_path, **parameters):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    osdi = tmp_path / "vco.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/vco.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    deck = (ROOT / "model/loop_model.spice").read_text()
    deck = deck.replace("../../build/model/vco.osdi", str(osdi))
    for name, value in parameters.items():
        deck, count = re.subn(rf"(?m)^\.param {name} +=.*$", f".param {name} = {value}", deck)
        assert count == 1, name
    path = tmp_path / "loop.spice"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"(?m)^([a-z_0-9]+) *= *(\S+)$", result.stdout))
    return result.returncode, figures


def test_loop_settles_like_sampled_reference(tmp_path):
    status, figures = run_loop(tmp_path, leak=0)
    assert status == 0
    # Reference from an independent time-stepped PFD, pump and filter model
    assert float(figures["start_error_ps"]) == pytest.approx(200, abs=0.1)
    assert float(figures["zero_crossing_ns"]) == pytest.approx(136.0, rel=0.03)
    assert float(figures["overshoot_ps"]) == pytest.approx(-31.0, rel=0.05)


def test_loop_offset_follows_leakage(tmp_path):
    status, figures = run_loop(tmp_path, leak="20e-9")
    assert status == 0
    assert float(figures["settled_offset_ps"]) == pytest.approx(20e-9 / 100e-6 / FREF * 1e12, rel=0.1)


def test_loop_without_pump_fails(tmp_path):
    status, _ = run_loop(tmp_path, icp=0)
    assert status != 0
