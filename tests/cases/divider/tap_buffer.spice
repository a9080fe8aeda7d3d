* =============================================================================
* tap_buffer.spice  Stand-in tap buffer of two inverters
* =============================================================================
.subckt tap_buffer in out VDD VSS
xn1 mid in VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
xp1 mid in VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
xn2 out mid VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15
xp2 out mid VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15
.ends
