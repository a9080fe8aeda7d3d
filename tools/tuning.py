#!/usr/bin/env python3
# =============================================================================
# tuning.py   Tuning-curve points of every band at typical
# =============================================================================
"""Usage: tuning.py OUTPUT_JSON

Reads one ring in every band at five control voltages from 0.5 to 1.3 V at tt,
through the ring bench's deck (caudal/pll.py), on the schematic netlists that
make netlists wrote, and writes the frequencies for tools/plots.py.
"""

import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from caudal import measure, pll, spice

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["subring", "vtoi", "phase_buffer", "sampler_load", "tap_buffer", "prescaler", "program_counter",
         "swallow_counter", "pfd", "charge_pump", "loop_filter", "bias", "ref_buffer"]
VOLTAGES = (0.5, 0.7, 0.9, 1.1, 1.3)
BANDS = range(8)
VDD = 1.8
STOP = 40e-9
# two ngspice runs side by side, half the bands each
HALVES = (range(0, 4), range(4, 8))
KIT_LIB = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
# the start-up file that signoff gives every ngspice; without it the deck parses for minutes
STARTUP = ["set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa"]


def corner(folder):
    """Typical corner with the kit's tt models and the schematic netlists of every leaf."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f".lib {KIT_LIB} tt\n.option wnflag=1\n.temp 27\n.param vdd={VDD:g}\n")
    netlists = [ROOT / "build/xschem" / f"{cell}.spice" for cell in CELLS]
    missing = [str(path) for path in netlists if not path.is_file()]
    if missing:
        raise spice.SimulationError(f"run make netlists first: {', '.join(missing)} missing")
    netlist = folder / "cells.spice"
    netlist.write_text("".join(path.read_text() + "\n" for path in netlists))
    environment = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
                   "SIGNOFF_VDD": f"{VDD:g}", "SIGNOFF_CORNER": "tt"}
    return spice.Corner(environment), netlists


def main(output):
    output = Path(output)
    folder = output.resolve().parent / "runs"
    typical, netlists = corner(folder)
    (folder / ".spiceinit").write_text("\n".join(STARTUP) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder.resolve())
    halves = [[(vctrl, band, pll.ONE_RING) for band in half for vctrl in VOLTAGES] for half in HALVES]
    with ThreadPoolExecutor(len(halves)) as pool:
        runs = [pool.submit(pll.ring_points, typical, points, folder / f"half{index}", "tuning", stop_time=STOP,
                            minutes=120) for index, points in enumerate(halves)]
    points = [point for half in halves for point in half]
    found = [reading for run in runs for reading in run.result()]
    curves = {str(band): [] for band in BANDS}
    for (vctrl, band, _), (frequency, _) in zip(points, found):
        curves[str(band)].append([vctrl, frequency])
        print(f"# band {band} at {vctrl:g} V: {frequency / 1e6:.2f} MHz", flush=True)
    record = {"bench": "ring bench deck (caudal/pll.py ring_points), make tuning", "corner": "tt",
              "netlist": "schematic", "cells": [str(path.relative_to(ROOT)) for path in netlists],
              "rings": 1, "curves": curves, "cpu_minutes": spice.cpu_minutes()}
    output.write_text(json.dumps(record, indent=1) + "\n")
    print(f"cpu_minutes = {spice.cpu_minutes():.3g}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    try:
        main(sys.argv[1])
    except (spice.SimulationError, measure.MeasureError) as error:
        raise SystemExit(f"tuning.py: {error}")
