#!/usr/bin/env python3
# =============================================================================
# loop_params.py   Charge-pump loop filter design and margins
# =============================================================================
"""Type-II third-order charge-pump loop: series R-C1 with C2 across it.

Usage:
    loop_params.py design  --icp A --kvco HZ_PER_V --n N --fc HZ --b B
    loop_params.py analyse --icp A --kvco HZ_PER_V --n N --r OHM --c1 F --c2 F
                           [--fref HZ --sampling impulse|hold]
"""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

SAMPLING_MODES = ("continuous", "impulse", "hold")


@dataclass(frozen=True)
class Filter:
    r: float
    c1: float
    c2: float


@dataclass(frozen=True)
class Margins:
    fc: float
    phase_margin_deg: float
    closed_loop_3db: float


# -----------------------------------------------------------------------------
# Input checks
# -----------------------------------------------------------------------------

def _positive(**values):
    for name, value in values.items():
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise ValueError(f"{name} must be a number, got {value!r}") from None
        if not math.isfinite(number) or number <= 0:
            raise ValueError(f"{name} must be finite and positive, got {value!r}")


# -----------------------------------------------------------------------------
# Design from unity-gain frequency and capacitor ratio
# -----------------------------------------------------------------------------

def design(icp, kvco, n, fc, b):
    """R, C1, C2 placing the phase-margin peak at fc; kvco in Hz/V, b = 1 + C1/C2."""
    _positive(icp=icp, kvco=kvco, n=n, fc=fc, b=b)
    if b <= 1:
        raise ValueError(f"b must exceed 1, got {b!r}")
    wc = 2 * math.pi * fc
    total = icp * kvco * math.sqrt(b) / (n * wc ** 2)
    c1 = total * (b - 1) / b
    c2 = total / b
    return Filter(r=math.sqrt(b) / (wc * c1), c1=c1, c2=c2)


# -----------------------------------------------------------------------------
# Open-loop gain
# -----------------------------------------------------------------------------

def open_loop(w, r, c1, c2, icp, kvco, n, fref=None, sampling="continuous"):
    """Open-loop gain at angular frequencies w (rad/s), complex array."""
    _positive(r=r, c1=c1, c2=c2, icp=icp, kvco=kvco, n=n)
    if sampling not in SAMPLING_MODES:
        raise ValueError(f"sampling must be one of {SAMPLING_MODES}, got {sampling!r}")
    w = np.asarray(w, dtype=float)
    if not np.all(np.isfinite(w)) or np.any(w <= 0):
        raise ValueError("frequencies must be finite and positive")

    total = c1 + c2
    tau_zero = r * c1
    tau_pole = r * c1 * c2 / total
    gain = icp * kvco / (n * total)
    s = 1j * w

    if sampling == "continuous":
        return gain * (1 + s * tau_zero) / (s ** 2 * (1 + s * tau_pole))

    _positive(fref=fref)
    period = 1 / fref
    if sampling == "hold":
        continuous = gain * (1 + s * tau_zero) / (s ** 2 * (1 + s * tau_pole))
        return continuous * np.exp(-s * period / 2)

    # Impulse sampling: the pump charge lands once per REF cycle, so the loop
    # sees the sum of G over every alias. Partial fractions give it in closed
    # form; the 1/s terms cancel, which keeps the alias sum convergent.
    pole = 1 / tau_pole
    zero = 1 / tau_zero
    scale = gain * tau_zero / tau_pole
    a2 = zero / pole
    a0 = (zero - pole) / pole ** 2
    half = period / 2
    aliased = (a2 * half ** 2 / np.sinh(s * half) ** 2
               - a0 * half / np.tanh(s * half)
               + a0 * half / np.tanh((s + pole) * half))
    return scale * aliased


# -----------------------------------------------------------------------------
# Unity gain, phase margin, closed-loop bandwidth
# -----------------------------------------------------------------------------

def _first_crossing(function, level, low, high):
    grid = np.geomspace(low, high, 2001)
    values = function(grid) - level
    below = np.nonzero(values <= 0)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("no crossing in the searched band")
    lo, hi = grid[below[0] - 1], grid[below[0]]
    for _ in range(100):
        mid = math.sqrt(lo * hi)
        if function(np.array([mid]))[0] - level > 0:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def analyse(r, c1, c2, icp, kvco, n, fref=None, sampling="continuous"):
    """Unity-gain frequency (Hz), phase margin (deg), closed-loop -3 dB (Hz)."""
    if sampling not in SAMPLING_MODES:
        raise ValueError(f"sampling must be one of {SAMPLING_MODES}, got {sampling!r}")
    if sampling != "continuous":
        _positive(fref=fref)

    def loop(w):
        return open_loop(w, r, c1, c2, icp, kvco, n, fref, sampling)

    low = 2 * math.pi * 1.0
    high = 2 * math.pi * (0.49 * fref if sampling != "continuous" else 1e12)
    wc = _first_crossing(lambda w: np.abs(loop(w)), 1.0, low, high)
    margin = 180 + math.degrees(np.angle(loop(np.array([wc])))[0])
    margin = (margin + 180) % 360 - 180

    def closed(w):
        value = loop(w)
        return np.abs(value / (1 + value))

    w3db = _first_crossing(closed, 1 / math.sqrt(2), wc / 100, high)
    return Margins(fc=wc / (2 * math.pi), phase_margin_deg=margin,
                   closed_loop_3db=w3db / (2 * math.pi))


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Charge-pump loop filter design")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("design", "analyse"):
        command = commands.add_parser(name)
        command.add_argument("--icp", type=float, required=True)
        command.add_argument("--kvco", type=float, required=True, help="Hz/V")
        command.add_argument("--n", type=float, required=True)
        command.add_argument("--fref", type=float, default=31.25e6)
    commands.choices["design"].add_argument("--fc", type=float, required=True)
    commands.choices["design"].add_argument("--b", type=float, required=True)
    for name in ("r", "c1", "c2"):
        commands.choices["analyse"].add_argument(f"--{name}", type=float, required=True)
    commands.choices["analyse"].add_argument("--sampling", choices=SAMPLING_MODES[1:], default="impulse")
    args = parser.parse_args(argv)

    try:
        if args.command == "design":
            values = design(args.icp, args.kvco, args.n, args.fc, args.b)
            r, c1, c2 = values.r, values.c1, values.c2
            print(f"r_ohm  = {r:.6g}")
            print(f"c1_pf  = {c1 * 1e12:.6g}")
            print(f"c2_pf  = {c2 * 1e12:.6g}")
        else:
            r, c1, c2 = args.r, args.c1, args.c2
        continuous = analyse(r, c1, c2, args.icp, args.kvco, args.n)
        sampled = analyse(r, c1, c2, args.icp, args.kvco, args.n, args.fref,
                          getattr(args, "sampling", "impulse"))
    except ValueError as error:
        print(f"loop_params.py: {error}", file=sys.stderr)
        return 2

    print(f"fc_mhz                = {continuous.fc / 1e6:.6g}")
    print(f"phase_margin_deg      = {continuous.phase_margin_deg:.6g}")
    print(f"closed_loop_3db_mhz   = {continuous.closed_loop_3db / 1e6:.6g}")
    print(f"sampled_fc_mhz        = {sampled.fc / 1e6:.6g}")
    print(f"sampled_margin_deg    = {sampled.phase_margin_deg:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
