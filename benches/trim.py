#!/usr/bin/env python3
# =============================================================================
# trim.py   Ring bench: trim bank step, range and trimmed join shift
# =============================================================================

import sys

from benches.spacing import OPERATING_POINT
from caudal import measure, pll, spice, trim

PATTERNS = {"2ring": pll.TWO_RINGS, "3ring": pll.THREE_RINGS}
# The trim node and ring 1's varactors settle for some 10 ns after a step (0.18 % between the
# halves of a window opened 3 ns after the step, ring bench, tt), so trim steps dwell longer.
DWELL, SETTLE = 24e-9, 12e-9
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

    # each count's codes stepped in one run
    best, banks = {}, []
    for label, segments in PATTERNS.items():
        found = pll.sweep(corner, vctrl, segments, [("trim", code) for code in trim.SWEEP], folder / f"sweep_{label}",
                          "sweep", band=band, dwell=DWELL, settle=SETTLE)
        seen = trim.readings(trim.SWEEP, found)
        for code, frequency in seen.items():
            print(f"# {label} trim {code}: {frequency / 1e6:.4f} MHz", flush=True)
        best[label] = trim.best_code(seen, single)
        banks.append(seen)
        faster, slower = trim.reach(seen, single)
        figure(f"join_shift_untrimmed_{label}_pct", 100 * (seen[trim.MIDDLE] - single) / single)
        figure(f"trim_up_{label}_pct", faster)
        figure(f"trim_down_{label}_pct", slower)
        figure(f"trim_reversals_{label}", len(trim.reversals(seen)))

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
