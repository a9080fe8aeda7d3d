Tap buffer bench, delay and input load at 625 MHz
* =============================================================================
* tap_buffer.spice   Tap buffer delay, edges and input capacitance
* =============================================================================
.include ../../build/header_tt.spice
.include ../../build/xschem/tap_buffer.spice
.include ../../build/xschem/prescaler.spice
.include ../../build/xschem/program_counter.spice

* -----------------------------------------------------------------------------
* Kit inverter standing for the ring's node driver
* -----------------------------------------------------------------------------
.subckt source_inverter in out VDD VSS
xn out in VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp out in VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
.ends

vdd     vdd     0 {vdd}
vload   vload   0 {vdd}
vempty  vempty  0 {vdd}
vknown  vknown  0 {vdd}
vsrc    src     0 PULSE(0 {vdd} 0.3n 40p 40p 0.76n 1.6n)

* -----------------------------------------------------------------------------
* Tap buffer on a phase node, loaded by the prescaler clock input
* -----------------------------------------------------------------------------
xdrive  src vc vload 0 source_inverter
cnode   vc  0 20f
xtap    vc clk vdd 0 tap_buffer
xpre    clk 0 0 pclk vdd 0 prescaler
xcount  pclk vdd 0 0 lq0 lq0b lr1 lq2 lfb vdd 0 program_counter

* -----------------------------------------------------------------------------
* Same driver and node without the tap buffer, and with a known 10 fF
* -----------------------------------------------------------------------------
xempty  src vc_empty vempty 0 source_inverter
cempty  vc_empty 0 20f
xknown  src vc_known vknown 0 source_inverter
cknown  vc_known 0 30f

* Known answer for the delay: 50 ps between two ideal edges
vka ka 0 PULSE(0 {vdd} 1.30n 40p 40p 0.76n 1.6n)
vkb kb 0 PULSE(0 {vdd} 1.35n 40p 40p 0.76n 1.6n)

.control
set num_threads=1
option method=trap
tran 2p 30n
let failures = 0
let supply = v(vdd)[1]
let half = supply / 2
let low = 0.2 * supply
let high = 0.8 * supply

* known delay
let kd = -1
meas tran kd trig v(ka) val=$&half rise=5 targ v(kb) val=$&half rise=5
if kd < 0
  echo no known delay
  let failures = failures + 1
else
  let known_delay_ps = 1e12 * kd
  print known_delay_ps
  if abs(known_delay_ps - 50) > 1
    let failures = failures + 1
  end
end

* delay from the phase node to the prescaler clock, and edges
let dr = -1
let df = -1
let r1 = -1
let r2 = -1
let f1 = -1
let f2 = -1
meas tran dr trig v(vc) val=$&half rise=10 targ v(clk) val=$&half rise=10
meas tran df trig v(vc) val=$&half fall=10 targ v(clk) val=$&half fall=10
meas tran r1 when v(vc)=$&low rise=10
meas tran r2 when v(vc)=$&high rise=10
meas tran f1 when v(clk)=$&low rise=10
meas tran f2 when v(clk)=$&high rise=10
if dr < 0 or df < 0 or r1 < 0 or r2 < 0 or f1 < 0 or f2 < 0
  echo missing edges
  let failures = failures + 1
else
  let tap_delay_rise_ps = 1e12 * dr
  let tap_delay_fall_ps = 1e12 * df
  let node_rise_ps = 1e12 * (r2 - r1)
  let tap_out_rise_ps = 1e12 * (f2 - f1)
  print tap_delay_rise_ps tap_delay_fall_ps node_rise_ps tap_out_rise_ps
  if tap_delay_rise_ps > 300 or tap_delay_fall_ps > 300 or tap_delay_rise_ps < 10 or tap_delay_fall_ps < 10
    let failures = failures + 1
  end
end

* input capacitance as driver supply charge over 10 cycles
let ql = 1
let qe = 1
let qk = 1
meas tran ql integ i(vload)  from=10.3n to=26.3n
meas tran qe integ i(vempty) from=10.3n to=26.3n
meas tran qk integ i(vknown) from=10.3n to=26.3n
if ql >= 0 or qe >= 0 or qk >= 0
  echo no supply charge
  let failures = failures + 1
else
  let known_load_ff = 1e15 * (qe - qk) / (10 * supply)
  let tap_input_ff = 1e15 * (qe - ql) / (10 * supply)
  print known_load_ff tap_input_ff
  if abs(known_load_ff - 10) > 1
    echo known load misread
    let failures = failures + 1
  end
end
print failures
if failures > 0
  quit 1
end
quit 0
.endc
.end
