#!/usr/bin/env python3
# =============================================================================
# loop.py   Loop runs of the whole IP
# =============================================================================

import os
import sys

import numpy as np

from caudal import measure, pll, spice

TARGET = 625e6
RATIO = 20
START_ERROR = 0.2e-9
NOMINAL_GAIN = 300e6
FILTER_NODES = ["vctrl", "xpll.xfilter.vz"]
COARSE = (0.5, 0.9, 1.3)
LOCK_CYCLES = 10
SIGN_THRESHOLD = 2e-12


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# -----------------------------------------------------------------------------
# Ring: band, lock voltage and gain at the target
# -----------------------------------------------------------------------------

def find_lock(corner, folder):
    vdd = corner.vdd
    coarse = tuple(min(v, vdd - 0.5) for v in COARSE)
    band, tried = 2, {}
    for _ in range(8):
        points = [(v, band, (8, 0, 0)) for v in coarse]
        tried[band] = [f for f, _ in pll.ring_points(corner, points, folder / f"band{band}", f"band{band}", stop_time=16e-9)]
        low, middle, high = tried[band]
        if low <= TARGET <= high:
            break
        # about 8 % a band; code 7 is the slowest
        step = int(np.clip(round(np.log(middle / TARGET) / np.log(1.08)), -3, 3)) or (1 if TARGET < low else -1)
        following = int(np.clip(band + step, 0, 7))
        if following == band or following in tried:
            break
        band = following
    guess, _ = pll.lock_point(tried[band], coarse, TARGET)
    fine = [guess - 0.04, guess + 0.04]
    found = [f for f, _ in pll.ring_points(corner, [(v, band, (8, 0, 0)) for v in fine], folder / "fine", "fine", stop_time=16e-9)]
    vlock, gain = pll.lock_point(found, fine, TARGET)
    return band, vlock, gain


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def first_feedback(corner, folder, codes, segments=(8, 0, 0)):
    """First FB edge and the REF buffer's delay, with the loop open."""
    trial = pll.Timeline(first_ref=70e-9, stop_time=90e-9)
    deck = pll.loop_deck(corner, *codes, trial, FILTER_NODES, segments=segments, wave="open.txt", pfd_hold=True)
    spice.run(deck, folder, "open", minutes=60)
    edges, supply, _ = pll.read_loop(folder / "open.txt", corner.vdd)
    feedback = edges["fb"][edges["fb"] > trial.div_release + RATIO / TARGET / 2]
    references = edges["ref"][edges["ref"] > trial.first_ref - pll.REF_PERIOD / 2]
    if feedback.size < 2 or references.size == 0:
        raise measure.MeasureError("fewer than two feedback edges or no reference edge with the loop open")
    return feedback[0], references[0] - trial.first_ref, feedback[1] - feedback[0]


def settling(corner, folder, vlock, kvco, band, gain):
    """Behavioural oscillator and divider around the transistor PFD, pump and filter."""
    probe = pll.settle_deck(corner, vlock, kvco, band, gain, RATIO, 70e-9, 0.0, 80e-9, wave="probe.txt")
    spice.run(probe, folder, "settle_probe", minutes=20)
    waves = measure.read_wrdata(folder / "probe.txt", ["ref", "fb", "vctrl"])
    references = measure.crossings(*waves["ref"], corner.vdd / 2)
    ref_delay = references[references > 70e-9 - pll.REF_PERIOD / 2][0] - 70e-9
    timeline = pll.Timeline(first_ref=40e-9)
    deck = pll.settle_deck(corner, vlock, kvco, band, gain, RATIO, timeline.first_ref, START_ERROR, timeline.join,
                           ref_delay=ref_delay)
    spice.run(deck, folder, "settle", minutes=40)
    waves = measure.read_wrdata(folder / "settle.txt", ["ref", "fb", "vctrl"])
    reference = measure.crossings(*waves["ref"], corner.vdd / 2)
    feedback = measure.crossings(*waves["fb"], corner.vdd / 2)
    start = measure.phase_errors(reference, feedback, timeline.first_ref - 1e-9, timeline.first_ref + 1e-9)[0]
    window = (timeline.join - LOCK_CYCLES * pll.REF_PERIOD, timeline.join)
    figure("settle_start_error_ps", start * 1e12)
    figure("settle_lock_error_ps", measure.lock_error(reference, feedback, *window, cycles=LOCK_CYCLES) * 1e12)


def join_run(corner, folder, codes):
    """The plan's whole timeline on transistors: lock from the start error, then rings 2 and 3 join."""
    fb_first, ref_delay, _ = first_feedback(corner, folder, codes)
    timeline = pll.Timeline(first_ref=fb_first - START_ERROR)
    deck = pll.loop_deck(corner, *codes, timeline, FILTER_NODES, join=True, ref_delay=ref_delay, wave="join.txt")
    spice.run(deck, folder, "join", minutes=600)
    edges, (time, current), _ = pll.read_loop(folder / "join.txt", corner.vdd)
    before = (timeline.join - LOCK_CYCLES * pll.REF_PERIOD, timeline.join)
    last = (timeline.stop_time - LOCK_CYCLES * pll.REF_PERIOD, timeline.stop_time)
    figure("join_lock_error_ps", measure.lock_error(edges["ref"], edges["fb"], *before, cycles=LOCK_CYCLES) * 1e12)
    figure("join_step_ps", measure.join_step(edges["ref"], edges["ph0"], 1 / TARGET, before, (timeline.join, timeline.stop_time)) * 1e12)
    figure("join_power_1ring_mw", measure.average_power(time, current, corner.vdd, *before) * 1e3)
    figure("join_power_3ring_mw", measure.average_power(time, current, corner.vdd, *last) * 1e3)


def main(mode):
    corner = spice.Corner()
    folder = corner.folder
    spice.standard_cells(["sky130_fd_sc_hd__buf_1"], folder)

    band, vlock, kvco = find_lock(corner, folder)
    gain = int(np.clip(round(8 * NOMINAL_GAIN / kvco), 1, 15))
    figure("band_code", band)
    figure("vlock_v", vlock)
    figure("kvco_mhz_per_v", kvco / 1e6)
    figure("gain_code", gain)
    codes = (vlock, band, gain, RATIO)

    # settling from the start error, behavioural oscillator and divider
    settling(corner, folder, vlock, kvco, band, gain)
    if mode == "settle":
        figure("cpu_minutes", spice.cpu_minutes())
        return

    # ten reference cycles on transistors, started in lock. The ring points run
    # while the starving bias still settles from en2, so the control voltage is
    # corrected once from the FB period of the whole deck.
    _, _, period = first_feedback(corner, folder, codes)
    figure("open_frequency_mhz", RATIO / period / 1e6)
    vlock -= (RATIO / period - TARGET) / kvco
    figure("vlock_loop_v", vlock)
    codes = (vlock, band, gain, RATIO)
    fb_first, ref_delay, period = first_feedback(corner, folder, codes)
    figure("open_frequency_loop_mhz", RATIO / period / 1e6)
    figure("ref_buffer_delay_ps", ref_delay * 1e12)
    timeline = pll.Timeline(first_ref=fb_first, stop_time=fb_first + (LOCK_CYCLES + 0.5) * pll.REF_PERIOD)
    deck = pll.loop_deck(corner, *codes, timeline, FILTER_NODES, ref_delay=ref_delay)
    spice.run(deck, folder, "lock", minutes=90)
    edges, (time, current), _ = pll.read_loop(folder / "loop.txt", corner.vdd)
    window = (timeline.first_ref - 1e-9, timeline.stop_time)
    errors = measure.phase_errors(edges["ref"], edges["fb"], *window)
    counts = measure.edges_between(edges["fb"][edges["fb"] >= window[0]], edges["ph0"])
    references = edges["ref"][(edges["ref"] >= window[0]) & (edges["ref"] < window[1])]
    reach = pll.REF_PERIOD / 2
    net = (measure.pulse_widths(edges["up"], edges["up_fall"], references, reach)
           - measure.pulse_widths(edges["dn"], edges["dn_fall"], references, reach))
    figure("lock_error_ps", measure.lock_error(edges["ref"], edges["fb"], *window, cycles=LOCK_CYCLES) * 1e12)
    figure("count_error", int(np.max(np.abs(counts - RATIO))))
    figure("wrong_corrections", measure.wrong_corrections(errors, net, SIGN_THRESHOLD))
    power_window = (references[0], references[0] + LOCK_CYCLES * pll.REF_PERIOD)
    one = measure.average_power(time, current, corner.vdd, *power_window)
    figure("power_1ring_mw", one * 1e3)

    if mode == "join":
        join_run(corner, folder, codes)

    # three rings, loop open, typical corner only
    if corner.name == "tt":
        trial = pll.Timeline(first_ref=70e-9, stop_time=118e-9)
        deck = pll.loop_deck(corner, *codes, trial, FILTER_NODES, segments=(4, 4, 4), wave="three.txt", pfd_hold=True)
        spice.run(deck, folder, "three", minutes=60)
        _, (time, current), _ = pll.read_loop(folder / "three.txt", corner.vdd)
        three = measure.average_power(time, current, corner.vdd, trial.stop_time - 2 * pll.REF_PERIOD, trial.stop_time)
        figure("power_3ring_mw", three * 1e3)
        figure("power_ratio_pct", 100 * one / three)
    figure("cpu_minutes", spice.cpu_minutes())


if __name__ == "__main__":
    try:
        main(os.environ.get("CAUDAL_LOOP") or (sys.argv[1] if len(sys.argv) > 1 else "loop"))
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"loop.py: {error}", file=sys.stderr)
        raise SystemExit(1)
