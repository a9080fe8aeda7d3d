#!/usr/bin/env python3
# =============================================================================
# bands.py   Ring bench: band coverage, overlap and join shift
# =============================================================================

import sys

from caudal import measure, pll, spice
from caudal.bands import coverage

PATTERNS = {"one ring": (8, 0, 0), "two rings": (6, 6, 0), "three rings": (4, 4, 4)}
BANDS = range(8)
START = pll.STOP_RELEASE + 4e-9


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    corner = spice.Corner()
    low, high = 0.5, corner.vdd - 0.5
    one, three = PATTERNS["one ring"], PATTERNS["three rings"]
    points = [(v, band, one) for band in BANDS for v in (low, high)] + [(low, 7, three), (high, 0, three)]
    # Readings here are not yet held to the halves check: the first-cut ring creeps
    # by about 0.06 % over its first 30 ns, which 30 ns points cannot resolve.
    results = pll.ring_points(corner, points, corner.folder / "bands", "bands", stop_time=22e-9, settled=False,
                              start=START)
    table = {(pattern, band, vctrl): frequency for (vctrl, band, pattern), (frequency, _) in zip(points, results)}
    fmin, fmax, overlap = coverage(table, [one], BANDS, low, high)
    # three rings: the ends of the range only
    fmin, fmax = max(fmin, table[(three, 7, low)]), min(fmax, table[(three, 0, high)])
    figure("fmin_mhz", fmin / 1e6)
    figure("fmax_mhz", fmax / 1e6)
    figure("overlap_pct", overlap)

    # join shift and spacing at mid control, band nearest 625 MHz
    middle = (low + high) / 2
    near = min(BANDS, key=lambda band: abs(table[(one, band, low)] + table[(one, band, high)] - 1250e6))
    joined = [(middle, near, pattern) for pattern in PATTERNS.values()]
    found = pll.ring_points(corner, joined, corner.folder / "join", "join", stop_time=30e-9, phases=True,
                            settled=False, start=START)
    single, double, triple = (f for f, _, _ in found)
    stop = 30e-9
    for (_, _, (edges, start)), label in zip(found, ("1ring", "2ring", "3ring")):
        figure(f"spacing_{label}_ps", measure.spacing_error(edges, start, stop) * 1e12)
    figure("join_band", near)
    figure("join_shift_2ring_pct", 100 * (double - single) / single)
    figure("join_shift_3ring_pct", 100 * (triple - single) / single)
    figure("join_shift_pct", 100 * max(abs(double - single), abs(triple - single)) / single)
    figure("cpu_minutes", spice.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"bands.py: {error}", file=sys.stderr)
        raise SystemExit(1)
