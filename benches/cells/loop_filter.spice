* =============================================================================
* loop_filter.spice   Loop filter element values from its impedance
* =============================================================================
.include ../../build/header_tt.spice
.include ../../build/xschem/loop_filter.spice

* small-signal probe current into vctrl
Iprobe 0 vctrl dc 0 ac 1
Rdc vctrl 0 1e12
Xlf vctrl 0 loop_filter

.control
set num_threads=1
ac dec 20 1k 1e9
meas ac z_low find vm(vctrl) at=1k
meas ac z_high find vm(vctrl) at=500meg
let c_total_pf = 1e12/(2*pi*1k*z_low)
let c2_pf = 1e12/(2*pi*500e6*z_high)
let c1_pf = c_total_pf - c2_pf
* series branch R + 1/(jwC1) after removing C2
let zs = 1/(1/v(vctrl) - j(2*pi*frequency*c2_pf*1e-12))
let rs = real(zs)
meas ac r_ohm find rs at=20meg
let r_kohm = r_ohm/1000
print c1_pf c2_pf r_kohm
.endc
.end
