# =============================================================================
# test_spice.py   ngspice log filter and run outputs
# =============================================================================

import pytest

from caudal import spice

CLEAN = """Circuit: * bench
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
 Reference value :  1.00000e-08
No. of Data Rows : 1234
vsupply#branch = -1.2e-03
error_count = 0
"""

BAD = [
    "Error: unknown subckt: xbad a b sub",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21: trouble with node x",
    "Warning: simulation(s) aborted",
    "Error on line 12 :",
    "  v1 a 0 dc oops is not a valid voltage source line, ignored",
    "foo: no such command available in ngspice",
    "Too few parameters for subcircuit type \"pfd\" (instance: xpfd)",
    "tran simulation interrupted due to error!",
    "Could not find a valid modelname",
]


def test_clean_log_has_no_failures():
    assert spice.failures(CLEAN) == []


@pytest.mark.parametrize("line", BAD)
def test_each_failure_is_caught(line):
    assert spice.failures(CLEAN + line + "\n") == [line.strip()]


def test_stale_output_is_not_read(tmp_path):
    (tmp_path / "wave.txt").write_text("0 1\n1 2\n")
    deck = "* no output\nr1 a 0 1k\nv1 a 0 dc 1\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "stale", minutes=1, outputs=["wave.txt"])
    assert not (tmp_path / "wave.txt").exists()


def test_output_written(tmp_path):
    deck = ("* divider\nr1 a b 1k\nr2 b 0 1k\nv1 a 0 dc 1\n.control\nset wr_vecnames=0\ntran 1n 10n\n"
            "wrdata wave.txt v(b)\nquit\n.endc\n.end\n")
    spice.run(deck, tmp_path, "written", minutes=1, outputs=["wave.txt"])
    assert (tmp_path / "wave.txt").read_text().split()[1].startswith("5")


def test_garbled_deck_fails(tmp_path):
    deck = "* garbled\nr1 a 0 1k\nv1 a 0 dc oops\nxbad a b nosuch\n.control\ntran 1n 10n\nquit\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path, "garbled", minutes=1)


# -----------------------------------------------------------------------------
# Iteration count
# -----------------------------------------------------------------------------

def test_iterations_read_from_log():
    log = CLEAN + "No. of Data Rows : 2021\n\nTransient iterations = 11272\n\n"
    assert spice.iterations(log) == 11272


@pytest.mark.parametrize("tail", ["", "Transient iterations = many\n", "Transient iterations = 12.5\n",
                                  "Transient iterations = 10\nTransient iterations = 20\n"])
def test_iterations_missing_or_garbled_fail(tail):
    with pytest.raises(spice.SimulationError):
        spice.iterations(CLEAN + tail)


def test_iterations_of_a_real_run(tmp_path):
    deck = ("* rc\nv1 a 0 pulse(0 1 0 1n 1n 5n 12n)\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 10p 100n\n"
            "rusage traniter\nquit\n.endc\n.end\n")
    count = spice.iterations(spice.run(deck, tmp_path, "rc", minutes=1))
    assert 10_000 < count < 100_000
