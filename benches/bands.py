#!/usr/bin/env python3
# =============================================================================
# bands.py   Ring bench: band coverage, overlap, join shift and gain
# =============================================================================

import sys

from caudal import measure, pll, spice
from caudal.bands import coverage, nearest_band
from caudal.startup import lock_point
from caudal.trim import worst_shift

PATTERNS = {"1ring": pll.ONE_RING, "2ring": pll.TWO_RINGS, "3ring": pll.THREE_RINGS}
BANDS = range(8)
TARGET = 625e6
JOIN_STOP = 40e-9

# The slowest band at 0.5 V runs near 215 MHz at tt, so a 40 ns window left two edges in a half
POINT_STOP = 60e-9
START = pll.STOP_RELEASE + pll.RING_SETTLE


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    corner = spice.Corner()
    folder = corner.folder
    low, high = 0.5, corner.vdd - 0.5

    # every band at both control ends with one ring, then three rings at the ends of the
    # range. Each point starts from its own operating point: a band bit switched off in a
    # running ring leaves its plate where the switch let go, and it creeps for tens of ns.
    # The rings are identical and see each other only through the buffered common nodes,
    # so the bands of two and three rings follow ring 1's.
    one, three = pll.ONE_RING, pll.THREE_RINGS
    points = [(vctrl, band, one) for band in BANDS for vctrl in (low, high)] + [(low, 7, three), (high, 0, three)]
    found = pll.ring_points(corner, points, folder / "bands", "bands", stop_time=POINT_STOP, minutes=85,
                            start=START)
    table = {}
    for (vctrl, band, pattern), (frequency, _) in zip(points, found):
        table[(pattern, band, vctrl)] = frequency
        print(f"# rings {pattern} band {band} at {vctrl:g} V: {frequency / 1e6:.2f} MHz", flush=True)
    fmin, fmax, overlap = coverage(table, [one], BANDS, low, high)
    fmin, fmax = max(fmin, table[(three, 7, low)]), min(fmax, table[(three, 0, high)])
    figure("fmin_mhz", fmin / 1e6)
    figure("fmax_mhz", fmax / 1e6)
    figure("overlap_pct", overlap)

    # join shift and spacing at mid control, in the band nearest 625 MHz
    middle = (low + high) / 2
    near = nearest_band(table, one, BANDS, low, high, TARGET)
    joined = [(middle, near, pattern) for pattern in PATTERNS.values()]
    found = pll.ring_points(corner, joined, folder / "join", "join", stop_time=JOIN_STOP, phases=True, start=START)
    single, double, triple = (f for f, _, _ in found)
    for (_, _, (edges, start)), label in zip(found, PATTERNS):
        figure(f"spacing_{label}_ps", measure.spacing_error(edges, start, JOIN_STOP) * 1e12)
    figure("join_band", near)
    figure("join_shift_2ring_pct", 100 * (double - single) / single)
    figure("join_shift_3ring_pct", 100 * (triple - single) / single)
    figure("join_shift_pct", worst_shift(single, [double, triple]))

    # gain at 625 MHz from the parabola through the band's three one-ring points
    kvco = lock_point([low, middle, high], [table[(one, near, low)], single, table[(one, near, high)]],
                      target=TARGET, reach=0.0)[1]
    figure("kvco_625_mhz_per_v", kvco / 1e6)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"bands.py: {error}", file=sys.stderr)
        raise SystemExit(1)
    finally:
        print(f"cpu_minutes = {spice.cpu_minutes():.3g}", flush=True)
