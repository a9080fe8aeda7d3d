v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop_filter.net   Second-order passive loop filter} 0 -200 0 0 0.6 0.6 {}
T {Placed by tools/schematic.py from xschem/loop_filter.net; edit that file, not this one.} 0 -140 0 0 0.3 0.3 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vctrl}
C {iopin.sym} 0 30 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 0 0 0 {name=R1 L=35.5 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 400 30 0 1 {name=l1 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 400 -30 0 1 {name=l2 sig_type=std_logic lab=vz}
C {lab_pin.sym} 380 0 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {R, zero at fc / 4.4} 490 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 120 0 0 {name=C1 model=cap_mim_m3_1 W=47.4 L=47.4 MF=10 spiceprefix=X}
C {lab_pin.sym} 400 90 0 1 {name=l4 sig_type=std_logic lab=vz}
C {lab_pin.sym} 400 150 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {C1, integrating capacitor} 490 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 240 0 0 {name=C2 model=cap_mim_m3_1 W=33.9 L=33.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 210 0 1 {name=l6 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 400 270 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {C2, ripple pole at 4.4 fc} 490 220 0 0 0.2 0.2 {}
