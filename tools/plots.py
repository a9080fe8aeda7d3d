#!/usr/bin/env python3
# =============================================================================
# plots.py   Datasheet plots from ring and loop bench runs
# =============================================================================
"""Usage: plots.py [--tuning JSON] [--loop LOOP_RUN] [--model MODEL_RUN] OUTPUT_FOLDER

JSON holds the tuning points that tools/tuning.py wrote (make tuning), LOOP_RUN
is a loop-bench run folder (holding settle.txt and loop.txt) and MODEL_RUN a
model-bench run folder (holding jitter1/curve.json and jitter3/curve.json),
all at tt. Each plot is drawn when its input is given.
"""

import argparse
import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from caudal import measure, pll  # noqa: E402

VDD = 1.8


def tuning(path, output):
    record = json.loads(Path(path).read_text())
    try:
        curves = {int(band): np.asarray(points, float) for band, points in record["curves"].items()}
        title = f"Tuning, one ring, {record['corner']}, {record['netlist']} ({record['bench']})"
    except (KeyError, TypeError, ValueError) as error:
        raise SystemExit(f"{path}: not a tuning record ({error})")
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for band, points in sorted(curves.items()):
        if points.ndim != 2 or points.shape[0] < 5 or points.shape[1] != 2:
            raise SystemExit(f"{path}: band {band} needs five or more (vctrl, frequency) points")
        axes.plot(points[:, 0], points[:, 1] / 1e6, marker="o", markersize=3, label=f"band {band}")
    axes.axhspan(500, 750, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(title, fontsize=8)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(output / f"tuning_{record['corner']}.png")


def settling(run, output):
    waves = measure.read_wrdata(run / "settle.txt", ["ref", "fb", "vctrl", "vz"])
    reference = measure.crossings(*waves["ref"], VDD / 2)
    feedback = measure.crossings(*waves["fb"], VDD / 2)
    errors = measure.phase_errors(reference, feedback, reference[1] - 1e-9, reference[-1] + 1e-9)
    times = reference[1:1 + errors.size]
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    axes.plot(times * 1e6, errors * 1e12, marker=".")
    axes.axhline(0, color="0.6")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("FB - REF (ps)")
    axes.set_title("Settling from 0.15 ns, tt, behavioural oscillator and divider (loop bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output / "settling_tt.png")


def lock_and_join(run, output):
    edges, _, _, _ = pll.read_loop(run / "loop.txt", VDD)
    reference = edges["ref"][edges["ref"] > edges["fb"][0] - 2e-9]
    errors = measure.phase_errors(reference, edges["fb"], reference[0] - 1e-9, reference[-1] + 1e-9)
    numbers = 10 + np.arange(errors.size)
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    axes.plot(numbers, errors * 1e12, marker=".")
    axes.axhline(0, color="0.6")
    for edge, label in ((20, "EN1"), (21, "EN2"), (23, "drive step")):
        axes.axvline(edge, color="0.75", linestyle=":")
        axes.text(edge, axes.get_ylim()[1], label, fontsize=6, rotation=90, va="top")
    axes.set_xlabel("REF edge")
    axes.set_ylabel("FB - REF (ps)")
    axes.set_title("Lock and join of rings 2 and 3, tt, schematic (loop bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output / "lock_join_tt.png")


def phase_noise(run, output):
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.4), dpi=100, sharey=True)
    for side, rings in zip(axes, (1, 3)):
        curve = json.loads((run / f"jitter{rings}" / "curve.json").read_text())
        offsets = np.asarray(curve.pop("frequency"))
        for name, values in curve.items():
            style = ":" if name == "oscillator_open" else "-"
            side.semilogx(offsets, values, style, label=name.replace("_", " "))
        side.axvspan(10e3, 15e6, color="0.93", zorder=0)
        side.set_xlabel("offset (Hz)")
        side.set_title(f"{rings} ring{'s' if rings > 1 else ''}", fontsize=9)
    axes[0].set_ylabel("L(f) (dBc/Hz)")
    axes[1].legend(fontsize=6)
    figure.suptitle("Phase noise by source at 625 MHz, ss_hot, estimate from ISF and .noise (model bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output / "phase_noise_ss_hot.png")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(usage=__doc__)
    parser.add_argument("--tuning", type=Path)
    parser.add_argument("--loop", type=Path)
    parser.add_argument("--model", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args()
    if not (args.tuning or args.loop or args.model):
        parser.error("give at least one of --tuning, --loop and --model")
    args.output.mkdir(parents=True, exist_ok=True)
    if args.tuning:
        tuning(args.tuning, args.output)
    if args.loop:
        settling(args.loop, args.output)
        lock_and_join(args.loop, args.output)
    if args.model:
        phase_noise(args.model, args.output)
