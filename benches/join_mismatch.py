#!/usr/bin/env python3
# =============================================================================
# join_mismatch.py   Join shift of the rings over mismatch samples
# =============================================================================

import sys

from caudal import measure, pll, spice, trim
from benches.spacing import START, STOP, stated


# Calibrated trim codes, two rings and three rings: the codes nearest the one-ring frequency in
# the trim bench's sweeps at the stated point (tt, schematic ring), where that bench stopped on
# the unsettled three-ring codes 26 to 31, far from these
TRIM_CODES = {
    "tt":      (15, 15),
}


def trim_codes(corner):
    if corner not in TRIM_CODES:
        raise measure.MeasureError(f"no calibrated trim codes stated for corner {corner}")
    return TRIM_CODES[corner]


def main():
    corner = spice.Corner()
    band, vctrl = stated(corner.name)
    code2, code3 = trim_codes(corner.name)

    # one, two and three rings at mid-code, then two and three rings at their calibrated codes;
    # a calibrated code of mid-code reuses the mid-code reading
    counts = {"2ring": (pll.TWO_RINGS, code2), "3ring": (pll.THREE_RINGS, code3)}
    points = {"1ring": (vctrl, band, pll.ONE_RING)}
    points |= {label: (vctrl, band, segments) for label, (segments, _) in counts.items()}
    points |= {f"{label}_trimmed": (vctrl, band, segments, code) for label, (segments, code) in counts.items()
               if code != pll.TRIM_MIDDLE}
    found = pll.ring_points(corner, list(points.values()), corner.folder / "join", "join", stop_time=STOP,
                            start=START)
    reading = {label: frequency for label, (frequency, _) in zip(points, found)}
    single, double, triple = reading["1ring"], reading["2ring"], reading["3ring"]
    trimmed = [reading.get(f"{label}_trimmed", reading[label]) for label in counts]
    print(f"join_shift_untrimmed_pct = {trim.worst_shift(single, [double, triple]):.4g}")
    print(f"join_shift_trimmed_pct = {trim.worst_shift(single, trimmed):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"join_mismatch.py: {error}", file=sys.stderr)
        raise SystemExit(1)
    finally:
        print(f"cpu_minutes = {spice.cpu_minutes():.3g}", flush=True)
