* =============================================================================
* vco.spice   Three sub-rings on shared common phase nodes
* =============================================================================

.subckt vco vc0 vc1 vc2 vc3 vc4 vc5 vc6 vc7 vc8 vc9 vc10 vc11 vc12 vc13 vc14 vc15
+ vctrl ibias en1_1 en2_1 en1_2 en2_2 en1_3 en2_3
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7
+ s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7
+ s3_0 s3_1 s3_2 s3_3 s3_4 s3_5 s3_6 s3_7
+ band0 band1 band2 stop VDD VSS

* -----------------------------------------------------------------------------
* Starving bias
* -----------------------------------------------------------------------------
XV vctrl ibias nbias pbias VDD VSS vtoi

* -----------------------------------------------------------------------------
* Sub-rings
* -----------------------------------------------------------------------------
X1 vc0 vc1 vc2 vc3 vc4 vc5 vc6 vc7 vc8 vc9 vc10 vc11 vc12 vc13 vc14 vc15 nbias pbias en1_1 en2_1
+ s1_0 s1_1 s1_2 s1_3 s1_4 s1_5 s1_6 s1_7 band0 band1 band2 stop VDD VSS subring
X2 vc0 vc1 vc2 vc3 vc4 vc5 vc6 vc7 vc8 vc9 vc10 vc11 vc12 vc13 vc14 vc15 nbias pbias en1_2 en2_2
+ s2_0 s2_1 s2_2 s2_3 s2_4 s2_5 s2_6 s2_7 band0 band1 band2 stop VDD VSS subring
X3 vc0 vc1 vc2 vc3 vc4 vc5 vc6 vc7 vc8 vc9 vc10 vc11 vc12 vc13 vc14 vc15 nbias pbias en1_3 en2_3
+ s3_0 s3_1 s3_2 s3_3 s3_4 s3_5 s3_6 s3_7 band0 band1 band2 stop VDD VSS subring

* -----------------------------------------------------------------------------
* Common-node routing across the three rings
* -----------------------------------------------------------------------------
C0  vc0  VSS 15f   $ estimated wire load
C1  vc1  VSS 15f   $ estimated wire load
C2  vc2  VSS 15f   $ estimated wire load
C3  vc3  VSS 15f   $ estimated wire load
C4  vc4  VSS 15f   $ estimated wire load
C5  vc5  VSS 15f   $ estimated wire load
C6  vc6  VSS 15f   $ estimated wire load
C7  vc7  VSS 15f   $ estimated wire load
C8  vc8  VSS 15f   $ estimated wire load
C9  vc9  VSS 15f   $ estimated wire load
C10 vc10 VSS 15f   $ estimated wire load
C11 vc11 VSS 15f   $ estimated wire load
C12 vc12 VSS 15f   $ estimated wire load
C13 vc13 VSS 15f   $ estimated wire load
C14 vc14 VSS 15f   $ estimated wire load
C15 vc15 VSS 15f   $ estimated wire load

.ends vco
