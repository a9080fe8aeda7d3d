#!/usr/bin/env python3
# =============================================================================
# band_order.py   Ring bench: band bits in weight order
# =============================================================================

import sys

from caudal import measure, pll, spice
from caudal.bands import ORDER_PAIRS, order_errors

CODES = sorted({code for pair in ORDER_PAIRS for code in pair})

# With two band bits swapped a code can run near 400 MHz at mid control at tt, so a half
# window holds four of its edges only from about 10 ns
DWELL, SETTLE = 27e-9, 5e-9


def main():
    corner = spice.Corner()
    middle = corner.vdd / 2
    # One stepped run: band 1 read from its own operating point drifts by 0.06 % over 20 to
    # 40 ns at tt (design notes, entry 26), while stepped from band 0 it settles within its window.
    edges, windows = pll.sweep_edges(corner, middle, pll.ONE_RING, [("band", code) for code in CODES],
                                     corner.folder / "order", "order", dwell=DWELL, settle=SETTLE)
    seen = {}
    for code, (start, stop) in zip(CODES, windows):
        first, second = measure.halves(edges, start, stop)
        seen[code] = (first, second)
        try:
            print(f"band{code}_mhz = {measure.settled_frequency(edges, start, stop) / 1e6:.6g}")
        except measure.MeasureError as error:
            # The order needs no settled figure: a pair is judged only where the halves of its two
            # codes do not overlap (bands.order_errors).
            print(f"# band {code}: {error}")
    wrong = order_errors(seen)
    for faster, slower in wrong:
        print(f"# band {faster} is not faster than band {slower}")
    print(f"order_errors = {len(wrong)}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"band_order.py: {error}", file=sys.stderr)
        raise SystemExit(1)
    finally:
        print(f"cpu_minutes = {spice.cpu_minutes():.3g}", flush=True)
