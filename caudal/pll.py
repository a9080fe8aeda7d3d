# =============================================================================
# pll.py   Decks of the whole IP for the ring and loop benches
# =============================================================================

import numpy as np

from caudal import measure, spice

LEVELS = ("spice/vco.spice", "spice/divider.spice", "spice/caudal_pll.spice")
REF_PERIOD = 32e-9
MAX_STEP = 32e-12

# Trapezoidal steps pinned at MAX_STEP beat against a ring period near a multiple of them, and
# the period then wanders by 0.1 % over tens of ns; a damping factor of 0.45 keeps it flat
# (design notes, entry 41).
INTEGRATION = ".option method=trap klu xmu=0.45"
PHASES = [f"ph{k}" for k in range(16)]
RATIO_PINS = [f"n{k}" for k in range(5)]
GAIN_PINS = [f"gain{k}" for k in range(5)]
NOMINAL_CODE = 16
# pump inputs between dn and ibias, in port order
PUMP_CODES = [*RATIO_PINS, *GAIN_PINS, "cp_en", "preset0", "preset1"]
TRIM_PINS = [f"t{k}" for k in range(5)]
TRIM_MIDDLE = 16
CONTROLS = (["en1_1", "en2_1", "en1_2", "en2_2", "en1_3", "en2_3"]
            + [f"s{ring}_{k}" for ring in (1, 2, 3) for k in range(3)] + TRIM_PINS
            + ["band0", "band1", "band2", "stop", *PUMP_CODES, "p0", "p1", "p2", "sw0", "sw1", "div_rst", "pfd_rst"])
PORTS = ["ref_in", *PHASES, *CONTROLS, "ref", "fb", "vctrl", "vdd_ip", "0"]

# Every run solves its operating point with the bias on (en2 at its level) while
# stop and the stage-node initial conditions hold the rings; stop is released at
# 2 ns, so the starving bias is settled when the rings start.
STOP_RELEASE = 2e-9
# the ring's start-up, and the dip of its own bias when stop releases the footers
RING_SETTLE = 18e-9

# Segment codes of the three rings: weights 4, 2 and 6 keep the enabled drive at 12 units
SEGMENT_WEIGHTS = (4, 2, 6)
ONE_RING = (7, 0, 0)
TWO_RINGS = (3, 4, 0)
THREE_RINGS = (1, 1, 1)


# -----------------------------------------------------------------------------
# Codes
# -----------------------------------------------------------------------------

def divider_code(ratio):
    """Program and swallow values for N = 4 P + S."""
    if not 16 <= ratio <= 24:
        raise ValueError(f"N = {ratio} is outside 16 to 24")
    program = min(6, ratio // 4)
    swallow = ratio - 4 * program
    return program, swallow


def bits(value, names):
    return {name: (value >> k) & 1 for k, name in enumerate(names)}


def static_codes(ratio, band, gain, segments, trim=TRIM_MIDDLE):
    """Levels of every control for a steady state; segments holds each ring's 3-bit segment code."""
    program, swallow = divider_code(ratio)
    if not 0 <= gain < 2 ** len(GAIN_PINS):
        raise ValueError(f"gain code {gain} does not fit {len(GAIN_PINS)} bits")
    if not 0 <= trim < 2 ** len(TRIM_PINS):
        raise ValueError(f"trim code {trim} does not fit {len(TRIM_PINS)} bits")
    levels = dict.fromkeys(CONTROLS, 0)
    levels |= bits(ratio, RATIO_PINS) | bits(gain, GAIN_PINS) | bits(trim, TRIM_PINS)
    levels |= bits(band, ["band0", "band1", "band2"]) | bits(program, ["p0", "p1", "p2"]) | bits(swallow, ["sw0", "sw1"])
    for ring, code in enumerate(segments, 1):
        if not 0 <= code < 8:
            raise ValueError(f"ring {ring}: segment code {code}")
        levels[f"en1_{ring}"] = levels[f"en2_{ring}"] = int(code > 0)
        levels |= bits(code, [f"s{ring}_{k}" for k in range(3)])
    return levels


def drive(segments):
    """Enabled output drive on each common node, in units (segment weights 4, 2 and 6)."""
    return sum(weight * (code >> k & 1) for code in segments for k, weight in enumerate(SEGMENT_WEIGHTS))


def ring_held(vdd, segments=None):
    """Initial conditions of the held rings.

    Stop cuts a running ring's footers and pulls its node 0 low, so every other node sits high;
    an off ring is held high by its own hold devices. Without these the operating point
    fails at ff_cold.
    """
    segments = segments or (1, 1, 1)
    values = [f"v(xpll.xvco.x{ring}.ring{k})={0 if code and k == 0 else vdd:g}"
              for ring, code in enumerate(segments, 1) for k in range(16)]
    return ".ic " + " ".join(values)


def instance(nodes=None):
    nodes = nodes or {}
    return "xpll " + " ".join(nodes.get(port, port) for port in PORTS) + " caudal_pll"


# -----------------------------------------------------------------------------
# Ring bench: free-running frequency at fixed control voltage
# -----------------------------------------------------------------------------

def ring_deck(corner, points, stop_time=40e-9, phases=False):
    """One ngspice run that measures every point; a point is (vctrl, band, segments) or (vctrl, band, segments, trim)."""
    vdd = corner.vdd
    lines = ["* Caudal ring bench", corner.includes(*LEVELS), "", instance(),
             f"vsupply vdd_ip 0 dc {vdd}",
             f"vstop stop 0 pwl(0 {vdd} {STOP_RELEASE:g} {vdd} {STOP_RELEASE + 50e-12:g} 0)",
             "vref ref_in 0 dc 0", "vcontrol vctrl 0 dc 0.9"]
    fixed = static_codes(20, 0, NOMINAL_CODE, ONE_RING)
    for name in CONTROLS:
        if name != "stop":
            lines.append(f"v_{name} {name} 0 dc {fixed[name] * vdd:g}")
    lines += [ring_held(vdd), INTEGRATION, ".control", "set wr_vecnames=0"]
    for index, point in enumerate(points):
        vctrl, band, segments, trim = point if len(point) == 4 else (*point, TRIM_MIDDLE)
        levels = static_codes(20, band, NOMINAL_CODE, segments, trim) | {"div_rst": 1, "pfd_rst": 1, "cp_en": 0}
        lines.append(f"alter vcontrol dc={vctrl:g}")
        for name in CONTROLS:
            if name != "stop":
                lines.append(f"alter v_{name} dc={levels[name] * vdd:g}")
        saved = " ".join(f"v({name})" for name in (PHASES if phases else PHASES[:1]))
        lines += [f"tran {MAX_STEP:g} {stop_time:g}", f"wrdata point{index}.txt {saved} i(vsupply)", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_points(corner, points, folder, name="ring", stop_time=40e-9, minutes=60, phases=False, settled=True,
                start=STOP_RELEASE + RING_SETTLE):
    """Frequency (Hz) and supply current (A) of each point, over the window from start to stop_time.

    With settled, a reading is refused unless the halves of its window agree within 0.05 %.
    With phases, each result also holds the rising edges of all sixteen phases and the window start.
    """
    spice.run(ring_deck(corner, points, stop_time, phases), folder, name, minutes,
              outputs=[f"point{index}.txt" for index in range(len(points))])
    names = PHASES if phases else PHASES[:1]
    results = []
    for index in range(len(points)):
        waves = measure.read_wrdata(folder / f"point{index}.txt", [*names, "supply"])
        edges = [measure.crossings(*waves[phase], corner.vdd / 2) for phase in names]
        time = waves["supply"][0]
        current = -waves["supply"][1]
        found = (measure.settled_frequency(edges[0], start, stop_time) if settled
                 else measure.frequency(edges[0], start, stop_time))
        result = (found, measure.average_power(time, current, 1.0, start, stop_time))
        results.append(result + ((edges, start),) if phases else result)
    return results


# Stepped sweeps: one transient per sweep, a code held for DWELL and read after SETTLE
DWELL = 15e-9
SETTLE = 3e-9


def sweep_deck(corner, vctrl, segments, steps, trim=TRIM_MIDDLE, band=0, dwell=DWELL, settle=SETTLE):
    """One ring run whose band code (steps of ("band", code)) or trim code (("trim", code)) changes every dwell.

    The first code is held from the start, so its window opens after the ring's own start-up.
    """
    vdd = corner.vdd
    first = STOP_RELEASE + RING_SETTLE - settle
    stop_time = first + len(steps) * dwell
    levels = static_codes(20, band, NOMINAL_CODE, segments, trim) | {"div_rst": 1, "pfd_rst": 1, "cp_en": 0}
    kind = {what for what, _ in steps}
    if len(kind) != 1 or not kind <= {"band", "trim"}:
        raise ValueError(f"a sweep steps one kind of code, band or trim: {sorted(kind)}")
    kind = kind.pop()
    pins = ["band0", "band1", "band2"] if kind == "band" else TRIM_PINS
    lines = ["* Caudal ring sweep", corner.includes(*LEVELS), "", instance(),
             f"vsupply vdd_ip 0 dc {vdd}",
             f"vstop stop 0 pwl(0 {vdd} {STOP_RELEASE:g} {vdd} {STOP_RELEASE + 50e-12:g} 0)",
             "vref ref_in 0 dc 0", f"vcontrol vctrl 0 dc {vctrl:.6g}"]
    for name in CONTROLS:
        if name == "stop" or name in pins:
            continue
        lines.append(f"v_{name} {name} 0 dc {levels[name] * vdd:g}")
    for bit, name in enumerate(pins):
        start = steps[0][1] >> bit & 1
        edges, level = [], start
        for index, (_, code) in enumerate(steps[1:], 1):
            if (code >> bit & 1) != level:
                edges.append(first + index * dwell)
                level = code >> bit & 1
        lines.append(f"v_{name} {name} 0 {pwl(vdd, start * vdd, edges)}")
    lines += [ring_held(vdd, segments), INTEGRATION, ".control", "set wr_vecnames=0",
              f"tran {MAX_STEP:g} {stop_time:.6g}", "wrdata sweep.txt v(ph0) i(vsupply)", "quit", ".endc", ".end"]
    windows = [(first + index * dwell + settle, first + (index + 1) * dwell) for index in range(len(steps))]
    return "\n".join(lines) + "\n", windows


def sweep_edges(corner, vctrl, segments, steps, folder, name, trim=TRIM_MIDDLE, band=0, minutes=30, dwell=DWELL,
                settle=SETTLE):
    """Rising edges of ph0 in one stepped run, and each step's reading window (start, stop)."""
    deck, windows = sweep_deck(corner, vctrl, segments, steps, trim, band, dwell, settle)
    spice.run(deck, folder, name, minutes, outputs=["sweep.txt"])
    waves = measure.read_wrdata(folder / "sweep.txt", ["ph0", "supply"])
    return measure.crossings(*waves["ph0"], corner.vdd / 2), windows


def sweep(corner, vctrl, segments, steps, folder, name, trim=TRIM_MIDDLE, band=0, minutes=30, dwell=DWELL,
          settle=SETTLE):
    """Settled frequency (Hz) in each step's window of one stepped run."""
    edges, windows = sweep_edges(corner, vctrl, segments, steps, folder, name, trim, band, minutes, dwell, settle)
    return [measure.settled_frequency(edges, start, stop) for start, stop in windows]


# -----------------------------------------------------------------------------
# Lock voltage from open runs
# -----------------------------------------------------------------------------

def lock_search(frequency_at, start, gain, target, limits, tolerance=5e-5, runs=6, span=2e-3):
    """Control voltage whose frequency lies within tolerance (a fraction) of target.

    frequency_at(v) returns (frequency, anything). Until the target is bracketed, each step is a secant
    through the last two runs (the first by gain, Hz/V), held inside limits (low, high). Once a run lies
    on each side, Illinois steps keep the bracket. A step that would leave it bisects it instead, and
    so does the step after three runs in a row that replace the same end. A landing run with no other run at least span (V) away is
    followed by one at span beside it, so the gain near lock comes from two runs. The result is
    (v, frequency, anything, points) of the landing run, points holding every (v, frequency).
    """
    low_limit, high_limit = limits
    if not low_limit <= start <= high_limit:
        raise ValueError(f"start {start:.4f} V lies outside {low_limit:.3f} to {high_limit:.3f} V")
    if not gain > 0:
        raise ValueError(f"a start gain of {gain} Hz/V cannot step toward the target")
    points, replaced = [], []
    below = above = landed = None
    voltage = start
    while True:
        if len(points) == runs:
            if landed:
                raise measure.MeasureError(f"{runs} open runs give no second run {1e3 * span:g} mV or more "
                                           f"from the lock at {landed[0]:.4f} V")
            nearest = min(points, key=lambda point: abs(point[1] - target))
            raise measure.MeasureError(f"{runs} open runs end {100 * (nearest[1] - target) / target:+.4f} % "
                                       f"from {target / 1e6:g} MHz, outside {100 * tolerance:g} %")
        found, extra = frequency_at(voltage)
        for v, f in points:
            if (voltage - v) * (found - f) <= 0:
                raise measure.MeasureError(f"frequency does not rise with control voltage: {f / 1e6:.4f} MHz "
                                           f"at {v:.4f} V, {found / 1e6:.4f} MHz at {voltage:.4f} V")
        points.append((voltage, found))
        error = found - target

        # landing, and a partner run for the gain
        if landed:
            return (*landed, points)
        if abs(error) <= tolerance * target:
            landed = (voltage, found, extra)
            if any(apart(v, voltage, span) for v, _ in points):
                return (*landed, points)
            voltage = voltage + span if voltage + span <= high_limit else voltage - span
            continue

        # Illinois: an end kept twice in a row has its error halved
        end = "below" if error < 0 else "above"
        if below and above and replaced and replaced[-1] == end:
            if end == "below":
                above = (above[0], above[1] / 2)
            else:
                below = (below[0], below[1] / 2)
        if end == "below":
            below = (voltage, error)
        else:
            above = (voltage, error)

        # secant toward the target until it is bracketed
        if not (below and above):
            if len(points) > 1:
                (v0, f0), (v1, f1) = points[-2:]
                gain = (f1 - f0) / (v1 - v0)
            step = float(np.clip(voltage - error / gain, low_limit, high_limit))
            if any(step == v for v, _ in points):
                side = "above" if error < 0 else "below"
                raise measure.MeasureError(f"{target / 1e6:g} MHz lies {side} the control range: "
                                           f"{found / 1e6:.4f} MHz at {voltage:.4f} V")
            voltage = step
            continue

        # bracketed step
        replaced.append(end)
        (vb, eb), (va, ea) = below, above
        step = (vb * ea - va * eb) / (ea - eb)
        if not min(vb, va) < step < max(vb, va) or replaced[-3:] == [end] * 3:
            step = (vb + va) / 2
        voltage = step


def apart(first, second, span):
    """Voltages at least span apart, with a slack of 1 nV for rounding."""
    return np.abs(first - second) >= span - 1e-9


def nearest_gain(points, vlock, span=2e-3):
    """Gain (Hz/V) between the run at vlock and the nearest run at least span (V) from it."""
    voltages = np.asarray([v for v, _ in points], float)
    frequencies = np.asarray([f for _, f in points], float)
    if voltages.size < 2 or not np.all(np.isfinite(voltages)) or not np.all(np.isfinite(frequencies)):
        raise measure.MeasureError("the gain near lock needs two finite open runs")
    here = int(np.argmin(np.abs(voltages - vlock)))
    distance = np.abs(voltages - voltages[here])
    others = np.flatnonzero(apart(voltages, voltages[here], span))
    if others.size == 0:
        raise measure.MeasureError(f"no open run lies {1e3 * span:g} mV or more from the lock at {vlock:.4f} V")
    other = others[np.argmin(distance[others])]
    return float((frequencies[other] - frequencies[here]) / (voltages[other] - voltages[here]))


# -----------------------------------------------------------------------------
# Loop run: the whole IP closed, with a stimulus through kit buffers
# -----------------------------------------------------------------------------

class Timeline:
    """Edges of the loop run, numbered as the plan numbers REF edges; every control step follows its REF edge by 1 ns.

    first is the number of the first compared edge (1 for the whole run, 10 for a run started in lock).
    """

    def __init__(self, first_ref, first=1, last=33, en1=20, en2=21, drive=23, stop_time=None):
        if not first <= en1 < en2 < drive <= last:
            raise ValueError(f"edges {first}, {en1}, {en2}, {drive}, {last} are out of order")
        self.first_ref = first_ref
        self.first = first
        self.pfd_release = first_ref - 12e-9
        # The divider is released while stop still holds the ring, away from any clock edge.
        self.div_release = 1.5e-9
        self.en1 = self.edge(en1) + 1e-9
        self.en2 = self.edge(en2) + 1e-9
        self.drive = self.edge(drive) + 1e-9
        self.stop_time = stop_time if stop_time is not None else self.edge(last) + 2e-9
        if self.pfd_release <= self.div_release:
            raise ValueError("the reference starts before the divider is released")

    def edge(self, number):
        """Time of REF edge number."""
        return self.first_ref + (number - self.first) * REF_PERIOD

    def window(self, start, stop):
        """From 1 ns before edge start to 1 ns before edge stop + 1: edges start to stop inclusive."""
        return self.edge(start) - 1e-9, self.edge(stop) + REF_PERIOD - 1e-9


def drive_step(one=ONE_RING, three=THREE_RINGS):
    """Segment lines that change at the drive step, each with its new level."""
    changes = {}
    for ring, (before, after) in enumerate(zip(one, three), 1):
        for k in range(3):
            if (before ^ after) >> k & 1:
                changes[f"s{ring}_{k}"] = after >> k & 1
    return changes


def pwl(vdd, start_level, edges, slew=100e-12):
    """PWL text for a digital line from its start level and a list of switching times."""
    points, level = [(0.0, start_level)], start_level
    for time in sorted(edges):
        points += [(time, level), (time + slew, vdd - level)]
        level = vdd - level
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def loop_deck(corner, vlock, band, gain, ratio, timeline, filter_nodes, segments=ONE_RING, join=False,
              ref_delay=0.0, wave="loop.txt", pfd_hold=False):
    """The whole transistor loop, codes preset and the control voltage set on the filter's capacitors."""
    vdd = corner.vdd
    levels = static_codes(ratio, band, gain, segments)
    levels |= {"cp_en": 1, "div_rst": 0, "pfd_rst": 0, "stop": 0}
    stepped = {"stop": (1, [STOP_RELEASE]), "div_rst": (1, [timeline.div_release]),
               "pfd_rst": (1, [] if pfd_hold else [timeline.pfd_release])}
    if join:
        stepped["en1_23"] = (0, [timeline.en1])
        stepped["en2_23"] = (0, [timeline.en2])
        for name, level in drive_step().items():
            stepped[name] = (1 - level, [timeline.drive])
    nodes = {name: ("vdd_ip" if level else "0") for name, level in levels.items()}
    nodes |= {name: name for name in stepped}
    if join:
        nodes |= {"en1_2": "en1_23", "en1_3": "en1_23", "en2_2": "en2_23", "en2_3": "en2_23"}
    lines = ["* Caudal loop run", corner.includes(*LEVELS), '.include "stdcells.spice"', "", instance(nodes),
             f"vsupply vdd_ip 0 dc {vdd}", f"vstimulus vdd_stim 0 dc {vdd}", "",
             "* reference through 50 ohm with 200 ps edges",
             f"vrefsrc ref_src 0 pulse(0 {vdd} {(timeline.first_ref - ref_delay) % REF_PERIOD:.6g} 200p 200p 15.8n {REF_PERIOD:g})",
             "rref ref_src ref_in 50", "", "* controls through kit buffers"]
    lines += buffered_controls(vdd, stepped)
    lines.append(".ic " + " ".join(f"v({node})={vlock:.6g}" for node in filter_nodes))
    lines.append(ring_held(vdd, segments))
    saved = "v(ref) v(fb) v(ph0) v(vctrl) v(xpll.xfilter.vz) i(vsupply)"
    lines += [INTEGRATION, ".control", "set wr_vecnames=0", f"save {saved}",
              f"tran {MAX_STEP:g} {timeline.stop_time:.6g}", "rusage traniter", f"wrdata {wave} {saved}", "quit",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def buffered_controls(vdd, stepped):
    """Each stepped control from a PWL source through a kit buffer on the stimulus supply."""
    lines = []
    for name, (start, edges) in stepped.items():
        lines.append(f"vs_{name} drive_{name} 0 {pwl(vdd, start * vdd, edges)}")
        lines.append(f"xs_{name} drive_{name} 0 0 vdd_stim vdd_stim {name} sky130_fd_sc_hd__buf_1")
    return lines


def read_loop(path, vdd):
    """Rising edges of ref, fb and ph0, the supply current drawn, and the waveforms of vctrl and vz."""
    waves = measure.read_wrdata(path, ["ref", "fb", "ph0", "vctrl", "vz", "supply"])
    edges = {name: measure.crossings(*waves[name], vdd / 2) for name in ("ref", "fb", "ph0")}
    time, current = waves["supply"]
    return edges, (time, -current), waves["vctrl"], waves["vz"]


# -----------------------------------------------------------------------------
# Settling run: transistor PFD, pump and filter around a behavioural
# oscillator and divider fitted to the ring bench
# -----------------------------------------------------------------------------

def settle_deck(corner, vlock, kvco, band, gain, ratio, first_ref, start_error, stop_time, ref_delay=0.0,
                wave="settle.txt"):
    vdd = corner.vdd
    levels = static_codes(ratio, band, gain, ONE_RING) | {"cp_en": 1, "preset0": 0, "preset1": 0}
    tie = {name: ("vdd_ip" if levels[name] else "0") for name in levels}
    codes = " ".join(tie[name] for name in PUMP_CODES)
    target = ratio / REF_PERIOD
    # FB rises where phase / N passes 2 pi k, first at first_ref + start_error
    phase = -2 * np.pi * target * (first_ref + start_error)
    pfd_release = first_ref - 12e-9
    lines = ["* Caudal settling run, behavioural oscillator and divider", corner.includes(), '.include "stdcells.spice"', "",
             "xref    ref_in ref vdd_ip 0 ref_buffer",
             "xpfd    ref fb pfd_rst up dn vdd_ip 0 pfd",
             f"xpump   up dn {codes} ib_cp vctrl vdd_ip 0 charge_pump",
             "xfilter vctrl 0 loop_filter",
             "xbias   ib_vtoi ib_cp vdd_ip 0 bias",
             *loaded_vtoi("xvtoi", "vctrl", "ib_vtoi"),
             "", "* behavioural oscillator and divider, fitted to the ring bench at this corner",
             "nvco vctrl phase vco_out vco_fit",
             f".model vco_fit caudal_vco f0={target:.9g} v0={vlock:.9g} kvco={kvco:.9g} vdd={vdd:g}",
             "nfb phase fb divide_fit",
             f".model divide_fit caudal_edge ratio={ratio} rate={2 * np.pi / REF_PERIOD:.9g} vdd={vdd:g} sharpness=200",
             "", f"vsupply vdd_ip 0 dc {vdd}", f"vstimulus vdd_stim 0 dc {vdd}",
             f"vrefsrc ref_src 0 pulse(0 {vdd} {first_ref - REF_PERIOD - ref_delay:.6g} 200p 200p 15.8n {REF_PERIOD:g})",
             "rref ref_src ref_in 50"]
    lines += buffered_controls(vdd, {"pfd_rst": (1, [pfd_release])})
    lines.append(f".ic v(vctrl)={vlock:.6g} v(xfilter.vz)={vlock:.6g} v(phase)={phase:.9g}")
    saved = "v(ref) v(fb) v(vctrl) v(xfilter.vz)"
    lines += [INTEGRATION, ".control", "set wr_vecnames=0", f"save {saved}",
              f"tran {MAX_STEP:g} {stop_time:.6g}", f"wrdata {wave} {saved}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def loaded_vtoi(name, vctrl, ibias):
    """vtoi with a replica of each ring's bias diode on its outputs, for decks without the rings."""
    outputs = [f"{name}_ring{k}" for k in range(3)]
    lines = [f"{name} {vctrl} {ibias} {' '.join(outputs)} vdd_ip 0 vtoi"]
    lines += [f"{name}_diode{k} {node} {node} 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 "
              "pd=4.58 ps=4.58" for k, node in enumerate(outputs)]
    return lines


def reference_delay(corner, folder, vlock, kvco, band, gain, ratio):
    """Delay of the REF buffer, from a short settling run whose source edge is at 70 ns."""
    probe = settle_deck(corner, vlock, kvco, band, gain, ratio, 70e-9, 0.0, 80e-9, wave="probe.txt")
    spice.run(probe, folder, "settle_probe", minutes=20, outputs=["probe.txt"])
    waves = measure.read_wrdata(folder / "probe.txt", ["ref", "fb", "vctrl", "vz"])
    references = measure.crossings(*waves["ref"], corner.vdd / 2)
    later = references[references > 70e-9 - REF_PERIOD / 2]
    if later.size == 0:
        raise measure.MeasureError("the REF buffer gave no edge in the probe run")
    return later[0] - 70e-9
