# =============================================================================
# test_divider_bench.py   Divider bench against stand-ins with known counts
# =============================================================================

import re
import subprocess

import pytest

from benches.crossings import figures
from caudal import spice

CASES = spice.ROOT / "tests/cases/divider"
BENCH = spice.ROOT / "benches/cells/divider.spice"
RATIOS = range(16, 25)

# -----------------------------------------------------------------------------
# Clock plan of the bench at 1.8 V, in GHz and seconds
# -----------------------------------------------------------------------------

REQUIRED = 1.5
START = 0.6 * REQUIRED
SWEEP = 0.8 * REQUIRED
END = 1.75 * SWEEP
RATE = 0.1
RELEASE = 10.1e-9
SLOPE = RATE / 24 * SWEEP * 1e9


def slip_time(ratio, frequency):
    """Time at which the clock of divider `ratio` passes `frequency` GHz."""
    sweep_start = RELEASE + (ratio + 4.5) / (START * 1e9)
    return sweep_start + (1 - SWEEP / frequency) / SLOPE


def run_bench(tmp_path, slips=None, ratios=None, netlist=True):
    slips = slips or {}
    ratios = ratios or {}
    deck = BENCH.read_text()
    deck = deck.replace("../../build/header_tt.spice", str(CASES / "header.spice"))
    deck = deck.replace("../../build/xschem/tap_buffer.spice", str(CASES / "tap_buffer.spice"))
    for cell in ("prescaler", "program_counter", "swallow_counter"):
        deck = deck.replace(f"../../build/xschem/{cell}.spice", str(CASES / "empty.spice"))
    deck = deck.replace("../../spice/divider.spice", str(CASES / "divider.spice") if netlist else str(tmp_path / "none.spice"))

    def stand_in(match):
        ratio = int(match[1])
        slip = slip_time(ratio, slips[ratio]) if ratio in slips else 1
        return (f"xdiv_n{ratio} clk_n{ratio} rst fb_n{ratio} vdd 0 divide_by "
                f"ratio={ratios.get(ratio, ratio)} slip={slip:.6e}")

    deck, count = re.subn(r"(?m)^xdiv_n(\d+) .* divider$", stand_in, deck)
    assert count == len(RATIOS)
    (tmp_path / "bench.spice").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "bench.spice"], cwd=tmp_path, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=300)
    return done.returncode, figures(done.stdout + done.stderr)


# -----------------------------------------------------------------------------
# Known counts
# -----------------------------------------------------------------------------

def test_exact_counts_reach_the_sweep_end(tmp_path):
    status, found = run_bench(tmp_path)
    assert status == 0
    assert found["failures"] == 0
    assert found["frequired_mhz"] == pytest.approx(1500)
    for ratio in RATIOS:
        assert found[f"first_edge_n{ratio}"] == ratio
        assert 0.88 * END * 1e3 < found[f"fmax_count_n{ratio}"] <= 1.2 * END * 1e3
    assert found["fmax_count_mhz"] == min(found[f"fmax_count_n{ratio}"] for ratio in RATIOS)


def test_count_slipping_below_the_required_clock_fails(tmp_path):
    status, found = run_bench(tmp_path, slips={19: 1.3})
    assert status != 0
    assert 0.88 * 1300 < found["fmax_count_n19"] <= 1.02 * 1300
    assert found["fmax_count_mhz"] == found["fmax_count_n19"]
    assert abs(found["count_wrong_n19"] - 19) > 0.5
    assert found["failures"] == 1


def test_count_slipping_above_the_required_clock_passes(tmp_path):
    status, found = run_bench(tmp_path, slips={20: 1.8})
    assert status == 0
    assert 0.88 * 1800 < found["fmax_count_mhz"] <= 1.02 * 1800
    assert found["fmax_count_mhz"] == found["fmax_count_n20"]


@pytest.mark.parametrize("slips, worst", [({16: 1.3, 24: 1.5}, 16), ({16: 1.5, 24: 1.3}, 24)])
def test_lowest_over_ratios_in_either_order(tmp_path, slips, worst):
    status, found = run_bench(tmp_path, slips=slips)
    assert status != 0
    assert found["fmax_count_mhz"] == found[f"fmax_count_n{worst}"]
    assert 0.88 * 1300 < found["fmax_count_mhz"] <= 1.02 * 1300
    assert found["failures"] == 2


# -----------------------------------------------------------------------------
# Wrong or missing inputs
# -----------------------------------------------------------------------------

def test_wrong_ratio_fails_from_the_first_edge(tmp_path):
    status, found = run_bench(tmp_path, ratios={22: 21})
    assert status != 0
    assert found["first_edge_n22"] == 21
    assert found["fmax_count_n22"] == 0
    assert found["fmax_count_mhz"] == 0


def test_missing_netlist_fails(tmp_path):
    status, found = run_bench(tmp_path, netlist=False)
    assert status != 0
    assert "fmax_count_mhz" not in found
