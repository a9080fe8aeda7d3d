* =============================================================================
* charge_pump.spice   Pump currents, gain DAC, matching, offset, leakage and presets
* =============================================================================
.include ../../build/header_tt.spice
.include ../../build/xschem/charge_pump.spice
.include ../../build/xschem/bias.spice
.include ../../build/xschem/loop_filter.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

* -----------------------------------------------------------------------------
* DC part: pump held at a control voltage by the meter source
* -----------------------------------------------------------------------------
Xbias1 ibv1 ib1 vdd vss bias
XMld1 ibv1 ibv1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vup up 0 0
Vdn dn 0 0
Ven en 0 {vdd}
Vn2 n2 0 {vdd}
Vn3 n3 0 0
Vn4 n4 0 {vdd}
Vg0 g0 0 0
Vg1 g1 0 0
Vg2 g2 0 0
Vg3 g3 0 0
Vg4 g4 0 {vdd}
Vp0 p0 0 0
Vp1 p1 0 0
Xcp1 up dn vss vss n2 n3 n4 g0 g1 g2 g3 g4 en p0 p1 ib1 vm vdd vss charge_pump
Vm vm 0 0.9

* -----------------------------------------------------------------------------
* Transient part: preset into the loop filter, then matched pulses
* -----------------------------------------------------------------------------
Xbias2 ibv2 ib2 vdd vss bias
XMld2 ibv2 ibv2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vsp0 sp0 0 pwl(0 0 0.2u 0 0.201u {vdd} 3.2u {vdd} 3.201u 0 6.2u 0 6.201u {vdd} 9.2u {vdd} 9.201u 0)
Vsp1 sp1 0 pwl(0 0 3.2u 0 3.201u {vdd} 9.2u {vdd} 9.201u 0)
Vsen sen 0 pwl(0 0 9.4u 0 9.401u {vdd})
Vpulse pls 0 pulse({vdd} 0 9.5u 50p 50p 300p 32n)
XMdrvn plsb pls vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdrvp plsb pls vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcp2 plsb plsb vss vss n2 vss n4 vss vss vss vss g4 sen sp0 sp1 ib2 vc vdd vss charge_pump
Xlf vc vss loop_filter

.csparam supply={vdd}
.options method=trap
.control
set num_threads=1
set curplot = new
* results live in shell variables: every op opens a new plot
set fails = 0
set icp = 0

* -----------------------------------------------------------------------------
* Currents at N = 20, G = 16
* -----------------------------------------------------------------------------
foreach vc 0.5 0.9 1.3
  alter Vm dc = $vc
  alter Vup dc = $&supply
  alter Vdn dc = 0
  op
  let x = i(Vm)*1e6
  set iup = $&x
  alter Vup dc = 0
  alter Vdn dc = $&supply
  op
  let x = -i(Vm)*1e6
  set idn = $&x
  alter Vdn dc = 0
  let vmv = $vc*1000
  set vmv = $&vmv
  if $iup > 25 & $iup < 100 & $idn > 25 & $idn < 100
    let mis = 200*($iup - $idn)/($iup + $idn)
    echo "up_ua_$vmv = $iup"
    echo "dn_ua_$vmv = $idn"
    echo "mismatch_pct_$vmv = $&mis"
    if $vc = 0.9
      set icp = $iup
    end
  else
    echo "up_ua_$vmv = failed"
    echo "dn_ua_$vmv = failed"
    echo "mismatch_pct_$vmv = failed"
    let x = $fails + 1
    set fails = $&x
  end
end

* -----------------------------------------------------------------------------
* Current against N at vctrl = 0.9 V
* -----------------------------------------------------------------------------
alter Vm dc = 0.9
alter Vup dc = $&supply
alter Vn2 dc = 0
op
let x = i(Vm)*1e6
set n16 = $&x
alter Vn3 dc = $&supply
op
let x = i(Vm)*1e6
set n24 = $&x
alter Vn3 dc = 0
alter Vn2 dc = $&supply
alter Vup dc = 0
* the ordering test catches a swapped or dead DAC bit
if $n16 > 20 & $n16 < $icp & $n24 > $icp & $n24 < 125
  echo "up_ua_n16 = $n16"
  echo "up_ua_n24 = $n24"
else
  echo "up_ua_n16 = failed"
  echo "up_ua_n24 = failed"
  let x = $fails + 1
  set fails = $&x
end

* -----------------------------------------------------------------------------
* Current against G at vctrl = 0.9 V, codes 0 to 31 in rising order
* -----------------------------------------------------------------------------
* the error is |16 I(G) / (G I(16)) - 1|, worst over codes 1 to 31 and 8 to 31
alter Vup dc = $&supply
set previous = -1
set rising = 1
set error = -1
set error_code = 0
set usable = -1
set g8 = 0
set g16 = 0
set g31 = 0
foreach b4 0 1
  alter Vg4 dc = $b4*$&supply
  foreach b3 0 1
    alter Vg3 dc = $b3*$&supply
    foreach b2 0 1
      alter Vg2 dc = $b2*$&supply
      foreach b1 0 1
        alter Vg1 dc = $b1*$&supply
        foreach b0 0 1
          alter Vg0 dc = $b0*$&supply
          op
          let x = i(Vm)*1e6
          let code = 16*$b4 + 8*$b3 + 4*$b2 + 2*$b1 + $b0
          * a swapped or dead bit breaks the rise somewhere in the sweep
          if x <= $previous
            set rising = 0
          end
          set previous = $&x
          if code = 8
            set g8 = $&x
          end
          if code = 16
            set g16 = $&x
          end
          if code = 31
            set g31 = $&x
          end
          if code > 0 & $icp > 0
            let deviation = 100*abs(16*x/(code*$icp) - 1)
            if deviation > $error
              set error = $&deviation
              set error_code = $&code
            end
            if code >= 8 & deviation > $usable
              set usable = $&deviation
            end
          end
        end
      end
    end
  end
end
alter Vg0 dc = 0
alter Vg1 dc = 0
alter Vg2 dc = 0
alter Vg3 dc = 0
alter Vg4 dc = $&supply
alter Vup dc = 0
if $rising = 1 & $error >= 0 & $g8 > 10 & $g31 < 200
  echo "up_ua_g8 = $g8"
  echo "up_ua_g16 = $g16"
  echo "up_ua_g31 = $g31"
  echo "gain_error_pct = $error"
  echo "gain_error_code = $error_code"
  echo "gain_error_8_31_pct = $usable"
else
  echo "up_ua_g8 = failed"
  echo "up_ua_g16 = failed"
  echo "up_ua_g31 = failed"
  echo "gain_error_pct = failed"
  echo "gain_error_code = failed"
  echo "gain_error_8_31_pct = failed"
  let x = $fails + 1
  set fails = $&x
end

* -----------------------------------------------------------------------------
* Leakage with the pump disabled, worst over inputs and control voltage
* -----------------------------------------------------------------------------
alter Ven dc = 0
set leak = -1
foreach vc 0.5 0.9 1.3
  alter Vm dc = $vc
  foreach u 0 1
    alter Vup dc = $u*$&supply
    alter Vdn dc = $u*$&supply
    op
    let x = abs(i(Vm))*1e12
    if x > $leak
      set leak = $&x
    end
  end
end
alter Ven dc = $&supply
alter Vup dc = 0
alter Vdn dc = 0
if $leak >= 0 & $leak < 1e6
  echo "leak_off_pa = $leak"
else
  echo "leak_off_pa = failed"
  let x = $fails + 1
  set fails = $&x
end

* -----------------------------------------------------------------------------
* Presets into the loop filter, then matched 300 ps pulses
* -----------------------------------------------------------------------------
tran 100p 10.7u 0 1n
let preset_01 = 1e30
let preset_10 = 1e30
let preset_11 = 1e30
let settle_01 = 1e30
let v_start = 1e30
let v_end = 1e30
meas tran preset_01 find v(vc) at=3.19u
meas tran preset_10 find v(vc) at=6.19u
meas tran preset_11 find v(vc) at=9.19u
if preset_01 > 0.3 & preset_01 < preset_10 & preset_10 < preset_11 & preset_11 < 1.5
  echo "preset_01 = $&preset_01"
  echo "preset_10 = $&preset_10"
  echo "preset_11 = $&preset_11"
  let tol = 0.01*preset_01
  let err01 = abs(v(vc)-preset_01)
  meas tran settle_01 when err01=tol fall=1 td=0.3u
else
  echo "preset_01 = failed"
  echo "preset_10 = failed"
  echo "preset_11 = failed"
  let x = $fails + 1
  set fails = $&x
end
if settle_01 < 3.2u
  let settle_01_us = (settle_01-0.2u)*1e6
  echo "settle_01_us = $&settle_01_us"
else
  echo "settle_01_us = failed"
  let x = $fails + 1
  set fails = $&x
end

* sampled 1 ns before a pulse, 32 reference cycles apart, so the ripple cancels
meas tran v_start find v(vc) at=9.627u
meas tran v_end find v(vc) at=10.651u
if v_start < 1.5 & v_end < 1.5 & $icp > 0
  let drift_mv_per_us = (v_end-v_start)*1000/1.024
  let static_offset_ps = drift_mv_per_us*1e3*47.3e-12*32e-9/($icp*1e-6)*1e12
  echo "drift_mv_per_us = $&drift_mv_per_us"
  echo "static_offset_ps = $&static_offset_ps"
else
  echo "drift_mv_per_us = failed"
  echo "static_offset_ps = failed"
  let x = $fails + 1
  set fails = $&x
end

if $fails > 0
  echo "failed_figures = $fails"
  quit 1
end
.endc
.end
