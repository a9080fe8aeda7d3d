#!/usr/bin/env python3
# =============================================================================
# jitter_estimate.py   Jitter estimate at one corner, run by hand
# =============================================================================

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from caudal import jitter, measure, spice


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Random jitter estimate from the ISF and .noise")
    parser.add_argument("--header", type=Path, required=True)
    parser.add_argument("--netlist", type=Path, required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--folder", type=Path, required=True)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vcontrol", type=float, required=True)
    parser.add_argument("--rings", type=int, required=True)
    parser.add_argument("--kvco", type=float, required=True, help="Hz/V at lock")
    parser.add_argument("--gain", type=int, required=True, help="pump gain code")
    parser.add_argument("--halves", action="store_true", help="repeat the kicks at half charge")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args()

    corner = spice.Corner({"SIGNOFF_HEADER": str(args.header.resolve()), "SIGNOFF_NETLIST": str(args.netlist.resolve()),
                           "SIGNOFF_DIR": str(args.folder.resolve()), "SIGNOFF_CORNER": args.corner,
                           "SIGNOFF_VDD": str(args.vdd)})
    folder = args.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    # Without these ngspice spends minutes checking the kit's models on every deck.
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    icp, _, _ = jitter.pump_noise(corner, folder, args.vcontrol, args.gain)
    loop = jitter.Loop(icp=icp, kvco=args.kvco, r=8.4e3, c1=45e-12, c2=2.3e-12)
    result = jitter.estimate(corner, folder, args.band, args.vcontrol, args.rings, loop, gain=args.gain,
                             halves=args.halves, workers=args.workers)

    figure("icp_ua", icp * 1e6)
    for name in ("frequency", "gamma_rms", "gamma_dc", "q_max", "linearity", "nodes"):
        figure(name, result.details[name])
    for name, value in result.shares.items():
        figure(f"{name}_ps", value)
    figure(f"rj_{args.rings}ring_ps", result.rms_ps)
    figure("cpu_minutes", spice.cpu_minutes())
    isf = result.details["isf"]
    record = {"phases": isf.phases.tolist(), "sensitivity": isf.sensitivity.tolist(),
              "curve": {name: np.asarray(value).tolist() for name, value in result.curve.items()}}
    (folder / "result.json").write_text(json.dumps(record))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"jitter_estimate.py: {error}", file=sys.stderr)
        raise SystemExit(1)
