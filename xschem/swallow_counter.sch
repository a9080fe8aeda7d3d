v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {swallow_counter.net   Swallow count decoded from the program counter} 0 -200 0 0 0.6 0.6 {}
T {Placed by tools/schematic.py from xschem/swallow_counter.net; edit that file, not this one.} 0 -140 0 0 0.3 0.3 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=q0}
C {ipin.sym} 0 30 0 0 {name=p2 lab=q0b}
C {ipin.sym} 0 60 0 0 {name=p3 lab=r1}
C {ipin.sym} 0 90 0 0 {name=p4 lab=q2}
C {ipin.sym} 0 120 0 0 {name=p5 lab=s0}
C {ipin.sym} 0 150 0 0 {name=p6 lab=s1}
C {opin.sym} 0 180 0 0 {name=p7 lab=mod}
C {iopin.sym} 0 210 0 0 {name=p8 lab=VDD}
C {iopin.sym} 0 240 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l1 sig_type=std_logic lab=modn}
C {lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=q2}
C {lab_pin.sym} 420 30 0 1 {name=l3 sig_type=std_logic lab=k1}
C {lab_pin.sym} 420 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {settles within three prescaler cycles} 490 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=l5 sig_type=std_logic lab=k1}
C {lab_pin.sym} 380 120 0 0 {name=l6 sig_type=std_logic lab=r1}
C {lab_pin.sym} 420 150 0 1 {name=l7 sig_type=std_logic lab=k2}
C {lab_pin.sym} 420 120 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {minimum} 490 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 210 0 1 {name=l9 sig_type=std_logic lab=k2}
C {lab_pin.sym} 380 240 0 0 {name=l10 sig_type=std_logic lab=s0}
C {lab_pin.sym} 420 270 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 240 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {static select} 490 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 360 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l13 sig_type=std_logic lab=k2}
C {lab_pin.sym} 380 360 0 0 {name=l14 sig_type=std_logic lab=s1}
C {lab_pin.sym} 420 390 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 360 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {static select} 490 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l17 sig_type=std_logic lab=k1}
C {lab_pin.sym} 380 480 0 0 {name=l18 sig_type=std_logic lab=q0b}
C {lab_pin.sym} 420 510 0 1 {name=l19 sig_type=std_logic lab=k3}
C {lab_pin.sym} 420 480 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {minimum} 490 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l21 sig_type=std_logic lab=k3}
C {lab_pin.sym} 380 600 0 0 {name=l22 sig_type=std_logic lab=s1}
C {lab_pin.sym} 420 630 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {static select} 490 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 720 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 690 0 1 {name=l25 sig_type=std_logic lab=modn}
C {lab_pin.sym} 380 720 0 0 {name=l26 sig_type=std_logic lab=q0}
C {lab_pin.sym} 420 750 0 1 {name=l27 sig_type=std_logic lab=k4}
C {lab_pin.sym} 420 720 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {minimum} 490 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 840 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 810 0 1 {name=l29 sig_type=std_logic lab=k4}
C {lab_pin.sym} 380 840 0 0 {name=l30 sig_type=std_logic lab=r1}
C {lab_pin.sym} 420 870 0 1 {name=l31 sig_type=std_logic lab=k5}
C {lab_pin.sym} 420 840 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {minimum} 490 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 960 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l33 sig_type=std_logic lab=k5}
C {lab_pin.sym} 380 960 0 0 {name=l34 sig_type=std_logic lab=s0}
C {lab_pin.sym} 420 990 0 1 {name=l35 sig_type=std_logic lab=k6}
C {lab_pin.sym} 420 960 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {static select} 490 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1080 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1050 0 1 {name=l37 sig_type=std_logic lab=k6}
C {lab_pin.sym} 380 1080 0 0 {name=l38 sig_type=std_logic lab=s1}
C {lab_pin.sym} 420 1110 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1080 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {static select} 490 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l41 sig_type=std_logic lab=h1}
C {lab_pin.sym} 380 1200 0 0 {name=l42 sig_type=std_logic lab=q0}
C {lab_pin.sym} 420 1170 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1200 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {minimum} 490 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1320 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1350 0 1 {name=l45 sig_type=std_logic lab=h1}
C {lab_pin.sym} 380 1320 0 0 {name=l46 sig_type=std_logic lab=r1}
C {lab_pin.sym} 420 1290 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1320 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {minimum} 490 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1440 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l49 sig_type=std_logic lab=h1}
C {lab_pin.sym} 380 1440 0 0 {name=l50 sig_type=std_logic lab=s0}
C {lab_pin.sym} 420 1410 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1440 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {static select} 490 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1560 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1590 0 1 {name=l53 sig_type=std_logic lab=h1}
C {lab_pin.sym} 380 1560 0 0 {name=l54 sig_type=std_logic lab=s1}
C {lab_pin.sym} 420 1530 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1560 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {static select} 490 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1680 0 0 {name=M15 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1710 0 1 {name=l57 sig_type=std_logic lab=modn}
C {lab_pin.sym} 380 1680 0 0 {name=l58 sig_type=std_logic lab=q2}
C {lab_pin.sym} 420 1650 0 1 {name=l59 sig_type=std_logic lab=h1}
C {lab_pin.sym} 420 1680 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {minimum} 490 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1830 0 1 {name=l61 sig_type=std_logic lab=h2}
C {lab_pin.sym} 380 1800 0 0 {name=l62 sig_type=std_logic lab=r1}
C {lab_pin.sym} 420 1770 0 1 {name=l63 sig_type=std_logic lab=h1}
C {lab_pin.sym} 420 1800 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {minimum} 490 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1920 0 0 {name=M17 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1950 0 1 {name=l65 sig_type=std_logic lab=h3}
C {lab_pin.sym} 380 1920 0 0 {name=l66 sig_type=std_logic lab=s0}
C {lab_pin.sym} 420 1890 0 1 {name=l67 sig_type=std_logic lab=h1}
C {lab_pin.sym} 420 1920 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {static select} 490 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2040 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l69 sig_type=std_logic lab=h2}
C {lab_pin.sym} 380 2040 0 0 {name=l70 sig_type=std_logic lab=s1}
C {lab_pin.sym} 420 2010 0 1 {name=l71 sig_type=std_logic lab=h3}
C {lab_pin.sym} 420 2040 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {static select} 490 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2160 0 0 {name=M19 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2190 0 1 {name=l73 sig_type=std_logic lab=modn}
C {lab_pin.sym} 380 2160 0 0 {name=l74 sig_type=std_logic lab=q0b}
C {lab_pin.sym} 420 2130 0 1 {name=l75 sig_type=std_logic lab=h2}
C {lab_pin.sym} 420 2160 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {minimum} 490 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2280 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2310 0 1 {name=l77 sig_type=std_logic lab=modn}
C {lab_pin.sym} 380 2280 0 0 {name=l78 sig_type=std_logic lab=s1}
C {lab_pin.sym} 420 2250 0 1 {name=l79 sig_type=std_logic lab=h2}
C {lab_pin.sym} 420 2280 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {static select} 490 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=M21 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l81 sig_type=std_logic lab=mod}
C {lab_pin.sym} 380 2400 0 0 {name=l82 sig_type=std_logic lab=modn}
C {lab_pin.sym} 420 2430 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 2400 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {drives one prescaler input pair} 490 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2520 0 0 {name=M22 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2550 0 1 {name=l85 sig_type=std_logic lab=mod}
C {lab_pin.sym} 380 2520 0 0 {name=l86 sig_type=std_logic lab=modn}
C {lab_pin.sym} 420 2490 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 2520 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {2x NMOS for equal edges} 490 2500 0 0 0.2 0.2 {}
