# =============================================================================
# test_pll.py   Codes, ports, timeline and lock point of the loop benches
# =============================================================================

import math
import re
from pathlib import Path

import pytest

from caudal import pll
from caudal.measure import MeasureError
from caudal.startup import NOMINAL_GAIN, gain_code, lock_point

ROOT = Path(__file__).resolve().parents[1]


def test_divider_code_covers_every_ratio():
    for ratio in range(16, 25):
        program, swallow = pll.divider_code(ratio)
        assert 4 * program + swallow == ratio
        assert 4 <= program <= 6 and 0 <= swallow <= 3
    assert pll.divider_code(20) == (5, 0)
    with pytest.raises(ValueError):
        pll.divider_code(25)
    with pytest.raises(ValueError):
        pll.divider_code(15)


def test_static_codes_bits():
    levels = pll.static_codes(20, 5, 22, (6, 1, 0), trim=11)
    assert [levels[f"n{k}"] for k in range(5)] == [0, 0, 1, 0, 1]
    assert [levels[f"gain{k}"] for k in range(5)] == [0, 1, 1, 0, 1]
    assert [levels[f"band{k}"] for k in range(3)] == [1, 0, 1]
    assert [levels[f"p{k}"] for k in range(3)] == [1, 0, 1]
    assert [levels[f"t{k}"] for k in range(5)] == [1, 1, 0, 1, 0]
    assert levels["en1_1"] == levels["en2_1"] == levels["en1_2"] == 1 and levels["en1_3"] == 0
    assert [levels[f"s1_{k}"] for k in range(3)] == [0, 1, 1]
    assert [levels[f"s2_{k}"] for k in range(3)] == [1, 0, 0]
    assert pll.static_codes(20, 0, 16, pll.ONE_RING)["t4"] == 1
    for segments in ((8, 0, 0), (-1, 0, 0)):
        with pytest.raises(ValueError):
            pll.static_codes(20, 0, 8, segments)
    for trim in (32, -1):
        with pytest.raises(ValueError):
            pll.static_codes(20, 0, 8, pll.ONE_RING, trim=trim)


def test_every_ring_count_has_the_same_drive():
    assert pll.drive(pll.ONE_RING) == pll.drive(pll.TWO_RINGS) == pll.drive(pll.THREE_RINGS) == 12
    assert pll.drive((1, 0, 0)) == 4 and pll.drive((4, 0, 0)) == 6 and pll.drive((2, 2, 0)) == 4


def test_static_codes_take_every_five_bit_gain():
    assert [pll.static_codes(20, 0, 16, pll.ONE_RING)[f"gain{k}"] for k in range(5)] == [0, 0, 0, 0, 1]
    assert [pll.static_codes(20, 0, 9, pll.ONE_RING)[f"gain{k}"] for k in range(5)] == [1, 0, 0, 1, 0]
    assert all(pll.static_codes(20, 0, 31, pll.ONE_RING)[f"gain{k}"] for k in range(5))
    for code in (32, -1):
        with pytest.raises(ValueError):
            pll.static_codes(20, 0, code, pll.ONE_RING)


# -----------------------------------------------------------------------------
# Gain code from the two-point Kvco
# -----------------------------------------------------------------------------

def test_gain_code_is_16_at_the_nominal_gain():
    assert gain_code(NOMINAL_GAIN) == 16
    assert gain_code(600e6) == 16


def test_gain_code_known_answers():
    assert gain_code(342e6) == 28
    assert gain_code(476e6) == 20
    assert gain_code(800e6) == 12


def test_gain_code_saturates_at_half_and_halves_at_twice_the_nominal():
    assert gain_code(NOMINAL_GAIN / 2) == 31
    assert gain_code(258e6) == 31
    assert gain_code(2 * NOMINAL_GAIN) == 8
    assert gain_code(20 * NOMINAL_GAIN) == 1


def test_gain_code_falls_as_kvco_rises():
    codes = [gain_code(kvco) for kvco in (320e6, 400e6, 500e6, 600e6, 900e6)]
    assert codes == sorted(codes, reverse=True)
    assert len(set(codes)) == len(codes)


def test_gain_code_rounds_halves_up_like_the_logic():
    # 16 x 600 / 768 is exactly 12.5
    assert gain_code(768e6) == 13
    assert gain_code(766e6) == 13
    assert gain_code(770e6) == 12


@pytest.mark.parametrize("kvco", [0.0, -300e6, math.nan, math.inf])
def test_gain_code_refuses_a_garbled_kvco(kvco):
    with pytest.raises(ValueError):
        gain_code(kvco)


# -----------------------------------------------------------------------------
# Port order of the pump and the whole IP
# -----------------------------------------------------------------------------

def subckt_ports(text, name):
    joined = re.sub(r"\n\+", " ", text)
    line = re.search(rf"^\.subckt {name} (.*)$", joined, re.M)
    assert line, f"no .subckt {name}"
    return line.group(1).split()


def test_whole_ip_ports_match_the_decks():
    ports = subckt_ports((ROOT / "spice/caudal_pll.spice").read_text(), "caudal_pll")
    assert ports == [*pll.PORTS[:-2], "VDD", "VSS"]
    pump = re.search(r"^xpump\s+(.*?)\s+charge_pump\s*$", (ROOT / "spice/caudal_pll.spice").read_text(), re.M)
    assert pump.group(1).split() == ["up", "dn", *pll.PUMP_CODES, "ib_cp", "vctrl", "VDD", "VSS"]


def test_pump_sheet_pins_follow_the_deck_order():
    sheet = (ROOT / "xschem/charge_pump.sch").read_text()
    pins = re.findall(r"^C \{i?o?pin\.sym\} \S+ \S+ \S+ \S+ \{name=\S+ lab=(\S+)\}", sheet, re.M)
    assert pins == ["up", "dn", *pll.PUMP_CODES, "ibias", "vctrl", "VDD", "VSS"]


def test_timeline_follows_the_plan():
    timeline = pll.Timeline(first_ref=40e-9)
    assert timeline.edge(1) == pytest.approx(40e-9)
    assert timeline.en1 - timeline.edge(20) == pytest.approx(1e-9)
    assert timeline.en2 - timeline.en1 == pytest.approx(pll.REF_PERIOD)
    assert timeline.drive - timeline.en2 == pytest.approx(2 * pll.REF_PERIOD)
    assert 1.05e-6 < timeline.stop_time < 1.1e-6
    assert timeline.stop_time > timeline.edge(33)
    start, stop = timeline.window(10, 19)
    assert start < timeline.edge(10) < timeline.edge(19) < stop < timeline.en1


def test_timeline_started_in_lock_keeps_the_edges():
    whole = pll.Timeline(first_ref=40e-9)
    split = pll.Timeline(first_ref=whole.edge(10), first=10)
    assert split.edge(10) == pytest.approx(whole.edge(10))
    assert split.en1 == pytest.approx(whole.en1)
    assert split.drive == pytest.approx(whole.drive)
    assert split.stop_time == pytest.approx(whole.stop_time)
    with pytest.raises(ValueError):
        pll.Timeline(first_ref=10e-9)
    with pytest.raises(ValueError):
        pll.Timeline(first_ref=40e-9, en1=22, en2=21)


def test_drive_step_goes_from_one_ring_to_three():
    changes = pll.drive_step()
    rises = sorted(name for name, level in changes.items() if level)
    falls = sorted(name for name, level in changes.items() if not level)
    assert rises == ["s2_0", "s3_0"]
    assert falls == ["s1_1", "s1_2"]
    assert pll.drive_step((1, 1, 1), (7, 0, 0)) == {name: 1 - level for name, level in changes.items()}
    assert pll.drive_step(pll.ONE_RING, pll.TWO_RINGS) == {"s1_2": 0, "s2_2": 1}


# -----------------------------------------------------------------------------
# Secant on the control voltage
# -----------------------------------------------------------------------------

def curved(voltage):
    """A tuning curve that bends, 625 MHz at 0.955 V."""
    return 300e6 + 400e6 * voltage - 1e8 * (voltage - 0.2) ** 2, None


def steep(voltage):
    """Exponential tuning that flattens as the current rises.

    417 MHz/V at the 0.56 V lock, and a chord of 133 MHz/V over 0.71 to 1.01 V, as band 1 at ss_hot.
    """
    return 625e6 + 417e6 / 4.0 * (1 - math.exp(-4.0 * (voltage - 0.56))), None


LIMITS = (0.5, 1.3)


class Counted:
    def __init__(self, curve):
        self.curve, self.voltages = curve, []

    def __call__(self, voltage):
        self.voltages.append(voltage)
        return self.curve(voltage)[0], len(self.voltages)


def parabola_start(curve, voltages):
    vlock, gain, _ = lock_point(voltages, [curve(v)[0] for v in voltages], reach=0.15)
    return min(max(vlock, LIMITS[0]), LIMITS[1]), gain


def test_lock_search_lands_on_a_steep_curve_from_its_parabola():
    # pair at 0.71 and 1.01 V, and the chord's lock clipped to 0.5 V
    start, gain = parabola_start(steep, [0.5, 0.71, 1.01])
    assert abs(start - 0.56) > 5e-3
    runs = Counted(steep)
    voltage, found, extra, points = pll.lock_search(runs, start, gain, 625e6, LIMITS)
    assert abs(found - 625e6) <= 5e-5 * 625e6
    assert voltage == pytest.approx(0.56, abs=2e-4)
    assert len(points) == len(runs.voltages) <= 6
    assert extra == runs.voltages.index(voltage) + 1
    assert points == [(v, steep(v)[0]) for v in runs.voltages]


def test_lock_search_lands_from_a_poor_start():
    # the two-point gain, a third of the gain at lock, and a start 60 mV high
    for start in (0.62, 0.53):
        runs = Counted(steep)
        _, found, _, points = pll.lock_search(runs, start, 133e6, 625e6, LIMITS)
        assert abs(found - 625e6) <= 5e-5 * 625e6
        assert len(points) <= 6
    runs = Counted(curved)
    voltage, _, _, points = pll.lock_search(runs, 0.7, 350e6, 625e6, LIMITS)
    assert voltage == pytest.approx(0.9550, abs=2e-4)
    assert len(points) <= 6


def test_lock_search_keeps_its_bracket():
    runs = Counted(steep)
    pll.lock_search(runs, 0.53, 133e6, 625e6, LIMITS, tolerance=1e-9, runs=12)
    below, above = LIMITS
    for voltage in runs.voltages:
        if below < 0.56 < above:
            assert below < voltage < above or voltage in LIMITS
        if steep(voltage)[0] < 625e6:
            below = max(below, voltage)
        else:
            above = min(above, voltage)


def test_lock_search_bisects_a_stalled_bracket():
    # a kink at the lock: 20 MHz/V below it, 2 GHz/V above
    runs = Counted(lambda v: (625e6 + (2e9 if v > 0.56 else 20e6) * (v - 0.56), None))
    with pytest.raises(MeasureError, match="5 open runs end"):
        pll.lock_search(runs, 0.7, 60e6, 625e6, LIMITS, runs=5)
    high, low, *steps = runs.voltages
    assert low == LIMITS[0]
    assert all(low < v < 0.56 for v in steps[:2])
    assert steps[2] == pytest.approx((steps[1] + high) / 2)


def test_lock_search_accepts_only_inside_the_tolerance():
    # a landing first run is kept, and one run 2 mV above gives the gain
    runs = Counted(lambda v: (625e6 * (1 + 4e-5) + 300e6 * (v - 0.8), None))
    voltage, _, extra, points = pll.lock_search(runs, 0.8, 300e6, 625e6, LIMITS)
    assert voltage == 0.8 and extra == 1
    assert runs.voltages == pytest.approx([0.8, 0.802])
    runs = Counted(lambda v: (625e6 * (1 + 6e-5) + 300e6 * (v - 0.8), None))
    voltage, found, _, _ = pll.lock_search(runs, 0.8, 300e6, 625e6, LIMITS)
    assert voltage < 0.8 and abs(found - 625e6) <= 5e-5 * 625e6


def test_lock_search_refuses_a_flat_or_falling_curve():
    with pytest.raises(MeasureError, match="does not rise"):
        pll.lock_search(lambda v: (900e6 - 300e6 * v, None), 0.8, 300e6, 625e6, LIMITS)
    with pytest.raises(MeasureError, match="does not rise"):
        pll.lock_search(lambda v: (600e6, None), 0.8, 300e6, 625e6, LIMITS)
    with pytest.raises(ValueError):
        pll.lock_search(curved, 0.8, 0.0, 625e6, LIMITS)


def test_lock_search_refuses_a_target_outside_the_control_range():
    for target, side in ((900e6, "above"), (300e6, "below")):
        runs = Counted(curved)
        with pytest.raises(MeasureError, match=f"lies {side} the control range"):
            pll.lock_search(runs, 0.9, 350e6, target, LIMITS)
        assert len(runs.voltages) <= 6
    with pytest.raises(ValueError):
        pll.lock_search(curved, 1.4, 350e6, 625e6, LIMITS)


def test_lock_search_stops_when_runs_are_spent():
    with pytest.raises(MeasureError, match="2 open runs end"):
        pll.lock_search(Counted(steep), 0.62, 133e6, 625e6, LIMITS, runs=2)
    with pytest.raises(MeasureError, match="6 open runs end"):
        pll.lock_search(Counted(steep), 0.62, 133e6, 625e6, LIMITS, tolerance=1e-12)
    # a landing sixth run leaves no run for the gain
    with pytest.raises(MeasureError, match="no second run"):
        pll.lock_search(Counted(lambda v: (625e6 + 300e6 * (v - 0.8), None)), 0.8, 300e6, 625e6, LIMITS, runs=1)


def test_nearest_gain_takes_the_two_runs_nearest_the_lock():
    points = [(0.50, 580e6), (0.58, 630e6), (0.561, 625.0e6), (0.55, 618e6)]
    # the run 11 mV below is nearer than the one 19 mV above
    assert pll.nearest_gain(points, 0.561) == pytest.approx(7e6 / 0.011)
    assert pll.nearest_gain(points[::-1], 0.561) == pytest.approx(7e6 / 0.011)
    points = [(0.50, 580e6), (0.57, 629e6), (0.561, 625.0e6), (0.55, 618e6)]
    assert pll.nearest_gain(points, 0.561) == pytest.approx(4e6 / 0.009)
    assert pll.nearest_gain(points[::-1], 0.561) == pytest.approx(4e6 / 0.009)
    # a run within 2 mV of the lock is passed over
    points = [(0.5605, 624.8e6), (0.561, 625.0e6), (0.58, 630e6)]
    assert pll.nearest_gain(points, 0.561) == pytest.approx(5e6 / 0.019)


def test_nearest_gain_refuses_bad_runs():
    with pytest.raises(MeasureError):
        pll.nearest_gain([(0.56, 625e6)], 0.56)
    with pytest.raises(MeasureError):
        pll.nearest_gain([(0.56, 625e6), (0.561, 625.4e6)], 0.56)
    with pytest.raises(MeasureError):
        pll.nearest_gain([(0.56, 625e6), (0.58, float("nan"))], 0.56)


def test_pwl_levels_toggle():
    text = pll.pwl(1.8, 0.0, [1e-9, 2e-9], slew=1e-10)
    values = [float(word) for word in text[4:-1].split()]
    assert values[1::2] == [0.0, 0.0, 1.8, 1.8, 0.0]


# -----------------------------------------------------------------------------
# Lock point from ring points
# -----------------------------------------------------------------------------

def tuning(v):
    return 625e6 + 238e6 * (v - 0.75) - 220e6 * (v - 0.75) ** 2


def test_lock_point_from_a_parabola():
    voltages = [0.70, 0.75, 1.05]
    vlock, kvco, curvature = lock_point(voltages, [tuning(v) for v in voltages])
    assert vlock == pytest.approx(0.75, abs=1e-9)
    assert kvco == pytest.approx(238e6, rel=1e-6)
    assert curvature == pytest.approx(-220e6, rel=1e-6)


def test_lock_point_chord_bent_by_curvature():
    voltages = [0.67, 0.77]
    vlock, kvco, _ = lock_point(voltages, [tuning(v) for v in voltages], curvature=-220e6)
    assert vlock == pytest.approx(0.75, abs=1e-9)
    assert kvco == pytest.approx(238e6, rel=1e-6)
    # a plain chord is off by the bend
    _, chord, _ = lock_point(voltages, [tuning(v) for v in voltages])
    assert chord == pytest.approx(238e6 + 220e6 * 0.06, rel=1e-6)


def test_lock_point_target_moves_the_voltage():
    voltages = [0.70, 0.80]
    vlock, _, _ = lock_point(voltages, [tuning(v) for v in voltages], target=tuning(0.78), curvature=-220e6)
    assert vlock == pytest.approx(0.78, abs=1e-9)


def test_lock_point_refuses_bad_points():
    with pytest.raises(MeasureError):
        lock_point([0.7, 0.8], [630e6, 620e6])
    with pytest.raises(MeasureError):
        lock_point([0.7, 0.8], [700e6, 710e6])
    with pytest.raises(MeasureError):
        lock_point([0.7, 0.7], [620e6, 630e6])
    with pytest.raises(MeasureError):
        lock_point([0.7], [620e6])
    with pytest.raises(MeasureError):
        lock_point([0.7, 0.8], [620e6, float("nan")])


# -----------------------------------------------------------------------------
# Stepped sweeps
# -----------------------------------------------------------------------------

class SweepCorner:
    vdd = 1.8

    def includes(self, *levels):
        return "* includes"


def source_line(deck, name):
    return next(line for line in deck.splitlines() if line.startswith(f"v_{name} "))


def test_sweep_steps_each_band_bit_at_its_own_edges():
    deck, windows = pll.sweep_deck(SweepCorner(), 0.9, pll.ONE_RING, [("band", code) for code in (0, 1, 2, 4)])
    first = pll.STOP_RELEASE + pll.RING_SETTLE - pll.SETTLE
    assert windows[0] == pytest.approx((pll.STOP_RELEASE + pll.RING_SETTLE, first + pll.DWELL))
    assert windows[3][1] == pytest.approx(first + 4 * pll.DWELL)
    assert all(stop - start == pytest.approx(pll.DWELL - pll.SETTLE) for start, stop in windows)
    # bit 0 rises at the second step and falls at the third; bit 2 rises at the fourth only
    band0 = [float(value) for value in source_line(deck, "band0").split("(")[1].rstrip(")").split()]
    times, levels = band0[0::2], band0[1::2]
    assert levels[0] == 0 and max(levels) == pytest.approx(1.8)
    assert times[1] == pytest.approx(first + pll.DWELL) and times[3] == pytest.approx(first + 2 * pll.DWELL)
    band2 = source_line(deck, "band2")
    assert f"{first + 3 * pll.DWELL:.6g} 0" in band2 and f"{first + pll.DWELL:.6g}" not in band2
    # the trim holds its middle code and the tran covers every window
    assert source_line(deck, "t4").endswith("dc 1.8") and source_line(deck, "t0").endswith("dc 0")
    assert f"tran {pll.MAX_STEP:g} {first + 4 * pll.DWELL:.6g}" in deck


def test_sweep_steps_the_trim_and_refuses_mixed_kinds():
    deck, _ = pll.sweep_deck(SweepCorner(), 0.9, pll.THREE_RINGS, [("trim", 31), ("trim", 16)], band=3)
    assert "pwl(0 1.8" in source_line(deck, "t0") and "pwl(0 1.8" in source_line(deck, "t4")
    assert source_line(deck, "band0").endswith("dc 1.8") and source_line(deck, "band2").endswith("dc 0")
    with pytest.raises(ValueError):
        pll.sweep_deck(SweepCorner(), 0.9, pll.ONE_RING, [("band", 0), ("trim", 3)])
    with pytest.raises(ValueError):
        pll.sweep_deck(SweepCorner(), 0.9, pll.ONE_RING, [("gain", 3)])


def test_held_rings_start_in_their_static_state():
    held = pll.ring_held(1.8, pll.ONE_RING)
    assert "v(xpll.xvco.x1.ring0)=0 " in held and "v(xpll.xvco.x1.ring1)=1.8" in held
    assert "v(xpll.xvco.x1.ring2)=1.8" in held and "v(xpll.xvco.x2.ring0)=1.8" in held
    assert "v(xpll.xvco.x3.ring0)=0 " in pll.ring_held(1.8, pll.THREE_RINGS)


def test_loaded_vtoi_gives_each_output_a_ring_diode():
    lines = pll.loaded_vtoi("xvtoi", "vctrl", "ib_vtoi")
    assert lines[0] == "xvtoi vctrl ib_vtoi xvtoi_ring0 xvtoi_ring1 xvtoi_ring2 vdd_ip 0 vtoi"
    diodes = lines[1:]
    assert len(diodes) == 3
    for k, line in enumerate(diodes):
        node = f"xvtoi_ring{k}"
        assert line.startswith(f"xvtoi_diode{k} {node} {node} 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15")
    pins = re.findall(r"\{name=p\d+ lab=([^}]+)\}", (ROOT / "xschem/vtoi.sch").read_text())
    assert pins == ["vctrl", "ibias", "ibias_n2,ibias_n1,ibias_n0", "VDD", "VSS"]


# -----------------------------------------------------------------------------
# Ring bench points with a trim code
# -----------------------------------------------------------------------------

class Typical:
    vdd = 1.8

    def includes(self, *levels):
        return "* models and levels"


def trim_levels(deck, point):
    """Trim pin levels (0 or 1) set for one point of a ring deck, from its alter lines."""
    blocks = deck.split("destroy all")
    found = dict(re.findall(r"alter v_(t\d) dc=(\S+)", blocks[point]))
    return sum((float(found[f"t{k}"]) > 0.9) << k for k in range(5))


def test_ring_point_takes_its_trim_code():
    deck = pll.ring_deck(Typical(), [(0.9, 4, pll.TWO_RINGS, 5), (0.9, 4, pll.THREE_RINGS, 26),
                                     (0.9, 4, pll.ONE_RING)])
    assert [trim_levels(deck, point) for point in range(3)] == [5, 26, pll.TRIM_MIDDLE]


def test_ring_point_refuses_a_trim_code_out_of_range():
    with pytest.raises(ValueError):
        pll.ring_deck(Typical(), [(0.9, 4, pll.TWO_RINGS, 32)])
