ref_buffer cell bench driving the PFD reference input
* =============================================================================
* ref_buffer.spice   Reference input buffer cell bench
* =============================================================================
.include ../../build/header_tt.spice
.include ../../build/xschem/ref_buffer.spice
.include ../../build/xschem/pfd.spice

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
Vdrive       drive        0   {vdd}
Vsupply_a    supply_a     0   {vdd}
Vpfd         supply_pfd   0   {vdd}

* -----------------------------------------------------------------------------
* Reference source, 31.25 MHz through 50 ohm with 200 ps edges
* -----------------------------------------------------------------------------
Vstim_a      stim_a   0       PULSE(0 {vdd} 2n 200p 200p 15.8n 32n)
Rsource_a    stim_a   in_a    50

* -----------------------------------------------------------------------------
* Device under test and its load
* -----------------------------------------------------------------------------
Xbuffer_a    in_a   out_a   supply_a  0   ref_buffer
Cwire_a      out_a  0       15f
* Cwire_a is an estimated wire load, about 100 um of route to the PFD.

* The feedback input arrives 100 ps after REF through a kit inverter, as in lock.
Vstim_fb     stim_fb  0       PULSE({vdd} 0 2.3n 100p 100p 15.9n 32n)
Xfb_n        fb  stim_fb  0      0      sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfb_p        fb  stim_fb  drive  drive  sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpfd         out_a  fb  0  up  dn  supply_pfd  0   pfd

* -----------------------------------------------------------------------------
* Known answers for the measurements
* -----------------------------------------------------------------------------
* Rise delay 30 ps, fall delay 430 ps, output edges 48 and 72 ps, duty +1.25 %
* of a 32 ns period, 100 uA at 1.8 V drawn from supply_check.
Vin_check      in_check      0   PULSE(0 {vdd} 2.00n 100p 100p 15.9n 32n)
Vout_check     out_check     0   PULSE(0 {vdd} 2.04n  80p 120p 16.3n 32n)
Vsupply_check  supply_check  0   {vdd}
Rload_check    supply_check  0   18k

.options method=trap
.control
set num_threads=1
tran 2p 110n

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
* Delay, duty, edges and supply power per case
* -----------------------------------------------------------------------------
let m.case = 0
foreach case check a
  let m.case = m.case + 1
  let m.tin = -1
  let m.tinf = -1
  let m.tend = -1
  let m.tout = -1
  let m.toutf = -1
  let m.i = 1
  let m.r20 = -1
  let m.r80 = -1
  let m.f80 = -1
  let m.f20 = -1
  meas tran m.tin   when v(in_$case)=$&m.v50  rise=1 td=30n
  meas tran m.tinf  when v(in_$case)=$&m.v50  fall=1 td=$&m.tin
  meas tran m.tend  when v(in_$case)=$&m.v50  rise=3 td=30n
  meas tran m.tout  when v(out_$case)=$&m.v50 rise=1 td=$&m.tin
  meas tran m.toutf when v(out_$case)=$&m.v50 fall=1 td=$&m.tinf
  meas tran m.i     avg i(vsupply_$case) from=$&m.tin to=$&m.tend
  meas tran m.r20   when v(out_$case)=$&m.v20 rise=1 td=30n
  meas tran m.r80   when v(out_$case)=$&m.v80 rise=1 td=$&m.r20
  meas tran m.f80   when v(out_$case)=$&m.v80 fall=1 td=$&m.r80
  meas tran m.f20   when v(out_$case)=$&m.v20 fall=1 td=$&m.f80
  let m.period = (m.tend - m.tin)/2
  let delay_rise_ps = 1e12*(m.tout - m.tin)
  let delay_fall_ps = 1e12*(m.toutf - m.tinf)
  let duty_shift_pct = 100*((m.toutf - m.tout) - (m.tinf - m.tin))/m.period
  let power_uw = -1e6*m.i*m.vsup
  let frequency_mhz = 1e-6/m.period
  let edge_rise_ps = 1e12*(m.r80 - m.r20)
  let edge_fall_ps = 1e12*(m.f20 - m.f80)
  if m.tin < 0 | m.tinf < 0 | m.tend < 0 | m.tout < 0 | m.toutf < 0 | m.i > 0
    echo "error: case $case has a missing edge or no supply current"
    let m.failures = m.failures + 1
  end
  if m.r20 < 0 | m.r80 < 0 | m.f80 < 0 | m.f20 < 0
    echo "error: case $case has a missing output edge"
    let m.failures = m.failures + 1
  end
  if m.case = 1
    if abs(delay_rise_ps - 30) > 1 | abs(delay_fall_ps - 430) > 1 | abs(duty_shift_pct - 1.25) > 0.01
      echo "error: known-answer delay or duty is wrong"
      let m.failures = m.failures + 1
    end
    if abs(edge_rise_ps - 48) > 1 | abs(edge_fall_ps - 72) > 1
      echo "error: known-answer edges are wrong"
      let m.failures = m.failures + 1
    end
    if abs(power_uw - 1e6*m.vsup*m.vsup/18k) > 0.01*1e6*m.vsup*m.vsup/18k
      echo "error: known-answer supply power is wrong"
      let m.failures = m.failures + 1
    end
  else
    echo "frequency_mhz = $&frequency_mhz"
    echo "delay_rise_ps = $&delay_rise_ps"
    echo "delay_fall_ps = $&delay_fall_ps"
    echo "duty_shift_pct = $&duty_shift_pct"
    echo "edge_rise_ps = $&edge_rise_ps"
    echo "edge_fall_ps = $&edge_fall_ps"
    echo "power_uw = $&power_uw"
  end
end

if m.failures > 0
  echo "error: $&m.failures check(s) failed"
  quit 1
end
quit 0
.endc
.end
