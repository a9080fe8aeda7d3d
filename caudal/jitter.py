# =============================================================================
# jitter.py   Random jitter estimate from the ISF and .noise
# =============================================================================

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from caudal import measure, pll, spice
from model import loop_params

TARGET    = 625e6
BAND      = (10e3, 15e6)
BOLTZMANN = 1.380649e-23

# REF buffer and divider are not measured, so their budget share is added as it stands
REFERENCE_ALLOWANCE = 3e-12

# Pump on-time in lock, taken as the PFD reset delay. Gating by this duty d passes d of
# the white noise, which aliases down from every REF harmonic, but only d^2 of the flicker.
PUMP_ON_TIME  = 300e-12
PUMP_WHITE_AT = 100e6

# -----------------------------------------------------------------------------
# Kicks
# -----------------------------------------------------------------------------

KICK_CHARGE       = 1e-15
KICK_WIDTH        = 10e-12
KICK_EDGE         = 1e-12
KICK_COUNT        = 20
KICK_GAP          = 1.25
KICK_FOCUS_WIDTH  = 0.05
KICK_FOCUS_WEIGHT = 4.0
KICK_START        = pll.STOP_RELEASE + pll.RING_SETTLE
PROBE_STOP        = KICK_START + 6e-9
READ_DELAY        = 0.75
STEPS_PER_CYCLE   = 100
BIAS_POINTS       = 10
NOISE_SWEEP       = "dec 10 1k 1g"

# ring0 and ring8 carry the stop hold devices, so ring1 stands for the fourteen plain nodes
RING_NODE = "xpll.xvco.x1.ring1"
RINGS     = {1: pll.ONE_RING, 2: pll.TWO_RINGS, 3: pll.THREE_RINGS}
COMMON    = [f"xpll.vc{k}" for k in range(16)]


@dataclass(frozen=True)
class Loop:
    icp: float
    kvco: float
    r: float
    c1: float
    c2: float
    n: int = 20
    fref: float = 31.25e6


@dataclass
class Isf:
    phases: np.ndarray
    sensitivity: np.ndarray
    q_max: float
    fall: float = 0.5
    linearity: float = float("nan")

    @property
    def gamma(self):
        return self.sensitivity * self.q_max

    @property
    def gamma_rms(self):
        return math.sqrt(periodic_mean(self.phases, self.gamma ** 2))

    @property
    def gamma_dc(self):
        return periodic_mean(self.phases, self.gamma)


@dataclass
class Result:
    rms_ps: float
    shares: dict
    curve: dict
    details: dict = field(default_factory=dict)


# -----------------------------------------------------------------------------
# Integration and cycle averages
# -----------------------------------------------------------------------------

def checked_spectrum(frequency, values, band):
    frequency, values = np.asarray(frequency, float), np.asarray(values, float)
    if frequency.ndim != 1 or frequency.shape != values.shape or frequency.size < 2:
        raise measure.MeasureError("phase noise needs equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(values))):
        raise measure.MeasureError("phase noise holds values that are not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] > band[0] or frequency[-1] < band[1]:
        raise measure.MeasureError(f"phase noise must rise in frequency and cover {band[0]:g} to {band[1]:g} Hz")
    return frequency, values


def rms_jitter(frequency, ssb, carrier=TARGET, band=BAND):
    """Rms jitter (s) of a single-sideband phase noise L (dBc/Hz) integrated over band."""
    frequency, ssb = checked_spectrum(frequency, ssb, band)
    grid = np.geomspace(*band, 4001)
    density = 10 ** (np.interp(np.log(grid), np.log(frequency), ssb) / 10)
    return math.sqrt(2 * np.trapezoid(density, grid)) / (2 * math.pi * carrier)


def band_rms(frequency, phase_noise, carrier=TARGET, band=BAND):
    """Rms jitter (s) of a one-sided phase noise (rad^2/Hz) integrated over band."""
    frequency, phase_noise = checked_spectrum(frequency, phase_noise, band)
    if np.any(phase_noise < 0):
        raise measure.MeasureError("negative phase noise")
    grid = np.geomspace(*band, 4001)
    density = np.interp(np.log(grid), np.log(frequency), phase_noise)
    return math.sqrt(np.trapezoid(density, grid)) / (2 * math.pi * carrier)


def periodic_mean(phases, values):
    """Mean over one cycle of a periodic function sampled at phases (rad), by the trapezoid rule."""
    phases, values = np.asarray(phases, float) % (2 * math.pi), np.asarray(values, float)
    if phases.shape != values.shape or phases.size < 3:
        raise measure.MeasureError("a cycle average needs three samples or more")
    order = np.argsort(phases)
    x = np.append(phases[order], phases[order][0] + 2 * math.pi)
    y = np.append(values[order], values[order][0])
    return float(np.trapezoid(y, x) / (2 * math.pi))


def periodic_interp(phases, grid, values):
    """Periodic linear interpolation of values on grid (rad) at phases."""
    return np.interp(np.asarray(phases) % (2 * math.pi), np.asarray(grid, float), np.asarray(values, float),
                     period=2 * math.pi)


# -----------------------------------------------------------------------------
# Impulse sensitivity from kicks
# -----------------------------------------------------------------------------

def target_phases(count, fall, seed=1, width=KICK_FOCUS_WIDTH, weight=KICK_FOCUS_WEIGHT):
    """Kick phases (cycles) spread over the cycle and crowded near the rising (0) and falling edges.

    The ISF of a ring node peaks narrowly at its own edges, so the samples are placed evenly in
    a coordinate whose density is raised there. The seed sets where the even spacing starts.
    """
    grid = np.linspace(0, 1, 4001)
    density = np.ones_like(grid)
    for centre in (0.0, fall):
        distance = (grid - centre + 0.5) % 1 - 0.5
        density += weight * np.exp(-(distance / width) ** 2)
    cumulative = np.concatenate([[0], np.cumsum((density[1:] + density[:-1]) / 2 * np.diff(grid))])
    cumulative /= cumulative[-1]
    start = np.random.default_rng(seed).uniform()
    return np.interp((np.arange(count) + start) / count, cumulative, grid)


def kick_order(phases, gap=KICK_GAP):
    """Visiting order of the phases that keeps each kick at least gap periods after the last, and little more."""
    remaining = list(np.asarray(phases, float))
    order = [remaining.pop(0)]
    while remaining:
        lag = [((phase - order[-1] - gap) % 1) for phase in remaining]
        order.append(remaining.pop(int(np.argmin(lag))))
    return np.array(order)


def schedule_span(order, gap=KICK_GAP):
    """Periods from the first kick to the last for phases visited in order."""
    return float(sum(gap + ((b - a - gap) % 1) for a, b in zip(order[:-1], order[1:])))


def place_kicks(rising, order, start, gap=KICK_GAP):
    """Kick times at the ordered phases (cycles) of the rising edges of the unkicked node, from start on."""
    rising = np.asarray(rising, float)
    times = []
    earliest = start
    for phase in order:
        for here, there in zip(rising[:-1], rising[1:]):
            time = here + phase * (there - here)
            if time >= earliest:
                times.append(time)
                earliest = time + gap * (there - here)
                break
        else:
            raise measure.MeasureError(f"the unkicked run ends before a kick at phase {phase:.3f} fits")
    return np.array(times)


def kick_source(node, times, charge, name="ikick"):
    """PWL current into node, one short pulse of the given charge at each time."""
    height = charge / (KICK_WIDTH - KICK_EDGE)
    points = [(0.0, 0.0)]
    for centre in times:
        begin = centre - KICK_WIDTH / 2
        points += [(begin, 0), (begin + KICK_EDGE, height), (begin + KICK_WIDTH - KICK_EDGE, height),
                   (begin + KICK_WIDTH, 0)]
    text = " ".join(f"{t:.9g} {v:.6g}" for t, v in points)
    return f"{name} 0 {node} pwl({text})"


def running_nodes(segments):
    return [f"xpll.xvco.x{ring}.ring{k}" for ring, count in enumerate(segments, 1) if count for k in range(16)]


def kick_deck(corner, vcontrol, band, segments, kicks, charge, stop_time, saved, wave):
    """The ring deck at one point, with charge kicks on one ring node."""
    vdd = corner.vdd
    levels = pll.static_codes(20, band, pll.NOMINAL_CODE, segments) | {"div_rst": 1, "pfd_rst": 1, "cp_en": 0}
    lines = ["* Caudal ring kicks", corner.includes(*pll.LEVELS), "", pll.instance(),
             f"vsupply vdd_ip 0 dc {vdd}",
             f"vstop stop 0 pwl(0 {vdd} {pll.STOP_RELEASE:g} {vdd} {pll.STOP_RELEASE + 50e-12:g} 0)",
             "vref ref_in 0 dc 0", f"vcontrol vctrl 0 dc {vcontrol:.6g}"]
    lines += [f"v_{name} {name} 0 dc {levels[name] * vdd:g}" for name in pll.CONTROLS if name != "stop"]
    if len(kicks):
        lines.append(kick_source(RING_NODE, kicks, charge))
    names = " ".join(f"v({node})" for node in saved)
    lines += [pll.ring_held(vdd, segments), ".option method=trap klu", ".control", "set wr_vecnames=0", f"save {names}",
              f"tran {1 / TARGET / STEPS_PER_CYCLE:.4g} {stop_time:.6g}", f"wrdata {wave} {names}", "quit", ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def all_edges(waves, names, level):
    return {(name, edge): measure.crossings(*waves[name], level, edge) for name in names for edge in ("rise", "fall")}


def window_shift(reference, kicked, start, stop, period):
    """Mean advance (s) of the kicked edges over the reference edges that lie in [start, stop)."""
    shifts = []
    for key, ours in reference.items():
        theirs = kicked[key]
        if theirs.size == 0:
            raise measure.MeasureError(f"{key[0]} has no {key[1]} edge in the kicked run")
        for edge in ours[(ours >= start) & (ours < stop)]:
            nearest = theirs[np.argmin(np.abs(theirs - edge))]
            if abs(nearest - edge) > period / 4:
                raise measure.MeasureError(f"{key[0]}: no kicked {key[1]} edge within a quarter period of {edge:g} s")
            shifts.append(edge - nearest)
    if not shifts:
        raise measure.MeasureError(f"no edge between {start:g} and {stop:g} s")
    return float(np.mean(shifts))


def phase_steps(reference, kicked, kicks, period, stop_time):
    """Phase step (rad, positive an advance) caused by each kick, from the edges between kicks.

    reference and kicked map (node, rise or fall) to edge times. The first value is the
    shift before any kick, which must be near zero.
    """
    kicks = np.asarray(kicks, float)
    if kicks.size == 0 or np.any(np.diff(kicks) < (READ_DELAY + 0.1) * period):
        raise measure.MeasureError("kicks must be spaced by more than the read delay")
    starts = np.concatenate([[kicks[0] - 1.5 * period], kicks + READ_DELAY * period])
    stops = np.concatenate([[kicks[0] - period / 8], kicks[1:] - period / 8, [stop_time - period / 4]])
    totals = np.array([window_shift(reference, kicked, a, b, period) for a, b in zip(starts, stops)])
    return 2 * math.pi * totals[0] / period, 2 * math.pi * np.diff(totals) / period


def kick_phases(rising, kicks, period):
    """Phase (rad) of each kick after the last rising edge of the kicked node before it."""
    rising = np.asarray(rising, float)
    phases = []
    for kick in kicks:
        before = rising[rising <= kick]
        if before.size == 0:
            raise measure.MeasureError(f"the kicked node has no rising edge before {kick:g} s")
        phases.append(2 * math.pi * (kick - before[-1]) / period)
    phases = np.array(phases)
    if np.any(phases > 2.2 * math.pi):
        raise measure.MeasureError("the kicked node missed a rising edge")
    return phases % (2 * math.pi)


def node_capacitance(reference, kicked, kicks, charge):
    """Node capacitance from the voltage step that each kick leaves at the end of its pulse (median)."""
    (t0, v0), (t1, v1) = reference, kicked
    ends = np.asarray(kicks) + KICK_WIDTH / 2
    steps = np.interp(ends, t1, v1) - np.interp(ends, t0, v0)
    if np.any(steps <= 0):
        raise measure.MeasureError("a positive kick did not raise its node")
    return float(np.median(charge / steps))


# -----------------------------------------------------------------------------
# Node current noise at bias points of the cycle
# -----------------------------------------------------------------------------

def read_noise(path, name="onoise_spectrum"):
    """Frequency and density (per root Hz) of one ngspice wrdata file written with its vector names."""
    try:
        lines = Path(path).read_text().strip().split("\n")
    except OSError as error:
        raise measure.MeasureError(f"{path}: unreadable noise file: {error}") from None
    header = lines[0].split()
    if len(header) != 2 or header[1] != name:
        raise measure.MeasureError(f"{path}: expected columns frequency and {name}, found {' '.join(header)!r}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise measure.MeasureError(f"{path}: unparsed line in noise data") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != 2:
        raise measure.MeasureError(f"{path}: {table.shape} noise table, expected two columns")
    frequency, density = table[:, 0], table[:, 1]
    if not (np.all(np.isfinite(table)) and np.all(frequency > 0) and np.all(density >= 0)):
        raise measure.MeasureError(f"{path}: noise data not finite or negative")
    if np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError(f"{path}: noise frequencies do not rise")
    return frequency, density


def read_value(log, name):
    match = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
    if len(match) != 1:
        raise measure.MeasureError(f"ngspice log holds {len(match)} values of {name}")
    try:
        return float(match[0])
    except ValueError:
        raise measure.MeasureError(f"ngspice log gives {name} as {match[0]!r}") from None


def frozen_deck(corner, vcontrol, band, segments, points):
    """The whole deck held at bias points of the cycle, with .noise of the current into one ring node.

    points is a list of {node: volts}. KLU is left out because it breaks .noise.
    """
    vdd = corner.vdd
    levels = pll.static_codes(20, band, pll.NOMINAL_CODE, segments) | {"div_rst": 1, "pfd_rst": 1, "cp_en": 0, "stop": 0}
    forced = list(points[0])
    lines = ["* Caudal ring node frozen at bias points", corner.includes(*pll.LEVELS), "", pll.instance(),
             f"vsupply vdd_ip 0 dc {vdd}", "vref ref_in 0 dc 0", f"vcontrol vctrl 0 dc {vcontrol:.6g} ac 1"]
    lines += [f"v_{name} {name} 0 dc {levels[name] * vdd:g}" for name in pll.CONTROLS]
    lines += [f"vf{k} {node} 0 dc {points[0][node]:.6g}" for k, node in enumerate(forced)]
    sensed = forced.index(RING_NODE)
    lines.append(f"hsense sense 0 vf{sensed} 1")
    held = pll.ring_held(vdd, segments).split()[1:]
    idle = [value.replace("v(", "").split(")=") for value in held]
    idle = [f"v({node})={value}" for node, value in idle if node not in forced]
    if idle:
        lines.append(".nodeset " + " ".join(idle))
    lines += [".option method=trap", ".control", "set wr_vecnames"]
    for index, point in enumerate(points):
        lines += [f"alter vf{k} dc={point[node]:.6g}" for k, node in enumerate(forced)]
        lines += [f"noise v(sense) vcontrol {NOISE_SWEEP}", "setplot noise1",
                  f"wrdata node{index}.txt onoise_spectrum", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_deck(corner, vcontrol, gain, ratio=20):
    """Bias and pump with both halves on, the control node held, for the current and its noise."""
    vdd = corner.vdd
    levels = pll.static_codes(ratio, 0, gain, pll.ONE_RING) | {"cp_en": 1, "preset0": 0, "preset1": 0}
    tie = {name: ("vdd_ip" if levels[name] else "0") for name in levels}
    codes = " ".join(tie[name] for name in pll.PUMP_CODES)
    lines = ["* Caudal pump noise", corner.includes(), "",
             f"xpump   up dn {codes} ib_cp vctrl vdd_ip 0 charge_pump",
             "xbias   ib_vtoi ib_cp vdd_ip 0 bias",
             *pll.loaded_vtoi("xvtoi", "vctrl", "ib_vtoi"),
             f"vsupply vdd_ip 0 dc {vdd}", f"vup up 0 dc {vdd} ac 1", f"vdn dn 0 dc {vdd}",
             f"vforce vctrl 0 dc {vcontrol:.6g}", "hsense sense 0 vforce 1",
             ".option method=trap", ".control", "set wr_vecnames",
             f"noise v(sense) vup {NOISE_SWEEP}", "setplot noise1", "wrdata pump.txt onoise_spectrum", "destroy all",
             "alter vdn dc=0", "op", "let drawn = i(vforce)", "echo pump_up = $&drawn", "destroy all",
             f"alter vdn dc={vdd}", "alter vup dc=0", "op", "let drawn = -i(vforce)", "echo pump_down = $&drawn",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_points(waves, nodes, rising, phases):
    """Voltages of the forced nodes at phases (rad) of the last whole cycle."""
    rising = np.asarray(rising, float)
    if rising.size < 2:
        raise measure.MeasureError("fewer than two rising edges of the ring node")
    start, period = rising[-2], rising[-1] - rising[-2]
    points = []
    for phase in phases:
        instant = start + phase / (2 * math.pi) * period
        points.append({node: float(np.interp(instant, *waves[node])) for node in nodes})
    return points


# -----------------------------------------------------------------------------
# Phase noise of the oscillator and of the loop
# -----------------------------------------------------------------------------

def node_phase_noise(offsets, isf, bias_phases, frequency, densities, carrier):
    """One-sided phase noise (rad^2/Hz) from one node, white and flicker parts.

    densities[j] is the current noise (A/rootHz) at bias phase j over frequency. The white level
    is the density at the carrier, which the ISF harmonics fold down. The excess below it is
    flicker, which reaches the phase through the cycle mean of the ISF times its modulation.
    """
    offsets = np.asarray(offsets, float)
    power = np.asarray(densities, float) ** 2
    log_f = np.log(frequency)
    white = np.array([np.exp(np.interp(math.log(carrier), log_f, np.log(row))) for row in power])
    at_kicks_white = periodic_interp(isf.phases, bias_phases, white)
    white_term = periodic_mean(isf.phases, isf.sensitivity ** 2 * at_kicks_white)

    # The flicker at the rising edge comes mostly from the pull-up and at the falling edge
    # from the pull-down, which are not correlated, while one device seen all round the
    # cycle is. The larger of the two readings is kept.
    cycle = isf.phases / (2 * math.pi)
    near_rise = np.abs((cycle + 0.5) % 1 - 0.5) < np.abs((cycle - isf.fall + 0.5) % 1 - 0.5)
    flicker_term = np.zeros_like(offsets)
    for index, offset in enumerate(offsets):
        excess = np.array([max(np.exp(np.interp(math.log(offset), log_f, np.log(row))) - level, 0.0)
                           for row, level in zip(power, white)])
        product = isf.sensitivity * periodic_interp(isf.phases, bias_phases, np.sqrt(excess))
        correlated = periodic_mean(isf.phases, product) ** 2
        separate = sum(periodic_mean(isf.phases, product * half) ** 2 for half in (near_rise, ~near_rise))
        flicker_term[index] = max(correlated, separate)

    omega = 2 * math.pi * offsets
    return white_term / omega ** 2, flicker_term / omega ** 2


def loop_transfers(offsets, loop):
    """Output phase per oscillator phase, per pump current (rad/A) and per resistor voltage (rad/V)."""
    w = 2 * math.pi * np.asarray(offsets, float)
    gain = loop_params.open_loop(w, loop.r, loop.c1, loop.c2, loop.icp, loop.kvco, loop.n)
    error = 1 / (1 + gain)
    follow = gain * error
    pump = 2 * math.pi * loop.n / loop.icp * follow
    pole = loop.r * loop.c1 * loop.c2 / (loop.c1 + loop.c2)
    divider = loop.c1 / ((loop.c1 + loop.c2) * (1 + 1j * w * pole))
    resistor = divider * 2 * math.pi * loop.kvco / (1j * w) * error
    return error, pump, resistor


def ssb(phase_noise):
    """L in dBc/Hz of a one-sided phase noise, with a floor at -300 dBc/Hz for parts that are zero."""
    return 10 * np.log10(np.maximum(np.asarray(phase_noise) / 2, 1e-30))


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def corner_temperature(corner):
    found = re.findall(r"(?m)^\.temp\s+(\S+)", Path(corner.header).read_text())
    if len(found) != 1:
        raise measure.MeasureError(f"{corner.header}: no single .temp line")
    return float(found[0]) + 273.15


def measure_isf(corner, folder, band, vcontrol, segments, charge=KICK_CHARGE, halves=False, workers=2):
    """Kicked transients of the ring deck; the ISF samples, the reference waveforms, the frequency.

    A short probe run gives the period and phase on which the kicks are placed. The reference
    run carries the same kicks at a millionth of the charge, so that both runs share the time-step
    breakpoints of the kick corners. Against a reference without them, kicks of 0.5 and 0.25 fC
    moved the phase by the same 0.24 ps at most phases (tt, one ring).
    """
    vdd = corner.vdd
    deck = kick_deck(corner, vcontrol, band, segments, [], 0.0, PROBE_STOP, [RING_NODE], "probe.txt")
    spice.run(deck, folder, "probe", 20, ["probe.txt"])
    probe = measure.read_wrdata(folder / "probe.txt", [RING_NODE])
    rising = measure.crossings(*probe[RING_NODE], vdd / 2)
    falling = measure.crossings(*probe[RING_NODE], vdd / 2, "fall")
    period = 1 / measure.frequency(rising, KICK_START, PROBE_STOP)
    fall = np.median([(edge - rising[rising < edge][-1]) / period for edge in falling if edge > rising[0]])
    ahead = rising[-1] + period * np.arange(4 * KICK_COUNT)
    kicks = place_kicks(ahead, kick_order(target_phases(KICK_COUNT, fall)), PROBE_STOP)
    stop_time = kicks[-1] + 2 * period

    sizes = {"reference": charge * 1e-6, "kicked": charge} | ({"half": charge / 2} if halves else {})
    forced = running_nodes(segments) + COMMON
    saved = {name: (forced if name == "reference" else [RING_NODE, *COMMON]) for name in sizes}
    with ThreadPoolExecutor(workers) as pool:
        jobs = [pool.submit(spice.run, kick_deck(corner, vcontrol, band, segments, kicks, size, stop_time, saved[name],
                                                 f"{name}.txt"), folder, name, 60, [f"{name}.txt"])
                for name, size in sizes.items()]
        for job in jobs:
            job.result()
    waves = {name: measure.read_wrdata(folder / f"{name}.txt", saved[name]) for name in sizes}

    unkicked = waves["reference"]
    rising = measure.crossings(*unkicked[RING_NODE], vdd / 2)
    found = measure.frequency(rising, PROBE_STOP, stop_time)
    period = 1 / found
    reference = all_edges(unkicked, COMMON, vdd / 2)
    phases = kick_phases(rising, kicks, period)
    results = {}
    for name, size in sizes.items():
        if name == "reference":
            continue
        drift, steps = phase_steps(reference, all_edges(waves[name], COMMON, vdd / 2), kicks, period, stop_time)
        if abs(drift) > 0.05 * np.max(np.abs(steps)):
            raise measure.MeasureError(f"{name} run drifts {drift:.2e} rad from the reference before any kick")
        results[name] = steps / (size - sizes["reference"])
    capacitance = node_capacitance(unkicked[RING_NODE], waves["kicked"][RING_NODE], kicks, charge)
    isf = Isf(phases, results["kicked"], capacitance * vdd, fall)
    if halves:
        isf.linearity = float(np.sqrt(np.mean((results["half"] - results["kicked"]) ** 2))
                              / np.sqrt(np.mean(results["kicked"] ** 2)))
    return isf, unkicked, rising, found


def node_noise(corner, folder, band, vcontrol, segments, waves, rising, fall):
    """Current noise into the ring node at bias points crowded near its edges, as the kicks are."""
    nodes = running_nodes(segments) + COMMON
    phases = np.sort(2 * math.pi * target_phases(BIAS_POINTS, fall, seed=2))
    points = bias_points(waves, nodes, rising, phases)
    outputs = [f"node{k}.txt" for k in range(len(points))]
    spice.run(frozen_deck(corner, vcontrol, band, segments, points), folder, "frozen", 30, outputs)
    spectra = [read_noise(folder / name) for name in outputs]
    frequency = spectra[0][0]
    if any(not np.array_equal(f, frequency) for f, _ in spectra):
        raise measure.MeasureError("bias points were swept over different frequencies")
    return phases, frequency, np.array([density for _, density in spectra])


def pump_noise(corner, folder, vcontrol, gain):
    log = spice.run(pump_deck(corner, vcontrol, gain), folder, "pump", 10, ["pump.txt"])
    up, down = read_value(log, "pump_up"), read_value(log, "pump_down")
    if up <= 0 or down <= 0:
        raise measure.MeasureError(f"pump currents {up:g} A up and {down:g} A down")
    frequency, density = read_noise(folder / "pump.txt")
    return (up + down) / 2, frequency, density


def combine(offsets, oscillator, carrier, pump, temperature, loop, nodes):
    """Closed-loop phase noise by source (rad^2/Hz, one-sided) and the rms of each over the band (s).

    oscillator is (white, flicker) of one ring node at its own carrier; nodes is how many
    alike nodes run. pump is (frequency, density of both halves on).
    """
    scale = (TARGET / carrier) ** 2
    white, flicker = (nodes * part * scale for part in oscillator)
    error, to_phase, from_resistor = loop_transfers(offsets, loop)
    pump_frequency, pump_density = pump
    pump_power = np.exp(np.interp(np.log(offsets), np.log(pump_frequency), np.log(pump_density ** 2)))
    pump_white = math.exp(np.interp(math.log(PUMP_WHITE_AT), np.log(pump_frequency), np.log(pump_density ** 2)))
    duty = PUMP_ON_TIME * loop.fref
    pump_power = duty * pump_white + duty ** 2 * np.maximum(pump_power - pump_white, 0)
    curves = {
        "oscillator_white": white * np.abs(error) ** 2,
        "oscillator_flicker": flicker * np.abs(error) ** 2,
        "pump": pump_power * np.abs(to_phase) ** 2,
        "resistor": 4 * BOLTZMANN * temperature * loop.r * np.abs(from_resistor) ** 2,
    }
    shares = {name: band_rms(offsets, curve) for name, curve in curves.items()}
    shares["reference_allowance"] = REFERENCE_ALLOWANCE
    curves["oscillator_open"] = white + flicker
    return curves, shares


def estimate(corner, folder, band, vcontrol, rings, loop, gain=None, halves=False, workers=2):
    """Rms jitter at 625 MHz over 10 kHz to 15 MHz with its shares by source.

    The result is an estimate. ngspice has no periodic noise analysis and its devices are
    silent in transient, so the ISF of one ring node, measured with kicks, is combined with
    .noise of that node frozen at points of its cycle. Every node of a running ring is taken
    to be alike. Noise of the shared bias reaches each node through its starving devices and
    is summed over the nodes as if uncorrelated. The common nodes are not kicked, and the REF
    buffer and divider enter as their budget allowance. An oscillator that runs away from
    625 MHz is carried there at equal time jitter.

    gain is the pump gain code. Without it the pump's noise is taken at code 16 and scaled by
    loop.icp over the current measured there.
    """
    if rings not in RINGS:
        raise ValueError(f"{rings} rings")
    folder = Path(folder)
    segments = RINGS[rings]
    isf, waves, rising, found = measure_isf(corner, folder, band, vcontrol, segments, halves=halves,
                                           workers=workers)
    bias_phases, frequency, densities = node_noise(corner, folder, band, vcontrol, segments, waves, rising,
                                                   isf.fall)
    icp, pump_frequency, pump_density = pump_noise(corner, folder, vcontrol, gain or pll.NOMINAL_CODE)
    if gain is None:
        pump_density = pump_density * math.sqrt(loop.icp / icp)

    offsets = np.geomspace(1e3, 100e6, 201)
    oscillator = node_phase_noise(offsets, isf, bias_phases, frequency, densities, found)
    nodes = 16 * sum(1 for count in segments if count)
    curves, shares = combine(offsets, oscillator, found, (pump_frequency, pump_density), corner_temperature(corner),
                             loop, nodes)
    total = math.sqrt(sum(value ** 2 for value in shares.values()))
    curve = {"frequency": offsets} | {name: ssb(value) for name, value in curves.items()}
    details = {"frequency": found, "gamma_rms": isf.gamma_rms, "gamma_dc": isf.gamma_dc, "q_max": isf.q_max,
               "linearity": isf.linearity, "nodes": nodes, "pump_current": icp, "isf": isf}
    return Result(total * 1e12, {name: value * 1e12 for name, value in shares.items()}, curve, details)
