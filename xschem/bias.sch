v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.net   Beta-multiplier bias with start-up} 0 -200 0 0 0.6 0.6 {}
T {Placed by tools/schematic.py from xschem/bias.net; edit that file, not this one.} 0 -140 0 0 0.3 0.3 {}
C {opin.sym} 0 0 0 0 {name=p1 lab=ib_vtoi}
C {opin.sym} 0 30 0 0 {name=p2 lab=ib_cp}
C {iopin.sym} 0 60 0 0 {name=p3 lab=VDD}
C {iopin.sym} 0 90 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l1 sig_type=std_logic lab=nb}
C {lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=nb}
C {lab_pin.sym} 420 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {unit diode, 2 um length for matching} 490 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=M2 W=2 L=2 nf=1 mult=4 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=l5 sig_type=std_logic lab=pb}
C {lab_pin.sym} 380 120 0 0 {name=l6 sig_type=std_logic lab=nb}
C {lab_pin.sym} 420 150 0 1 {name=l7 sig_type=std_logic lab=ns}
C {lab_pin.sym} 420 120 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {K = 4 against the unit diode} 490 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 240 0 0 {name=R1 L=50 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 1 {name=l9 sig_type=std_logic lab=ns}
C {lab_pin.sym} 400 210 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 240 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {sets 10 uA with K = 4} 490 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 360 0 0 {name=M3 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 390 0 1 {name=l12 sig_type=std_logic lab=nb}
C {lab_pin.sym} 380 360 0 0 {name=l13 sig_type=std_logic lab=pb}
C {lab_pin.sym} 420 330 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 360 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {unit mirror, 1 um for output resistance} 490 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 480 0 0 {name=M4 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 510 0 1 {name=l16 sig_type=std_logic lab=pb}
C {lab_pin.sym} 380 480 0 0 {name=l17 sig_type=std_logic lab=pb}
C {lab_pin.sym} 420 450 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 480 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {same as the mirror legs} 490 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M5 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l20 sig_type=std_logic lab=ib_vtoi}
C {lab_pin.sym} 380 600 0 0 {name=l21 sig_type=std_logic lab=pb}
C {lab_pin.sym} 420 570 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 600 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {1:1 with the core} 490 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 720 0 0 {name=M6 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 750 0 1 {name=l24 sig_type=std_logic lab=ib_cp}
C {lab_pin.sym} 380 720 0 0 {name=l25 sig_type=std_logic lab=pb}
C {lab_pin.sym} 420 690 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 720 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {1:1 with the core} 490 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 840 0 0 {name=M7 W=0.42 L=8 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l28 sig_type=std_logic lab=kick}
C {lab_pin.sym} 380 840 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 810 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 840 0 1 {name=l31 sig_type=std_logic lab=VDD}
T {weak pull-up; L = 20 has no valid model at ss, 125 C} 490 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=M8 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l32 sig_type=std_logic lab=kick}
C {lab_pin.sym} 380 960 0 0 {name=l33 sig_type=std_logic lab=nb}
C {lab_pin.sym} 420 990 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 960 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {strong enough to beat the pull-up once running} 490 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1080 0 0 {name=M9 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1050 0 1 {name=l36 sig_type=std_logic lab=pb}
C {lab_pin.sym} 380 1080 0 0 {name=l37 sig_type=std_logic lab=kick}
C {lab_pin.sym} 420 1110 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1080 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {pulls the mirror gate down while the core is off} 490 1060 0 0 0.2 0.2 {}
