subring cell bench: one ring at fixed control voltage
* =============================================================================
* subring.spice One sub-ring, frequency against band and vctrl
* =============================================================================

.include ../../build/header_tt.spice
.include ../../build/xschem/subring.spice
.include ../../build/xschem/vtoi.spice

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
* The operating point is solved with the bias on and the ring nodes set to the
* held state (nodes 0 to 7 low, 8 to 15 high); stop falls at 2 ns
Ven2      en2_in 0 0
XMen2N  en2 en2_in VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMen2P  en2 en2_in VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Vstart    start_in 0 PWL(0 0 2n 0 2.05n {vdd})
XMstartN stop start_in VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMstartP stop start_in VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ic v(x1.ring0)=0 v(x1.ring1)=0 v(x1.ring2)=0 v(x1.ring3)=0 v(x1.ring4)=0 v(x1.ring5)=0 v(x1.ring6)=0 v(x1.ring7)=0
+ v(x1.ring8)={vdd} v(x1.ring9)={vdd} v(x1.ring10)={vdd} v(x1.ring11)={vdd}
+ v(x1.ring12)={vdd} v(x1.ring13)={vdd} v(x1.ring14)={vdd} v(x1.ring15)={vdd}

* -----------------------------------------------------------------------------
* Ring under test, all segments on, trim at mid-code
* -----------------------------------------------------------------------------
Ven1     en1 0 {vdd}
Vseg0    seg0 0 {vdd}
Vseg1    seg1 0 {vdd}
Vseg2    seg2 0 {vdd}
Vtrim0   trim0 0 0
Vtrim1   trim1 0 0
Vtrim2   trim2 0 0
Vtrim3   trim3 0 0
Vtrim4   trim4 0 {vdd}
Vband0   band0 0 0
Vband1   band1 0 0
Vband2   band2 0 0
XV       vctrl ibias ibias_n2 ibias_n1 ibias_n0 VDD VSS vtoi
X1       vc0 vc1 vc2 vc3 vc4 vc5 vc6 vc7 vc8 vc9 vc10 vc11 vc12 vc13 vc14 vc15 ibias_n0 en1 en2
+ seg0 seg1 seg2 trim0 trim1 trim2 trim3 trim4 band0 band1 band2 stop VDD VSS subring

* -----------------------------------------------------------------------------
* Ring-node wiring, as in the three-ring level
* -----------------------------------------------------------------------------
CR0     x1.ring0    VSS 8f   $ estimated wire load
CR1     x1.ring1    VSS 8f   $ estimated wire load
CR2     x1.ring2    VSS 8f   $ estimated wire load
CR3     x1.ring3    VSS 8f   $ estimated wire load
CR4     x1.ring4    VSS 8f   $ estimated wire load
CR5     x1.ring5    VSS 8f   $ estimated wire load
CR6     x1.ring6    VSS 8f   $ estimated wire load
CR7     x1.ring7    VSS 8f   $ estimated wire load
CR8     x1.ring8    VSS 8f   $ estimated wire load
CR9     x1.ring9    VSS 8f   $ estimated wire load
CR10    x1.ring10   VSS 8f   $ estimated wire load
CR11    x1.ring11   VSS 8f   $ estimated wire load
CR12    x1.ring12   VSS 8f   $ estimated wire load
CR13    x1.ring13   VSS 8f   $ estimated wire load
CR14    x1.ring14   VSS 8f   $ estimated wire load
CR15    x1.ring15   VSS 8f   $ estimated wire load

* -----------------------------------------------------------------------------
* Bias diodes of the other two rings
* -----------------------------------------------------------------------------
XD1      ibias_n1 ibias_n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XD2      ibias_n2 ibias_n2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=24 L=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

* -----------------------------------------------------------------------------
* Next stages on every common node
* -----------------------------------------------------------------------------
XMP0N   phase0 vc0 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP0P   phase0 vc0 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT0N   tap0 vc0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT0P   tap0 vc0 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW0     vc0 VSS 20f   $ estimated wire load
XMP1N   phase1 vc1 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1P   phase1 vc1 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT1N   tap1 vc1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT1P   tap1 vc1 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW1     vc1 VSS 20f   $ estimated wire load
XMP2N   phase2 vc2 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2P   phase2 vc2 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2N   tap2 vc2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2P   tap2 vc2 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW2     vc2 VSS 20f   $ estimated wire load
XMP3N   phase3 vc3 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3P   phase3 vc3 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3N   tap3 vc3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT3P   tap3 vc3 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW3     vc3 VSS 20f   $ estimated wire load
XMP4N   phase4 vc4 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4P   phase4 vc4 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4N   tap4 vc4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT4P   tap4 vc4 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW4     vc4 VSS 20f   $ estimated wire load
XMP5N   phase5 vc5 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP5P   phase5 vc5 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT5N   tap5 vc5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT5P   tap5 vc5 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW5     vc5 VSS 20f   $ estimated wire load
XMP6N   phase6 vc6 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP6P   phase6 vc6 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT6N   tap6 vc6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT6P   tap6 vc6 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW6     vc6 VSS 20f   $ estimated wire load
XMP7N   phase7 vc7 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP7P   phase7 vc7 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT7N   tap7 vc7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT7P   tap7 vc7 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW7     vc7 VSS 20f   $ estimated wire load
XMP8N   phase8 vc8 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP8P   phase8 vc8 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT8N   tap8 vc8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT8P   tap8 vc8 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW8     vc8 VSS 20f   $ estimated wire load
XMP9N   phase9 vc9 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP9P   phase9 vc9 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT9N   tap9 vc9 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT9P   tap9 vc9 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW9     vc9 VSS 20f   $ estimated wire load
XMP10N  phase10 vc10 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP10P  phase10 vc10 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT10N  tap10 vc10 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT10P  tap10 vc10 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW10    vc10 VSS 20f   $ estimated wire load
XMP11N  phase11 vc11 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP11P  phase11 vc11 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT11N  tap11 vc11 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT11P  tap11 vc11 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW11    vc11 VSS 20f   $ estimated wire load
XMP12N  phase12 vc12 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP12P  phase12 vc12 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT12N  tap12 vc12 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT12P  tap12 vc12 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW12    vc12 VSS 20f   $ estimated wire load
XMP13N  phase13 vc13 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP13P  phase13 vc13 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT13N  tap13 vc13 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT13P  tap13 vc13 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW13    vc13 VSS 20f   $ estimated wire load
XMP14N  phase14 vc14 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP14P  phase14 vc14 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT14N  tap14 vc14 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT14P  tap14 vc14 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW14    vc14 VSS 20f   $ estimated wire load
XMP15N  phase15 vc15 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP15P  phase15 vc15 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT15N  tap15 vc15 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT15P  tap15 vc15 VDD_load VDD_load sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CW15    vc15 VSS 20f   $ estimated wire load

* -----------------------------------------------------------------------------
* Known 500 MHz pair for the period measurement
* -----------------------------------------------------------------------------
Vknown   known  0 PULSE(0 {vdd} 0.1n 50p 50p 0.95n 2n)
Vknownb  knownb 0 PULSE({vdd} 0 0.1n 50p 50p 0.95n 2n)
Rknown   known  0 1meg
Rknownb  knownb 0 1meg

.options method=trap

.control
set num_threads=1
let failures = 0
let rail = @vsupply[dc]

* period measurement on the known pair
tran 20p 12n 0 32p
let ta = -1
let tb = -1
meas tran ta when v(known)=v(knownb) rise=1 td=1n
meas tran tb when v(known)=v(knownb) rise=5 td=1n
let known_mhz = 4/(tb - ta)/1e6
if abs(known_mhz - 500) > 0.5
  let failures = failures + 1
end
echo "check_known_mhz = $&known_mhz"

* held state at time zero, read back from two ring nodes
let held = 0
let held = v(x1.ring0)[0] lt 0.1 * rail and v(x1.ring8)[0] gt 0.9 * rail
if held = 0
  let failures = failures + 1
end
echo "check_held = $&held"

* Each reading spans three periods from the first edge after 4 ns, so a 28 ns run
* holds it down to 167 MHz

* band 0
alter vband0 dc = 0
alter vband1 dc = 0
alter vband2 dc = 0
alter vset dc = 0.5
tran 20p 28n 0 32p
let ta = -1
let tb = -1
meas tran ta when v(vc0)=v(vc8) rise=1 td=4n
meas tran tb when v(vc0)=v(vc8) rise=4 td=4n
if ta > 0 and tb > ta
  let f = 3/(tb - ta)/1e6
else
  let f = 0
  let failures = failures + 1
end
let freq_band0_vctrl0p5_mhz = f
echo "freq_band0_vctrl0p5_mhz = $&freq_band0_vctrl0p5_mhz"
alter vset dc = 0.9
tran 20p 28n 0 32p
let ta = -1
let tb = -1
meas tran ta when v(vc0)=v(vc8) rise=1 td=4n
meas tran tb when v(vc0)=v(vc8) rise=4 td=4n
if ta > 0 and tb > ta
  let f = 3/(tb - ta)/1e6
else
  let f = 0
  let failures = failures + 1
end
let freq_band0_vctrl0p9_mhz = f
echo "freq_band0_vctrl0p9_mhz = $&freq_band0_vctrl0p9_mhz"
alter vset dc = 1.3
tran 20p 28n 0 32p
let ta = -1
let tb = -1
meas tran ta when v(vc0)=v(vc8) rise=1 td=4n
meas tran tb when v(vc0)=v(vc8) rise=4 td=4n
if ta > 0 and tb > ta
  let f = 3/(tb - ta)/1e6
else
  let f = 0
  let failures = failures + 1
end
let freq_band0_vctrl1p3_mhz = f
echo "freq_band0_vctrl1p3_mhz = $&freq_band0_vctrl1p3_mhz"

* band 3
alter vband0 dc = $&rail
alter vband1 dc = $&rail
alter vband2 dc = 0
alter vset dc = 0.5
tran 20p 28n 0 32p
let ta = -1
let tb = -1
meas tran ta when v(vc0)=v(vc8) rise=1 td=4n
meas tran tb when v(vc0)=v(vc8) rise=4 td=4n
if ta > 0 and tb > ta
  let f = 3/(tb - ta)/1e6
else
  let f = 0
  let failures = failures + 1
end
let freq_band3_vctrl0p5_mhz = f
echo "freq_band3_vctrl0p5_mhz = $&freq_band3_vctrl0p5_mhz"
set band3_0p5 = "$&f"
alter vset dc = 0.9
tran 20p 28n 0 32p
let ta = -1
let tb = -1
meas tran ta when v(vc0)=v(vc8) rise=1 td=4n
meas tran tb when v(vc0)=v(vc8) rise=4 td=4n
if ta > 0 and tb > ta
  let f = 3/(tb - ta)/1e6
else
  let f = 0
  let failures = failures + 1
end
let t1 = -1
meas tran t1 when v(vc1)=v(vc9) rise=1 td=4n
let phase_step = (t1 - ta) * f * 16e6
if phase_step < 0.7 or phase_step > 1.3
  let failures = failures + 1
end
echo "phase_step_of_t16 = $&phase_step"
meas tran isup avg i(Vsupply) from=ta to=tb
let supply_ma = -isup * 1e3
echo "supply_ma = $&supply_ma"
let freq_band3_vctrl0p9_mhz = f
echo "freq_band3_vctrl0p9_mhz = $&freq_band3_vctrl0p9_mhz"
set band3_0p9 = "$&f"
alter vset dc = 1.3
tran 20p 28n 0 32p
let ta = -1
let tb = -1
meas tran ta when v(vc0)=v(vc8) rise=1 td=4n
meas tran tb when v(vc0)=v(vc8) rise=4 td=4n
if ta > 0 and tb > ta
  let f = 3/(tb - ta)/1e6
else
  let f = 0
  let failures = failures + 1
end
let freq_band3_vctrl1p3_mhz = f
echo "freq_band3_vctrl1p3_mhz = $&freq_band3_vctrl1p3_mhz"
set band3_1p3 = "$&f"

* band 7
alter vband0 dc = $&rail
alter vband1 dc = $&rail
alter vband2 dc = $&rail
alter vset dc = 0.5
tran 20p 28n 0 32p
let ta = -1
let tb = -1
meas tran ta when v(vc0)=v(vc8) rise=1 td=4n
meas tran tb when v(vc0)=v(vc8) rise=4 td=4n
if ta > 0 and tb > ta
  let f = 3/(tb - ta)/1e6
else
  let f = 0
  let failures = failures + 1
end
let freq_band7_vctrl0p5_mhz = f
echo "freq_band7_vctrl0p5_mhz = $&freq_band7_vctrl0p5_mhz"
alter vset dc = 0.9
tran 20p 28n 0 32p
let ta = -1
let tb = -1
meas tran ta when v(vc0)=v(vc8) rise=1 td=4n
meas tran tb when v(vc0)=v(vc8) rise=4 td=4n
if ta > 0 and tb > ta
  let f = 3/(tb - ta)/1e6
else
  let f = 0
  let failures = failures + 1
end
let freq_band7_vctrl0p9_mhz = f
echo "freq_band7_vctrl0p9_mhz = $&freq_band7_vctrl0p9_mhz"
alter vset dc = 1.3
tran 20p 28n 0 32p
let ta = -1
let tb = -1
meas tran ta when v(vc0)=v(vc8) rise=1 td=4n
meas tran tb when v(vc0)=v(vc8) rise=4 td=4n
if ta > 0 and tb > ta
  let f = 3/(tb - ta)/1e6
else
  let f = 0
  let failures = failures + 1
end
let freq_band7_vctrl1p3_mhz = f
echo "freq_band7_vctrl1p3_mhz = $&freq_band7_vctrl1p3_mhz"

* gain at 625 MHz in band 3 from the bracketing pair; each tran makes a new
* plot, so the band 3 readings are carried in variables
if $band3_0p9 > 625
  let kvco = ($band3_0p9 - $band3_0p5) / 0.4
else
  let kvco = ($band3_1p3 - $band3_0p9) / 0.4
end
echo "kvco_band3_mhz_per_v = $&kvco"
echo "measurement_failures = $&failures"
if failures > 0
  quit 1
end
quit 0
.endc

.end
