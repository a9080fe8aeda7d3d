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
* Ring-node wiring inside each sub-ring
* -----------------------------------------------------------------------------
* The ring nodes are reached by their hierarchical names, since the leaf sheet
* holds only kit devices for LVS.
CR1_0   x1.ring0    VSS 8f   $ estimated wire load
CR1_1   x1.ring1    VSS 8f   $ estimated wire load
CR1_2   x1.ring2    VSS 8f   $ estimated wire load
CR1_3   x1.ring3    VSS 8f   $ estimated wire load
CR1_4   x1.ring4    VSS 8f   $ estimated wire load
CR1_5   x1.ring5    VSS 8f   $ estimated wire load
CR1_6   x1.ring6    VSS 8f   $ estimated wire load
CR1_7   x1.ring7    VSS 8f   $ estimated wire load
CR1_8   x1.ring8    VSS 8f   $ estimated wire load
CR1_9   x1.ring9    VSS 8f   $ estimated wire load
CR1_10  x1.ring10   VSS 8f   $ estimated wire load
CR1_11  x1.ring11   VSS 8f   $ estimated wire load
CR1_12  x1.ring12   VSS 8f   $ estimated wire load
CR1_13  x1.ring13   VSS 8f   $ estimated wire load
CR1_14  x1.ring14   VSS 8f   $ estimated wire load
CR1_15  x1.ring15   VSS 8f   $ estimated wire load

CR2_0   x2.ring0    VSS 8f   $ estimated wire load
CR2_1   x2.ring1    VSS 8f   $ estimated wire load
CR2_2   x2.ring2    VSS 8f   $ estimated wire load
CR2_3   x2.ring3    VSS 8f   $ estimated wire load
CR2_4   x2.ring4    VSS 8f   $ estimated wire load
CR2_5   x2.ring5    VSS 8f   $ estimated wire load
CR2_6   x2.ring6    VSS 8f   $ estimated wire load
CR2_7   x2.ring7    VSS 8f   $ estimated wire load
CR2_8   x2.ring8    VSS 8f   $ estimated wire load
CR2_9   x2.ring9    VSS 8f   $ estimated wire load
CR2_10  x2.ring10   VSS 8f   $ estimated wire load
CR2_11  x2.ring11   VSS 8f   $ estimated wire load
CR2_12  x2.ring12   VSS 8f   $ estimated wire load
CR2_13  x2.ring13   VSS 8f   $ estimated wire load
CR2_14  x2.ring14   VSS 8f   $ estimated wire load
CR2_15  x2.ring15   VSS 8f   $ estimated wire load

CR3_0   x3.ring0    VSS 8f   $ estimated wire load
CR3_1   x3.ring1    VSS 8f   $ estimated wire load
CR3_2   x3.ring2    VSS 8f   $ estimated wire load
CR3_3   x3.ring3    VSS 8f   $ estimated wire load
CR3_4   x3.ring4    VSS 8f   $ estimated wire load
CR3_5   x3.ring5    VSS 8f   $ estimated wire load
CR3_6   x3.ring6    VSS 8f   $ estimated wire load
CR3_7   x3.ring7    VSS 8f   $ estimated wire load
CR3_8   x3.ring8    VSS 8f   $ estimated wire load
CR3_9   x3.ring9    VSS 8f   $ estimated wire load
CR3_10  x3.ring10   VSS 8f   $ estimated wire load
CR3_11  x3.ring11   VSS 8f   $ estimated wire load
CR3_12  x3.ring12   VSS 8f   $ estimated wire load
CR3_13  x3.ring13   VSS 8f   $ estimated wire load
CR3_14  x3.ring14   VSS 8f   $ estimated wire load
CR3_15  x3.ring15   VSS 8f   $ estimated wire load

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
