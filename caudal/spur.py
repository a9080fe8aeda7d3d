# =============================================================================
# spur.py   Reference spur from the control-voltage ripple
# =============================================================================

import math

import numpy as np

from caudal import measure
from caudal.measure import MeasureError

POINTS = 1024
# a window may miss a whole number of cycles by this fraction of one cycle
WHOLE = 1e-3
AGREEMENT = 0.02


# -----------------------------------------------------------------------------
# Ripple fundamental
# -----------------------------------------------------------------------------

def fundamental(time, value, frequency, start, stop, points=POINTS):
    """Amplitude (V) of the component at frequency over [start, stop), a whole number of its cycles.

    A straight-line drift is taken out first, fitted to the means of the cycles, because a ramp
    across the window has a component at every bin.
    """
    time, value = measure.checked(time, value, "ripple")
    if not (math.isfinite(frequency) and frequency > 0):
        raise MeasureError(f"ripple frequency of {frequency} Hz")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"ripple window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    cycles = (stop - start) * frequency
    count = round(cycles)
    if abs(cycles - count) > WHOLE:
        raise MeasureError(f"ripple window holds {cycles:.4f} cycles, not a whole number")
    if count < 2:
        raise MeasureError(f"ripple window holds {count} cycle, two or more needed")

    # resample uniformly, one row a cycle
    steps = np.arange(count * points)
    grid = start + steps / (points * frequency)
    samples = np.interp(grid, time, value).reshape(count, points)

    # drift from the cycle means
    slope = np.polyfit(np.arange(count), samples.mean(axis=1), 1)[0]
    samples = samples.ravel() - slope * steps / points

    phasor = 2 * np.mean(samples * np.exp(-2j * np.pi * steps / points))
    return float(abs(phasor))


def spur_dbc(kvco, amplitude, frequency):
    """Sideband of narrowband FM: a ripple of amplitude (V) at frequency on a gain of kvco (Hz/V)."""
    if not (kvco > 0 and frequency > 0):
        raise MeasureError(f"gain {kvco} Hz/V and frequency {frequency} Hz must be positive")
    if not amplitude > 0:
        raise MeasureError(f"ripple of {amplitude} V has no sideband")
    return 20 * math.log10(kvco * amplitude / (2 * frequency))


# -----------------------------------------------------------------------------
# Settled ripple over the last REF cycles of a run
# -----------------------------------------------------------------------------

def settled_ripple(time, value, references, frequency, group=4, tolerance=AGREEMENT):
    """Fundamental over the last two groups of whole REF cycles, refused unless the groups agree.

    references are the REF edges of the run. Returns the amplitude over both groups and over
    each group (V).
    """
    references = np.asarray(references, float)
    inside = references[references <= time[-1]]
    if inside.size < 2 * group + 1:
        raise MeasureError(f"{max(inside.size - 1, 0)} whole REF cycles in the run, {2 * group} needed")
    edges = inside[-(2 * group + 1):]
    first = fundamental(time, value, frequency, edges[0], edges[group])
    second = fundamental(time, value, frequency, edges[group], edges[-1])
    if abs(second - first) > tolerance * max(first, second):
        raise MeasureError(f"ripple still changing: {first * 1e6:.2f} uV then {second * 1e6:.2f} uV "
                           f"over successive groups of {group} REF cycles")
    return fundamental(time, value, frequency, edges[0], edges[-1]), first, second


def read_run(path, vdd):
    """REF edges and the vctrl waveform of a settling run."""
    waves = measure.read_wrdata(path, ["ref", "fb", "vctrl", "vz"])
    references = measure.crossings(*waves["ref"], vdd / 2)
    if references.size == 0:
        raise MeasureError(f"{path}: REF never rises")
    return references, waves["vctrl"]
