# =============================================================================
# test_prescaler_bench.py   Prescaler bench against stand-ins with known counts
# =============================================================================

import re
import subprocess

import pytest

from benches.crossings import figures
from caudal import spice

CASES = spice.ROOT / "tests/cases/divider"
BENCH = spice.ROOT / "benches/cells/prescaler.spice"

# -----------------------------------------------------------------------------
# Clock plan of the bench at 1.8 V, in GHz and seconds
# -----------------------------------------------------------------------------

REQUIRED = 1.5
START = 0.6 * REQUIRED
SWEEP = 0.8 * REQUIRED
END = 2 * SWEEP
RATE = 0.1
RELEASE = 20.1e-9
SLOPE = RATE / 24 * SWEEP * 1e9


def slip_time(ratio, frequency):
    """Time at which the clock of the divide-by-`ratio` prescaler passes `frequency` GHz."""
    sweep_start = RELEASE + (ratio + 4.5) / (START * 1e9)
    return sweep_start + (1 - SWEEP / frequency) / SLOPE


def run_bench(tmp_path, slips=None, ratios=None, load="10f", netlist=True):
    slips = slips or {}
    ratios = ratios or {}
    deck = BENCH.read_text()
    deck = deck.replace("../../build/header_tt.spice", str(CASES / "header.spice"))
    deck = deck.replace("../../build/xschem/tap_buffer.spice", str(CASES / "tap_buffer.spice"))
    deck = deck.replace("../../build/xschem/program_counter.spice", str(CASES / "counter.spice"))
    deck = deck.replace("../../build/xschem/prescaler.spice",
                        str(CASES / "divider.spice") if netlist else str(tmp_path / "none.spice"))

    def stand_in(match):
        ratio = 4 + int(match[1])
        slip = slip_time(ratio, slips[ratio]) if ratio in slips else 1
        return (f"xpre_mod{match[1]} clk_mod{match[1]} rst out_mod{match[1]} vdd 0 divide_by "
                f"ratio={ratios.get(ratio, ratio)} slip={slip:.6e} load={load}")

    deck, count = re.subn(r"(?m)^xpre_mod([01]) .* prescaler$", stand_in, deck)
    assert count == 2
    (tmp_path / "bench.spice").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "bench.spice"], cwd=tmp_path, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=300)
    return done.returncode, figures(done.stdout + done.stderr)


# -----------------------------------------------------------------------------
# Known division and load
# -----------------------------------------------------------------------------

def test_exact_division_and_clock_load(tmp_path):
    status, found = run_bench(tmp_path)
    assert status == 0
    assert found["failures"] == 0
    assert found["first_edge_mod0"] == 4
    assert found["first_edge_mod1"] == 5
    for mode in (0, 1):
        assert 0.95 * END * 1e3 < found[f"fmax_divide_mhz_mod{mode}"] <= 1.1 * END * 1e3
    assert found["clock_load_ff"] == pytest.approx(10, rel=0.15)


def test_doubled_clock_load_reads_double(tmp_path):
    status, found = run_bench(tmp_path, load="20f")
    assert status == 0
    assert found["clock_load_ff"] == pytest.approx(20, rel=0.15)


@pytest.mark.parametrize("slips, worst", [({4: 1.3, 5: 1.4}, 0), ({4: 1.4, 5: 1.3}, 1)])
def test_lowest_over_modes_in_either_order(tmp_path, slips, worst):
    status, found = run_bench(tmp_path, slips=slips)
    assert status != 0
    assert found["fmax_divide_mhz"] == found[f"fmax_divide_mhz_mod{worst}"]
    assert 0.95 * 1300 < found["fmax_divide_mhz"] <= 1.02 * 1300
    assert found["failures"] == 2


def test_slip_above_the_required_clock_passes(tmp_path):
    status, found = run_bench(tmp_path, slips={5: 2.0})
    assert status == 0
    assert 0.95 * 2000 < found["fmax_divide_mhz"] <= 1.02 * 2000


# -----------------------------------------------------------------------------
# Wrong or missing inputs
# -----------------------------------------------------------------------------

def test_swapped_modes_fail(tmp_path):
    status, found = run_bench(tmp_path, ratios={4: 5, 5: 4})
    assert status != 0
    assert found["first_edge_mod0"] == 5
    assert found["first_edge_mod1"] == 4
    assert found["fmax_divide_mhz"] == 0


def test_missing_netlist_fails(tmp_path):
    status, found = run_bench(tmp_path, netlist=False)
    assert status != 0
    assert "fmax_divide_mhz" not in found
