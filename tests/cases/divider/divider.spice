* =============================================================================
* divider.spice Stand-in dividers with a known count
* =============================================================================
* divide_by gives its first fb edge on the ratio-th clock edge after reset and
* counts ratio edges a period; from time slip on it counts ratio + 1, so its
* count turns wrong at a known clock. Its clock input is the capacitor load.
.subckt divide_by clk rst fb VDD VSS ratio=16 slip=1 load=1e-18
cload clk VSS {load}
abridge [clk rst slipped] [dclk drst dslipped] bridge_in
vslip slipped VSS PWL(0 0 {slip} 0 {slip + 10p} 1.8)
areset drst drstb inverter
aclock_inverse dclk dclkb inverter
aarm drstb dclkb NULL drst darmed NULL arm
agate [dclk darmed] dcount and2
anormal dcount dnormal counter_normal
along dcount dlong counter_long
aselect_normal [dnormal dslippedb] dpick_normal and2
aselect_long [dlong dslipped] dpick_long and2
aslipped_inverse dslipped dslippedb inverter
apick [dpick_normal dpick_long] dfb or2
aout [dfb] [fb] bridge_out
.model bridge_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.model counter_normal d_fdiv(div_factor={ratio} high_cycles={floor(ratio / 2)} i_count=1 rise_delay=1p fall_delay=1p)
.model counter_long d_fdiv(div_factor={ratio + 1} high_cycles={floor(ratio / 2)} i_count=1 rise_delay=1p fall_delay=1p)
.model arm d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model and2 d_and(rise_delay=1p fall_delay=1p)
.model or2 d_or(rise_delay=1p fall_delay=1p)
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.ends
