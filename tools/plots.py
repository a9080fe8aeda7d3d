#!/usr/bin/env python3
# =============================================================================
# plots.py   Datasheet plots from ring and loop bench runs
# =============================================================================
"""Usage: plots.py BANDS_RUN LOOP_RUN OUTPUT_FOLDER

BANDS_RUN is a ring-bench run folder (holding bands/point*.txt) and LOOP_RUN a
loop-bench run folder (holding settle.txt), both from signoff sim at tt.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from caudal import measure  # noqa: E402

VDD = 1.8
LOW, HIGH = 0.5, VDD - 0.5


def tuning(run, output):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for band in range(8):
        frequencies = []
        for offset in (0, 1):
            waves = measure.read_wrdata(run / "bands" / f"point{2 * band + offset}.txt", ["ph0", "supply"])
            edges = measure.crossings(*waves["ph0"], VDD / 2)
            frequencies.append(measure.frequency(edges, start=4e-9) / 1e6)
        axes.plot([LOW, HIGH], frequencies, marker="o", label=f"band {band}")
    axes.axhspan(500, 750, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title("Tuning, one ring, tt, schematic (ring bench)", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(output / "tuning_tt.png")


def settling(run, output):
    waves = measure.read_wrdata(run / "settle.txt", ["ref", "fb", "vctrl"])
    reference = measure.crossings(*waves["ref"], VDD / 2)
    feedback = measure.crossings(*waves["fb"], VDD / 2)
    errors = measure.phase_errors(reference, feedback, reference[1] - 1e-9, reference[-1] + 1e-9)
    times = reference[1:1 + errors.size]
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    axes.plot(times * 1e6, errors * 1e12, marker=".")
    axes.axhline(0, color="0.6")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("FB - REF (ps)")
    axes.set_title("Settling from 0.2 ns, tt (loop bench settling run)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output / "settling_tt.png")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    folder = Path(sys.argv[3])
    folder.mkdir(parents=True, exist_ok=True)
    tuning(Path(sys.argv[1]), folder)
    settling(Path(sys.argv[2]), folder)
