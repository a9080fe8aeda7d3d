v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {prescaler.net   TSPC divide-by-4/5 prescaler with static reset} 0 -200 0 0 0.6 0.6 {}
T {Placed by tools/schematic.py from xschem/prescaler.net; edit that file, not this one.} 0 -140 0 0 0.3 0.3 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=clk}
C {ipin.sym} 0 30 0 0 {name=p2 lab=mod}
C {ipin.sym} 0 60 0 0 {name=p3 lab=rst}
C {opin.sym} 0 90 0 0 {name=p4 lab=out}
C {iopin.sym} 0 120 0 0 {name=p5 lab=VDD}
C {iopin.sym} 0 150 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l1 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=b}
C {lab_pin.sym} 420 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {three-high stack must rise in half a cycle} 490 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 120 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 150 0 1 {name=l5 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 380 120 0 0 {name=l6 sig_type=std_logic lab=c}
C {lab_pin.sym} 420 90 0 1 {name=l7 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 420 120 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {three-high stack must rise in half a cycle} 490 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 240 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l9 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 380 240 0 0 {name=l10 sig_type=std_logic lab=mod}
C {lab_pin.sym} 420 210 0 1 {name=l11 sig_type=std_logic lab=pa1}
C {lab_pin.sym} 420 240 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {three-high stack must rise in half a cycle} 490 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 360 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 390 0 1 {name=l13 sig_type=std_logic lab=xa}
C {lab_pin.sym} 380 360 0 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 330 0 1 {name=l15 sig_type=std_logic lab=pa2}
C {lab_pin.sym} 420 360 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {clock next to xa against charge sharing} 490 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l17 sig_type=std_logic lab=xa}
C {lab_pin.sym} 380 480 0 0 {name=l18 sig_type=std_logic lab=b}
C {lab_pin.sym} 420 510 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 480 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {single device pull-down} 490 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l21 sig_type=std_logic lab=xa}
C {lab_pin.sym} 380 600 0 0 {name=l22 sig_type=std_logic lab=c}
C {lab_pin.sym} 420 630 0 1 {name=l23 sig_type=std_logic lab=na1}
C {lab_pin.sym} 420 600 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {two-high stack, mod settles early} 490 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 720 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 690 0 1 {name=l25 sig_type=std_logic lab=na1}
C {lab_pin.sym} 380 720 0 0 {name=l26 sig_type=std_logic lab=mod}
C {lab_pin.sym} 420 750 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 720 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {two-high stack, mod settles early} 490 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 840 0 0 {name=M8 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l29 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 380 840 0 0 {name=l30 sig_type=std_logic lab=rst}
C {lab_pin.sym} 420 810 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 840 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {reset cuts the precharge, doubled for the stack} 490 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 960 0 0 {name=M9 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 990 0 1 {name=l33 sig_type=std_logic lab=ya}
C {lab_pin.sym} 380 960 0 0 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 930 0 1 {name=l35 sig_type=std_logic lab=pa3}
C {lab_pin.sym} 420 960 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {precharge in half a cycle through two devices} 490 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1080 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1050 0 1 {name=l37 sig_type=std_logic lab=ya}
C {lab_pin.sym} 380 1080 0 0 {name=l38 sig_type=std_logic lab=xa}
C {lab_pin.sym} 420 1110 0 1 {name=l39 sig_type=std_logic lab=na2}
C {lab_pin.sym} 420 1080 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {evaluate ahead of the input race} 490 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l41 sig_type=std_logic lab=na2}
C {lab_pin.sym} 380 1200 0 0 {name=l42 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 1230 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1200 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {evaluate ahead of the input race} 490 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1320 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1290 0 1 {name=l45 sig_type=std_logic lab=ya}
C {lab_pin.sym} 380 1320 0 0 {name=l46 sig_type=std_logic lab=rst}
C {lab_pin.sym} 420 1350 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1320 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {static reset, no contention} 490 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1440 0 0 {name=M13 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l49 sig_type=std_logic lab=a}
C {lab_pin.sym} 380 1440 0 0 {name=l50 sig_type=std_logic lab=ya}
C {lab_pin.sym} 420 1410 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1440 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {drives one input pair} 490 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1560 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l53 sig_type=std_logic lab=a}
C {lab_pin.sym} 380 1560 0 0 {name=l54 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 1590 0 1 {name=l55 sig_type=std_logic lab=na3}
C {lab_pin.sym} 420 1560 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {two-high stack} 490 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1680 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1650 0 1 {name=l57 sig_type=std_logic lab=na3}
C {lab_pin.sym} 380 1680 0 0 {name=l58 sig_type=std_logic lab=ya}
C {lab_pin.sym} 420 1710 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1680 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {two-high stack} 490 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=M16 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1830 0 1 {name=l61 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 380 1800 0 0 {name=l62 sig_type=std_logic lab=a}
C {lab_pin.sym} 420 1770 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1800 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {two-high stack} 490 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1920 0 0 {name=M17 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1950 0 1 {name=l65 sig_type=std_logic lab=xb}
C {lab_pin.sym} 380 1920 0 0 {name=l66 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 1890 0 1 {name=l67 sig_type=std_logic lab=pb1}
C {lab_pin.sym} 420 1920 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {two-high stack} 490 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2040 0 0 {name=M18 W=0.64 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2010 0 1 {name=l69 sig_type=std_logic lab=xb}
C {lab_pin.sym} 380 2040 0 0 {name=l70 sig_type=std_logic lab=a}
C {lab_pin.sym} 420 2070 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 2040 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {single device pull-down} 490 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2160 0 0 {name=M19 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2190 0 1 {name=l73 sig_type=std_logic lab=yb}
C {lab_pin.sym} 380 2160 0 0 {name=l74 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 2130 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 2160 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {precharge in half a cycle} 490 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2280 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2310 0 1 {name=l77 sig_type=std_logic lab=yb}
C {lab_pin.sym} 380 2280 0 0 {name=l78 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 420 2250 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 2280 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {static reset holder, xb is low in reset} 490 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2400 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l81 sig_type=std_logic lab=yb}
C {lab_pin.sym} 380 2400 0 0 {name=l82 sig_type=std_logic lab=xb}
C {lab_pin.sym} 420 2430 0 1 {name=l83 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 420 2400 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {evaluate ahead of the input race} 490 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2520 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2490 0 1 {name=l85 sig_type=std_logic lab=nb1}
C {lab_pin.sym} 380 2520 0 0 {name=l86 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 2550 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 2520 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {evaluate ahead of the input race} 490 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2640 0 0 {name=M23 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2670 0 1 {name=l89 sig_type=std_logic lab=bn}
C {lab_pin.sym} 380 2640 0 0 {name=l90 sig_type=std_logic lab=yb}
C {lab_pin.sym} 420 2610 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 2640 0 1 {name=l92 sig_type=std_logic lab=VDD}
T {drives two inverters and flop c} 490 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2760 0 0 {name=M24 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2730 0 1 {name=l93 sig_type=std_logic lab=bn}
C {lab_pin.sym} 380 2760 0 0 {name=l94 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 2790 0 1 {name=l95 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 420 2760 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {two-high stack, heaviest output} 490 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 -30 0 1 {name=l97 sig_type=std_logic lab=bn}
C {lab_pin.sym} 900 0 0 0 {name=l98 sig_type=std_logic lab=rst}
C {lab_pin.sym} 940 30 0 1 {name=l99 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 940 0 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {holds bn low with the clock stopped low} 1010 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 120 0 0 {name=M26 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 90 0 1 {name=l101 sig_type=std_logic lab=nb2}
C {lab_pin.sym} 900 120 0 0 {name=l102 sig_type=std_logic lab=yb}
C {lab_pin.sym} 940 150 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 120 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {two-high stack, heaviest output} 1010 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 240 0 0 {name=M27 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 270 0 1 {name=l105 sig_type=std_logic lab=pc1}
C {lab_pin.sym} 900 240 0 0 {name=l106 sig_type=std_logic lab=rst}
C {lab_pin.sym} 940 210 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 240 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {reset cuts the pull-up, three-high stack} 1010 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 360 0 0 {name=M28 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 390 0 1 {name=l109 sig_type=std_logic lab=pc2}
C {lab_pin.sym} 900 360 0 0 {name=l110 sig_type=std_logic lab=bn}
C {lab_pin.sym} 940 330 0 1 {name=l111 sig_type=std_logic lab=pc1}
C {lab_pin.sym} 940 360 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {three-high stack} 1010 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 480 0 0 {name=M29 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 510 0 1 {name=l113 sig_type=std_logic lab=xc}
C {lab_pin.sym} 900 480 0 0 {name=l114 sig_type=std_logic lab=clk}
C {lab_pin.sym} 940 450 0 1 {name=l115 sig_type=std_logic lab=pc2}
C {lab_pin.sym} 940 480 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {three-high stack} 1010 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 600 0 0 {name=M30 W=0.64 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 570 0 1 {name=l117 sig_type=std_logic lab=xc}
C {lab_pin.sym} 900 600 0 0 {name=l118 sig_type=std_logic lab=bn}
C {lab_pin.sym} 940 630 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 600 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {single device pull-down} 1010 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 720 0 0 {name=M31 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 690 0 1 {name=l121 sig_type=std_logic lab=xc}
C {lab_pin.sym} 900 720 0 0 {name=l122 sig_type=std_logic lab=rst}
C {lab_pin.sym} 940 750 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 720 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {static reset} 1010 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 840 0 0 {name=M32 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 870 0 1 {name=l125 sig_type=std_logic lab=yc}
C {lab_pin.sym} 900 840 0 0 {name=l126 sig_type=std_logic lab=clk}
C {lab_pin.sym} 940 810 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 840 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {precharge in half a cycle} 1010 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 960 0 0 {name=M33 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 990 0 1 {name=l129 sig_type=std_logic lab=yc}
C {lab_pin.sym} 900 960 0 0 {name=l130 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 940 930 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 960 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {static reset holder} 1010 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1080 0 0 {name=M34 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1050 0 1 {name=l133 sig_type=std_logic lab=yc}
C {lab_pin.sym} 900 1080 0 0 {name=l134 sig_type=std_logic lab=xc}
C {lab_pin.sym} 940 1110 0 1 {name=l135 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 940 1080 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {evaluate ahead of the input race} 1010 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1200 0 0 {name=M35 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1170 0 1 {name=l137 sig_type=std_logic lab=nc1}
C {lab_pin.sym} 900 1200 0 0 {name=l138 sig_type=std_logic lab=clk}
C {lab_pin.sym} 940 1230 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 1200 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {evaluate ahead of the input race} 1010 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 1320 0 0 {name=M36 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1350 0 1 {name=l141 sig_type=std_logic lab=c}
C {lab_pin.sym} 900 1320 0 0 {name=l142 sig_type=std_logic lab=yc}
C {lab_pin.sym} 940 1290 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 1320 0 1 {name=l144 sig_type=std_logic lab=VDD}
T {drives one input pair} 1010 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1440 0 0 {name=M37 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1410 0 1 {name=l145 sig_type=std_logic lab=c}
C {lab_pin.sym} 900 1440 0 0 {name=l146 sig_type=std_logic lab=clk}
C {lab_pin.sym} 940 1470 0 1 {name=l147 sig_type=std_logic lab=nc2}
C {lab_pin.sym} 940 1440 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {two-high stack} 1010 1420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1560 0 0 {name=M38 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1530 0 1 {name=l149 sig_type=std_logic lab=c}
C {lab_pin.sym} 900 1560 0 0 {name=l150 sig_type=std_logic lab=rst}
C {lab_pin.sym} 940 1590 0 1 {name=l151 sig_type=std_logic lab=nc2}
C {lab_pin.sym} 940 1560 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {holds c low with the clock stopped low} 1010 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1680 0 0 {name=M39 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1650 0 1 {name=l153 sig_type=std_logic lab=nc2}
C {lab_pin.sym} 900 1680 0 0 {name=l154 sig_type=std_logic lab=yc}
C {lab_pin.sym} 940 1710 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 1680 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {two-high stack} 1010 1660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1800 0 0 {name=M40 W=0.64 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1770 0 1 {name=l157 sig_type=std_logic lab=b}
C {lab_pin.sym} 900 1800 0 0 {name=l158 sig_type=std_logic lab=bn}
C {lab_pin.sym} 940 1830 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 1800 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {light load, flop a input} 1010 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 1920 0 0 {name=M41 W=1.26 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 1950 0 1 {name=l161 sig_type=std_logic lab=b}
C {lab_pin.sym} 900 1920 0 0 {name=l162 sig_type=std_logic lab=bn}
C {lab_pin.sym} 940 1890 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 1920 0 1 {name=l164 sig_type=std_logic lab=VDD}
T {2x NMOS for equal edges} 1010 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 2040 0 0 {name=M42 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 2010 0 1 {name=l165 sig_type=std_logic lab=out}
C {lab_pin.sym} 900 2040 0 0 {name=l166 sig_type=std_logic lab=bn}
C {lab_pin.sym} 940 2070 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 2040 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {drives the counter clocks} 1010 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 2160 0 0 {name=M43 W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 2190 0 1 {name=l169 sig_type=std_logic lab=out}
C {lab_pin.sym} 900 2160 0 0 {name=l170 sig_type=std_logic lab=bn}
C {lab_pin.sym} 940 2130 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 2160 0 1 {name=l172 sig_type=std_logic lab=VDD}
T {2x NMOS for equal edges} 1010 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 2280 0 0 {name=M44 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 2250 0 1 {name=l173 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 900 2280 0 0 {name=l174 sig_type=std_logic lab=rst}
C {lab_pin.sym} 940 2310 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 2280 0 1 {name=l176 sig_type=std_logic lab=VSS}
T {static control, minimum} 1010 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 2400 0 0 {name=M45 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 940 2430 0 1 {name=l177 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 900 2400 0 0 {name=l178 sig_type=std_logic lab=rst}
C {lab_pin.sym} 940 2370 0 1 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 2400 0 1 {name=l180 sig_type=std_logic lab=VDD}
T {static control, minimum} 1010 2380 0 0 0.2 0.2 {}
