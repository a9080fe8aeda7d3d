# =============================================================================
# test_logic.py   Summary parser and failure paths of the logic bench
# =============================================================================

import importlib.util
import shutil
from pathlib import Path

import pytest

from caudal.logic import parse_summary
from caudal.measure import MeasureError

NAMES = ["failures", "cases"]


def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", Path("benches/logic.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_known_answer():
    text = "FAIL join_leave: lock lost\ncases = 16\nfailures = 3\nlogic_tb.sv:405: $finish called\n"
    assert parse_summary(text, NAMES) == {"failures": 3, "cases": 16}


def test_other_names_and_spacing():
    text = "  failures=0  \nreset_unknown_outputs = 7\ncases =12\n"
    assert parse_summary(text, NAMES) == {"failures": 0, "cases": 12}
    assert parse_summary(text, ["reset_unknown_outputs"]) == {"reset_unknown_outputs": 7}


@pytest.mark.parametrize("text", [
    "cases = 16\n",
    "failures = 0\n",
    "",
    "cases = 16\nfailure = 0\n",
])
def test_missing_line_fails(text):
    with pytest.raises(MeasureError):
        parse_summary(text, NAMES)


@pytest.mark.parametrize("value", ["x", "-1", "1.5", "0 0", "3 checks", "nan"])
def test_garbled_value_fails(value):
    with pytest.raises(MeasureError):
        parse_summary(f"cases = 16\nfailures = {value}\n", NAMES)


def test_repeated_line_fails():
    with pytest.raises(MeasureError):
        parse_summary("failures = 0\ncases = 16\nfailures = 2\n", NAMES)


def test_missing_tool_fails(monkeypatch):
    bench = load_bench()
    monkeypatch.setattr(bench.shutil, "which", lambda tool: None if tool == "vvp" else "/usr/bin/" + tool)
    assert bench.main() != 0


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs iverilog")
def test_compile_error_fails(tmp_path):
    bench = load_bench()
    source = tmp_path / "broken.sv"
    source.write_text("module broken; initial begin $display(\"cases = 1\") end endmodule\n")
    with pytest.raises(bench.BenchError):
        bench.simulate(tmp_path, "broken", [source])


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs iverilog")
def test_crash_fails(tmp_path):
    bench = load_bench()
    source = tmp_path / "crash.sv"
    source.write_text("module crash; initial begin $display(\"failures = 0\"); $fatal(1, \"stop\"); end endmodule\n")
    with pytest.raises(bench.BenchError):
        bench.simulate(tmp_path, "crash", [source])
