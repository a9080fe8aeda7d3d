# =============================================================================
# startup.py   Band search and two-point gain on ring points
# =============================================================================

import math

import numpy as np

from caudal import measure, pll
from caudal.bands import pick_band

TARGET = 625e6
RATIO = 20
NOMINAL_GAIN = 600e6
RING_STOP = 36e-9


def gain_code(kvco):
    """Pump gain code that holds code x Kvco at the nominal loop gain; code 16 at NOMINAL_GAIN (Hz/V)."""
    if not np.isfinite(kvco) or kvco <= 0:
        raise ValueError(f"no gain code for a Kvco of {kvco} Hz/V")
    # halves round up, as in the logic's search
    code = math.floor(pll.NOMINAL_CODE * NOMINAL_GAIN / kvco + 0.5)
    return int(np.clip(code, 1, 2 ** len(pll.GAIN_PINS) - 1))


def search_voltage(vdd):
    """Control voltage of the band search, the high preset (about 7/12 of VDD)."""
    return vdd / 2 + 0.15


def find_band(corner, folder, target=TARGET):
    """Binary search over the eight band codes at the high preset, VDD/2 + 0.15 V; code 7 is the slowest.

    The slowest band that reaches the target there is kept, so the loop locks between that voltage
    and one band step below it, inside the control range even where a band's gain is low; with
    none, the fastest band.
    """
    probe = search_voltage(corner.vdd)
    low, high = 0, 7
    seen = {}
    while low <= high:
        band = (low + high) // 2
        (found, _), = pll.ring_points(corner, [(probe, band, pll.ONE_RING)], folder / f"band{band}", "band",
                                      stop_time=RING_STOP)
        seen[band] = found
        if found > target:
            low = band + 1
        else:
            high = band - 1
    return pick_band(seen, target), seen


def two_point_gain(corner, folder, band, target=TARGET):
    """Frequency at VDD/2 - 0.15 V and + 0.15 V; the lock voltage by interpolation and the gain there."""
    voltages = [corner.vdd / 2 - 0.15, corner.vdd / 2 + 0.15]
    found = [f for f, _ in pll.ring_points(corner, [(v, band, pll.ONE_RING) for v in voltages], folder / "gain",
                                           "gain", stop_time=RING_STOP)]
    gain = (found[1] - found[0]) / (voltages[1] - voltages[0])
    if gain <= 0:
        raise measure.MeasureError(f"band {band}: frequency does not rise with control voltage")
    # The gain falls as the current rises, so a chord from these points overshoots a lock below
    # them; the guess is held inside the control range, and the runs that follow find the lock.
    guess = float(np.clip(voltages[0] + (target - found[0]) / gain, 0.5, corner.vdd - 0.5))
    return guess, gain, found


def lock_point(voltages, frequencies, target=TARGET, curvature=None, reach=0.05):
    """Lock voltage and the gain there, from ring points near lock.

    Three points give a parabola; two give a chord, bent by curvature (Hz/V^2) when it is given.
    The lock voltage may lie at most reach (V) outside the points. The result is (vlock, Kvco, curvature).
    """
    voltages, frequencies = np.asarray(voltages, float), np.asarray(frequencies, float)
    if voltages.shape != frequencies.shape or voltages.size not in (2, 3) or not np.all(np.isfinite(voltages)) \
            or not np.all(np.isfinite(frequencies)) or np.unique(voltages).size != voltages.size:
        raise measure.MeasureError("a lock point needs two or three distinct finite ring points")
    if voltages.size == 3:
        c, b, a = np.polyfit(voltages, frequencies, 2)
    else:
        c = 0.0 if curvature is None else curvature
        b, a = np.polyfit(voltages, frequencies - c * voltages ** 2, 1)
    roots = np.roots([c, b, a - target]) if c else np.array([(target - a) / b])
    roots = roots[np.isreal(roots)].real
    slopes = b + 2 * c * roots
    usable = (slopes > 0) & (roots >= voltages.min() - reach) & (roots <= voltages.max() + reach)
    if not np.any(usable):
        raise measure.MeasureError(f"no rising lock point for {target / 1e6:g} MHz within {reach:g} V of "
                                   f"{voltages.min():.3f} to {voltages.max():.3f} V")
    index = np.argmin(np.abs(roots - np.mean(voltages)) + np.where(usable, 0, np.inf))
    return float(roots[index]), float(slopes[index]), float(c)


def one_ring_lock(corner, folder, band, found, reach=0.03):
    """One-ring lock from the two-point pair (found, at VDD/2 -+ 0.15 V) and one ring point of its own.

    The extra point sits at the chord's lock when that lies outside the pair, held inside the control
    range, and at VDD/2 otherwise. The result is (vlock, Kvco, curvature) from the parabola through the
    three points.
    """
    middle = corner.vdd / 2
    pair = [middle - 0.15, middle + 0.15]
    chord, _, _ = lock_point(pair, found, reach=corner.vdd)
    inside = pair[0] - reach <= chord <= pair[1] + reach
    extra = middle if inside else float(np.clip(chord, 0.5, corner.vdd - 0.5))
    (extra_found, _), = pll.ring_points(corner, [(extra, band, pll.ONE_RING)], folder / "lock1", "lock",
                                        stop_time=RING_STOP)
    order = np.argsort([extra, *pair])
    voltages = np.asarray([extra, *pair])[order]
    frequencies = np.asarray([extra_found, *found])[order]
    return lock_point(voltages, frequencies, reach=reach)
