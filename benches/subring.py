#!/usr/bin/env python3
# =============================================================================
# subring.py   One sub-ring alone: band-3 frequency at mid current
# =============================================================================

import sys

from caudal import measure, pll, spice

BAND = 3
STOP = 50e-9
START = 30e-9
# 6.5 um of res_high_po_0p35 from the supply sets about 200 uA into the ring's own
# bias diode at tt, near the vtoi output at mid control.
FEED_LENGTH = 6.5


def deck(corner):
    vdd = corner.vdd
    ports = [f"vc{k}" for k in range(16)] + ["ibias", "en1", "en2", "seg0", "seg1", "seg2",
                                             *pll.TRIM_PINS, "band0", "band1", "band2", "stop", "vdd", "0"]
    levels = {"en1": 1, "en2": 1, "seg0": 1, "seg1": 1, "seg2": 1} | pll.bits(pll.TRIM_MIDDLE, pll.TRIM_PINS)
    levels |= pll.bits(BAND, ["band0", "band1", "band2"])
    lines = ["* Sub-ring alone", corner.includes(), "", f"vsupply vdd 0 dc {vdd}",
             f"xfeed vdd ibias 0 sky130_fd_pr__res_high_po_0p35 L={FEED_LENGTH} mult=1",
             f"vstop stop 0 pwl(0 {vdd} {pll.STOP_RELEASE:g} {vdd} {pll.STOP_RELEASE + 50e-12:g} 0)"]
    for name, level in levels.items():
        lines.append(f"v_{name} {name} 0 dc {level * vdd:g}")
    lines += ["x1 " + " ".join(ports) + " subring",
              ".ic " + " ".join(f"v(x1.ring{k})={0 if k == 0 else vdd:g}" for k in range(16)),
              ".option method=trap klu", ".control", "set wr_vecnames=0",
              f"tran {pll.MAX_STEP:g} {STOP:g}", "wrdata ring.txt v(vc0) i(vsupply)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    corner = spice.Corner()
    spice.run(deck(corner), corner.folder / "ring", "ring", 20, outputs=["ring.txt"])
    waves = measure.read_wrdata(corner.folder / "ring" / "ring.txt", ["vc0", "supply"])
    edges = measure.crossings(*waves["vc0"], corner.vdd / 2)
    print(f"band3_mhz = {measure.settled_frequency(edges, START, STOP) / 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"subring.py: {error}", file=sys.stderr)
        raise SystemExit(1)
