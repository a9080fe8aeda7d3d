#!/usr/bin/env python3
# =============================================================================
# bands.py   Ring bench: band coverage, overlap, join shift and trim
# =============================================================================

import sys

from caudal import measure, pll, spice
from caudal.bands import coverage, interpolate

PATTERNS = {"1ring": pll.ONE_RING, "2ring": pll.TWO_RINGS, "3ring": pll.THREE_RINGS}
BANDS = range(8)
TRIM_CODES = (0, 8, 16, 24, 31)
# The trim node and ring 1's varactors settle for some 10 ns after a step (0.18 % between the
# halves of a window opened 3 ns after the step, ring bench, tt), so trim steps dwell longer.
TRIM_DWELL, TRIM_SETTLE = 24e-9, 12e-9
JOIN_STOP = 40e-9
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
    found = pll.ring_points(corner, points, folder / "bands", "bands", start=START)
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
    near = min(BANDS, key=lambda band: abs(table[(one, band, low)] + table[(one, band, high)] - 1250e6))
    joined = [(middle, near, pattern) for pattern in PATTERNS.values()]
    found = pll.ring_points(corner, joined, folder / "join", "join", stop_time=JOIN_STOP, phases=True, start=START)
    single, double, triple = (f for f, _, _ in found)
    for (_, _, (edges, start)), label in zip(found, PATTERNS):
        figure(f"spacing_{label}_ps", measure.spacing_error(edges, start, JOIN_STOP) * 1e12)
    figure("join_band", near)
    figure("join_shift_2ring_pct", 100 * (double - single) / single)
    figure("join_shift_3ring_pct", 100 * (triple - single) / single)
    figure("join_shift_pct", 100 * max(abs(double - single), abs(triple - single)) / single)

    # ring 1's trim with two and three rings, codes stepped in one run each
    trimmed = []
    steepest = 0.0
    for label in ("2ring", "3ring"):
        found = pll.sweep(corner, middle, PATTERNS[label], [("trim", code) for code in TRIM_CODES],
                          folder / f"trim_{label}", "trim", band=near, dwell=TRIM_DWELL, settle=TRIM_SETTLE)
        for code, frequency in zip(TRIM_CODES, found):
            print(f"# {label} trim {code}: {frequency / 1e6:.3f} MHz", flush=True)
        for (c0, f0), (c1, f1) in zip(zip(TRIM_CODES, found), zip(TRIM_CODES[1:], found[1:])):
            if f1 >= f0:
                raise measure.MeasureError(f"{label}: trim code {c1} is not slower than {c0}")
            steepest = max(steepest, (f0 - f1) / (c1 - c0) / f0)
        # code nearest the one-ring frequency by interpolation, then measured at that code
        best = min(range(32), key=lambda code: abs(interpolate(TRIM_CODES, found, code) - single))
        (at_best,) = pll.sweep(corner, middle, PATTERNS[label], [("trim", best)], folder / f"trimmed_{label}", "trim",
                               band=near, dwell=TRIM_DWELL, settle=TRIM_SETTLE)
        trimmed.append(100 * (at_best - single) / single)
        figure(f"trim_code_{label}", best)
        figure(f"join_shift_trimmed_{label}_pct", trimmed[-1])
        figure(f"trim_range_{label}_pct", 100 * (found[0] - found[-1]) / found[2])
    figure("join_shift_trimmed_pct", max(abs(value) for value in trimmed))
    # mean step of one code over the steepest span between measured codes, not every code
    figure("trim_lsb_pct", 100 * steepest)
    figure("cpu_minutes", spice.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"bands.py: {error}", file=sys.stderr)
        raise SystemExit(1)
