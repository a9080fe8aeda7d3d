#!/usr/bin/env python3
# =============================================================================
# spacing.py   Phase spacing of three joined rings near 625 MHz
# =============================================================================

import sys

from caudal import measure, pll, spice
from caudal.bands import BAND_RATIO, step_band

TARGET = 625e6
PROBE_BAND = 3
PROBE_STOP = 26e-9
STOP = 40e-9
START = pll.STOP_RELEASE + pll.RING_SETTLE


def main():
    corner = spice.Corner()
    middle = corner.vdd / 2
    three = pll.THREE_RINGS

    # probe one band, then step by the measured band ratio to the band nearest the target
    (probe, _), = pll.ring_points(corner, [(middle, PROBE_BAND, three)], corner.folder / "probe", "probe",
                                  stop_time=PROBE_STOP, settled=False, start=START)
    band = step_band(probe, PROBE_BAND, TARGET, BAND_RATIO)
    print(f"# band {PROBE_BAND} at {middle:g} V: {probe / 1e6:.2f} MHz, band {band} chosen", flush=True)

    (found, _, (edges, start)), = pll.ring_points(corner, [(middle, band, three)], corner.folder / "spacing",
                                                   "spacing", stop_time=STOP, phases=True, start=START)
    print(f"spacing_band = {band}")
    print(f"spacing_mhz = {found / 1e6:.6g}")
    print(f"spacing_error_ps = {measure.spacing_error(edges, start, STOP) * 1e12:.4g}")
    print(f"cpu_minutes = {spice.cpu_minutes():.3g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"spacing.py: {error}", file=sys.stderr)
        raise SystemExit(1)
