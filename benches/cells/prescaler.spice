Prescaler 4/5 bench, 625 and 1000 MHz, both modes
* =============================================================================
* prescaler.spice   Prescaler division, first edge, latency and clock load
* =============================================================================
.include ../../build/header_tt.spice
.include ../../build/xschem/tap_buffer.spice
.include ../../build/xschem/prescaler.spice
.include ../../build/xschem/program_counter.spice

* -----------------------------------------------------------------------------
* Kit inverter standing for the ring's node driver and the logic's drivers
* -----------------------------------------------------------------------------
.subckt source_inverter in out VDD VSS
xn out in VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp out in VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
.ends

vdd  vdd  0 {vdd}
vtap vtap 0 {vdd}
vref vref 0 {vdd}

* -----------------------------------------------------------------------------
* Reset, released at 20 ns
* -----------------------------------------------------------------------------
vrstn rstn 0 PWL(0 0 20n 0 20.1n {vdd})
xrst  rstn rst vdd 0 source_inverter

* -----------------------------------------------------------------------------
* 625 MHz, mod 0
* -----------------------------------------------------------------------------
vsrc_625_mod0 src_625_mod0 0 PULSE(0 {vdd} 0.3n 40p 40p 0.760n 1.6n)
xdrive_625_mod0 src_625_mod0 vc_625_mod0 vdd 0 source_inverter
cnode_625_mod0 vc_625_mod0 0 20f
xtap_625_mod0 vc_625_mod0 clk_625_mod0 vtap 0 tap_buffer
xpre_625_mod0 clk_625_mod0 0 rst out_625_mod0 vdd 0 prescaler
xload_625_mod0 out_625_mod0 vdd 0 rst lq0_625_mod0 lq0b_625_mod0 lr1_625_mod0 lq2_625_mod0 lfb_625_mod0 vdd 0 program_counter

* -----------------------------------------------------------------------------
* 625 MHz, mod 1
* -----------------------------------------------------------------------------
vsrc_625_mod1 src_625_mod1 0 PULSE(0 {vdd} 0.3n 40p 40p 0.760n 1.6n)
xdrive_625_mod1 src_625_mod1 vc_625_mod1 vdd 0 source_inverter
cnode_625_mod1 vc_625_mod1 0 20f
xtap_625_mod1 vc_625_mod1 clk_625_mod1 vdd 0 tap_buffer
xpre_625_mod1 clk_625_mod1 vdd rst out_625_mod1 vdd 0 prescaler
xload_625_mod1 out_625_mod1 vdd 0 rst lq0_625_mod1 lq0b_625_mod1 lr1_625_mod1 lq2_625_mod1 lfb_625_mod1 vdd 0 program_counter

* -----------------------------------------------------------------------------
* 1000 MHz, mod 0
* -----------------------------------------------------------------------------
vsrc_1000_mod0 src_1000_mod0 0 PULSE(0 {vdd} 0.3n 40p 40p 0.460n 1.0n)
xdrive_1000_mod0 src_1000_mod0 vc_1000_mod0 vdd 0 source_inverter
cnode_1000_mod0 vc_1000_mod0 0 20f
xtap_1000_mod0 vc_1000_mod0 clk_1000_mod0 vdd 0 tap_buffer
xpre_1000_mod0 clk_1000_mod0 0 rst out_1000_mod0 vdd 0 prescaler
xload_1000_mod0 out_1000_mod0 vdd 0 rst lq0_1000_mod0 lq0b_1000_mod0 lr1_1000_mod0 lq2_1000_mod0 lfb_1000_mod0 vdd 0 program_counter

* -----------------------------------------------------------------------------
* 1000 MHz, mod 1
* -----------------------------------------------------------------------------
vsrc_1000_mod1 src_1000_mod1 0 PULSE(0 {vdd} 0.3n 40p 40p 0.460n 1.0n)
xdrive_1000_mod1 src_1000_mod1 vc_1000_mod1 vdd 0 source_inverter
cnode_1000_mod1 vc_1000_mod1 0 20f
xtap_1000_mod1 vc_1000_mod1 clk_1000_mod1 vdd 0 tap_buffer
xpre_1000_mod1 clk_1000_mod1 vdd rst out_1000_mod1 vdd 0 prescaler
xload_1000_mod1 out_1000_mod1 vdd 0 rst lq0_1000_mod1 lq0b_1000_mod1 lr1_1000_mod1 lq2_1000_mod1 lfb_1000_mod1 vdd 0 program_counter

* Reference tap buffer without load, for the prescaler clock input charge
xtap_ref vc_625_mod0 clk_ref vref 0 tap_buffer

* Known answer for the measurements: period 5 T, first edge 5 T after the clock edge
vknown_clk known_clk 0 PULSE(0 {vdd} 20.5n 40p 40p 0.76n 1.6n)
vknown_out known_out 0 PULSE(0 {vdd} 27.05n 40p 40p 3.0n 8.0n)

.control
set num_threads=1
option method=trap
tran 5p 80n
let supply = v(vdd)[1]
let half = supply / 2
let trel = 20.1e-9
let failures = 0

* first edge, division ratio and latency of one output against its clock
* known
let c1 = -1
let c21 = -1
let o1 = -1
let o2 = -1
let o6 = -1
meas tran c1  when v(known_clk)=$&half rise=1  from=$&trel
meas tran c21 when v(known_clk)=$&half rise=21 from=$&trel
meas tran o1  when v(known_out)=$&half rise=1  from=$&trel
meas tran o2  when v(known_out)=$&half rise=2  from=$&trel
meas tran o6  when v(known_out)=$&half rise=6  from=$&trel
if c1 < 0 or c21 < 0 or o1 < 0 or o2 < 0 or o6 < 0
  echo missing edges on known
  let failures = failures + 1
else
  let period = (c21 - c1) / 20
  let ratio_known = (o6 - o2) / (4 * period)
  let first_edge_known = floor((o1 - c1) / period) + 1
  let latency_ps_known = 1e12 * (o1 - c1 - (first_edge_known - 1) * period)
  print ratio_known first_edge_known latency_ps_known
  if abs(ratio_known - 5) > 0.001 or first_edge_known <> 5
    echo wrong division on known
    let failures = failures + 1
  end
end
* 625_mod0
let c1 = -1
let c21 = -1
let o1 = -1
let o2 = -1
let o6 = -1
meas tran c1  when v(clk_625_mod0)=$&half rise=1  from=$&trel
meas tran c21 when v(clk_625_mod0)=$&half rise=21 from=$&trel
meas tran o1  when v(out_625_mod0)=$&half rise=1  from=$&trel
meas tran o2  when v(out_625_mod0)=$&half rise=2  from=$&trel
meas tran o6  when v(out_625_mod0)=$&half rise=6  from=$&trel
if c1 < 0 or c21 < 0 or o1 < 0 or o2 < 0 or o6 < 0
  echo missing edges on 625_mod0
  let failures = failures + 1
else
  let period = (c21 - c1) / 20
  let ratio_625_mod0 = (o6 - o2) / (4 * period)
  let first_edge_625_mod0 = floor((o1 - c1) / period) + 1
  let latency_ps_625_mod0 = 1e12 * (o1 - c1 - (first_edge_625_mod0 - 1) * period)
  print ratio_625_mod0 first_edge_625_mod0 latency_ps_625_mod0
  if abs(ratio_625_mod0 - 4) > 0.001 or first_edge_625_mod0 <> 4
    echo wrong division on 625_mod0
    let failures = failures + 1
  end
end
* 625_mod1
let c1 = -1
let c21 = -1
let o1 = -1
let o2 = -1
let o6 = -1
meas tran c1  when v(clk_625_mod1)=$&half rise=1  from=$&trel
meas tran c21 when v(clk_625_mod1)=$&half rise=21 from=$&trel
meas tran o1  when v(out_625_mod1)=$&half rise=1  from=$&trel
meas tran o2  when v(out_625_mod1)=$&half rise=2  from=$&trel
meas tran o6  when v(out_625_mod1)=$&half rise=6  from=$&trel
if c1 < 0 or c21 < 0 or o1 < 0 or o2 < 0 or o6 < 0
  echo missing edges on 625_mod1
  let failures = failures + 1
else
  let period = (c21 - c1) / 20
  let ratio_625_mod1 = (o6 - o2) / (4 * period)
  let first_edge_625_mod1 = floor((o1 - c1) / period) + 1
  let latency_ps_625_mod1 = 1e12 * (o1 - c1 - (first_edge_625_mod1 - 1) * period)
  print ratio_625_mod1 first_edge_625_mod1 latency_ps_625_mod1
  if abs(ratio_625_mod1 - 5) > 0.001 or first_edge_625_mod1 <> 5
    echo wrong division on 625_mod1
    let failures = failures + 1
  end
end
* 1000_mod0
let c1 = -1
let c21 = -1
let o1 = -1
let o2 = -1
let o6 = -1
meas tran c1  when v(clk_1000_mod0)=$&half rise=1  from=$&trel
meas tran c21 when v(clk_1000_mod0)=$&half rise=21 from=$&trel
meas tran o1  when v(out_1000_mod0)=$&half rise=1  from=$&trel
meas tran o2  when v(out_1000_mod0)=$&half rise=2  from=$&trel
meas tran o6  when v(out_1000_mod0)=$&half rise=6  from=$&trel
if c1 < 0 or c21 < 0 or o1 < 0 or o2 < 0 or o6 < 0
  echo missing edges on 1000_mod0
  let failures = failures + 1
else
  let period = (c21 - c1) / 20
  let ratio_1000_mod0 = (o6 - o2) / (4 * period)
  let first_edge_1000_mod0 = floor((o1 - c1) / period) + 1
  let latency_ps_1000_mod0 = 1e12 * (o1 - c1 - (first_edge_1000_mod0 - 1) * period)
  print ratio_1000_mod0 first_edge_1000_mod0 latency_ps_1000_mod0
  if abs(ratio_1000_mod0 - 4) > 0.001 or first_edge_1000_mod0 <> 4
    echo wrong division on 1000_mod0
    let failures = failures + 1
  end
end
* 1000_mod1
let c1 = -1
let c21 = -1
let o1 = -1
let o2 = -1
let o6 = -1
meas tran c1  when v(clk_1000_mod1)=$&half rise=1  from=$&trel
meas tran c21 when v(clk_1000_mod1)=$&half rise=21 from=$&trel
meas tran o1  when v(out_1000_mod1)=$&half rise=1  from=$&trel
meas tran o2  when v(out_1000_mod1)=$&half rise=2  from=$&trel
meas tran o6  when v(out_1000_mod1)=$&half rise=6  from=$&trel
if c1 < 0 or c21 < 0 or o1 < 0 or o2 < 0 or o6 < 0
  echo missing edges on 1000_mod1
  let failures = failures + 1
else
  let period = (c21 - c1) / 20
  let ratio_1000_mod1 = (o6 - o2) / (4 * period)
  let first_edge_1000_mod1 = floor((o1 - c1) / period) + 1
  let latency_ps_1000_mod1 = 1e12 * (o1 - c1 - (first_edge_1000_mod1 - 1) * period)
  print ratio_1000_mod1 first_edge_1000_mod1 latency_ps_1000_mod1
  if abs(ratio_1000_mod1 - 5) > 0.001 or first_edge_1000_mod1 <> 5
    echo wrong division on 1000_mod1
    let failures = failures + 1
  end
end

* prescaler clock input as charge from the tap buffer supply, 625 MHz, 20 cycles
let qload = -1
let qref = -1
meas tran qload integ i(vtap) from=40n to=72n
meas tran qref  integ i(vref) from=40n to=72n
if qload >= 0 or qref >= 0
  echo no supply charge
  let failures = failures + 1
else
  let clock_load_ff = 1e15 * (qref - qload) / (20 * supply)
  print clock_load_ff
end
print failures
if failures > 0
  quit 1
end
quit 0
.endc
.end
