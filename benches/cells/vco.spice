vco cell bench: three sub-rings, join shift and run time
* =============================================================================
* vco.spice     Three sub-rings, frequency against ring count
* =============================================================================

.include ../../build/header_tt.spice
.include ../../build/xschem/subring.spice
.include ../../build/xschem/vtoi.spice
.include ../../spice/vco.spice

* -----------------------------------------------------------------------------
* Supplies and bias cell stand-in
* -----------------------------------------------------------------------------
Vsupply  VDD      0  {vdd}
Vload    VDD_load 0  {vdd}
Vground  VSS      0  0
XMB1    bias_ref bias_ref VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2    ibias bias_ref VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRB      bias_ref VSS VSS sky130_fd_pr__res_high_po_0p35 L=100 mult=1

* -----------------------------------------------------------------------------
* Control voltage through the filter resistor
* -----------------------------------------------------------------------------
Vset     vset 0 0.9
XRF      vctrl vset VSS sky130_fd_pr__res_high_po_0p69 L=16 mult=1

* -----------------------------------------------------------------------------
* Ring enable and stop through kit inverters
* -----------------------------------------------------------------------------
* The operating point is solved with the bias on and every ring's nodes set to the
* held state (nodes 0 to 7 low, 8 to 15 high); stop falls at 2 ns
Ven2_1    en2_1_in 0 0
XMen2_1N en2_1 en2_1_in VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMen2_1P en2_1 en2_1_in VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Ven2_2    en2_2_in 0 0
XMen2_2N en2_2 en2_2_in VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMen2_2P en2_2 en2_2_in VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Ven2_3    en2_3_in 0 0
XMen2_3N en2_3 en2_3_in VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMen2_3P en2_3 en2_3_in VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Vstart    start_in 0 PWL(0 0 2n 0 2.05n {vdd})
XMstartN stop start_in VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMstartP stop start_in VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ic v(x1.x1.ring0)=0 v(x1.x1.ring1)=0 v(x1.x1.ring2)=0 v(x1.x1.ring3)=0
+ v(x1.x1.ring4)=0 v(x1.x1.ring5)=0 v(x1.x1.ring6)=0 v(x1.x1.ring7)=0
+ v(x1.x1.ring8)={vdd} v(x1.x1.ring9)={vdd} v(x1.x1.ring10)={vdd} v(x1.x1.ring11)={vdd}
+ v(x1.x1.ring12)={vdd} v(x1.x1.ring13)={vdd} v(x1.x1.ring14)={vdd} v(x1.x1.ring15)={vdd}
+ v(x1.x2.ring0)=0 v(x1.x2.ring1)=0 v(x1.x2.ring2)=0 v(x1.x2.ring3)=0
+ v(x1.x2.ring4)=0 v(x1.x2.ring5)=0 v(x1.x2.ring6)=0 v(x1.x2.ring7)=0
+ v(x1.x2.ring8)={vdd} v(x1.x2.ring9)={vdd} v(x1.x2.ring10)={vdd} v(x1.x2.ring11)={vdd}
+ v(x1.x2.ring12)={vdd} v(x1.x2.ring13)={vdd} v(x1.x2.ring14)={vdd} v(x1.x2.ring15)={vdd}
+ v(x1.x3.ring0)=0 v(x1.x3.ring1)=0 v(x1.x3.ring2)=0 v(x1.x3.ring3)=0
+ v(x1.x3.ring4)=0 v(x1.x3.ring5)=0 v(x1.x3.ring6)=0 v(x1.x3.ring7)=0
+ v(x1.x3.ring8)={vdd} v(x1.x3.ring9)={vdd} v(x1.x3.ring10)={vdd} v(x1.x3.ring11)={vdd}
+ v(x1.x3.ring12)={vdd} v(x1.x3.ring13)={vdd} v(x1.x3.ring14)={vdd} v(x1.x3.ring15)={vdd}

* -----------------------------------------------------------------------------
* Oscillator under test, trim at mid-code
* -----------------------------------------------------------------------------
Ven1_1   en1_1 0 {vdd}
Ven1_2   en1_2 0 {vdd}
Ven1_3   en1_3 0 {vdd}
Vs1_0    s1_0 0 {vdd}
Vs1_1    s1_1 0 {vdd}
Vs1_2    s1_2 0 {vdd}
Vs2_0    s2_0 0 {vdd}
Vs2_1    s2_1 0 {vdd}
Vs2_2    s2_2 0 {vdd}
Vs3_0    s3_0 0 {vdd}
Vs3_1    s3_1 0 {vdd}
Vs3_2    s3_2 0 {vdd}
Vtrim0   trim0 0 0
Vtrim1   trim1 0 0
Vtrim2   trim2 0 0
Vtrim3   trim3 0 0
Vtrim4   trim4 0 {vdd}
Vband0   band0 0 {vdd}
Vband1   band1 0 {vdd}
Vband2   band2 0 0
X1       vc0 vc1 vc2 vc3 vc4 vc5 vc6 vc7 vc8 vc9 vc10 vc11 vc12 vc13 vc14 vc15 vctrl ibias en1_1 en2_1 en1_2 en2_2 en1_3 en2_3
+ s1_0 s1_1 s1_2 s2_0 s2_1 s2_2 s3_0 s3_1 s3_2
+ trim0 trim1 trim2 trim3 trim4 band0 band1 band2 stop VDD VSS vco

* -----------------------------------------------------------------------------
* Next stages on every common node
* -----------------------------------------------------------------------------
XMP0N   phase0 vc0 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP0P   phase0 vc0 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT0N   tap0 vc0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT0P   tap0 vc0 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW0     vc0 VSS 10f   $ estimated wire load
XMP1N   phase1 vc1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1P   phase1 vc1 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1N   tap1 vc1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT1P   tap1 vc1 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW1     vc1 VSS 10f   $ estimated wire load
XMP2N   phase2 vc2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2P   phase2 vc2 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2N   tap2 vc2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2P   tap2 vc2 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW2     vc2 VSS 10f   $ estimated wire load
XMP3N   phase3 vc3 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3P   phase3 vc3 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3N   tap3 vc3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT3P   tap3 vc3 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW3     vc3 VSS 10f   $ estimated wire load
XMP4N   phase4 vc4 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4P   phase4 vc4 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4N   tap4 vc4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT4P   tap4 vc4 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW4     vc4 VSS 10f   $ estimated wire load
XMP5N   phase5 vc5 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP5P   phase5 vc5 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT5N   tap5 vc5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT5P   tap5 vc5 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW5     vc5 VSS 10f   $ estimated wire load
XMP6N   phase6 vc6 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP6P   phase6 vc6 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT6N   tap6 vc6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT6P   tap6 vc6 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW6     vc6 VSS 10f   $ estimated wire load
XMP7N   phase7 vc7 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP7P   phase7 vc7 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT7N   tap7 vc7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT7P   tap7 vc7 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW7     vc7 VSS 10f   $ estimated wire load
XMP8N   phase8 vc8 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP8P   phase8 vc8 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT8N   tap8 vc8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT8P   tap8 vc8 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW8     vc8 VSS 10f   $ estimated wire load
XMP9N   phase9 vc9 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP9P   phase9 vc9 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT9N   tap9 vc9 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT9P   tap9 vc9 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW9     vc9 VSS 10f   $ estimated wire load
XMP10N  phase10 vc10 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP10P  phase10 vc10 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT10N  tap10 vc10 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT10P  tap10 vc10 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW10    vc10 VSS 10f   $ estimated wire load
XMP11N  phase11 vc11 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP11P  phase11 vc11 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT11N  tap11 vc11 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT11P  tap11 vc11 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW11    vc11 VSS 10f   $ estimated wire load
XMP12N  phase12 vc12 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP12P  phase12 vc12 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT12N  tap12 vc12 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT12P  tap12 vc12 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW12    vc12 VSS 10f   $ estimated wire load
XMP13N  phase13 vc13 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP13P  phase13 vc13 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT13N  tap13 vc13 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT13P  tap13 vc13 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW13    vc13 VSS 10f   $ estimated wire load
XMP14N  phase14 vc14 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP14P  phase14 vc14 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT14N  tap14 vc14 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT14P  tap14 vc14 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW14    vc14 VSS 10f   $ estimated wire load
XMP15N  phase15 vc15 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP15P  phase15 vc15 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT15N  tap15 vc15 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT15P  tap15 vc15 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW15    vc15 VSS 10f   $ estimated wire load

.options method=trap

.control
set num_threads=1
let failures = 0
let rail = @vsupply[dc]

* one_ring: segments (4 2 6, 0, 0)
alter ven1_1 dc = $&rail
alter ven2_1 dc = 0
alter vs1_0 dc = $&rail
alter vs1_1 dc = $&rail
alter vs1_2 dc = $&rail
alter ven1_2 dc = 0
alter ven2_2 dc = $&rail
alter vs2_0 dc = 0
alter vs2_1 dc = 0
alter vs2_2 dc = 0
alter ven1_3 dc = 0
alter ven2_3 dc = $&rail
alter vs3_0 dc = 0
alter vs3_1 dc = 0
alter vs3_2 dc = 0
rusage cputime
tran 20p 20n 0 32p
rusage cputime
let ta = -1
let tb = -1
meas tran ta when v(vc0)=v(vc8) rise=1 td=6n
meas tran tb when v(vc0)=v(vc8) rise=5 td=6n
if ta > 0 and tb > ta
  let f = 4/(tb - ta)/1e6
else
  let f = 0
  let failures = failures + 1
end
let freq_one_ring_mhz = f
echo "freq_one_ring_mhz = $&freq_one_ring_mhz"
set one_ring = "$&f"
meas tran isup avg i(Vsupply) from=ta to=tb
let supply_one_ring_ma = -isup * 1e3
echo "supply_one_ring_ma = $&supply_one_ring_ma"
let held = 0
let held = v(x1.x1.ring0)[0] lt 0.1 * rail and v(x1.x1.ring8)[0] gt 0.9 * rail and v(x1.x2.ring8)[0] gt 0.9 * rail and v(x1.x3.ring8)[0] gt 0.9 * rail
if held = 0
  let failures = failures + 1
end
echo "check_held = $&held"

* two_rings: segments (4 2, 6, 0)
alter ven1_1 dc = $&rail
alter ven2_1 dc = 0
alter vs1_0 dc = $&rail
alter vs1_1 dc = $&rail
alter vs1_2 dc = 0
alter ven1_2 dc = $&rail
alter ven2_2 dc = 0
alter vs2_0 dc = 0
alter vs2_1 dc = 0
alter vs2_2 dc = $&rail
alter ven1_3 dc = 0
alter ven2_3 dc = $&rail
alter vs3_0 dc = 0
alter vs3_1 dc = 0
alter vs3_2 dc = 0
rusage cputime
tran 20p 20n 0 32p
rusage cputime
let ta = -1
let tb = -1
meas tran ta when v(vc0)=v(vc8) rise=1 td=6n
meas tran tb when v(vc0)=v(vc8) rise=5 td=6n
if ta > 0 and tb > ta
  let f = 4/(tb - ta)/1e6
else
  let f = 0
  let failures = failures + 1
end
let freq_two_rings_mhz = f
echo "freq_two_rings_mhz = $&freq_two_rings_mhz"
set two_rings = "$&f"
meas tran isup avg i(Vsupply) from=ta to=tb
let supply_two_rings_ma = -isup * 1e3
echo "supply_two_rings_ma = $&supply_two_rings_ma"

* three_rings: segments (4, 4, 4)
alter ven1_1 dc = $&rail
alter ven2_1 dc = 0
alter vs1_0 dc = $&rail
alter vs1_1 dc = 0
alter vs1_2 dc = 0
alter ven1_2 dc = $&rail
alter ven2_2 dc = 0
alter vs2_0 dc = $&rail
alter vs2_1 dc = 0
alter vs2_2 dc = 0
alter ven1_3 dc = $&rail
alter ven2_3 dc = 0
alter vs3_0 dc = $&rail
alter vs3_1 dc = 0
alter vs3_2 dc = 0
rusage cputime
tran 20p 20n 0 32p
rusage cputime
let ta = -1
let tb = -1
meas tran ta when v(vc0)=v(vc8) rise=1 td=6n
meas tran tb when v(vc0)=v(vc8) rise=5 td=6n
if ta > 0 and tb > ta
  let f = 4/(tb - ta)/1e6
else
  let f = 0
  let failures = failures + 1
end
let freq_three_rings_mhz = f
echo "freq_three_rings_mhz = $&freq_three_rings_mhz"
set three_rings = "$&f"
meas tran isup avg i(Vsupply) from=ta to=tb
let supply_three_rings_ma = -isup * 1e3
echo "supply_three_rings_ma = $&supply_three_rings_ma"

* each tran makes a new plot, so the frequencies are carried in variables
let join_two = 100 * ($two_rings / $one_ring - 1)
let join_three = 100 * ($three_rings / $one_ring - 1)
echo "join_shift_two_rings_pct = $&join_two"
echo "join_shift_three_rings_pct = $&join_three"
echo "measurement_failures = $&failures"
if failures > 0
  quit 1
end
quit 0
.endc

.end
