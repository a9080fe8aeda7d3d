v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tap_buffer.net   Divider tap from one common phase node} 0 -200 0 0 0.6 0.6 {}
T {Placed by tools/schematic.py from xschem/tap_buffer.net; edit that file, not this one.} 0 -140 0 0 0.3 0.3 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=in}
C {opin.sym} 0 30 0 0 {name=p2 lab=out}
C {iopin.sym} 0 60 0 0 {name=p3 lab=VDD}
C {iopin.sym} 0 90 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l1 sig_type=std_logic lab=mid}
C {lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {minimum input load on the phase node} 490 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 120 0 0 {name=M2 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 150 0 1 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} 380 120 0 0 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 90 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 120 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {2x NMOS for a centred threshold} 490 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=M3 W=1.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 240 0 0 {name=l10 sig_type=std_logic lab=mid}
C {lab_pin.sym} 420 270 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 240 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {fan-out 3.5, drives the prescaler clock} 490 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 360 0 0 {name=M4 W=3 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 390 0 1 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 360 0 0 {name=l14 sig_type=std_logic lab=mid}
C {lab_pin.sym} 420 330 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 360 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {2x NMOS for equal edges} 490 340 0 0 0.2 0.2 {}
