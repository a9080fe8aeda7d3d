* =============================================================================
* counter.spice Stand-in program counter without clock load
* =============================================================================
.subckt program_counter clk p0 p1 rst q0 q0b r1 q2 fb VDD VSS
rclk clk VSS 1e12
.ends
