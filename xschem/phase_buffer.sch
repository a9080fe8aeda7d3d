v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_buffer.net   Two-inverter clock buffer from a common node} 0 -200 0 0 0.6 0.6 {}
T {Placed by tools/schematic.py from xschem/phase_buffer.net; edit that file, not this one.} 0 -140 0 0 0.3 0.3 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=in}
C {opin.sym} 0 30 0 0 {name=p2 lab=out}
C {iopin.sym} 0 60 0 0 {name=p3 lab=VDD}
C {iopin.sym} 0 90 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l1 sig_type=std_logic lab=mid}
C {lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {small input stage keeps the common node light} 490 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 120 0 0 {name=M2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 150 0 1 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} 380 120 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 90 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 120 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {2x nfet width for a mid-rail threshold} 490 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=M3 W=5 L=0.15 nf=1 mult=2 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 240 0 0 {name=l10 sig_type=std_logic lab=mid}
C {lab_pin.sym} 420 270 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 240 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {fall near 50 ps into a sampler load at ss} 490 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 360 0 0 {name=M4 W=5 L=0.15 nf=1 mult=5 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 390 0 1 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 360 0 0 {name=l14 sig_type=std_logic lab=mid}
C {lab_pin.sym} 420 330 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 360 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {2.5x nfet width for near-equal edges} 490 340 0 0 0.2 0.2 {}
