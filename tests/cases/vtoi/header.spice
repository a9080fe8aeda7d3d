* =============================================================================
* header.spice  Kit stand-ins for the vtoi bench's own tests
* =============================================================================
.param vdd=1.8

* -----------------------------------------------------------------------------
* Diode and bias devices as resistors
* -----------------------------------------------------------------------------
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b W=1 L=1 nf=1 ad=0 as=0 pd=0 ps=0
R1 d s 1k
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b W=1 L=1 nf=1 ad=0 as=0 pd=0 ps=0
R1 d s 100k
.ends
.subckt sky130_fd_pr__res_high_po_0p35 a b body L=1 mult=1
R1 a b 10k
.ends
.subckt sky130_fd_pr__res_high_po_0p69 a b body L=1 mult=1
R1 a b 1k
.ends
