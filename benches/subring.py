#!/usr/bin/env python3
# =============================================================================
# subring.py   One sub-ring alone: band 3 and its node loads
# =============================================================================

import re
import sys
from pathlib import Path

from caudal import measure, pll, spice

BAND = 3
# Each half of the 20 to 60 ns window holds three periods of a ring as slow as 150 MHz,
# which an extracted core4 ring runs at ss_hot.
STOP = 60e-9
START = 20e-9
# 4.6 um of res_high_po_0p35 from the supply sets about 200 uA into the ring's own
# 24 um bias diode at tt, near the vtoi output at mid control.
FEED_LENGTH = 4.6

RING_NODES = [f"ring{k}" for k in range(16)]
COMMON_NODES = [f"vc{k}" for k in range(16)]
SUFFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnum]?)[a-z]*$", re.IGNORECASE)


def wiring(path, nodes):
    """Extracted wiring capacitance (fF) on each node: every capacitor of
    the sub-ring's netlist with the node on one side, to ground or to another net."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"no extracted netlist at {path}")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    total = dict.fromkeys(nodes, 0.0)
    inside = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == "subring"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            if len(words) < 4:
                raise measure.MeasureError(f"{path}: capacitor line without a value: {line.strip()}")
            match = VALUE.match(words[3])
            if not match:
                raise measure.MeasureError(f"{path}: unreadable capacitance {words[3]!r}")
            scale = 1e6 if match[2].lower() == "meg" else SUFFIX[match[2].lower()]
            value = float(match[1]) * scale / 1e-15
            for node in {words[1], words[2]}:
                if node in total:
                    total[node] += value
    missing = [node for node, value in total.items() if value <= 0]
    if missing:
        raise measure.MeasureError(f"{path}: no wiring capacitance on {', '.join(missing)} (not an extracted sub-ring?)")
    return total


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
              pll.INTEGRATION, ".control", "set wr_vecnames=0",
              f"tran {pll.MAX_STEP:g} {STOP:g}", "wrdata ring.txt v(vc0) i(vsupply)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    corner = spice.Corner()
    spice.run(deck(corner), corner.folder / "ring", "ring", 20, outputs=["ring.txt"])
    waves = measure.read_wrdata(corner.folder / "ring" / "ring.txt", ["vc0", "supply"])
    edges = measure.crossings(*waves["vc0"], corner.vdd / 2)
    print(f"band3_mhz = {measure.settled_frequency(edges, START, STOP) / 1e6:.6g}")

    # A schematic netlist has no wiring and stops the bench here.
    ring = max(wiring(corner.netlist, RING_NODES).values())
    common = max(wiring(corner.netlist, COMMON_NODES).values())
    print(f"ring_node_ff = {ring:.4g}")
    print(f"common_node_ff = {common:.4g}")

    # Three abutted sub-rings carry three copies of each common-node strap.
    print(f"common_node_3ring_ff = {3 * common:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"subring.py: {error}", file=sys.stderr)
        raise SystemExit(1)
