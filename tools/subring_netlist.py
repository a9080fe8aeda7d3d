#!/usr/bin/env python3
# =============================================================================
# subring_netlist.py   Writes the sub-ring device list
# =============================================================================

import argparse
import json
from pathlib import Path

# -----------------------------------------------------------------------------
# Sizes (um)
# -----------------------------------------------------------------------------

MAIN_N, MAIN_P           = 1.0, 2.5          # stronger than the starving devices
CROSS_N, CROSS_P         = 0.42, 0.42        # weak latch, a stage flips it
CROSS_LENGTH             = 0.3
STARVE_N, STARVE_P       = 8.0, 40.0         # 625 MHz in band 1 at 0.9 V, tt
STARVE_LENGTH            = 0.15              # minimum, to keep the bias-line charge small
PRE_N, PRE_P             = 0.42, 0.84        # one gate on the ring node
HOLD_N, HOLD_P           = 0.84, 2.0         # overrides a starved stage
AUX_N, AUX_P             = 0.42, 0.42        # steers, never forces, the ring
AUX_LENGTH               = 2.0
AUX_SHIFT                = 11                # vc lags its ring node by about three stages
AUX_FOOT, AUX_HEAD       = 4.0, 8.0
VARACTOR_W, VARACTOR_L   = 0.5, 0.8
BAND_SIDES               = (1.0, 1.41, 2.0)  # binary by area
BAND_SWITCH              = (0.42, 0.84, 1.68)

# Segment input devices as (nfet W, nfet L, pfet W): one unit, half, one and a half
UNIT      = (0.42, 0.15, 0.84)
HALF      = (0.42, 0.3, 0.42)
UNIT_HALF = (0.63, 0.15, 1.26)
SEGMENTS  = [UNIT] * 4 + [HALF] * 2 + [UNIT_HALF] * 2
VARACTOR_SEGMENTS = 4

PARAMETERS = ["HOLD_N", "HOLD_P", "PRE_N", "PRE_P", "MAIN_N", "MAIN_P", "CROSS_N", "CROSS_P", "CROSS_LENGTH", "STARVE_N", "STARVE_P", "STARVE_LENGTH", 
              "AUX_N", "AUX_P", "AUX_LENGTH", "AUX_SHIFT", "AUX_FOOT", "AUX_HEAD", "VARACTOR_W", "VARACTOR_L", "BAND_SIDES", "BAND_SWITCH",
              "SEGMENTS"]

RULE = "* " + "=" * 77
LINE = "* " + "-" * 77


class Netlist:
    def __init__(self):
        self.lines = []
        self.transistors = 0
        self.capacitors = 0

    def fet(self, kind, drain, gate, source, body, width, length, reason):
        self.transistors += 1
        model = {"n": "nfet_01v8", "p": "pfet_01v8"}[kind]
        device = f"XM{self.transistors} {drain} {gate} {source} {body} sky130_fd_pr__{model} W={width:g} L={length:g} nf=1"
        self.lines.append(f"{device:<80s}$ {reason}")

    def cap(self, top, bottom, side, reason):
        self.capacitors += 1
        device = f"XC{self.capacitors} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 W={side:g} L={side:g} MF=1"
        self.lines.append(f"{device:<80s}$ {reason}")

    def section(self, title):
        self.lines += ["", LINE, f"* {title}", LINE]


def ring(k):
    return f"ring{k % 16}"


def common(k):
    return f"vc{k % 16}"


def build(p):
    net = Netlist()

    net.section("Control inverters")
    for signal in ["en1", "en2", "stop"] + [f"seg{i}" for i in range(8)]:
        wide = signal.startswith("seg")
        wn, wp = (1.0, 2.5) if wide else (0.42, 1.0)
        reason = "drives eight headers and sixteen varactors" if wide else "light gate load"
        net.fet("n", f"{signal}_n", signal, "VSS", "VSS", wn, 0.15, reason)
        net.fet("p", f"{signal}_n", signal, "VDD", "VDD", wp, 0.15, "2.5x nfet for a centred threshold")

    # The starving gates are switched, not the sources: a shared source node would join
    # ring nodes of different phase through the starving devices of an off ring.
    net.section("Starving gates")
    net.fet("n", "nbias_ring", "en2", "nbias", "VSS", 1.0, 0.15, "passes the low NMOS bias")
    net.fet("n", "nbias_ring", "en2_n", "VSS", "VSS", 0.42, 0.15, "holds the starving NMOS off")
    net.fet("n", "pbias_ring", "en2", "pbias", "VSS", 1.0, 0.15, "pbias sits below a PMOS threshold, so a full gate")
    net.fet("p", "pbias_ring", "en2_n", "pbias", "VDD", 1.0, 0.15, "other half of the transmission gate")
    net.fet("p", "pbias_ring", "en2", "VDD", "VDD", 0.42, 0.15, "holds the starving PMOS off")

    net.section("Ring stages")
    for m in range(16):
        net.fet("n", f"sn{m}", "nbias_ring", "VSS", "VSS", p["STARVE_N"], p["STARVE_LENGTH"], "mirror of the vtoi diode, sets the edge current")
        net.fet("p", f"sp{m}", "pbias_ring", "VDD", "VDD", p["STARVE_P"], p["STARVE_LENGTH"], "mirror of the vtoi diode, sets the edge current")
        net.fet("n", ring(m), ring(m + 7), f"sn{m}", "VSS", p["MAIN_N"], 0.15, "stronger than its starving device")
        net.fet("p", ring(m), ring(m + 7), f"sp{m}", "VDD", p["MAIN_P"], 0.15, "stronger than its starving device")

    # Unstarved, so an off ring keeps every pair complementary; weak, so a starved stage
    # still flips it. The sixteen stages alone form an even loop with a static state,
    # which the pairs break.
    net.section("Cross-coupled pairs")
    for m in range(16):
        net.fet("n", ring(m), ring(m + 8), "VSS", "VSS", p["CROSS_N"], p["CROSS_LENGTH"], "weak latch, breaks the static state")
        net.fet("p", ring(m), ring(m + 8), "VDD", "VDD", p["CROSS_P"], p["CROSS_LENGTH"], "weak latch, breaks the static state")

    net.section("Stop hold")
    net.fet("n", ring(0), "stop", "VSS", "VSS", p["HOLD_N"], 0.15, "overrides a starved stage")
    net.fet("p", ring(8), "stop_n", "VDD", "VDD", p["HOLD_P"], 0.15, "overrides a starved stage")

    # One header and footer for all sixteen: the rail ripple repeats every T/16 and is the same for every phase
    net.section("Auxiliary inputs")
    net.fet("p", "aux_head", "en1_n", "VDD", "VDD", p["AUX_HEAD"], 0.15, "shared by all sixteen, small drop")
    net.fet("n", "aux_foot", "en1", "VSS", "VSS", p["AUX_FOOT"], 0.15, "shared by all sixteen, small drop")
    for j in range(16):
        target = ring(j + p["AUX_SHIFT"])
        net.fet("p", target, common(j), "aux_head", "VDD", p["AUX_P"], p["AUX_LENGTH"], "weak so the ring is steered, not forced")
        net.fet("n", target, common(j), "aux_foot", "VSS", p["AUX_N"], p["AUX_LENGTH"], "weak so the ring is steered, not forced")

    # One small inverter a node carries the eight segment inputs, so the ring node
    # sees one gate instead of eight and the common-mode loop through aux is inverting.
    net.section("Segment pre-drivers")
    for k in range(16):
        net.fet("n", f"pre{k}", ring(k), "VSS", "VSS", p["PRE_N"], 0.15, "drives eight segment inputs at fan-out 3")
        net.fet("p", f"pre{k}", ring(k), "VDD", "VDD", p["PRE_P"], 0.15, "2x nfet for equal edges")

    net.section("Output segments")
    for i, (wn, ln, wp) in enumerate(p["SEGMENTS"]):
        for pair in range(8):
            net.fet("p", f"head{i}_{pair}", f"seg{i}_n", "VDD", "VDD", round(2 * wp, 2), 0.15, "shared by one complementary pair")
            net.fet("n", f"foot{i}_{pair}", f"seg{i}", "VSS", "VSS", round(2 * wn, 2), 0.15, "shared by one complementary pair")
            for k in (pair, pair + 8):
                net.fet("p", common(k), f"pre{k}", f"head{i}_{pair}", "VDD", wp, 0.15, "segment drive weight")
                net.fet("n", common(k), f"pre{k}", f"foot{i}_{pair}", "VSS", wn, ln, "segment drive weight")

    net.section("Common-node varactors")
    for i in range(VARACTOR_SEGMENTS):
        for k in range(16):
            net.fet("n", f"seg{i}_n", common(k), f"seg{i}_n", "VSS", p["VARACTOR_W"], p["VARACTOR_L"],
                    "holds the common-node delay as rings join")

    net.section("Band capacitors")
    for bit in range(3):
        for k in range(16):
            plate = f"band{bit}_plate{k}"
            net.cap(ring(k), plate, p["BAND_SIDES"][bit], "binary area with its perimeter")
            net.fet("n", plate, f"band{bit}", "VSS", "VSS", p["BAND_SWITCH"][bit], 0.15, "switch RC well under a stage delay")

    return net


def write(net, path):
    ports = ([f"vc{k}" for k in range(16)] + ["nbias", "pbias", "en1", "en2"] + [f"seg{i}" for i in range(8)]
             + ["band0", "band1", "band2", "stop", "VDD", "VSS"])
    directions = {name: "I" for name in ports}
    directions.update({f"vc{k}": "O" for k in range(16)} | {"VDD": "B", "VSS": "B"})
    info = " ".join(f"{name}:{directions[name]}" for name in ports)
    text = [RULE, "* subring.net   Eight-stage pseudo-differential sub-ring",
            "* Generated by tools/subring_netlist.py", RULE, "",
            f".subckt subring {' '.join(ports)}", f"*.PININFO {info}"] + net.lines + ["", ".ends subring"]
    Path(path).write_text("\n".join(text) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Write the sub-ring device list")
    parser.add_argument("output", nargs="?", default="xschem/subring.net")
    parser.add_argument("--set", default="{}", help="JSON object of size overrides while sizing")
    args = parser.parse_args()
    sizes = {name: globals()[name] for name in PARAMETERS}
    overrides = json.loads(args.set)
    unknown = set(overrides) - set(sizes)
    if unknown:
        parser.error(f"unknown sizes {sorted(unknown)}")
    sizes.update(overrides)
    net = build(sizes)
    write(net, args.output)
    print(f"subring: {net.transistors} transistors, {net.capacitors} capacitors")


if __name__ == "__main__":
    main()
