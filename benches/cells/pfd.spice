* =============================================================================
* pfd.spice   PFD reset pulse and phase response into the pump
* =============================================================================
.include ../../build/header_tt.spice
.include ../../build/xschem/pfd.spice
.include ../../build/xschem/charge_pump.spice
.include ../../build/xschem/loop_filter.spice
.include ../../build/xschem/bias.spice

.param tref=32n edge=100p
Vdd vdd 0 {vdd}
Vss vss 0 0
Xbias ib_v ib_cp vdd vss bias
XMld ib_v ib_v vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* -----------------------------------------------------------------------------
* Clock buffers: inverted sources behind kit inverters
* -----------------------------------------------------------------------------
.subckt driver a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
Vref refs 0 pulse({vdd} 0 10n {edge} {edge} {tref/2} {tref})
Vfb0 fbs0 0 pulse({vdd} 0 10n {edge} {edge} {tref/2} {tref})
Vfbl fbsl 0 pulse({vdd} 0 10.2n {edge} {edge} {tref/2} {tref})
Vfbe fbse 0 pulse({vdd} 0 9.8n {edge} {edge} {tref/2} {tref})
Vrst rsts 0 pwl(0 0 50n 0 50.1n {vdd})
Xdr refs ref vdd vss driver
Xd0 fbs0 fb0 vdd vss driver
Xdl fbsl fbl vdd vss driver
Xde fbse fbe vdd vss driver
Xdrst rsts rst vdd vss driver

* -----------------------------------------------------------------------------
* Three detectors: fb in phase, 0.2 ns late, 0.2 ns early; each into a pump
* -----------------------------------------------------------------------------
Xp0 ref fb0 rst up0 dn0 vdd vss pfd
Xpl ref fbl rst upl dnl vdd vss pfd
Xpe ref fbe rst upe dne vdd vss pfd
Xc0 up0 dn0 vss vss vdd vss vdd vss vss vss vdd vdd vss vss ib_cp vc0 vdd vss charge_pump
Xcl upl dnl vss vss vdd vss vdd vss vss vss vdd vdd vss vss ib_cp vcl vdd vss charge_pump
Xce upe dne vss vss vdd vss vdd vss vss vss vdd vdd vss vss ib_cp vce vdd vss charge_pump
Xf0 vc0 vss loop_filter
Xfl vcl vss loop_filter
Xfe vce vss loop_filter
.ic v(vc0)=0.9 v(xf0.vz)=0.9 v(vcl)=0.9 v(xfl.vz)=0.9 v(vce)=0.9 v(xfe.vz)=0.9

.options method=trap
.control
set num_threads=1
save v(up0) v(dn0) v(upl) v(dnl) v(upe) v(dne) v(ref)
tran 2p 150n 0 5p
let vh = 0.9
meas tran up_max_in_reset_v max v(up0) from=10n to=48n
meas tran dn_max_in_reset_v max v(dn0) from=10n to=48n
meas tran reset_pulse_ns trig v(up0) val=0.9 rise=2 targ v(up0) val=0.9 fall=2
meas tran dn_pulse_ns trig v(dn0) val=0.9 rise=2 targ v(dn0) val=0.9 fall=2
meas tran up_late_ns trig v(upl) val=0.9 rise=2 targ v(upl) val=0.9 fall=2
meas tran dn_late_ns trig v(dnl) val=0.9 rise=2 targ v(dnl) val=0.9 fall=2
meas tran up_early_ns trig v(upe) val=0.9 rise=2 targ v(upe) val=0.9 fall=2
meas tran dn_early_ns trig v(dne) val=0.9 rise=2 targ v(dne) val=0.9 fall=2
let reset_pulse_ns = reset_pulse_ns*1e9
let dn_pulse_ns = dn_pulse_ns*1e9
let up_late_ns = up_late_ns*1e9
let dn_late_ns = dn_late_ns*1e9
let up_early_ns = up_early_ns*1e9
let dn_early_ns = dn_early_ns*1e9
let net_late_ns = up_late_ns - dn_late_ns
let net_early_ns = up_early_ns - dn_early_ns
print reset_pulse_ns dn_pulse_ns up_late_ns dn_late_ns net_late_ns up_early_ns dn_early_ns net_early_ns up_max_in_reset_v dn_max_in_reset_v
.endc
.end
