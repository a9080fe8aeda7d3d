* =============================================================================
* header.spice  Kit stand-ins for the divider bench's own tests
* =============================================================================
.param vdd=1.8

* -----------------------------------------------------------------------------
* Transistors as level-1 devices
* -----------------------------------------------------------------------------
.model stand_n nmos level=1 vto=0.4 kp=300u lambda=0.05
.model stand_p pmos level=1 vto=-0.4 kp=150u lambda=0.05
.subckt sky130_fd_pr__nfet_01v8 d g s b W=1 L=0.15 nf=1 ad=0 as=0 pd=0 ps=0
M1 d g s b stand_n W={W * 1u} L={L * 1u}
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b W=1 L=0.15 nf=1 ad=0 as=0 pd=0 ps=0
M1 d g s b stand_p W={W * 1u} L={L * 1u}
.ends
