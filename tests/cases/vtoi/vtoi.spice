* =============================================================================
* vtoi.spice    Stand-in vtoi with known output currents
* =============================================================================
* Each output carries scale_k x (100 uA + 400 uA/V x (vctrl - 0.5 V)), less droop x
* (vctrl - 1.1 V) above 1.1 V; the input branch carries the mean output over 7, so the
* bench must read a ratio of 7.
.subckt vtoi vctrl ibias ibias_n2 ibias_n1 ibias_n0 VDD VSS scale0=1 scale1=1 scale2=1 slope=400u droop=0
B0 VDD ibias_n0 I = {scale0} * (100u + {slope} * (v(vctrl) - 0.5) - {droop} * max(v(vctrl) - 1.1, 0))
B1 VDD ibias_n1 I = {scale1} * (100u + {slope} * (v(vctrl) - 0.5) - {droop} * max(v(vctrl) - 1.1, 0))
B2 VDD ibias_n2 I = {scale2} * (100u + {slope} * (v(vctrl) - 0.5) - {droop} * max(v(vctrl) - 1.1, 0))
B3 VDD VSS I = ({scale0} + {scale1} + {scale2}) / 21 * (100u + {slope} * (v(vctrl) - 0.5) - {droop} * max(v(vctrl) - 1.1, 0))
R1 ibias VSS 10k
.ends
