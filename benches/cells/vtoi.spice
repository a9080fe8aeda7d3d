vtoi cell bench: ring currents against control voltage
* =============================================================================
* vtoi.spice    Ring currents of the three outputs against vctrl
* =============================================================================

.include ../../build/header_tt.spice
.include ../../build/xschem/vtoi.spice

* -----------------------------------------------------------------------------
* Supplies and bias cell stand-in
* -----------------------------------------------------------------------------
Vsupply  VDD      0  {vdd}
Vload    VDD_load 0  {vdd}
Vground  VSS      0  0
XMB1     bias_ref bias_ref VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2     ibias    bias_ref VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRB      bias_ref VSS VSS sky130_fd_pr__res_high_po_0p35 L=100 mult=1

* -----------------------------------------------------------------------------
* Control voltage through the filter resistor
* -----------------------------------------------------------------------------
Vset     vset 0 0.9
XRF      vctrl vset VSS sky130_fd_pr__res_high_po_0p69 L=16 mult=1
XV       vctrl ibias ibias_n2 ibias_n1 ibias_n0 VDD VSS vtoi

* -----------------------------------------------------------------------------
* Each ring's bias diode behind a current meter
* -----------------------------------------------------------------------------
Vring0   ibias_n0 diode0 0
Vring1   ibias_n1 diode1 0
Vring2   ibias_n2 diode2 0
XD0      diode0 diode0 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XD1      diode1 diode1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XD2      diode2 diode2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

.control
set num_threads=1
let failures = 0
dc vset 0.5 1.3 0.2

* ring currents and their spread
let ring0_ua = i(vring0) * 1e6
let ring1_ua = i(vring1) * 1e6
let ring2_ua = i(vring2) * 1e6
let ring_ua = (ring0_ua + ring1_ua + ring2_ua) / 3
let d01 = vecmax(100 * abs(ring0_ua - ring1_ua) / ring_ua)
let d12 = vecmax(100 * abs(ring1_ua - ring2_ua) / ring_ua)
let d02 = vecmax(100 * abs(ring0_ua - ring2_ua) / ring_ua)
let match = d01
if d12 > match
  let match = d12
end
if d02 > match
  let match = d02
end

* input branch by difference, as the supply carries it and the three outputs
let supply_ua = -i(vsupply) * 1e6
let ratio = ring_ua / (supply_ua - 3 * ring_ua)

let n05 = ring_ua[0]
let n09 = ring_ua[2]
let n11 = ring_ua[3]
let n13 = ring_ua[4]
let s09 = supply_ua[2]
let r09 = ratio[2]
let gain = 100 * (n13 - n05) / 0.8 / n09

* floor at 0.5 V over the slope from 0.5 to 1.3 V, in volts
let floor_v = n05 / ((n13 - n05) / 0.8)

* slope from 1.1 to 1.3 V over the slope from 0.9 to 1.1 V; an input device
* in triode near the top flattens the first
let top_slope = (n13 - n11) / (n11 - n09)
echo "starve_n_vctrl0p5_ua = $&n05"
echo "starve_n_vctrl0p9_ua = $&n09"
echo "starve_n_vctrl1p3_ua = $&n13"
echo "ring_match_pct = $&match"
echo "mirror_ratio_vctrl0p9 = $&r09"
echo "supply_vctrl0p9_ua = $&s09"
echo "current_gain_pct_per_v = $&gain"
echo "floor_to_slope_v = $&floor_v"
echo "top_slope_ratio = $&top_slope"

* rising current, no flattening near 1.3 V, outputs within 1 %, mirror within 15 % of 7
if n13 <= n11 or n11 <= n09 or n09 <= n05 or n05 <= 0
  let failures = failures + 1
end
if top_slope < 0.85
  let failures = failures + 1
end
if match > 1
  let failures = failures + 1
end
if abs(r09 / 7 - 1) > 0.15
  let failures = failures + 1
end
echo "measurement_failures = $&failures"
if failures > 0
  quit 1
end
quit 0
.endc

.end
