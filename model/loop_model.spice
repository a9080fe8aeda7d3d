Caudal behavioural loop, phase-step settling
* =============================================================================
* loop_model.spice   Behavioural Caudal loop, phase-step settling
* =============================================================================

.control
pre_osdi ../../build/model/vco.osdi
.endc

* -----------------------------------------------------------------------------
* Loop parameters
* -----------------------------------------------------------------------------

.param vdd         = 1.8
.param fref        = 31.25e6
.param n           = 20
.param icp         = 100e-6
.param kvco        = 300e6
.param f0          = 625e6
.param v0          = 0.9
.param r           = 8.4e3
.param c1          = 45e-12
.param c2          = 2.3e-12
.param leak        = 1e-9
.param start_error = 0.2e-9
.param tstop       = 3.35e-6

.param two_pi      = 6.283185307179586
.param tref        = {1 / fref}
.param ref_start   = {tref / 4}
.param phase_start = {-two_pi * n * (ref_start + start_error) / tref}
.param edge        = 200
.param reset_delay = 250e-12

* -----------------------------------------------------------------------------
* Oscillator and divider
* -----------------------------------------------------------------------------

Nvco      vctrl phase vco_out  vco_model
.model vco_model caudal_vco f0={f0} v0={v0} kvco={kvco} vdd={vdd}

* The divider works on the phase node, so FB rises exactly every N cycles
* and no digital counter has to follow each oscillator edge.
Nfb       phase fb             edge_fb
Bref      ref_phase 0  V = {two_pi * fref} * (time - {ref_start})
Nref      ref_phase ref        edge_ref
.model edge_fb  caudal_edge ratio={n} rate={two_pi * fref} vdd={vdd} sharpness={edge}
.model edge_ref caudal_edge ratio=1   rate={two_pi * fref} vdd={vdd} sharpness={edge}

* -----------------------------------------------------------------------------
* Tri-state PFD
* -----------------------------------------------------------------------------

Abridge   [ref fb] [ref_d fb_d]  to_digital
Ahigh     high                    tie_high
Aup       high ref_d NULL reset up_d NULL  pfd_flop
Adn       high fb_d  NULL reset dn_d NULL  pfd_flop
Areset    [up_d dn_d] reset       reset_gate
Apump     [up_d dn_d ref_d fb_d] [up dn ref_q fb_q]  to_analog

.model to_digital adc_bridge (in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12)
.model tie_high   d_pullup
.model pfd_flop   d_dff      (clk_delay=30e-12 reset_delay=30e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model reset_gate d_and      (rise_delay={reset_delay} fall_delay=10e-12)
.model to_analog  dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=20e-12 t_fall=20e-12)

* -----------------------------------------------------------------------------
* Charge pump, filter, leakage
* -----------------------------------------------------------------------------

Gup       0 vctrl    up 0     {icp}
Gdn       vctrl 0    dn 0     {icp}

* The bridge sees an edge only at the first time point past it, up to a
* whole step late. Near each rising edge this current returns the charge
* lost to that lateness, so pump charge follows the exact phase error.
Bcorrect  0 vctrl    I = {icp} * (
+   (v(ref) / {vdd} - v(ref_q)) * 0.5 * (1 + tanh(5 * cos(v(ref_phase))))
+ - (v(fb) / {vdd} - v(fb_q)) * 0.5 * (1 + tanh(5 * cos(v(phase) / {n}))))
Ileak     vctrl 0    {leak}

R1        vctrl zero {r}
C1        zero 0     {c1}
C2        vctrl 0    {c2}

* -----------------------------------------------------------------------------
* Phase error, FB behind REF positive, in ps
* -----------------------------------------------------------------------------

Berror    error 0    V = 1e12 * {tref} * ((time - {ref_start}) / {tref} - v(phase) / ({two_pi * n}))

.ic v(vctrl)={v0} v(zero)={v0} v(phase)={phase_start}

.csparam tstop     = {tstop}
.csparam tref      = {tref}
.csparam ref_start = {ref_start}
.csparam start_ps  = {start_error * 1e12}

.control
set num_threads=1
save error

* REF edges fall on every fourth point of the output grid
tran $&ref_start $&tstop 0 1n uic
linearize error

* -----------------------------------------------------------------------------
* Phase error at REF edges
* -----------------------------------------------------------------------------

let count = floor((tstop - ref_start) / tref) + 1
let edge_time_ns  = vector(count)
let edge_error_ps = vector(count)
let k = 0
while k < count
  let edge_time_ns[k]  = (ref_start + k * tref) * 1e9
  let edge_error_ps[k] = error[1 + 4 * k]
  let k = k + 1
end
print edge_time_ns edge_error_ps

* -----------------------------------------------------------------------------
* Settling figures, settled offset removed
* -----------------------------------------------------------------------------

if count < 20
  echo "loop_model: fewer than 20 REF edges"
  quit 1
end
if abs(edge_error_ps[0] - start_ps) > 0.01 * abs(start_ps) + 0.1
  echo "loop_model: first REF edge does not show the start error"
  quit 1
end

let offset = mean(edge_error_ps[count - 10, count - 1])
let settled = edge_error_ps - offset
if abs(settled[0]) < 0.5 * abs(start_ps)
  echo "loop_model: phase error did not settle"
  quit 1
end
let start_sign = settled[0] / abs(settled[0])
let crossing = -1
let k = 1
while k < count
  if start_sign * settled[k] <= 0
    let crossing = k
    break
  end
  let k = k + 1
end
if crossing < 0
  echo "loop_model: phase error never crosses its settled value"
  quit 1
end

let before = settled[crossing - 1]
let after  = settled[crossing]
let zero_crossing_ns = edge_time_ns[crossing - 1] + (edge_time_ns[crossing] - edge_time_ns[crossing - 1]) * before / (before - after)

let overshoot_ps = settled[crossing]
let k = crossing
while k < count
  if start_sign * settled[k] > 0
    break
  end
  if abs(settled[k]) > abs(overshoot_ps)
    let overshoot_ps = settled[k]
  end
  let k = k + 1
end

let first_ps = edge_error_ps[0]
echo "start_error_ps    = $&first_ps"
echo "zero_crossing_ns  = $&zero_crossing_ns"
echo "overshoot_ps      = $&overshoot_ps"
echo "settled_offset_ps = $&offset"

foreach at_ns 500 800 1000
  let index = floor(($at_ns * 1e-9 - ref_start) / tref + 0.5)
  if index < count
    let value = edge_error_ps[index]
    echo "error_{$at_ns}ns_ps = $&value"
  else
    echo "loop_model: run ends before $at_ns ns"
    quit 1
  end
end
quit 0
.endc

.end
