# =============================================================================
# model.py   Pump and filter fits and the behavioural loop
# =============================================================================

import math
import re
from dataclasses import dataclass

import numpy as np

from caudal import measure, pll, spice

# The filter is probed through a large resistor to its bias voltage, whose
# conductance is taken out again before the fit.
BIAS_RESISTOR = 10e6
FIT_BAND = (10e3, 5e6)
FIT_TOLERANCE = 0.02
LOW_FREQUENCY = 1e3
HIGH_FREQUENCY = 200e6
RESULT = re.compile(r"^result (\w+) (\d+) (\S+)\s*$", re.M)


@dataclass(frozen=True)
class Pump:
    up: float
    dn: float
    leak: float

    @property
    def icp(self):
        return (self.up + self.dn) / 2


@dataclass(frozen=True)
class Filter:
    r: float
    c1: float
    c2: float
    conductance: float


@dataclass(frozen=True)
class Loop:
    """Fitted figures of one corner; the oscillator runs at f0 for vctrl = v0."""
    vdd: float
    ratio: int
    f0: float
    v0: float
    kvco: float
    pump: Pump
    filter: Filter


@dataclass(frozen=True)
class Stimulus:
    """Start error and first REF edge (s); offset is the change of vz (V) that the loop makes over the run."""
    first_ref: float
    start_error: float
    offset: float
    stop_time: float


# -----------------------------------------------------------------------------
# Pump and filter bench
# -----------------------------------------------------------------------------

def code_nodes(ratio, gain, enable="vdd_ip"):
    levels = pll.static_codes(ratio, 0, gain, pll.ONE_RING) | {"preset0": 0, "preset1": 0}
    names = [*pll.RATIO_PINS, *pll.GAIN_PINS]
    return " ".join(["vdd_ip" if levels[name] else "0" for name in names] + [enable, "0", "0"])


def block_deck(corner, ratio, gain, voltages, bias_voltage):
    """Pump currents at each control voltage by operating points, and the impedance on vctrl by AC."""
    vdd = corner.vdd
    lines = ["* Caudal pump and filter bench", corner.includes(), "",
             f"vsupply vdd_ip 0 dc {vdd}", "",
             "* pump held at a control voltage by the meter source",
             "xbias1  ib_vtoi1 ib_cp1 vdd_ip 0 bias",
             *pll.loaded_vtoi("xvtoi1", "vmeter", "ib_vtoi1"),
             f"xpump1  up dn {code_nodes(ratio, gain, 'cp_en')} ib_cp1 vmeter vdd_ip 0 charge_pump",
             "vmeter  vmeter 0 dc 0.9", "vup up 0 dc 0", "vdn dn 0 dc 0", f"vcpen cp_en 0 dc {vdd}", "",
             "* filter with the idle pump and vtoi on vctrl",
             "xbias2  ib_vtoi2 ib_cp2 vdd_ip 0 bias",
             *pll.loaded_vtoi("xvtoi2", "vctrl", "ib_vtoi2"),
             f"xpump2  0 0 {code_nodes(ratio, gain)} ib_cp2 vctrl vdd_ip 0 charge_pump",
             "xfilter vctrl 0 loop_filter",
             f"rbias   vctrl vhold {BIAS_RESISTOR:g}", f"vhold   vhold 0 dc {bias_voltage:.6g}",
             "iprobe  0 vctrl dc 0 ac 1", "",
             ".control", "set wr_vecnames=0"]
    for index, voltage in enumerate(voltages):
        lines.append(f"alter vmeter dc={voltage:.6g}")
        for name, up, dn, enable in (("up", vdd, 0, vdd), ("dn", 0, vdd, vdd), ("idle", 0, 0, vdd)):
            lines += [f"alter vup dc={up:g}", f"alter vdn dc={dn:g}", f"alter vcpen dc={enable:g}", "op",
                      "let meter = i(vmeter)", f"echo result {name} {index} $&meter", "destroy all"]
    lines += [f"ac dec 20 {LOW_FREQUENCY:g} 1e9", "let zr = real(v(vctrl))", "let zi = imag(v(vctrl))",
              "wrdata filter.txt zr zi", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_results(text, count):
    """The pump current of each kind at each point from the echoed results; every one must be present."""
    found = {}
    for name, index, value in RESULT.findall(text):
        try:
            found[(name, int(index))] = float(value)
        except ValueError:
            raise measure.MeasureError(f"pump result {name} {index} reads {value!r}") from None
    pumps = []
    for index in range(count):
        try:
            up, dn, idle = (found[(name, index)] for name in ("up", "dn", "idle"))
        except KeyError:
            raise measure.MeasureError(f"pump bench printed no result for point {index}") from None
        # current into the meter is the pump sourcing; the model's leakage sinks
        pumps.append(Pump(up=up, dn=-dn, leak=-idle))
    for pump in pumps:
        if not (pump.up > 0 and pump.dn > 0 and all(map(math.isfinite, (pump.up, pump.dn, pump.leak)))):
            raise measure.MeasureError(f"pump currents up {pump.up:g} A and down {pump.dn:g} A")
    return pumps


def filter_model(frequency, filter):
    s = 2j * np.pi * np.asarray(frequency, float)
    return filter.conductance + s * filter.c2 + 1 / (filter.r + 1 / (s * filter.c1))


def fit_filter(frequency, impedance, bias_resistor=BIAS_RESISTOR):
    """R, C1, C2 and a parallel conductance from the impedance on vctrl.

    C1 + C2 and the conductance come from the lowest frequency. C2 is then searched so that
    the series branch left over, with R its median real part, reproduces the admittance best
    over FIT_BAND; the fit is refused unless it does so within FIT_TOLERANCE.
    """
    frequency = np.asarray(frequency, float)
    impedance = np.asarray(impedance, complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or frequency.size < 10:
        raise measure.MeasureError("filter impedance must be a sweep of ten points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))) or np.any(impedance == 0):
        raise measure.MeasureError("filter impedance holds values that are not finite")
    if frequency[0] > 1.01 * LOW_FREQUENCY or frequency[-1] < 0.99 * HIGH_FREQUENCY:
        raise measure.MeasureError(f"filter sweep {frequency[0]:g} to {frequency[-1]:g} Hz is too narrow")
    admittance = 1 / impedance - 1 / bias_resistor
    total = admittance[0].imag / (2 * np.pi * frequency[0])
    high = np.interp(HIGH_FREQUENCY, frequency, admittance.imag) / (2 * np.pi * HIGH_FREQUENCY)
    if not (total > 0 and 0 < high < total):
        raise measure.MeasureError(f"filter reads {total:g} F at {frequency[0]:g} Hz and {high:g} F at "
                                   f"{HIGH_FREQUENCY:g} Hz")
    inside = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    s = 2j * np.pi * frequency[inside]
    wanted = admittance[inside]

    def trial(c2, conductance):
        series = 1 / (wanted - conductance - s * c2)
        candidate = Filter(r=float(np.median(series.real)), c1=total - c2, c2=c2, conductance=conductance)
        if candidate.r <= 0 or candidate.c1 <= 0:
            return math.inf, candidate
        return float(np.max(np.abs(filter_model(frequency[inside], candidate) - wanted) / np.abs(wanted))), candidate

    # The series branch adds w^2 R C1^2 to the real part at the lowest
    # frequency, so the conductance is taken again after a first fit.
    conductance = max(admittance[0].real, 0.0)
    for _ in range(2):
        worst, fitted = min((trial(c2, conductance) for c2 in high * np.linspace(0.2, 3, 561)),
                            key=lambda pair: pair[0])
        branch = 1 / (fitted.r + 1 / (2j * np.pi * frequency[0] * fitted.c1))
        conductance = max(admittance[0].real - branch.real, 0.0)
    if worst > FIT_TOLERANCE:
        raise measure.MeasureError(f"filter fit misses the admittance by {100 * worst:.2f} % inside "
                                   f"{FIT_BAND[0]:g} to {FIT_BAND[1]:g} Hz")
    return fitted


def measure_blocks(corner, folder, ratio, gain, voltages, bias_voltage):
    """Pump at each control voltage (a list of Pump) and the fitted filter, at the corner."""
    text = spice.run(block_deck(corner, ratio, gain, voltages, bias_voltage), folder, "blocks", minutes=10,
                     outputs=["filter.txt"])
    pumps = read_results(text, len(voltages))
    waves = measure.read_wrdata(folder / "filter.txt", ["real", "imaginary"])
    frequency, real = waves["real"]
    _, imaginary = waves["imaginary"]
    return pumps, fit_filter(frequency, real + 1j * imaginary)


# -----------------------------------------------------------------------------
# Behavioural loop on a stimulus
# -----------------------------------------------------------------------------

def model_deck(loop, stimulus, wave="model.txt"):
    """The fitted loop: OpenVAF oscillator and divider, XSPICE PFD, pump currents, R, C1, C2 and leakage.

    REF rises at first_ref and every REF period after; FB first rises start_error later. The
    filter starts offset below v0, where the oscillator runs at f0. The PFD is held in reset
    until 12 ns before the first REF edge, as in the transistor runs.
    """
    vdd, ratio = loop.vdd, loop.ratio
    rate = 2 * np.pi / pll.REF_PERIOD
    phase = -2 * np.pi * loop.f0 * (stimulus.first_ref + stimulus.start_error)
    start = loop.v0 - stimulus.offset
    release = stimulus.first_ref - 12e-9
    pump, filter = loop.pump, loop.filter
    lines = ["* Caudal behavioural loop", "",
             "* oscillator and divider",
             "nvco      vctrl phase vco_out vco_fit",
             f".model vco_fit caudal_vco f0={loop.f0:.9g} v0={loop.v0:.9g} kvco={loop.kvco:.9g} vdd={vdd:g}",
             "nfb       phase fb divide_fit",
             f".model divide_fit caudal_edge ratio={ratio} rate={rate:.9g} vdd={vdd:g} sharpness=200",
             "", "* reference",
             f"bref      ref_phase 0 v = {rate:.9g} * (time - {stimulus.first_ref:.9g})",
             "nref      ref_phase ref edge_ref",
             f".model edge_ref caudal_edge ratio=1 rate={rate:.9g} vdd={vdd:g} sharpness=200",
             "", "* tri-state PFD, held in reset until its release",
             f"vhold     hold 0 pwl(0 {vdd:g} {release:.9g} {vdd:g} {release + 50e-12:.9g} 0)",
             "abridge   [ref fb hold] [ref_d fb_d hold_d] to_digital",
             "ahigh     high tie_high",
             "aup       high ref_d NULL reset up_d NULL pfd_flop",
             "adn       high fb_d NULL reset dn_d NULL pfd_flop",
             "aboth     [up_d dn_d] both reset_gate",
             "areset    [both hold_d] reset hold_gate",
             "apump     [up_d dn_d ref_d fb_d] [up dn ref_q fb_q] to_analog",
             f".model to_digital adc_bridge (in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1e-12 fall_delay=1e-12)",
             ".model tie_high   d_pullup",
             ".model pfd_flop   d_dff (clk_delay=30e-12 reset_delay=30e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)",
             ".model reset_gate d_and (rise_delay=250e-12 fall_delay=10e-12)",
             ".model hold_gate  d_or (rise_delay=1e-12 fall_delay=1e-12)",
             ".model to_analog  dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=20e-12 t_fall=20e-12)",
             "", "* pump, leakage and filter",
             f"gup       0 vctrl up 0 {pump.up:.9g}",
             f"gdn       vctrl 0 dn 0 {pump.dn:.9g}",
             "* The bridge sees an edge only at the first time point past it, up to a whole step",
             "* late. Near each rising edge this current returns the charge lost to that lateness.",
             f"bcorrect  0 vctrl i = {pump.up:.9g} * (v(ref) / {vdd:g} - v(ref_q)) * 0.5 * (1 + tanh(5 * cos(v(ref_phase))))",
             f"+ - {pump.dn:.9g} * (v(fb) / {vdd:g} - v(fb_q)) * 0.5 * (1 + tanh(5 * cos(v(phase) / {ratio})))",
             f"ileak     vctrl 0 {pump.leak:.9g}",
             f"r1        vctrl vz {filter.r:.9g}",
             f"c1        vz 0 {filter.c1:.9g}",
             f"c2        vctrl 0 {filter.c2:.9g}",
             "",
             f".ic v(vctrl)={start:.9g} v(vz)={start:.9g} v(phase)={phase:.9g}",
             ".option method=trap",
             ".control", "set wr_vecnames=0", "save v(ref) v(fb) v(vctrl) v(vz)",
             f"tran {pll.MAX_STEP:g} {stimulus.stop_time:.9g} uic",
             f"wrdata {wave} v(ref) v(fb) v(vctrl) v(vz)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_model(loop, stimulus, folder, name="model"):
    """Rising edges of REF and FB in the behavioural loop, and its vz waveform."""
    wave = f"{name}.txt"
    spice.run(model_deck(loop, stimulus, wave), folder, name, minutes=10, outputs=[wave])
    waves = measure.read_wrdata(folder / wave, ["ref", "fb", "vctrl", "vz"])
    edges = {key: measure.crossings(*waves[key], loop.vdd / 2) for key in ("ref", "fb")}
    return edges, waves["vz"]

