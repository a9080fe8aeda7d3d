#!/usr/bin/env python3
# =============================================================================
# loop.py   Loop runs of the whole IP
# =============================================================================

import sys

import numpy as np

from caudal import measure, pll, spice
from caudal.model import Loop, Stimulus, measure_blocks, run_model
from caudal.startup import RATIO, TARGET, find_band, gain_code, one_ring_lock, two_point_gain

START_ERROR = 0.15e-9
FILTER_NODES = ["vctrl", "xpll.xfilter.vz"]
# C1 / C2 as drawn; parasitics on vctrl bring it nearer 15 in the runs
FILTER_RATIO = 19.55
SIGN_THRESHOLD = 3e-12

# Whole-deck cost measured on the first-cut deck (100 ns at tt and ff_cold) is
# 3.6 and 5.2 CPU-seconds per simulated ns, so the 1.06 us run breaks the
# 90-minute bound and the lock part splits: the settling run covers edges 1 to
# 100 and the transistor run starts in lock at edge 10.
SPLIT_EDGE = 10
LOCK_WINDOW = (10, 19)
# The settling run goes on to edge 100. The step response keeps a slow tail
# (about 0.8 us at tt) of some 20 ps at edge 19, so the model comparison reads
# each run's settled offset, and the start offset from vz, only at the end.
SETTLE_LAST = 100
POWER_WINDOW = (29, 33)
JOIN_WINDOW = (20, 33)

# With the band plates bled and the bias settled at the operating point, an
# open run needs no wait for creep: 50 ns, read over its last 20 ns.
OPEN_STOP = 50e-9
OPEN_WINDOW = (30e-9, 50e-9)
OPEN_RUNS = 6
# The parabola's lock may lie this far outside its three ring points; the open
# runs bracket it from there.
START_REACH = 0.15

# The transistor run costs what the open runs cost per ns, counted in ngspice's
# transient iterations so that every machine stops at the same corners. The open
# runs take about 160, 225 and 360 iterations a ns at ss_hot, tt and ff_cold
# (first open run of each corner, schematic). About 800 ns at the ff_cold rate
# breaks the bench's 95-minute bound on the slower CI machines, so the bound
# lies between tt and ff_cold.
BOUND_ITERATIONS = 230_000


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# -----------------------------------------------------------------------------
# Open-loop runs of the whole deck
# -----------------------------------------------------------------------------

class OpenRuns:
    """Whole deck with the PFD held in reset, the control voltage held on the filter."""

    def __init__(self, corner, folder, band, gain_code):
        self.corner, self.folder = corner, folder
        self.band, self.gain_code = band, gain_code
        self.count = 0
        self.seconds_per_ns = []
        self.iterations_per_ns = []

    def __call__(self, vctrl):
        self.count += 1
        name = f"open{self.count}"
        wave = self.folder / f"{name}.txt"
        timeline = pll.Timeline(first_ref=40e-9, stop_time=OPEN_STOP)
        deck = pll.loop_deck(self.corner, vctrl, self.band, self.gain_code, RATIO, timeline, FILTER_NODES,
                             wave=wave.name, pfd_hold=True)
        before = spice.cpu_minutes()
        log = spice.run(deck, self.folder, name, minutes=30, outputs=[wave.name])
        self.seconds_per_ns.append((spice.cpu_minutes() - before) * 60 / (OPEN_STOP * 1e9))
        self.iterations_per_ns.append(spice.iterations(log) / (OPEN_STOP * 1e9))
        figure(f"{name}_cpu_s_per_ns", self.seconds_per_ns[-1])
        figure(f"{name}_iterations_per_ns", self.iterations_per_ns[-1])
        edges, _, _, _ = pll.read_loop(wave, self.corner.vdd)
        found = measure.settled_frequency(edges["ph0"], *OPEN_WINDOW)
        figure(f"open{self.count}_vctrl_v", vctrl)
        figure(f"open{self.count}_frequency_mhz", found / 1e6)
        feedback = edges["fb"][edges["fb"] > timeline.div_release]
        references = edges["ref"]
        if feedback.size == 0 or references.size == 0:
            raise measure.MeasureError(f"{name}: no feedback or no reference edge with the loop open")
        nominal = (references[0] - timeline.first_ref) % pll.REF_PERIOD
        return found, (feedback[0], nominal)


# -----------------------------------------------------------------------------
# Settling run: behavioural oscillator and divider, transistor PFD, pump, filter
# -----------------------------------------------------------------------------

def settling(corner, folder, vlock, kvco, band, gain):
    """Edges 1 to 100 from the start error.

    Returns the timeline, the phase error at each REF edge and the change of vz over the run.
    """
    ref_delay = pll.reference_delay(corner, folder, vlock, kvco, band, gain, RATIO)

    timeline = pll.Timeline(first_ref=40e-9)
    stop = timeline.edge(SETTLE_LAST + 1)
    deck = pll.settle_deck(corner, vlock, kvco, band, gain, RATIO, timeline.first_ref, START_ERROR, stop,
                           ref_delay=ref_delay)
    spice.run(deck, folder, "settle", minutes=40, outputs=["settle.txt"])
    waves = measure.read_wrdata(folder / "settle.txt", ["ref", "fb", "vctrl", "vz"])
    reference = measure.crossings(*waves["ref"], corner.vdd / 2)
    feedback = measure.crossings(*waves["fb"], corner.vdd / 2)
    errors = measure.phase_errors(reference, feedback, *timeline.window(1, SETTLE_LAST))
    figure("settle_start_error_ps", errors[0] * 1e12)
    figure("settle_lock_error_ps", measure.lock_error(reference, feedback, *timeline.window(*LOCK_WINDOW),
                                                      cycles=LOCK_WINDOW[1] - LOCK_WINDOW[0] + 1) * 1e12)
    _, vz = waves["vz"]
    return timeline, errors, vz[-1] - vz[0]


# -----------------------------------------------------------------------------
# Model on the settling stimulus
# -----------------------------------------------------------------------------

def model_comparison(corner, folder, vlock, kvco, gain, timeline, errors, offset):
    """step_error_pct of the fitted model against the settling run, on the same stimulus."""
    pumps, fitted = measure_blocks(corner, folder / "blocks", RATIO, gain, [vlock], vlock)
    loop = Loop(vdd=corner.vdd, ratio=RATIO, f0=TARGET, v0=vlock, kvco=kvco, pump=pumps[0], filter=fitted)
    stimulus = Stimulus(first_ref=timeline.first_ref, start_error=START_ERROR, offset=offset,
                        stop_time=timeline.edge(SETTLE_LAST + 1))
    edges, _ = run_model(loop, stimulus, folder / "model")
    model_errors = measure.phase_errors(edges["ref"], edges["fb"], *timeline.window(1, SETTLE_LAST))
    figure("model_icp_ua", pumps[0].icp * 1e6)
    figure("model_r_kohm", fitted.r / 1e3)
    figure("model_c1_pf", fitted.c1 * 1e12)
    figure("model_c2_pf", fitted.c2 * 1e12)
    figure("settle_vz_change_mv", offset * 1e3)
    figure("model_start_error_ps", model_errors[0] * 1e12)
    for name, sequence in (("settle", errors), ("model", model_errors)):
        crossing, overshoot = measure.step_features(sequence, pll.REF_PERIOD)
        figure(f"{name}_crossing_ns", crossing * 1e9)
        figure(f"{name}_overshoot_pct", overshoot * 100)
    figure("step_error_pct", measure.step_error(errors, model_errors, pll.REF_PERIOD))


# -----------------------------------------------------------------------------
# Transistor run: edges 10 to 33, started in lock, rings 2 and 3 join
# -----------------------------------------------------------------------------

def transistor_run(corner, folder, codes, feedback_first, ref_delay, start_error):
    timeline = pll.Timeline(first_ref=feedback_first - start_error, first=SPLIT_EDGE)
    deck = pll.loop_deck(corner, *codes, timeline, FILTER_NODES, join=True, ref_delay=ref_delay, wave="loop.txt")
    before = spice.cpu_minutes()
    spice.run(deck, folder, "loop", minutes=90, outputs=["loop.txt"])
    figure("deck_cpu_s_per_ns", (spice.cpu_minutes() - before) * 60 / (timeline.stop_time * 1e9))
    edges, (time, current), (_, vctrl), (_, vz) = pll.read_loop(folder / "loop.txt", corner.vdd)
    return timeline, edges, time, current, vctrl, vz


def lock_figures(timeline, edges, time, vctrl, vz):
    window = timeline.window(*LOCK_WINDOW)
    cycles = LOCK_WINDOW[1] - LOCK_WINDOW[0] + 1
    errors = measure.phase_errors(edges["ref"], edges["fb"], *window)
    figure("lock_start_error_ps", errors[0] * 1e12)
    figure("lock_error_ps", measure.lock_error(edges["ref"], edges["fb"], *window, cycles=cycles) * 1e12)
    figure("count_error", measure.count_error(edges["fb"], edges["ph0"], RATIO, *window))
    # charge over each REF cycle, from 2 ns before its edge to 2 ns before the next
    references = edges["ref"][(edges["ref"] >= window[0]) & (edges["ref"] < window[1])]
    instants = np.append(references, references[-1] + pll.REF_PERIOD) - 2e-9
    charges = measure.charge_steps(time, vctrl, vz, instants, FILTER_RATIO)
    # A loop that holds every error near zero leaves too few cycles to judge. The figure is then
    # left out, so its row stays unmet, and the other figures of the run are still given.
    try:
        figure("wrong_corrections", measure.wrong_corrections(errors, charges, SIGN_THRESHOLD))
    except measure.MeasureError as error:
        print(f"# wrong_corrections not judged: {error}", flush=True)
        print(f"loop.py: wrong_corrections not judged: {error}", file=sys.stderr)


def join_figures(corner, timeline, edges, time, current):
    one = measure.average_power(time, current, corner.vdd, *timeline.window(*LOCK_WINDOW))
    three = measure.average_power(time, current, corner.vdd, timeline.edge(POWER_WINDOW[0]),
                                  timeline.edge(POWER_WINDOW[1]))
    baseline = timeline.window(LOCK_WINDOW[1], LOCK_WINDOW[1])
    after = timeline.window(JOIN_WINDOW[0], JOIN_WINDOW[1])
    step = measure.join_step(edges["ref"], edges["ph0"], edges["fb"], 1 / TARGET, baseline, after)
    figure("join_step_ps", step * 1e12)
    figure("power_1ring_mw", one * 1e3)
    figure("power_3ring_mw", three * 1e3)
    figure("power_ratio_pct", 100 * one / three)


def projected_iterations(length_ns, iterations_per_ns):
    """Transient iterations of a run of length_ns at the costliest rate of the open runs."""
    if length_ns <= 0 or not iterations_per_ns or min(iterations_per_ns) <= 0:
        raise ValueError(f"no projection from a {length_ns} ns run at {iterations_per_ns} iterations a ns")
    return length_ns * max(iterations_per_ns)


def main():
    corner = spice.Corner()
    folder = corner.folder
    spice.standard_cells(["sky130_fd_sc_hd__buf_1"], folder)

    band, seen = find_band(corner, folder)
    for code, found in sorted(seen.items()):
        figure(f"band{code}_search_mhz", found / 1e6)
    _, ring_gain, pair = two_point_gain(corner, folder, band)
    code = gain_code(ring_gain)
    figure("band_code", band)
    figure("ring_kvco_mhz_per_v", ring_gain / 1e6)

    # start from the parabola through the two-point pair and one more ring point
    limits = (0.5, corner.vdd - 0.5)
    start, start_gain, _ = one_ring_lock(corner, folder, band, pair, reach=START_REACH)
    start = float(np.clip(start, *limits))
    figure("start_vctrl_v", start)
    figure("start_kvco_mhz_per_v", start_gain / 1e6)

    # lock voltage on the whole deck, within 0.005 % of the target
    runs = OpenRuns(corner, folder, band, code)
    vlock, found, (feedback_first, ref_delay), points = pll.lock_search(runs, start, start_gain, TARGET, limits,
                                                                        runs=OPEN_RUNS)
    # Kvco at lock describes the oscillator in the settling run and the model, while the
    # pump keeps the two-point code, as the logic sets it.
    kvco = pll.nearest_gain(points, vlock)
    figure("open_runs", len(points))
    figure("vlock_v", vlock)
    figure("open_frequency_mhz", found / 1e6)
    figure("kvco_mhz_per_v", kvco / 1e6)
    figure("gain_code", code)
    figure("open_cpu_s_per_ns", max(runs.seconds_per_ns))
    figure("ref_buffer_delay_ps", ref_delay * 1e12)

    # edges 1 to 100 on the behavioural oscillator and divider, then the model on the same stimulus
    settle_timeline, errors, offset = settling(corner, folder, vlock, kvco, band, code)
    model_comparison(corner, folder, vlock, kvco, code, settle_timeline, errors, offset)
    start_error = errors[SPLIT_EDGE - 1]

    # Skip the transistor run when it can't end inside the bound, rather than be cut off in it.
    # Its rows then get no figure at this corner and stay unmet, while the figures above still count.
    length = pll.Timeline(first_ref=feedback_first, first=SPLIT_EDGE).stop_time * 1e9
    projected = projected_iterations(length, runs.iterations_per_ns)
    figure("projected_iterations", projected)
    if projected > BOUND_ITERATIONS:
        reason = (f"transistor run not run: it would take about {projected:.0f} transient iterations, "
                  f"beyond the bench's bound of {BOUND_ITERATIONS}")
        print(f"# {reason}", flush=True)
        print(f"loop.py: {reason}", file=sys.stderr)
        figure("cpu_minutes", spice.cpu_minutes())
        return

    # edges 10 to 33 on transistors
    codes = (vlock, band, code, RATIO)
    timeline, edges, time, current, vctrl, vz = transistor_run(corner, folder, codes, feedback_first, ref_delay,
                                                               start_error)
    lock_figures(timeline, edges, time, vctrl, vz)
    join_figures(corner, timeline, edges, time, current)
    figure("cpu_minutes", spice.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"loop.py: {error}", file=sys.stderr)
        figure("cpu_minutes", spice.cpu_minutes())
        raise SystemExit(1)
