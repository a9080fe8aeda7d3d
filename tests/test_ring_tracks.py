# =============================================================================
# test_ring_tracks.py   Ring wire track table helper
# =============================================================================

import importlib.util
import pathlib

import pytest

spec = importlib.util.spec_from_file_location(
    "ring_tracks", pathlib.Path(__file__).parent.parent / "tools" / "ring_tracks.py")
ring_tracks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring_tracks)


def test_phase_weight_antiphase_and_neighbour():
    assert ring_tracks.phase_weight(0, 8) == pytest.approx(2.0)
    assert ring_tracks.phase_weight(3, 4) == pytest.approx(0.0761, abs=1e-3)
    assert ring_tracks.phase_weight(0, 15) == pytest.approx(ring_tracks.phase_weight(15, 0))


def test_spans_read_from_log():
    text = "noise\nring wire spans: " + " ".join(
        "{%d %g %g}" % (node, 10.0 * node, 10.0 * node + 50) for node in range(16)) + "\n"
    spans = ring_tracks.read_spans(text)
    assert spans[3] == (30.0, 80.0)
    assert len(spans) == 16


@pytest.mark.parametrize("text", ["", "ring wire spans: {0 1 2} {1 3 4}"])
def test_missing_or_short_spans_fail(text):
    with pytest.raises(SystemExit):
        ring_tracks.read_spans(text)


def test_overlap_on_one_track_is_invalid():
    spans = {0: (0.0, 10.0), 1: (10.2, 20.0), 2: (11.0, 30.0)}
    assert not ring_tracks.valid(spans, {0: 0, 1: 0, 2: 1})
    assert ring_tracks.valid(spans, {0: 0, 1: 1, 2: 0})


def test_antiphase_neighbour_costs_more_in_either_order():
    spans = {0: (0.0, 50.0), 1: (0.0, 50.0), 8: (0.0, 50.0)}
    near_in_phase = {0: 0, 1: 1, 8: 3}
    near_antiphase = {0: 0, 8: 1, 1: 3}
    assert ring_tracks.share(spans, near_in_phase, 0) < ring_tracks.share(spans, near_antiphase, 0)
    assert ring_tracks.share(spans, near_antiphase, 8) > ring_tracks.share(spans, near_in_phase, 8)
