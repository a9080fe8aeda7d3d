# =============================================================================
# rings.py   Oscillator gain at lock from two ring points
# =============================================================================

import numpy as np

from caudal import measure, pll
from caudal.startup import NOMINAL_GAIN, RING_STOP, TARGET, search_voltage


def lock_span(vdd, middle_frequency, least=0.1, most=0.3, middle=None):
    """Second control voltage for a gain reading that spans the lock point from middle (VDD/2 by default).

    The lock voltage is placed mid-span at the nominal gain, and the span is held between least and most.
    """
    middle = vdd / 2 if middle is None else middle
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
    """One ring point beyond the lock voltage; with the band-search reading it gives vlock and Kvco."""
    middle = search_voltage(corner.vdd)
    other = lock_span(corner.vdd, middle_frequency, middle=middle)
    (found, _), = pll.ring_points(corner, [(other, band, pll.ONE_RING)], folder / "lock_gain", "lock_gain",
                                  stop_time=RING_STOP)
    vlock, gain = lock_gain(middle, middle_frequency, other, found, corner.vdd)
    return vlock, gain, (other, found)
