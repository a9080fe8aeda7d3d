* =============================================================================
* bias.spice   Bias cell start-up and output currents
* =============================================================================
.include ../../build/header_tt.spice
.include ../../build/xschem/bias.spice
.include ../../build/xschem/charge_pump.spice
.include ../../build/xschem/loop_filter.spice

* supply ramp from 0 V at 1 us, 1 us long; start-up counted from 1 us
Vdd vdd 0 pwl(0 0 1u 0 2u {vdd})
Vss vss 0 0

Xbias ib_vtoi ib_cp vdd vss bias

* loads: diode of the vtoi input and the pump's ibias port
XMload ib_vtoi ib_vtoi vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcp vss vss vss vss vss vss vss vss vss vss vss vss vss vss ib_cp vc vdd vss charge_pump
Xlf vc vss loop_filter

.options method=trap
.control
set num_threads=1
save v(ib_vtoi) v(ib_cp) v(vdd) @m.xbias.xm5.msky130_fd_pr__pfet_01v8[id] @m.xbias.xm6.msky130_fd_pr__pfet_01v8[id] @m.xbias.xm7.msky130_fd_pr__pfet_01v8[id]
tran 5n 6u
let i_vtoi = @m.xbias.xm5.msky130_fd_pr__pfet_01v8[id]
let i_cp = @m.xbias.xm6.msky130_fd_pr__pfet_01v8[id]
meas tran ib_vtoi_ua find i_vtoi at=5.9u
meas tran ib_cp_ua find i_cp at=5.9u
meas tran v_ib_vtoi find v(ib_vtoi) at=5.9u
meas tran v_ib_cp find v(ib_cp) at=5.9u
let half = 0.9*ib_vtoi_ua
meas tran startup_us when i_vtoi=$&half rise=1
let ib_vtoi_ua = ib_vtoi_ua*1e6
let ib_cp_ua = ib_cp_ua*1e6
let startup_us = (startup_us-1u)*1e6
print ib_vtoi_ua ib_cp_ua v_ib_vtoi v_ib_cp startup_us
.endc
.end
