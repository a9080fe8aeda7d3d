#!/usr/bin/env python3
# =============================================================================
# crossings.py   Cell benches at the corner crossings
# =============================================================================

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from caudal import spice

ROOT = spice.ROOT
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
FIGURE = re.compile(r"^\s*([a-z][a-z_0-9.]*)\s*=\s*([-+0-9.eE]+)\s*$")

# -----------------------------------------------------------------------------
# Crossings the specification's ranges allow, beyond the sign-off corners
# -----------------------------------------------------------------------------

CROSSINGS = {
    "ss_cold":        ("ss", 1.71, -40, "high"),
    "ff_hot_low":     ("ff", 1.71, 125, "low"),
    "ss_passive_low": ("ss", 1.71, 125, "low"),
    "ff_passive_high": ("ff", 1.89, -40, "high"),
}

BENCHES = ["bias", "vtoi", "loop_filter", "charge_pump", "pfd", "ref_buffer", "phase_buffer", "tap_buffer",
           "prescaler", "divider", "subring"]

START_UP = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def header(process, vdd, temp, passives):
    """Model header in the kit's continuous form, as the sign-off corners are written."""
    lines = [f"* {process}, {vdd} V, {temp} C, res and cap {passives}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in (f"parameters_fet_{process}", f"parameters_res_{passives}", f"parameters_cap_{passives}",
                 "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {KIT}/continuous/{name}.spice")
    lines += [f".include {KIT}/corners/{process}.spice", f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/res_{passives}__cap_{passives}.spice",
              f".include {KIT}/rescap/res_{passives}__cap_{passives}__lin.spice",
              ".option seed=1 wnflag=1", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def figures(text):
    """name = value lines of a bench log; a line that starts so but does not parse is an error."""
    found = {}
    for line in text.splitlines():
        # ngspice's own .meas echo carries at=, from= or targ= after the value
        if line.count("=") > 1:
            continue
        if re.match(r"^\s*[a-z][a-z_0-9.]*\s*=", line):
            match = FIGURE.match(line)
            if not match:
                raise ValueError(f"unparsed figure line: {line.strip()}")
            found[match[1]] = float(match[2])
    return found


def run_one(crossing, bench, out):
    folder = out / crossing / bench
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(START_UP)
    deck = (ROOT / "benches/cells" / f"{bench}.spice").read_text()
    deck = deck.replace("../../build/header_tt.spice", str(out / crossing / "header.spice"))
    deck = deck.replace("../../", f"{ROOT}/")
    (folder / "bench.spice").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "bench.spice"], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL, timeout=20 * 60)
        log = done.stdout + done.stderr
        status = done.returncode
    except subprocess.TimeoutExpired:
        log, status = "timed out after 20 minutes", 124
    (folder / "run.log").write_text(log)
    bad = spice.failures(log)
    try:
        found = figures(log)
    except ValueError as error:
        bad.append(str(error))
        found = {}
    verdict = "pass" if status == 0 and not bad else f"FAIL (exit {status}{': ' + bad[0] if bad else ''})"
    (folder / "verdict.txt").write_text(verdict + "\n")
    return crossing, bench, verdict, found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the cell benches at the corner crossings")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", nargs="*", help="crossings to run")
    args = parser.parse_args(argv)
    out = (ROOT / args.out).resolve()
    chosen = args.only or list(CROSSINGS)
    for name in chosen:
        (out / name).mkdir(parents=True, exist_ok=True)
        (out / name / "header.spice").write_text(header(*CROSSINGS[name]))

    jobs = [(name, bench) for name in chosen for bench in BENCHES]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run_one(*job, out), jobs))

    failed = 0
    lines = []
    for crossing, bench, verdict, found in results:
        failed += verdict != "pass"
        lines.append(f"{crossing:<16s} {bench:<14s} {verdict}")
        lines += [f"    {name} = {value:.6g}" for name, value in found.items()]
    text = "\n".join(lines) + "\n"
    (out / "results.txt").write_text(text)
    print(text, end="")
    print(f"crossing_failures = {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
