#!/usr/bin/env python3
# =============================================================================
# model.py   Loop bandwidth and phase margin for each ring count
# =============================================================================

import json
import sys
from pathlib import Path

import numpy as np

from caudal import jitter, measure, pll, spice
from caudal.model import measure_blocks
from caudal.startup import RATIO, RING_STOP, find_band, gain_code, lock_point, one_ring_lock, two_point_gain

# This script shares its name with the model folder, so loop_params is found by path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import loop_params  # noqa: E402

FREF = 1 / pll.REF_PERIOD
PATTERNS = {1: pll.ONE_RING, 2: pll.TWO_RINGS, 3: pll.THREE_RINGS}
NAMES = {1: "one ring", 2: "two rings", 3: "three rings"}
# Joined rings tend to run faster than one ring, so their pairs reach further
# below the one-ring lock voltage.
JOINED_PAIR = (-0.08, 0.02)
# A lock further than this outside its ring points gets a ring point of its own.
LOCK_REACH = 0.03
# the corners of the jitter rows
JITTER_CORNERS = ("ss_hot",)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def joined_lock(corner, folder, band, rings, pair, found, curvature):
    """Lock point of a joined pattern from its pair, with one more ring point when the lock lies beyond the pair."""
    estimate, _, _ = lock_point(pair, found, curvature=curvature, reach=corner.vdd)
    if pair[0] - LOCK_REACH <= estimate <= pair[1] + LOCK_REACH:
        return lock_point(pair, found, curvature=curvature, reach=LOCK_REACH)
    if not 0.4 <= estimate <= corner.vdd - 0.4:
        raise measure.MeasureError(f"{NAMES[rings]} lock near {estimate:.3f} V, outside the control range")
    (extra, _), = pll.ring_points(corner, [(estimate, band, PATTERNS[rings])], folder / f"lock{rings}", "lock",
                                  stop_time=RING_STOP)
    near = int(np.argmin(np.abs(np.asarray(pair) - estimate)))
    return lock_point([pair[near], estimate], [found[near], extra], curvature=curvature, reach=LOCK_REACH)


def main():
    corner = spice.Corner()
    folder = corner.folder

    # band and gain code, as the start-up logic sets them
    band, seen = find_band(corner, folder)
    for searched, frequency in sorted(seen.items()):
        figure(f"band{searched}_search_mhz", frequency / 1e6)
    _, two_point, found = two_point_gain(corner, folder, band)
    code = gain_code(two_point)
    figure("band_code", band)
    figure("two_point_kvco_mhz_per_v", two_point / 1e6)
    figure("gain_code", code)

    # one ring from the two-point pair and one more ring point
    locks = {1: one_ring_lock(corner, folder, band, found, reach=LOCK_REACH)}
    curvature = locks[1][2]

    # joined rings from pairs near the one-ring lock
    joined = [locks[1][0] + step for step in JOINED_PAIR]
    points = [(v, band, PATTERNS[rings]) for rings in (2, 3) for v in joined]
    results = [f for f, _ in pll.ring_points(corner, points, folder / "lock", "lock", stop_time=RING_STOP)]
    locks[2] = joined_lock(corner, folder, band, 2, joined, results[0:2], curvature)
    locks[3] = joined_lock(corner, folder, band, 3, joined, results[2:4], curvature)
    for rings, (vlock, _, _) in locks.items():
        if not 0.5 <= vlock <= corner.vdd - 0.5:
            raise measure.MeasureError(f"{NAMES[rings]} lock at {vlock:.3f} V, outside the control range")

    # pump at each lock voltage and the filter at the one-ring lock
    voltages = [locks[rings][0] for rings in (1, 2, 3)]
    pumps, fitted = measure_blocks(corner, folder / "blocks", RATIO, code, voltages, voltages[0])
    figure("r_kohm", fitted.r / 1e3)
    figure("c1_pf", fitted.c1 * 1e12)
    figure("c2_pf", fitted.c2 * 1e12)

    # REF-sampled margins
    for rings, pump in zip((1, 2, 3), pumps):
        vlock, kvco, _ = locks[rings]
        margins = loop_params.analyse(fitted.r, fitted.c1, fitted.c2, pump.icp, kvco, RATIO, FREF, "impulse")
        print(f"# {NAMES[rings]}, band {band}, gain code {code}", flush=True)
        figure("vlock_v", vlock)
        figure("kvco_mhz_per_v", kvco / 1e6)
        figure("icp_ua", pump.icp * 1e6)
        figure("up_ua", pump.up * 1e6)
        figure("dn_ua", pump.dn * 1e6)
        figure("leak_pa", pump.leak * 1e12)
        figure("bandwidth_mhz", margins.fc / 1e6)
        figure("phase_margin_deg", margins.phase_margin_deg)

    # Random jitter, an estimate from the ISF and .noise, only at the corner its rows read:
    # the estimate is most of this bench's time.
    if corner.name not in JITTER_CORNERS:
        print(f"# jitter not estimated at {corner.name}; its rows are read at {', '.join(JITTER_CORNERS)}")
        figure("cpu_minutes", spice.cpu_minutes())
        return
    for rings in (1, 3):
        vlock, kvco, _ = locks[rings]
        pump = pumps[rings - 1]
        loop = jitter.Loop(icp=pump.icp, kvco=kvco, r=fitted.r, c1=fitted.c1, c2=fitted.c2, n=RATIO)
        result = jitter.estimate(corner, folder / f"jitter{rings}", band, vlock, rings, loop, gain=code, workers=2)
        print(f"# {NAMES[rings]}: jitter estimated from the ISF and .noise, not from a noise simulation", flush=True)
        for name, value in result.shares.items():
            figure(f"rj_{rings}ring_{name}_ps", value)
        figure(f"rj_{rings}ring_ps", result.rms_ps)
        curve = {name: np.asarray(value).tolist() for name, value in result.curve.items()}
        (folder / f"jitter{rings}" / "curve.json").write_text(json.dumps(curve))
    figure("cpu_minutes", spice.cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        figure("cpu_minutes", spice.cpu_minutes())
        raise SystemExit(1)
