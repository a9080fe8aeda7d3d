# =============================================================================
# test_vtoi_bench.py   vtoi cell bench against a stand-in with known currents
# =============================================================================

import subprocess

import pytest

from benches.crossings import figures
from caudal import spice

CASES = spice.ROOT / "tests/cases/vtoi"
BENCH = spice.ROOT / "benches/cells/vtoi.spice"


def run_bench(tmp_path, scale=(1, 1, 1), slope="400u", netlist=True, droop="0"):
    stand_in = (CASES / "vtoi.spice").read_text()
    for index, value in enumerate(scale):
        stand_in = stand_in.replace(f"scale{index}=1", f"scale{index}={value}")
    stand_in = stand_in.replace("slope=400u", f"slope={slope}").replace("droop=0", f"droop={droop}")
    if netlist:
        (tmp_path / "vtoi.spice").write_text(stand_in)
    deck = BENCH.read_text()
    deck = deck.replace("../../build/header_tt.spice", str(CASES / "header.spice"))
    deck = deck.replace("../../build/xschem/vtoi.spice", str(tmp_path / "vtoi.spice"))
    (tmp_path / "bench.spice").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "bench.spice"], cwd=tmp_path, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=60)
    return done.returncode, figures(done.stdout + done.stderr)


def test_equal_outputs_read_exactly(tmp_path):
    status, found = run_bench(tmp_path)
    assert status == 0
    assert found["starve_n_vctrl0p5_ua"] == pytest.approx(100, rel=1e-4)
    assert found["starve_n_vctrl0p9_ua"] == pytest.approx(260, rel=1e-4)
    assert found["starve_n_vctrl1p3_ua"] == pytest.approx(420, rel=1e-4)
    assert found["ring_match_pct"] == pytest.approx(0, abs=1e-6)
    assert found["mirror_ratio_vctrl0p9"] == pytest.approx(7, rel=1e-4)
    assert found["supply_vctrl0p9_ua"] == pytest.approx(3 * 260 + 260 / 7, rel=1e-4)
    assert found["current_gain_pct_per_v"] == pytest.approx(100 * 320 / 0.8 / 260, rel=1e-4)
    assert found["floor_to_slope_v"] == pytest.approx(0.25, rel=1e-4)
    assert found["top_slope_ratio"] == pytest.approx(1, rel=1e-4)
    assert found["measurement_failures"] == 0


def test_slope_flattening_near_the_top_fails(tmp_path):
    status, found = run_bench(tmp_path, droop="200u")
    assert status != 0
    assert found["top_slope_ratio"] == pytest.approx(0.5, rel=1e-3)


def test_slight_flattening_passes(tmp_path):
    status, found = run_bench(tmp_path, droop="40u")
    assert status == 0
    assert found["top_slope_ratio"] == pytest.approx(0.9, rel=1e-3)


@pytest.mark.parametrize("scale", [(1.1, 1, 1), (1, 1, 1.1), (1, 0.9, 1)])
def test_unequal_output_fails_in_any_position(tmp_path, scale):
    status, found = run_bench(tmp_path, scale)
    assert status != 0
    spread = 100 * 0.1 / (sum(scale) / 3)
    assert found["ring_match_pct"] == pytest.approx(spread, rel=1e-3)


def test_small_spread_passes(tmp_path):
    status, found = run_bench(tmp_path, (1, 1.004, 1))
    assert status == 0
    assert found["ring_match_pct"] == pytest.approx(100 * 0.004 / (3.004 / 3), rel=1e-3)


def test_falling_current_fails(tmp_path):
    status, found = run_bench(tmp_path, slope="-100u")
    assert status != 0
    assert found["starve_n_vctrl1p3_ua"] < found["starve_n_vctrl0p5_ua"]


def test_missing_netlist_fails(tmp_path):
    status, found = run_bench(tmp_path, netlist=False)
    assert status != 0
    assert "measurement_failures" not in found
