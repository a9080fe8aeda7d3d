#!/usr/bin/env python3
# =============================================================================
# trim.py   Ring bench: trim bank step, range and trimmed join shift
# =============================================================================

import sys
from concurrent.futures import ThreadPoolExecutor

from benches.spacing import OPERATING_POINT
from caudal import measure, pll, spice, trim

PATTERNS = {"2ring": pll.TWO_RINGS, "3ring": pll.THREE_RINGS}
# Every code is read, one code a step. The varactors' capacitance bends steeply with the trim
# voltage (codes 0 to 8 within 0.03 % of each other, 16 to 31 over 1.8 %, two rings, tt), so
# steps of one code differ along the range. A step of 15 codes still moved 0.12 % 12 to 24 ns
# after it; a one-code step is about a fifteenth of that. The 10 ns window holds three edges
# in each half near 625 MHz.
DWELL, SETTLE = 16e-9, 6e-9
STOP = 40e-9
START = pll.STOP_RELEASE + pll.RING_SETTLE


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    corner = spice.Corner()
    folder = corner.folder
    if corner.name not in OPERATING_POINT:
        raise measure.MeasureError(f"no operating point stated for corner {corner.name}")
    band, vctrl = OPERATING_POINT[corner.name]

    # ring 1 alone at mid-code, the frequency the other counts are trimmed to
    (single, _), = pll.ring_points(corner, [(vctrl, band, pll.ONE_RING)], folder / "single", "single",
                                   stop_time=STOP, start=START)
    print(f"# band {band} at {vctrl:g} V, one ring: {single / 1e6:.4f} MHz", flush=True)

    # each count's codes stepped in one run, the two runs side by side
    steps = [("trim", code) for code in trim.CODES]
    with ThreadPoolExecutor(len(PATTERNS)) as pool:
        runs = {label: pool.submit(pll.sweep_edges, corner, vctrl, segments, steps, folder / f"sweep_{label}", "sweep",
                                   band=band, minutes=60, dwell=DWELL, settle=SETTLE)
                for label, segments in PATTERNS.items()}
    best, banks, failed = {}, [], []
    for label, run in runs.items():
        edges, windows = run.result()
        found = []
        for code, (start, stop) in zip(trim.CODES, windows):
            try:
                found.append(measure.settled_frequency(edges, start, stop))
            except measure.MeasureError as error:
                failed.append(f"{label} trim code {code}: {error}")
        if len(found) < len(trim.CODES):
            continue
        seen = trim.readings(trim.CODES, found)
        print(f"# {label} trim codes 0 to 31 (MHz): " + " ".join(f"{seen[code] / 1e6:.3f}" for code in trim.CODES),
              flush=True)
        best[label] = trim.best_code(seen, single)
        banks.append(seen)
        faster, slower = trim.reach(seen, single)
        figure(f"join_shift_untrimmed_{label}_pct", 100 * (seen[trim.MIDDLE] - single) / single)
        figure(f"trim_up_{label}_pct", faster)
        figure(f"trim_down_{label}_pct", slower)
        figure(f"trim_lsb_{label}_pct", trim.largest_step(seen, single))
        figure(f"trim_reversals_{label}", len(trim.reversals(seen)))
    if failed:
        raise measure.MeasureError("; ".join(failed))

    # each count at its best code, read from its own operating point as ring 1 was
    points = [(vctrl, band, PATTERNS[label], best[label]) for label in PATTERNS]
    found = pll.ring_points(corner, points, folder / "trimmed", "trimmed", stop_time=STOP, start=START)
    for label, (frequency, _) in zip(PATTERNS, found):
        figure(f"trim_code_{label}", best[label])
        figure(f"join_shift_{label}_pct", 100 * (frequency - single) / single)
    figure("join_shift_pct", trim.worst_shift(single, [frequency for frequency, _ in found]))
    lsb, pull = trim.worst_bank(banks, single)
    figure("trim_lsb_pct", lsb)
    figure("trim_range_pct", pull)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"trim.py: {error}", file=sys.stderr)
        raise SystemExit(1)
    finally:
        print(f"cpu_minutes = {spice.cpu_minutes():.3g}", flush=True)
