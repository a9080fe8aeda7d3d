#!/usr/bin/env python3
# =============================================================================
# plots.py   Datasheet plots from ring and loop bench runs
# =============================================================================
"""Usage: plots.py BANDS_RUN LOOP_RUN MODEL_RUN OUTPUT_FOLDER

BANDS_RUN is a ring-bench run folder (holding bands/point*.txt), LOOP_RUN a
loop-bench run folder (holding settle.txt and loop.txt) and MODEL_RUN a
model-bench run folder (holding jitter1/curve.json and jitter3/curve.json),
all at tt.
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from caudal import measure, pll  # noqa: E402

VDD = 1.8
LOW, HIGH = 0.5, VDD - 0.5


def tuning(run, output):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for band in range(8):
        frequencies = []
        for offset in (0, 1):
            waves = measure.read_wrdata(run / "bands" / f"point{2 * band + offset}.txt", ["ph0", "supply"])
            edges = measure.crossings(*waves["ph0"], VDD / 2)
            frequencies.append(measure.frequency(edges, start=pll.STOP_RELEASE + pll.RING_SETTLE) / 1e6)
        axes.plot([LOW, HIGH], frequencies, marker="o", label=f"band {band}")
    axes.axhspan(500, 750, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Tuning, one ring, tt, schematic (ring bench)", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(output / "tuning_tt.png")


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
    figure.suptitle("Phase noise by source at 625 MHz, tt, estimate from ISF and .noise (model bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output / "phase_noise_tt.png")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit(__doc__)
    folder = Path(sys.argv[4])
    folder.mkdir(parents=True, exist_ok=True)
    tuning(Path(sys.argv[1]), folder)
    settling(Path(sys.argv[2]), folder)
    lock_and_join(Path(sys.argv[2]), folder)
    phase_noise(Path(sys.argv[3]), folder)
