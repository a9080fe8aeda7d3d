#!/usr/bin/env python3
# =============================================================================
# spacing.py   Phase spacing and join shift of three rings near 625 MHz
# =============================================================================

import sys

from caudal import measure, pll, spice, trim

# -----------------------------------------------------------------------------
# Stated operating point near 625 MHz, for each corner
# -----------------------------------------------------------------------------

# Band and control voltage of the one-ring lock (loop bench, CI run of 116ad28, schematic
# ring). The trim bench reads at the same point. Restate both tables when the ring changes.
OPERATING_POINT = {
    "tt":      (4, 1.00),
    "ss_hot":  (1, 0.57),
    "ff_cold": (7, 0.94),
}

# Calibrated trim codes, two rings and three rings: the codes nearest the one-ring frequency in
# the trim bench's sweeps at the point above (tt, schematic ring), where that bench stopped on
# the unsettled three-ring codes 26 to 31, far from these
TRIM_CODES = {
    "tt":      (15, 15),
}

# A 20 to 32 ns window refused a trimmed point of one mismatch sample (0.052 % between its
# halves, tt), so the window runs to 40 ns.
STOP = 40e-9
START = pll.STOP_RELEASE + pll.RING_SETTLE


def stated(corner):
    """Band, control voltage and the two calibrated trim codes stated for the corner."""
    if corner not in OPERATING_POINT or corner not in TRIM_CODES:
        raise measure.MeasureError(f"no operating point or trim codes stated for corner {corner}")
    return (*OPERATING_POINT[corner], *TRIM_CODES[corner])


def main():
    corner = spice.Corner()
    band, vctrl, code2, code3 = stated(corner.name)

    # one, two and three rings at mid-code, then two and three rings at their calibrated codes;
    # a calibrated code of mid-code reuses the mid-code reading
    counts = {"2ring": (pll.TWO_RINGS, code2), "3ring": (pll.THREE_RINGS, code3)}
    points = {"1ring": (vctrl, band, pll.ONE_RING)}
    points |= {label: (vctrl, band, segments) for label, (segments, _) in counts.items()}
    points |= {f"{label}_trimmed": (vctrl, band, segments, code) for label, (segments, code) in counts.items()
               if code != pll.TRIM_MIDDLE}
    found = dict(zip(points, pll.ring_points(corner, list(points.values()), corner.folder / "spacing", "spacing",
                                             stop_time=STOP, phases=True, start=START)))
    reading = {label: frequency for label, (frequency, _, _) in found.items()}
    single, double, triple = reading["1ring"], reading["2ring"], reading["3ring"]
    trimmed = [reading.get(f"{label}_trimmed", reading[label]) for label in counts]
    _, _, (edges, start) = found["3ring"]
    print(f"spacing_band = {band}")
    print(f"spacing_vctrl = {vctrl:g}")
    print(f"spacing_mhz = {triple / 1e6:.6g}")
    print(f"spacing_error_ps = {measure.spacing_error(edges, start, STOP) * 1e12:.4g}")
    print(f"join_shift_untrimmed_pct = {trim.worst_shift(single, [double, triple]):.4g}")
    print(f"join_shift_trimmed_pct = {trim.worst_shift(single, trimmed):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"spacing.py: {error}", file=sys.stderr)
        raise SystemExit(1)
    finally:
        print(f"cpu_minutes = {spice.cpu_minutes():.3g}", flush=True)
