phase_buffer cell bench with its sampler load at 625 and 750 MHz
* =============================================================================
* phase_buffer.spice   Phase buffer and sampler load cell bench
* =============================================================================
.include ../../build/header_tt.spice
.include ../../build/xschem/phase_buffer.spice
.include ../../build/xschem/sampler_load.spice

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
Vdrive       drive        0   {vdd}
Vsupply_a    supply_a     0   {vdd}
Vsupply_b    supply_b     0   {vdd}
Vsupply_c    supply_c     0   {vdd}

* -----------------------------------------------------------------------------
* Common node drivers, 625 MHz (a) and 750 MHz (b)
* -----------------------------------------------------------------------------
* A kit inverter and an NMOS varactor like the ring's segment varactors give
* the phase buffer an input edge like the oscillator's, about 100 ps at typical.
Vstim_a      stim_a       0   PULSE(0 {vdd} 0.2n 50p 50p 750p 1.6n)
Vstim_b      stim_b       0   PULSE(0 {vdd} 0.2n 50p 50p 616.667p 1.333333n)

Xdrive_an    in_a  stim_a  0      0      sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdrive_ap    in_a  stim_a  drive  drive  sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdrive_bn    in_b  stim_b  0      0      sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdrive_bp    in_b  stim_b  drive  drive  sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xnode_a      0     in_a    0      0      sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xnode_b      0     in_b    0      0      sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* -----------------------------------------------------------------------------
* Devices under test
* -----------------------------------------------------------------------------
Xbuffer_a    in_a   out_a   supply_a  0   phase_buffer
Xload_a      out_a          supply_a  0   sampler_load
Xbuffer_b    in_b   out_b   supply_b  0   phase_buffer
Xload_b      out_b          supply_b  0   sampler_load

* -----------------------------------------------------------------------------
* Input capacitance, charge through a sense resistor
* -----------------------------------------------------------------------------
Vstim_c      stim_c       0   PULSE(0 {vdd} 0.2n 100p 100p 700p 1.6n)
Rsense_c     stim_c  in_c   1k
Xbuffer_c    in_c   out_c   supply_c  0   phase_buffer
Xload_c      out_c          supply_c  0   sampler_load

* -----------------------------------------------------------------------------
* Known answers for the measurements
* -----------------------------------------------------------------------------
* Rise delay 30 ps, fall delay 50 ps, output edges 48 and 72 ps, duty +1.25 %,
* 100 uA at 1.8 V drawn from supply_check, 10 fF behind the second sense resistor.
Vin_check      in_check      0   PULSE(0 {vdd} 1.00n 100p 100p 700p 1.6n)
Vout_check     out_check     0   PULSE(0 {vdd} 1.04n  80p 120p 720p 1.6n)
Vsupply_check  supply_check  0   {vdd}
Rload_check    supply_check  0   18k
Rsense_k       stim_c  in_k   1k
Ccal_k         in_k    0      10f

.options method=trap
.control
set num_threads=1
tran 1p 18n

* -----------------------------------------------------------------------------
* Thresholds
* -----------------------------------------------------------------------------
let m.vsup = 0
meas tran m.vsup avg v(drive) from=1n to=2n
let m.v20 = 0.2*m.vsup
let m.v50 = 0.5*m.vsup
let m.v80 = 0.8*m.vsup
let m.failures = 0
if m.vsup < 1.5
  echo "error: supply not found"
  let m.failures = m.failures + 1
end

* -----------------------------------------------------------------------------
* Delay, duty and supply power per case
* -----------------------------------------------------------------------------
let m.case = 0
foreach case check a b
  let m.case = m.case + 1
  let m.tin = -1
  let m.tinf = -1
  let m.tend = -1
  let m.tout = -1
  let m.toutf = -1
  let m.i = 1
  meas tran m.tin   when v(in_$case)=$&m.v50  rise=1 td=8n
  meas tran m.tinf  when v(in_$case)=$&m.v50  fall=1 td=$&m.tin
  meas tran m.tend  when v(in_$case)=$&m.v50  rise=5 td=8n
  meas tran m.tout  when v(out_$case)=$&m.v50 rise=1 td=$&m.tin
  meas tran m.toutf when v(out_$case)=$&m.v50 fall=1 td=$&m.tinf
  meas tran m.i     avg i(vsupply_$case) from=$&m.tin to=$&m.tend
  let m.period = (m.tend - m.tin)/4
  let delay_rise_ps = 1e12*(m.tout - m.tin)
  let delay_fall_ps = 1e12*(m.toutf - m.tinf)
  let duty_shift_pct = 100*((m.toutf - m.tout) - (m.tinf - m.tin))/m.period
  let power_uw = -1e6*m.i*m.vsup
  let frequency_mhz = 1e-6/m.period
  if m.tin < 0 | m.tinf < 0 | m.tend < 0 | m.tout < 0 | m.toutf < 0 | m.i > 0
    echo "error: case $case has a missing edge or no supply current"
    let m.failures = m.failures + 1
  end
  if m.case = 1
    if abs(delay_rise_ps - 30) > 1 | abs(delay_fall_ps - 50) > 1 | abs(duty_shift_pct - 1.25) > 0.1
      echo "error: known-answer delay or duty is wrong"
      let m.failures = m.failures + 1
    end
    if abs(power_uw - 1e6*m.vsup*m.vsup/18k) > 0.01*1e6*m.vsup*m.vsup/18k
      echo "error: known-answer supply power is wrong"
      let m.failures = m.failures + 1
    end
  else
    let m.tag = floor(frequency_mhz + 0.5)
    let power_16_mw = 16e-3*power_uw
    echo "frequency_mhz_$&m.tag = $&frequency_mhz"
    echo "delay_rise_ps_$&m.tag = $&delay_rise_ps"
    echo "delay_fall_ps_$&m.tag = $&delay_fall_ps"
    echo "duty_shift_pct_$&m.tag = $&duty_shift_pct"
    echo "power_uw_$&m.tag = $&power_uw"
    echo "power_16_mw_$&m.tag = $&power_16_mw"
  end
end

* -----------------------------------------------------------------------------
* Edges 20 to 80 %
* -----------------------------------------------------------------------------
* Each node's edges follow the first rising crossing of its 20 % level after 8 ns.
let m.node = 0
foreach node out_check out_a out_b xload_a.lanes xload_b.lanes in_a in_b
  let m.node = m.node + 1
  let m.r20 = -1
  let m.r80 = -1
  let m.f80 = -1
  let m.f20 = -1
  meas tran m.r20 when v($node)=$&m.v20 rise=1 td=8n
  meas tran m.r80 when v($node)=$&m.v80 rise=1 td=$&m.r20
  meas tran m.f80 when v($node)=$&m.v80 fall=1 td=$&m.r80
  meas tran m.f20 when v($node)=$&m.v20 fall=1 td=$&m.f80
  let edge_rise_ps = 1e12*(m.r80 - m.r20)
  let edge_fall_ps = 1e12*(m.f20 - m.f80)
  if m.r20 < 0 | m.r80 < 0 | m.f80 < 0 | m.f20 < 0
    echo "error: node $node has a missing edge"
    let m.failures = m.failures + 1
  end
  if m.node = 1
    if abs(edge_rise_ps - 48) > 1 | abs(edge_fall_ps - 72) > 1
      echo "error: known-answer edges are wrong"
      let m.failures = m.failures + 1
    end
  end
  if m.node = 2
    echo "edge_rise_ps_625 = $&edge_rise_ps"
    echo "edge_fall_ps_625 = $&edge_fall_ps"
  end
  if m.node = 3
    echo "edge_rise_ps_750 = $&edge_rise_ps"
    echo "edge_fall_ps_750 = $&edge_fall_ps"
  end
  if m.node = 4
    echo "lane_edge_rise_ps_625 = $&edge_rise_ps"
    echo "lane_edge_fall_ps_625 = $&edge_fall_ps"
  end
  if m.node = 5
    echo "lane_edge_rise_ps_750 = $&edge_rise_ps"
    echo "lane_edge_fall_ps_750 = $&edge_fall_ps"
  end
  if m.node = 6
    echo "input_edge_rise_ps_625 = $&edge_rise_ps"
    echo "input_edge_fall_ps_625 = $&edge_fall_ps"
  end
  if m.node = 7
    echo "input_edge_rise_ps_750 = $&edge_rise_ps"
    echo "input_edge_fall_ps_750 = $&edge_fall_ps"
  end
end

* -----------------------------------------------------------------------------
* Input capacitance, full-swing charge over supply
* -----------------------------------------------------------------------------
let m.ts = -1
meas tran m.ts when v(stim_c)=$&m.v50 rise=1 td=8n
let m.t0 = m.ts - 300p
let m.t1 = m.ts + 500p
let m.t2 = m.ts + 1300p
let m.case = 0
foreach case c k
  let m.case = m.case + 1
  let m.qr = 0
  let m.qf = 0
  let m.iin = (v(stim_c) - v(in_$case))/1k
  meas tran m.qr integ m.iin from=$&m.t0 to=$&m.t1
  meas tran m.qf integ m.iin from=$&m.t1 to=$&m.t2
  let input_cap_rise_ff = 1e15*m.qr/m.vsup
  let input_cap_fall_ff = -1e15*m.qf/m.vsup
  if m.ts < 0 | input_cap_rise_ff <= 0 | input_cap_fall_ff <= 0
    echo "error: input charge missing for case $case"
    let m.failures = m.failures + 1
  end
  if m.case = 2
    if abs(input_cap_rise_ff - 10) > 0.2 | abs(input_cap_fall_ff - 10) > 0.2
      echo "error: known-answer capacitance is wrong"
      let m.failures = m.failures + 1
    end
  else
    echo "input_cap_rise_ff = $&input_cap_rise_ff"
    echo "input_cap_fall_ff = $&input_cap_fall_ff"
  end
end

if m.failures > 0
  echo "error: $&m.failures check(s) failed"
  quit 1
end
quit 0
.endc
.end
