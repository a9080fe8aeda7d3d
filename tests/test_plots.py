# =============================================================================
# test_plots.py   Tuning plot input from the tuning record
# =============================================================================

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import plots  # noqa: E402


def record(points=5):
    voltages = [0.5 + 0.8 * k / (points - 1) for k in range(points)]
    curves = {str(band): [[v, (900e6 - 50e6 * band) * (0.8 + 0.4 * v)] for v in voltages] for band in range(8)}
    return {"bench": "ring bench deck", "corner": "tt", "netlist": "schematic", "curves": curves}


def test_tuning_plot_is_written(tmp_path):
    path = tmp_path / "tuning.json"
    path.write_text(json.dumps(record()))
    plots.tuning(path, tmp_path)
    assert (tmp_path / "tuning_tt.png").stat().st_size > 0


def test_tuning_plot_refuses_too_few_points(tmp_path):
    path = tmp_path / "tuning.json"
    path.write_text(json.dumps(record(points=4)))
    with pytest.raises(SystemExit):
        plots.tuning(path, tmp_path)


def test_tuning_plot_refuses_a_record_without_its_run(tmp_path):
    path = tmp_path / "tuning.json"
    garbled = record()
    del garbled["netlist"]
    path.write_text(json.dumps(garbled))
    with pytest.raises(SystemExit):
        plots.tuning(path, tmp_path)
