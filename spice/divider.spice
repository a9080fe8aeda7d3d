* =============================================================================
* divider.spice   Pulse-swallow feedback divider, N = 4 P + S
* =============================================================================
* p2 is 1 for every P of 4 to 6 and is not used.
.subckt divider clk p0 p1 p2 s0 s1 rst fb VDD VSS
xpre     clk mod rst pclk VDD VSS                      prescaler
xprogram pclk p0 p1 rst q0 q0b r1 q2 fb VDD VSS        program_counter
xswallow q0 q0b r1 q2 s0 s1 mod VDD VSS                swallow_counter
* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------
cw_pclk  pclk VSS 2f                                   $ estimated wire load
cw_mod   mod  VSS 1f                                   $ estimated wire load
cw_q0    q0   VSS 1f                                   $ estimated wire load
cw_r1    r1   VSS 1f                                   $ estimated wire load
cw_q2    q2   VSS 1f                                   $ estimated wire load
.ends
