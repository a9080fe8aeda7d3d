# =============================================================================
# rings.py   Band search and oscillator gain on ring points
# =============================================================================

import numpy as np

from caudal import measure, pll
from caudal.bands import pick_band

TARGET = 625e6
RATIO = 20
NOMINAL_GAIN = 300e6
RING_STOP = 28e-9


def gain_code(kvco):
    """Pump gain code that holds code x Kvco at the nominal loop gain."""
    return int(np.clip(round(8 * NOMINAL_GAIN / kvco), 1, 15))


# -----------------------------------------------------------------------------
# Band search
# -----------------------------------------------------------------------------

def find_band(corner, folder):
    """Binary search over the eight band codes at VDD/2, as the start-up logic does; code 7 is the slowest.

    The slowest band that reaches the target at VDD/2 is kept, so the loop locks at or below
    mid-range, where the gain is highest; with none, the fastest band.
    """
    middle = corner.vdd / 2
    low, high = 0, 7
    seen = {}
    while low <= high:
        band = (low + high) // 2
        (found, _), = pll.ring_points(corner, [(middle, band, pll.ONE_RING)], folder / f"band{band}", "band",
                                      stop_time=RING_STOP)
        seen[band] = found
        if found > TARGET:
            low = band + 1
        else:
            high = band - 1
    return pick_band(seen, TARGET), seen


# -----------------------------------------------------------------------------
# Oscillator gain
# -----------------------------------------------------------------------------

def two_point_gain(corner, folder, band):
    """Frequency at VDD/2 - 0.15 V and + 0.15 V; the lock voltage by interpolation and the gain there."""
    voltages = [corner.vdd / 2 - 0.15, corner.vdd / 2 + 0.15]
    found = [f for f, _ in pll.ring_points(corner, [(v, band, pll.ONE_RING) for v in voltages], folder / "gain",
                                           "gain", stop_time=RING_STOP)]
    gain = (found[1] - found[0]) / (voltages[1] - voltages[0])
    if gain <= 0:
        raise measure.MeasureError(f"band {band}: frequency does not rise with control voltage")
    guess = voltages[0] + (TARGET - found[0]) / gain
    if not 0.5 <= guess <= corner.vdd - 0.5:
        raise measure.MeasureError(f"band {band} needs {guess:.3f} V for {TARGET / 1e6:g} MHz, outside the control range")
    return guess, gain, found


def lock_span(vdd, middle_frequency, least=0.1, most=0.3):
    """Second control voltage for a gain reading that spans the lock point from VDD/2.

    The lock voltage is placed mid-span at the nominal gain, and the span is held between least and most.
    """
    middle = vdd / 2
    span = np.clip(2 * abs(TARGET - middle_frequency) / NOMINAL_GAIN, least, most)
    other = middle + span if middle_frequency < TARGET else middle - span
    return float(np.clip(other, 0.5, vdd - 0.5))


def lock_gain(middle, middle_frequency, other, other_frequency, vdd):
    """Lock voltage by interpolation between two ring points, and the gain (Hz/V) between them."""
    if other == middle:
        raise measure.MeasureError("the two gain points lie at one control voltage")
    gain = (other_frequency - middle_frequency) / (other - middle)
    if gain <= 0:
        raise measure.MeasureError("frequency does not rise with control voltage near lock")
    vlock = middle + (TARGET - middle_frequency) / gain
    if not 0.5 <= vlock <= vdd - 0.5:
        raise measure.MeasureError(f"lock needs {vlock:.3f} V, outside the control range")
    return vlock, gain


def gain_at_lock(corner, folder, band, middle_frequency):
    """One ring point beyond the lock voltage; with the band-search reading at VDD/2 it gives vlock and Kvco."""
    middle = corner.vdd / 2
    other = lock_span(corner.vdd, middle_frequency)
    (found, _), = pll.ring_points(corner, [(other, band, pll.ONE_RING)], folder / "lock_gain", "lock_gain",
                                  stop_time=RING_STOP)
    vlock, gain = lock_gain(middle, middle_frequency, other, found, corner.vdd)
    return vlock, gain, (other, found)
