# =============================================================================
# measure.py   Edge, phase and power measurements on waveforms
# =============================================================================

import math

import numpy as np


class MeasureError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Waveform input
# -----------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {name: (time, value)}; names in the order written."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: unreadable waveform file: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, expected {2 * len(names)} columns")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds values that are not finite")
    return {name: checked(table[:, 2 * k], table[:, 2 * k + 1], name) for k, name in enumerate(names)}


def checked(time, value, name="waveform"):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError(f"{name}: time and value must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError(f"{name}: holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{name}: time runs backwards")
    return time, value


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------

def crossings(time, value, level, edge="rise"):
    """Times at which the waveform crosses level, by linear interpolation."""
    time, value = checked(time, value)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges, start=None, stop=None):
    """Mean frequency from edges of one kind between start and stop."""
    edges = np.asarray(edges, float)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} edges in the window, too few for a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def halves(edges, start, stop):
    """Mean frequencies (first, second) of the two halves of the window."""
    middle = (start + stop) / 2
    return frequency(edges, start, middle), frequency(edges, middle, stop)


def settled_frequency(edges, start, stop, tolerance=5e-4):
    """Mean frequency over the window, refused unless its two halves agree within tolerance (a fraction)."""
    first, second = halves(edges, start, stop)
    whole = frequency(edges, start, stop)
    if abs(second - first) > tolerance * whole:
        raise MeasureError(f"frequency still moving: {first / 1e6:.4f} MHz then {second / 1e6:.4f} MHz "
                           f"in the halves of {start * 1e9:g} to {stop * 1e9:g} ns")
    return whole


# -----------------------------------------------------------------------------
# Phase against the reference
# -----------------------------------------------------------------------------

def phase_errors(reference, feedback, start, stop):
    """For each reference edge in [start, stop), the nearest feedback edge minus it.

    Positive means the feedback edge comes late.
    """
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    chosen = reference[(reference >= start) & (reference < stop)]
    if chosen.size == 0:
        raise MeasureError(f"no reference edge between {start:g} and {stop:g} s")
    if feedback.size == 0:
        raise MeasureError("no feedback edge at all")
    errors = []
    for edge in chosen:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        errors.append(nearest - edge)
    return np.array(errors)


def lock_error(reference, feedback, start, stop, cycles=None):
    """Largest |feedback - reference| over the reference edges in the window."""
    errors = phase_errors(reference, feedback, start, stop)
    if cycles is not None and errors.size < cycles:
        raise MeasureError(f"{errors.size} reference edges in the lock window, {cycles} needed")
    return float(np.max(np.abs(errors)))


def output_phase(reference, output, period, start, stop):
    """Time from each reference edge in the window to the output edge nearest it, within +-period/2."""
    offsets = phase_errors(reference, output, start, stop)
    if np.any(np.abs(offsets) > period / 2 * 1.001):
        raise MeasureError("an output edge is missing near a reference edge")
    return offsets


def join_step(reference, output, feedback, period, baseline, after):
    """Largest movement of the output phase against the reference from its mean over the baseline window.

    The output repeats every period, so whole periods are taken from the feedback edges, which
    move with it and repeat only once a reference period. baseline and after are (start, stop) times.
    """
    reference_period = np.median(np.diff(np.asarray(reference, float)))
    before = output_phase(reference, output, period, *baseline)
    later = output_phase(reference, output, period, *after)
    coarse_before = phase_errors(reference, feedback, *baseline)
    coarse_later = phase_errors(reference, feedback, *after)
    if np.any(np.abs(np.append(coarse_before, coarse_later)) > reference_period / 2 * 0.999):
        raise MeasureError("the feedback slipped by half a reference period or more")
    fine = later - np.mean(before)
    coarse = coarse_later - np.mean(coarse_before)
    moved = fine + period * np.round((coarse - fine) / period)
    return float(np.max(np.abs(moved)))


# -----------------------------------------------------------------------------
# Supply power
# -----------------------------------------------------------------------------

def average_power(time, current, volts, start, stop):
    """Mean supply power between start and stop; current is drawn from the supply (positive)."""
    time, current = checked(time, current, "supply current")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"power window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    if not math.isfinite(volts) or volts <= 0:
        raise MeasureError(f"supply of {volts} V")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    drawn = np.interp(grid, time, current)
    return float(volts * np.trapezoid(drawn, grid) / (stop - start))


# -----------------------------------------------------------------------------
# Divider count and correction sign
# -----------------------------------------------------------------------------

def edges_between(gates, edges):
    """Number of edges in each interval between consecutive gate edges."""
    gates, edges = np.asarray(gates, float), np.asarray(edges, float)
    if gates.size < 2:
        raise MeasureError(f"{gates.size} gate edges, two or more needed")
    return np.array([np.count_nonzero((edges >= start) & (edges < stop)) for start, stop in zip(gates[:-1], gates[1:])])


def count_error(gates, edges, ratio, start, stop, least=10):
    """Largest difference from ratio of the edges counted in each gate period that starts in the window."""
    gates = np.asarray(gates, float)
    inside = np.nonzero((gates >= start) & (gates < stop))[0]
    if inside.size == 0 or inside[-1] + 1 >= gates.size:
        raise MeasureError("no whole gate period starts in the window")
    chosen = gates[inside[0]:inside[-1] + 2]
    if chosen.size - 1 < least:
        raise MeasureError(f"{chosen.size - 1} gate periods in the window, {least} needed")
    return int(np.max(np.abs(edges_between(chosen, edges) - ratio)))


def charge_steps(time, vctrl, vz, instants, ratio):
    """Net charge into the filter between consecutive instants, in units of C2 volts.

    The filter is C2 on vctrl and C1 on vz behind R, so the stored charge is
    C2 (vctrl + ratio vz) with ratio = C1 / C2.
    """
    time, vctrl = checked(time, vctrl, "vctrl")
    _, vz = checked(time, vz, "vz")
    instants = np.asarray(instants, float)
    if instants.size < 2 or instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError("charge instants lie outside the run")
    stored = np.interp(instants, time, vctrl) + ratio * np.interp(instants, time, vz)
    return np.diff(stored)


def wrong_corrections(errors, charges, threshold, least=4):
    """Cycles whose phase error exceeds threshold but whose net filter charge has the other sign.

    A late FB edge (positive error) must add charge. At least least cycles must be judged.
    """
    errors, charges = np.asarray(errors, float), np.asarray(charges, float)
    if errors.shape != charges.shape or errors.size == 0:
        raise MeasureError("phase errors and charge steps must pair up")
    judged = np.abs(errors) > threshold
    if np.count_nonzero(judged) < least:
        raise MeasureError(f"{np.count_nonzero(judged)} cycles with an error over {threshold * 1e12:g} ps, {least} needed")
    return int(np.count_nonzero(judged & (np.sign(errors) != np.sign(charges))))


# -----------------------------------------------------------------------------
# Phase spacing
# -----------------------------------------------------------------------------

def spacing_error(phases, start, stop):
    """Largest deviation of adjacent rising edges from T/16, over the window; phases in order 0..15."""
    if len(phases) < 2:
        raise MeasureError("fewer than two phases")
    period = 1 / frequency(phases[0], start, stop)
    count = len(phases)
    worst = 0.0
    for index in range(count):
        here = np.asarray(phases[index], float)
        there = np.asarray(phases[(index + 1) % count], float)
        here = here[(here >= start) & (here < stop - period)]
        if here.size == 0:
            raise MeasureError(f"phase {index} has no edge in the window")
        for edge in here:
            later = there[there > edge]
            if later.size == 0:
                raise MeasureError(f"phase {(index + 1) % count} has no edge after {edge:g} s")
            worst = max(worst, abs(later[0] - edge - period / count))
    return worst


# -----------------------------------------------------------------------------
# Phase-step response against the model
# -----------------------------------------------------------------------------

def step_features(errors, period, tail=10, least_overshoot=0.02):
    """First zero-crossing time and first overshoot of a phase-step error sequence.

    errors holds FB - REF at consecutive REF edges, the first being the start, and must run
    until the loop has settled: the offset is the mean of the last tail values. The crossing time is counted from the first edge and
    interpolated between edges; the overshoot is the largest excursion past zero before the
    error turns back, as a fraction of the start error. Both must fall before the tail.
    """
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or errors.size < tail + 4 or not np.all(np.isfinite(errors)):
        raise MeasureError(f"a step response needs {tail + 4} finite errors or more")
    if not math.isfinite(period) or period <= 0:
        raise MeasureError(f"REF period of {period} s")
    settled = errors - np.mean(errors[-tail:])
    start = settled[0]
    if start == 0:
        raise MeasureError("the step response starts at its settled value")
    relative = settled / start
    end = errors.size - tail

    after = np.nonzero(relative[1:] <= 0)[0]
    if after.size == 0 or after[0] + 1 >= end:
        raise MeasureError("the step response does not cross its settled value before the tail")
    k = after[0] + 1
    crossing = (k - 1 + relative[k - 1] / (relative[k - 1] - relative[k])) * period

    peak = k
    while peak + 1 < errors.size and relative[peak + 1] < relative[peak]:
        peak += 1
    overshoot = -relative[peak]
    if peak + 1 >= end or overshoot < least_overshoot:
        raise MeasureError("the step response shows no overshoot before the tail")
    return crossing, overshoot


def step_error(transistor, model, period, tail=10):
    """Model against transistor phase-step response, in percent: the larger of the relative
    errors of the first zero-crossing time and of the first overshoot."""
    transistor, model = np.asarray(transistor, float), np.asarray(model, float)
    if transistor.shape != model.shape:
        raise MeasureError(f"{transistor.size} transistor and {model.size} model errors do not pair up")
    crossing, overshoot = step_features(transistor, period, tail)
    model_crossing, model_overshoot = step_features(model, period, tail)
    return 100 * max(abs(model_crossing - crossing) / crossing, abs(model_overshoot - overshoot) / overshoot)
