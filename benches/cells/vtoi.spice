vtoi cell bench: starving current against control voltage
* =============================================================================
* vtoi.spice    Starving current of one ring against vctrl
* =============================================================================

.include ../../build/header_tt.spice
.include ../../build/xschem/vtoi.spice

* -----------------------------------------------------------------------------
* Supplies and bias cell stand-in
* -----------------------------------------------------------------------------
Vsupply  VDD      0  {vdd}
Vground  VSS      0  0
XMB1     bias_ref bias_ref VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2     ibias    bias_ref VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRB      bias_ref VSS VSS sky130_fd_pr__res_high_po_0p35 L=100 mult=1

* -----------------------------------------------------------------------------
* Control voltage through the filter resistor
* -----------------------------------------------------------------------------
Vset     vset 0 0.9
XRF      vctrl vset VSS sky130_fd_pr__res_high_po_0p69 L=16 mult=1
XV       vctrl ibias nbias pbias VDD VSS vtoi

* -----------------------------------------------------------------------------
* One ring's starving devices, drains held at mid-supply
* -----------------------------------------------------------------------------
Vrail_n  rail_n 0 0.9
Vrail_p  rail_p 0 0.9
XSN1     rail_n nbias VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSN2     rail_n nbias VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSN3     rail_n nbias VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSN4     rail_n nbias VSS VSS sky130_fd_pr__nfet_01v8 W=12 L=0.3 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XSP1     rail_p pbias VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=0.3 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XSP2     rail_p pbias VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=0.3 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XSP3     rail_p pbias VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=0.3 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XSP4     rail_p pbias VDD VDD sky130_fd_pr__pfet_01v8 W=48 L=0.3 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

.control
set num_threads=1
let failures = 0
dc vset 0.5 1.3 0.4
let starve_n_ua = -i(vrail_n) * 1e6 / 4
let starve_p_ua = i(vrail_p) * 1e6 / 4
let supply_ua = -i(vsupply) * 1e6
let n05 = starve_n_ua[0]
let n09 = starve_n_ua[1]
let n13 = starve_n_ua[2]
let p09 = starve_p_ua[1]
let s09 = supply_ua[1]
echo "starve_n_vctrl0p5_ua = $&n05"
echo "starve_n_vctrl0p9_ua = $&n09"
echo "starve_n_vctrl1p3_ua = $&n13"
echo "starve_p_vctrl0p9_ua = $&p09"
echo "supply_vctrl0p9_ua = $&s09"
let gain = 100 * (n13 - n05) / 0.8 / n09
echo "current_gain_pct_per_v = $&gain"
* rising current, PMOS matched to NMOS within 20 %
if n13 <= n09 or n09 <= n05 or n05 <= 0
  let failures = failures + 1
end
if abs(p09 / n09 - 1) > 0.2
  let failures = failures + 1
end
echo "measurement_failures = $&failures"
if failures > 0
  quit 1
end
quit 0
.endc

.end
