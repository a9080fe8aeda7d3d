* =============================================================================
* vco.spice   Three sub-rings on shared common phase nodes
* =============================================================================

.subckt vco vc0 vc1 vc2 vc3 vc4 vc5 vc6 vc7 vc8 vc9 vc10 vc11 vc12 vc13 vc14 vc15
+ vctrl ibias en1_1 en2_1 en1_2 en2_2 en1_3 en2_3
+ s1_0 s1_1 s1_2 s2_0 s2_1 s2_2 s3_0 s3_1 s3_2 t0 t1 t2 t3 t4
+ band0 band1 band2 stop VDD VSS

* -----------------------------------------------------------------------------
* One starving current a ring
* -----------------------------------------------------------------------------
XV vctrl ibias ib1 ib2 ib3 VDD VSS vtoi

* -----------------------------------------------------------------------------
* Sub-rings
* -----------------------------------------------------------------------------
* Ring 1 runs in every mode and carries the trim; rings 2 and 3 hold theirs at mid-code.
X1 vc0 vc1 vc2 vc3 vc4 vc5 vc6 vc7 vc8 vc9 vc10 vc11 vc12 vc13 vc14 vc15 ib1 en1_1 en2_1
+ s1_0 s1_1 s1_2 t0 t1 t2 t3 t4 band0 band1 band2 stop VDD VSS subring
X2 vc0 vc1 vc2 vc3 vc4 vc5 vc6 vc7 vc8 vc9 vc10 vc11 vc12 vc13 vc14 vc15 ib2 en1_2 en2_2
+ s2_0 s2_1 s2_2 VSS VSS VSS VSS VDD band0 band1 band2 stop VDD VSS subring
X3 vc0 vc1 vc2 vc3 vc4 vc5 vc6 vc7 vc8 vc9 vc10 vc11 vc12 vc13 vc14 vc15 ib3 en1_3 en2_3
+ s3_0 s3_1 s3_2 VSS VSS VSS VSS VDD band0 band1 band2 stop VDD VSS subring

* -----------------------------------------------------------------------------
* Common-node routing across the three rings
* -----------------------------------------------------------------------------
C0  vc0  VSS 20f   $ estimated wire load
C1  vc1  VSS 20f   $ estimated wire load
C2  vc2  VSS 20f   $ estimated wire load
C3  vc3  VSS 20f   $ estimated wire load
C4  vc4  VSS 20f   $ estimated wire load
C5  vc5  VSS 20f   $ estimated wire load
C6  vc6  VSS 20f   $ estimated wire load
C7  vc7  VSS 20f   $ estimated wire load
C8  vc8  VSS 20f   $ estimated wire load
C9  vc9  VSS 20f   $ estimated wire load
C10 vc10 VSS 20f   $ estimated wire load
C11 vc11 VSS 20f   $ estimated wire load
C12 vc12 VSS 20f   $ estimated wire load
C13 vc13 VSS 20f   $ estimated wire load
C14 vc14 VSS 20f   $ estimated wire load
C15 vc15 VSS 20f   $ estimated wire load

.ends vco
