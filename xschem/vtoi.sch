v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vtoi.net   Control voltage to ring starving bias} 0 -200 0 0 0.6 0.6 {}
T {Placed by tools/schematic.py from xschem/vtoi.net; edit that file, not this one.} 0 -140 0 0 0.3 0.3 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=vctrl}
C {ipin.sym} 0 30 0 0 {name=p2 lab=ibias}
C {opin.sym} 0 60 0 0 {name=p3 lab=nbias}
C {opin.sym} 0 90 0 0 {name=p4 lab=pbias}
C {iopin.sym} 0 120 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 150 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1 W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 420 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {long diode keeps the bias cell's mirror in saturation} 490 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 120 0 0 {name=M2 W=16 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=l5 sig_type=std_logic lab=input}
C {lab_pin.sym} 380 120 0 0 {name=l6 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 420 150 0 1 {name=l7 sig_type=std_logic lab=source}
C {lab_pin.sym} 420 120 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {low threshold and small overdrive for headroom at 1.3 V} 490 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 240 0 0 {name=R1 L=30 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 210 0 1 {name=l10 sig_type=std_logic lab=source}
C {lab_pin.sym} 380 240 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {slope: starving current 0.6 to 1.4 of centre over the control range} 490 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 360 0 0 {name=R2 L=80 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 390 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 330 0 1 {name=l13 sig_type=std_logic lab=input}
C {lab_pin.sym} 380 360 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {floor current keeps the ring running at 0.5 V} 490 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 480 0 0 {name=M3 W=8 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 510 0 1 {name=l15 sig_type=std_logic lab=input}
C {lab_pin.sym} 380 480 0 0 {name=l16 sig_type=std_logic lab=input}
C {lab_pin.sym} 420 450 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 480 0 1 {name=l18 sig_type=std_logic lab=VDD}
T {wide diode leaves drain headroom for the input} 490 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M4 W=8 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l19 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 380 600 0 0 {name=l20 sig_type=std_logic lab=input}
C {lab_pin.sym} 420 570 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 600 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {copies the input current once} 490 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 720 0 0 {name=M5 W=1.5 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 690 0 1 {name=l23 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 380 720 0 0 {name=l24 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 420 750 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 720 0 1 {name=l26 sig_type=std_logic lab=VSS}
T {one eighth of a ring's starving NMOS} 490 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 840 0 0 {name=M6 W=1.5 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 810 0 1 {name=l27 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 380 840 0 0 {name=l28 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 420 870 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 840 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {copies the current once more} 490 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 960 0 0 {name=M7 W=4.5 L=0.3 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 990 0 1 {name=l31 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 380 960 0 0 {name=l32 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 930 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 960 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {sets ring PMOS current equal to NMOS} 490 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1080 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {lab_pin.sym} 400 1050 0 1 {name=l35 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 400 1110 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {14 pF, ten times the starving gates of a joining ring} 490 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1200 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=8 spiceprefix=X}
C {lab_pin.sym} 400 1170 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1230 0 1 {name=l38 sig_type=std_logic lab=pbias}
T {14 pF, ten times the starving gates of a joining ring} 490 1180 0 0 0.2 0.2 {}
