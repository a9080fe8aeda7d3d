v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop_filter.sch   Second-order passive loop filter} 40 340 0 0 0.6 0.6 {}
T {R    8.4 kohm   res_high_po_1p41, L = 35.5, same width as the pump's Ru
C1   45 pF      10 x 4.5 pF, 47.4 um squares at 2 fF/um2
C2   2.3 pF     one 33.9 um square, C1 / C2 = 19.6 for 65 deg of margin
Set for fc = 1.9 MHz with Kvco = 600 MHz/V and Icp = 50 uA at N = 20.} 600 -60 0 0 0.25 0.25 {font=monospace}
T {C2, ripple pole at 4.4 fc} 220 70 0 0 0.2 0.2 {}
T {R, zero at fc / 4.4} 450 -20 0 0 0.2 0.2 {}
T {C1, integrating capacitor} 450 190 0 0 0.2 0.2 {}
N 100 0 200 0 {lab=vctrl}
N 200 0 400 0 {lab=vctrl}
N 400 60 400 90 {lab=vz}
N 400 90 400 120 {lab=vz}
N 200 60 200 240 {lab=VSS}
N 400 180 400 240 {lab=VSS}
N 100 240 200 240 {lab=VSS}
N 200 240 400 240 {lab=VSS}
C {iopin.sym} 100 0 0 1 {name=p1 lab=vctrl}
C {iopin.sym} 100 240 0 1 {name=p2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 30 0 0 {name=C2 model=cap_mim_m3_1 W=33.9 L=33.9 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 30 2 0 {name=R1
L=35.5
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 150 0 0 {name=C1 model=cap_mim_m3_1 W=47.4 L=47.4 MF=10 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 400 90 3 0 {name=l2 sig_type=std_logic lab=vz}
