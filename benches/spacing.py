#!/usr/bin/env python3
# =============================================================================
# spacing.py   Phase spacing of three rings near 625 MHz
# =============================================================================

import sys

from caudal import measure, pll, spice

# -----------------------------------------------------------------------------
# Stated operating point near 625 MHz, for each corner
# -----------------------------------------------------------------------------

# Band and control voltage of the one-ring lock (loop bench, CI run of 116ad28, schematic
# ring). The trim and join-mismatch benches read at the same point. Restate it when the ring changes.
OPERATING_POINT = {
    "tt":      (4, 1.00),
    "ss_hot":  (1, 0.57),
    "ff_cold": (7, 0.94),
}

# A 20 to 32 ns window refused a trimmed point of one mismatch sample (0.052 % between its
# halves, tt), so the window runs to 40 ns.
STOP = 40e-9
START = pll.STOP_RELEASE + pll.RING_SETTLE


def stated(corner):
    """Band and control voltage stated for the corner."""
    if corner not in OPERATING_POINT:
        raise measure.MeasureError(f"no operating point stated for corner {corner}")
    return OPERATING_POINT[corner]


def main():
    corner = spice.Corner()
    band, vctrl = stated(corner.name)
    (found, _, (edges, start)), = pll.ring_points(corner, [(vctrl, band, pll.THREE_RINGS)], corner.folder / "spacing",
                                                   "spacing", stop_time=STOP, phases=True, start=START)
    print(f"spacing_band = {band}")
    print(f"spacing_vctrl = {vctrl:g}")
    print(f"spacing_mhz = {found / 1e6:.6g}")
    print(f"spacing_error_ps = {measure.spacing_error(edges, start, STOP) * 1e12:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"spacing.py: {error}", file=sys.stderr)
        raise SystemExit(1)
    finally:
        print(f"cpu_minutes = {spice.cpu_minutes():.3g}", flush=True)
