# =============================================================================
# test_jitter.py   ISF reduction, loop shaping and jitter integration
# =============================================================================

import math

import numpy as np
import pytest

from caudal import jitter, pll
from caudal.measure import MeasureError

PERIOD = 1 / 625e6
NODES = [f"vc{k}" for k in range(16)]
GOLDEN = (3 - math.sqrt(5)) / 2


def spaced_kicks(count, start=5e-9):
    return start + PERIOD * (1 + GOLDEN) * np.arange(count)


def flat_rms(level, low=10e3, high=15e6, carrier=625e6):
    return math.sqrt(2 * 10 ** (level / 10) * (high - low)) / (2 * math.pi * carrier)


# -----------------------------------------------------------------------------
# Integration
# -----------------------------------------------------------------------------

def test_flat_phase_noise_has_the_closed_form_jitter():
    frequency = np.geomspace(1e3, 1e8, 50)
    found = jitter.rms_jitter(frequency, np.full(50, -100.0))
    assert found == pytest.approx(13.95e-12, rel=1e-3)
    assert found == pytest.approx(flat_rms(-100), rel=1e-4)


def test_integration_follows_the_level_and_the_carrier():
    frequency = np.geomspace(1e3, 1e8, 50)
    low = jitter.rms_jitter(frequency, np.full(50, -106.0206))
    assert low == pytest.approx(flat_rms(-100) / 2, rel=1e-3)
    slow = jitter.rms_jitter(frequency, np.full(50, -100.0), carrier=312.5e6)
    assert slow == pytest.approx(2 * flat_rms(-100), rel=1e-3)


def test_integration_of_a_slope():
    # L = -80 dBc/Hz at 10 kHz falling 20 dB a decade integrates to 2 L0 f0^2 (1/f1 - 1/f2)
    frequency = np.geomspace(1e3, 1e8, 200)
    ssb = -80 - 20 * np.log10(frequency / 10e3)
    expected = math.sqrt(2 * 1e-8 * 10e3 ** 2 * (1 / 10e3 - 1 / 15e6)) / (2 * math.pi * 625e6)
    assert jitter.rms_jitter(frequency, ssb) == pytest.approx(expected, rel=1e-3)


def test_integration_refuses_a_short_or_broken_spectrum():
    with pytest.raises(MeasureError):
        jitter.rms_jitter(np.geomspace(20e3, 1e8, 20), np.full(20, -100.0))
    with pytest.raises(MeasureError):
        jitter.rms_jitter(np.geomspace(1e3, 1e7, 20), np.full(20, -100.0))
    with pytest.raises(MeasureError):
        jitter.rms_jitter(np.geomspace(1e3, 1e8, 20)[::-1], np.full(20, -100.0))
    broken = np.full(20, -100.0)
    broken[5] = np.nan
    with pytest.raises(MeasureError):
        jitter.rms_jitter(np.geomspace(1e3, 1e8, 20), broken)


# -----------------------------------------------------------------------------
# Kicks and phase steps
# -----------------------------------------------------------------------------

def synthetic_runs(steps, kicks, stop):
    """Edges of sixteen nodes, unkicked and with each kick advancing every later edge by its step (rad)."""
    reference, kicked = {}, {}
    for index, name in enumerate(NODES):
        for edge, offset in (("rise", 0.0), ("fall", 0.5)):
            times = np.arange(0, stop, PERIOD) + (index / 16 + offset) * PERIOD
            advance = np.array([sum(step for step, kick in zip(steps, kicks) if kick < time) for time in times])
            reference[(name, edge)] = times
            kicked[(name, edge)] = times - advance * PERIOD / (2 * math.pi)
    return reference, kicked


def test_phase_steps_recover_each_kick_with_its_sign():
    kicks = spaced_kicks(6)
    steps = np.array([0.01, -0.004, 0.0, 0.02, 0.006, -0.012])
    stop = kicks[-1] + 2 * PERIOD
    reference, kicked = synthetic_runs(steps, kicks, stop)
    drift, found = jitter.phase_steps(reference, kicked, kicks, PERIOD, stop)
    assert drift == pytest.approx(0, abs=1e-12)
    assert found == pytest.approx(steps, abs=1e-9)

    # edges that come late are a phase delay
    _, swapped = jitter.phase_steps(kicked, reference, kicks, PERIOD, stop)
    assert swapped == pytest.approx(-steps, abs=1e-9)


def test_phase_steps_refuse_missing_edges_and_crowded_kicks():
    kicks = spaced_kicks(4)
    stop = kicks[-1] + 2 * PERIOD
    reference, kicked = synthetic_runs([0.01] * 4, kicks, stop)
    kicked[("vc3", "rise")] = np.array([])
    with pytest.raises(MeasureError):
        jitter.phase_steps(reference, kicked, kicks, PERIOD, stop)
    reference, kicked = synthetic_runs([0.01] * 4, kicks, stop)
    kicked[("vc5", "fall")] = kicked[("vc5", "fall")] + PERIOD / 2
    with pytest.raises(MeasureError):
        jitter.phase_steps(reference, kicked, kicks, PERIOD, stop)
    with pytest.raises(MeasureError):
        jitter.phase_steps(reference, kicked, [6e-9, 6.5e-9], PERIOD, stop)


def test_kick_phases_count_from_the_last_rising_edge():
    rising = np.arange(0, 20e-9, PERIOD)
    kicks = rising[3:6] + np.array([0.1, 0.5, 0.9]) * PERIOD
    assert jitter.kick_phases(rising, kicks, PERIOD) == pytest.approx(2 * math.pi * np.array([0.1, 0.5, 0.9]))
    with pytest.raises(MeasureError):
        jitter.kick_phases(rising[5:], kicks, PERIOD)


def test_kick_phases_cover_the_cycle_and_crowd_at_the_edges():
    phases = jitter.target_phases(20, 0.47)
    assert np.all((phases >= 0) & (phases < 1))
    gaps = np.diff(np.append(np.sort(phases), np.sort(phases)[0] + 1))
    assert np.max(gaps) < 0.2
    near = lambda centre: np.count_nonzero(np.abs((phases - centre + 0.5) % 1 - 0.5) < 0.05)
    assert near(0.0) >= 3 and near(0.47) >= 3
    assert near(0.25) <= 2 and near(0.75) <= 2
    assert np.array_equal(phases, jitter.target_phases(20, 0.47))
    assert not np.array_equal(phases, jitter.target_phases(20, 0.47, seed=2))


def test_kicks_keep_their_gap_and_phase():
    order = jitter.kick_order(jitter.target_phases(20, 0.47))
    assert sorted(order) == sorted(jitter.target_phases(20, 0.47))
    span = jitter.schedule_span(order)
    assert 19 * 1.25 <= span < 19 * 1.6
    rising = np.arange(0, 80e-9, PERIOD)
    kicks = jitter.place_kicks(rising, order, 10e-9)
    assert np.min(np.diff(kicks)) >= 1.25 * PERIOD * (1 - 1e-9)
    assert jitter.kick_phases(rising, kicks, PERIOD) == pytest.approx(2 * math.pi * order, abs=1e-9)
    assert kicks[-1] - kicks[0] == pytest.approx(span * PERIOD, rel=1e-6)
    with pytest.raises(MeasureError):
        jitter.place_kicks(rising[:30], order, 10e-9)


def test_kick_source_carries_the_charge():
    text = jitter.kick_source("node", [5e-9, 8e-9], 0.5e-15)
    numbers = [float(word) for word in text[text.index("(") + 1:-1].split()]
    time, current = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert text.startswith("ikick 0 node ")
    assert np.trapezoid(current, time) == pytest.approx(1e-15, rel=1e-3)
    assert np.all(current >= 0)


def test_node_capacitance_and_its_sign():
    time = np.linspace(0, 10e-9, 10001)
    kicks = [3e-9, 6e-9]
    step = 0.5e-15 / 20e-15
    kicked = np.where(time > 3e-9, step, 0) + np.where(time > 6e-9, step, 0)
    found = jitter.node_capacitance((time, 0 * time), (time, kicked), kicks, 0.5e-15)
    assert found == pytest.approx(20e-15, rel=1e-6)
    with pytest.raises(MeasureError):
        jitter.node_capacitance((time, 0 * time), (time, -kicked), kicks, 0.5e-15)


# -----------------------------------------------------------------------------
# ISF averages and node phase noise
# -----------------------------------------------------------------------------

def golden_phases(count):
    return 2 * math.pi * ((np.arange(count) * GOLDEN) % 1)


def test_isf_of_a_sinusoid_and_its_offset():
    phases = golden_phases(40)
    isf = jitter.Isf(phases, (0.6 * np.cos(phases) + 0.1) / 50e-15, 50e-15)
    assert isf.gamma_rms == pytest.approx(math.sqrt(0.1 ** 2 + 0.6 ** 2 / 2), rel=1e-2)
    assert isf.gamma_dc == pytest.approx(0.1, abs=5e-3)
    flipped = jitter.Isf(phases, -isf.sensitivity, 50e-15)
    assert flipped.gamma_dc == pytest.approx(-0.1, abs=5e-3)
    assert flipped.gamma_rms == pytest.approx(isf.gamma_rms)


def test_periodic_mean_needs_samples():
    with pytest.raises(MeasureError):
        jitter.periodic_mean([0.0, 1.0], [1.0, 1.0])
    assert jitter.periodic_mean([0.0, 2.0, 4.0], [3.0, 3.0, 3.0]) == pytest.approx(3.0)


def test_white_node_noise_follows_hajimiri():
    phases = golden_phases(40)
    q_max = 50e-15
    isf = jitter.Isf(phases, 0.6 * np.sin(phases) / q_max, q_max)
    frequency = np.geomspace(1e3, 1e9, 61)
    density = 1e-11
    bias = 2 * math.pi * np.arange(8) / 8
    offsets = np.array([1e5, 1e6])
    white, flicker = jitter.node_phase_noise(offsets, isf, bias, frequency, np.full((8, 61), density), 625e6)
    expected = (0.6 ** 2 / 2) / q_max ** 2 * density ** 2 / (2 * math.pi * offsets) ** 2
    assert white == pytest.approx(expected, rel=2e-2)
    assert flicker == pytest.approx(0, abs=1e-30)


def flicker_case(gamma, q_max=50e-15, offset=1e5):
    phases = golden_phases(40)
    frequency = np.geomspace(1e3, 1e9, 61)
    density = 1e-11 * np.sqrt(1 + 10e6 / frequency)
    bias = 2 * math.pi * np.arange(8) / 8
    isf = jitter.Isf(phases, gamma(phases) / q_max, q_max, fall=0.5)
    _, flicker = jitter.node_phase_noise(np.array([offset]), isf, bias, frequency, np.tile(density, (8, 1)), 625e6)
    excess = 1e-22 * (10e6 / offset - 10e6 / 625e6)
    return flicker[0] / (excess / q_max ** 2 / (2 * math.pi * offset) ** 2)


def test_flicker_reaches_the_phase_through_the_isf_mean():
    # an ISF odd about both edges upconverts nothing
    assert flicker_case(lambda x: 0.6 * np.sin(x)) < 1e-3
    # an offset ISF upconverts its mean, as one device seen all round the cycle
    assert flicker_case(lambda x: 0.6 * np.sin(x) + 0.2) == pytest.approx(0.2 ** 2, rel=3e-2)


def test_flicker_of_the_two_edges_adds_in_power():
    # equal and opposite means at the two edges cancel only if one device made both
    assert flicker_case(lambda x: 0.6 * np.cos(x)) == pytest.approx(2 * (0.6 / math.pi) ** 2, rel=3e-2)
    assert flicker_case(lambda x: -0.6 * np.cos(x)) == pytest.approx(2 * (0.6 / math.pi) ** 2, rel=3e-2)


# -----------------------------------------------------------------------------
# Loop shaping
# -----------------------------------------------------------------------------

LOOP = jitter.Loop(icp=118e-6, kvco=238e6, r=8.4e3, c1=45e-12, c2=2.3e-12)


def test_loop_passes_the_pump_and_blocks_the_oscillator_in_band():
    error, pump, resistor = jitter.loop_transfers(np.array([1e3, 1e9]), LOOP)
    assert abs(error[0]) < 1e-3 and abs(error[1]) == pytest.approx(1, rel=1e-3)
    assert abs(pump[0]) == pytest.approx(2 * math.pi * 20 / 118e-6, rel=1e-3)
    assert abs(pump[1]) < 1e-3 * abs(pump[0])


def test_resistor_transfer_well_above_the_loop():
    offset = 50e6
    _, _, resistor = jitter.loop_transfers(np.array([offset]), LOOP)
    w = 2 * math.pi * offset
    pole = 8.4e3 * 45e-12 * 2.3e-12 / 47.3e-12
    expected = 45 / 47.3 / math.hypot(1, w * pole) * 2 * math.pi * 238e6 / w
    assert abs(resistor[0]) == pytest.approx(expected, rel=2e-2)


def test_combine_shares_add_in_quadrature_and_scale_with_nodes():
    offsets = np.geomspace(1e3, 1e8, 101)
    white = 1e-14 * (1e6 / offsets) ** 2
    pump = (np.geomspace(1e3, 1e9, 61), np.full(61, 2e-11))
    curves, shares = jitter.combine(offsets, (white, 0 * white), 625e6, pump, 300.0, LOOP, nodes=16)
    _, double = jitter.combine(offsets, (white, 0 * white), 625e6, pump, 300.0, LOOP, nodes=32)
    assert double["oscillator_white"] == pytest.approx(math.sqrt(2) * shares["oscillator_white"], rel=1e-3)
    assert double["pump"] == pytest.approx(shares["pump"], rel=1e-9)
    assert shares["reference_allowance"] == pytest.approx(3e-12)
    # a slower carrier carries the same noise in more seconds
    _, slow = jitter.combine(offsets, (white, 0 * white), 590e6, pump, 300.0, LOOP, nodes=16)
    assert slow["oscillator_white"] == pytest.approx(shares["oscillator_white"] * 625 / 590, rel=1e-3)
    # pump white noise is gated by its on-time
    hot = (pump[0], 2 * pump[1])
    _, louder = jitter.combine(offsets, (white, 0 * white), 625e6, hot, 300.0, LOOP, nodes=16)
    assert louder["pump"] == pytest.approx(2 * shares["pump"], rel=1e-3)
    assert set(curves) >= {"oscillator_white", "oscillator_flicker", "pump", "resistor", "oscillator_open"}


# -----------------------------------------------------------------------------
# ngspice outputs
# -----------------------------------------------------------------------------

def test_noise_file_is_read(tmp_path):
    path = tmp_path / "node0.txt"
    path.write_text(" frequency onoise_spectrum\n 1e3 4e-12\n 1e4 3e-12\n 1e5 2e-12\n")
    frequency, density = jitter.read_noise(path)
    assert frequency == pytest.approx([1e3, 1e4, 1e5])
    assert density == pytest.approx([4e-12, 3e-12, 2e-12])


@pytest.mark.parametrize("text", [
    "",
    " frequency inoise_spectrum\n 1e3 4e-12\n 1e4 3e-12\n",
    " 1e3 4e-12\n 1e4 3e-12\n 1e5 2e-12\n",
    " frequency onoise_spectrum\n 1e3 4e-12\n",
    " frequency onoise_spectrum\n 1e3 4e-12\n 1e4 nan\n",
    " frequency onoise_spectrum\n 1e3 4e-12\n 1e4 oops\n",
    " frequency onoise_spectrum\n 1e4 4e-12\n 1e3 3e-12\n",
    " frequency onoise_spectrum\n 1e3 4e-12 1\n 1e4 3e-12 1\n",
])
def test_noise_file_without_its_vectors_fails(tmp_path, text):
    path = tmp_path / "node0.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        jitter.read_noise(path)


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        jitter.read_noise(tmp_path / "absent.txt")


def test_log_values_must_appear_once():
    assert jitter.read_value("pump_up = 1.18e-04\n", "pump_up") == pytest.approx(1.18e-4)
    with pytest.raises(MeasureError):
        jitter.read_value("pump_down = 1e-4\n", "pump_up")
    with pytest.raises(MeasureError):
        jitter.read_value("pump_up = 1e-4\npump_up = 2e-4\n", "pump_up")
    with pytest.raises(MeasureError):
        jitter.read_value("pump_up = oops\n", "pump_up")


def test_isf_from_a_synthetic_kick_set():
    q_max, charge = 40e-15, 0.5e-15
    kicks = spaced_kicks(30)
    phases = 2 * math.pi * (((kicks - 5e-9) / PERIOD) % 1)
    gamma = 0.5 * np.cos(phases - 1.0) + 0.15
    stop = kicks[-1] + 2 * PERIOD
    reference, kicked = synthetic_runs(gamma * charge / q_max, kicks, stop)
    _, steps = jitter.phase_steps(reference, kicked, kicks, PERIOD, stop)
    isf = jitter.Isf(phases, steps / charge, q_max)
    assert isf.gamma_rms == pytest.approx(math.sqrt(0.15 ** 2 + 0.5 ** 2 / 2), rel=2e-2)
    assert isf.gamma_dc == pytest.approx(0.15, abs=0.01)


def test_both_integrations_agree_on_a_flat_spectrum():
    frequency = np.geomspace(1e3, 1e8, 50)
    phase_noise = np.full(50, 2e-10)
    assert jitter.band_rms(frequency, phase_noise) == pytest.approx(flat_rms(-100), rel=1e-4)
    assert jitter.band_rms(frequency, phase_noise) == pytest.approx(jitter.rms_jitter(frequency, jitter.ssb(phase_noise)))
    with pytest.raises(MeasureError):
        jitter.band_rms(frequency, -phase_noise)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

class StubCorner:
    vdd = 1.8

    def includes(self, *levels):
        return '.include "header.spice"'


def test_frozen_deck_leaves_out_klu_and_senses_the_ring_node():
    nodes = jitter.running_nodes(pll.ONE_RING) + jitter.COMMON
    points = [{node: 0.1 * k for node in nodes} for k in range(3)]
    deck = jitter.frozen_deck(StubCorner(), 0.75, 1, pll.ONE_RING, points)
    assert "klu" not in deck.lower()
    assert deck.count("\nnoise v(sense) vcontrol ") == 3
    sensed = nodes.index(jitter.RING_NODE)
    assert f"\nvf{sensed} {jitter.RING_NODE} 0 dc" in deck
    assert f"\nhsense sense 0 vf{sensed} 1\n" in deck
    assert "vcontrol vctrl 0 dc 0.75 ac 1" in deck
    # rings 2 and 3 are held high by nodesets, ring 1 by its sources
    assert "v(xpll.xvco.x2.ring0)=1.8" in deck and "v(xpll.xvco.x1.ring0)=" not in deck.split(".nodeset")[1]


def test_kick_deck_kicks_only_when_asked():
    deck = jitter.kick_deck(StubCorner(), 0.75, 1, pll.THREE_RINGS, [], 0.0, 30e-9, [jitter.RING_NODE], "probe.txt")
    assert "ikick" not in deck
    deck = jitter.kick_deck(StubCorner(), 0.75, 1, pll.THREE_RINGS, [12e-9], 1e-15, 30e-9, [jitter.RING_NODE], "k.txt")
    assert f"ikick 0 {jitter.RING_NODE} pwl(" in deck
    assert "v_en2_3 en2_3 0 dc 1.8" in deck


def test_bias_points_follow_the_last_cycle():
    time = np.linspace(0, 10e-9, 10001)
    waves = {"a": (time, time / 10e-9)}
    points = jitter.bias_points(waves, ["a"], [6e-9, 8e-9], [0.0, math.pi])
    assert [point["a"] for point in points] == pytest.approx([0.6, 0.7])
    with pytest.raises(MeasureError):
        jitter.bias_points(waves, ["a"], [8e-9], [0.0])
