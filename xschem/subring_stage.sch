v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {subring_stage.sch   One pseudo-differential stage of the sub-ring} 0 -340 0 0 0.7 0.7 {}
T {Ring stage} 120 -200 0 0 0.5 0.5 {}
T {Band capacitors} 1580 -200 0 0 0.5 0.5 {}
T {Output segments} 2540 100 0 0 0.5 0.5 {}
T {Varactors} 5860 260 0 0 0.5 0.5 {}
T {Mirrors of the vtoi diode, they set the edge current.} 300 -45 0 0 0.2 0.2 {}
T {Minimum L keeps the bias-line charge small.} 300 255 0 0 0.2 0.2 {}
T {Main pair is stronger than its starving pair.} 300 140 0 0 0.2 0.2 {}
T {Weak (L = 2) so the ring is
steered, not forced.} 660 40 0 0 0.2 0.2 {}
T {Unstarved, so an off ring keeps every pair
complementary. Weak (L = 0.3), so a starved
stage still flips it. The sixteen stages alone
form an even loop with a static state, which
these pairs break.} 960 205 0 0 0.2 0.2 {}
T {The ring node sees one gate instead
of eight, and the common-mode loop
through the auxiliary inverters stays
inverting. Fan-out 3 into the segments.} 1320 205 0 0 0.2 0.2 {}
T {Binary area with its perimeter} 1600 -30 0 0 0.2 0.2 {}
T {Switch RC well under a stage delay} 1600 250 0 0 0.2 0.2 {}
T {Header and footer are shared by the
complementary pair of each segment.} 2700 180 0 0 0.2 0.2 {}
T {Segments 0 to 3 carry unit weight, 4 and 5 half, 6 and 7 one and a half.} 2540 720 0 0 0.2 0.2 {}
T {Hold the common-node delay as rings join} 5860 640 0 0 0.2 0.2 {}
N 120 -60 1300 -60 {lab=VDD}
N 120 320 2120 320 {lab=VSS}
N 220 -60 220 -30 {lab=VDD}
N 220 30 220 50 {}
N 220 110 220 130 {lab=ring_a}
N 220 190 220 210 {}
N 220 270 220 320 {lab=VSS}
N 180 80 180 160 {lab=in_a}
N 60 120 180 120 {lab=in_a}
N 220 120 260 120 {lab=ring_a}
N 540 80 540 160 {lab=aux_a}
N 500 120 540 120 {lab=aux_a}
N 580 110 580 130 {lab=ring_a}
N 580 120 620 120 {lab=ring_a}
N 580 10 580 50 {lab=aux_head}
N 580 190 580 230 {lab=aux_foot}
N 900 80 900 160 {lab=ring_b}
N 860 120 900 120 {lab=ring_b}
N 940 110 940 130 {lab=ring_a}
N 940 120 980 120 {lab=ring_a}
N 940 -60 940 50 {lab=VDD}
N 940 190 940 320 {lab=VSS}
N 1260 80 1260 160 {lab=ring_a}
N 1220 120 1260 120 {lab=ring_a}
N 1300 110 1300 130 {lab=pre_a}
N 1300 120 1360 120 {lab=pre_a}
N 1300 -60 1300 50 {lab=VDD}
N 1300 190 1300 320 {lab=VSS}
N 1640 10 1640 50 {lab=ring_a}
N 1640 110 1640 150 {}
N 1640 210 1640 320 {lab=VSS}
N 1880 10 1880 50 {lab=ring_a}
N 1880 110 1880 150 {}
N 1880 210 1880 320 {lab=VSS}
N 2120 10 2120 50 {lab=ring_a}
N 2120 110 2120 150 {}
N 2120 210 2120 320 {lab=VSS}
N 120 540 1300 540 {lab=VDD}
N 120 920 2120 920 {lab=VSS}
N 220 540 220 570 {lab=VDD}
N 220 630 220 650 {}
N 220 710 220 730 {lab=ring_b}
N 220 790 220 810 {}
N 220 870 220 920 {lab=VSS}
N 180 680 180 760 {lab=in_b}
N 60 720 180 720 {lab=in_b}
N 220 720 260 720 {lab=ring_b}
N 540 680 540 760 {lab=aux_b}
N 500 720 540 720 {lab=aux_b}
N 580 710 580 730 {lab=ring_b}
N 580 720 620 720 {lab=ring_b}
N 580 610 580 650 {lab=aux_head}
N 580 790 580 830 {lab=aux_foot}
N 900 680 900 760 {lab=ring_a}
N 860 720 900 720 {lab=ring_a}
N 940 710 940 730 {lab=ring_b}
N 940 720 980 720 {lab=ring_b}
N 940 540 940 650 {lab=VDD}
N 940 790 940 920 {lab=VSS}
N 1260 680 1260 760 {lab=ring_b}
N 1220 720 1260 720 {lab=ring_b}
N 1300 710 1300 730 {lab=pre_b}
N 1300 720 1360 720 {lab=pre_b}
N 1300 540 1300 650 {lab=VDD}
N 1300 790 1300 920 {lab=VSS}
N 1640 610 1640 650 {lab=ring_b}
N 1640 710 1640 750 {}
N 1640 810 1640 920 {lab=VSS}
N 1880 610 1880 650 {lab=ring_b}
N 1880 710 1880 750 {}
N 1880 810 1880 920 {lab=VSS}
N 2120 610 2120 650 {lab=ring_b}
N 2120 710 2120 750 {}
N 2120 810 2120 920 {lab=VSS}
C {ipin.sym} 60 120 0 0 {name=p1 lab=in_a}
C {ipin.sym} 60 720 0 0 {name=p2 lab=in_b}
C {ipin.sym} -100 0 0 0 {name=p3 lab=aux_a}
C {ipin.sym} -100 40 0 0 {name=p4 lab=aux_b}
C {ipin.sym} -100 80 0 0 {name=p5 lab=nbias_ring}
C {ipin.sym} -100 120 0 0 {name=p6 lab=pbias_ring}
C {ipin.sym} -100 160 0 0 {name=p7 lab=aux_head}
C {ipin.sym} -100 200 0 0 {name=p8 lab=aux_foot}
C {ipin.sym} -100 240 0 0 {name=p9 lab=seg[7:0]}
C {ipin.sym} -100 280 0 0 {name=p10 lab=seg_n[7:0]}
C {ipin.sym} -100 320 0 0 {name=p11 lab=band[2:0]}
C {opin.sym} 6800 300 0 0 {name=p12 lab=ring_a}
C {opin.sym} 6800 340 0 0 {name=p13 lab=ring_b}
C {opin.sym} 6800 400 0 0 {name=p14 lab=vc_a}
C {opin.sym} 6800 440 0 0 {name=p15 lab=vc_b}
C {iopin.sym} -100 400 0 0 {name=p16 lab=VDD}
C {iopin.sym} -100 440 0 0 {name=p17 lab=VSS}
C {lab_pin.sym} 120 -60 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 320 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1
W=40
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 200 80 0 0 {name=M2
W=2.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=M3
W=1
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=M4
W=8
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 0 0 0 {name=l3 sig_type=std_logic lab=pbias_ring}
C {lab_pin.sym} 180 240 0 0 {name=l4 sig_type=std_logic lab=nbias_ring}
C {lab_pin.sym} 220 0 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 80 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 160 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 240 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 120 0 1 {name=l9 sig_type=std_logic lab=ring_a}
C {sky130_fd_pr/pfet_01v8.sym} 560 80 0 0 {name=M5
W=0.42
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 560 160 0 0 {name=M6
W=0.42
L=2
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 120 0 0 {name=l10 sig_type=std_logic lab=aux_a}
C {lab_pin.sym} 620 120 0 1 {name=l11 sig_type=std_logic lab=ring_a}
C {lab_pin.sym} 580 10 0 1 {name=l12 sig_type=std_logic lab=aux_head}
C {lab_pin.sym} 580 230 0 1 {name=l13 sig_type=std_logic lab=aux_foot}
C {lab_pin.sym} 580 80 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 160 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 920 80 0 0 {name=M7
W=0.42
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 920 160 0 0 {name=M8
W=0.42
L=0.3
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 120 0 0 {name=l16 sig_type=std_logic lab=ring_b}
C {lab_pin.sym} 980 120 0 1 {name=l17 sig_type=std_logic lab=ring_a}
C {lab_pin.sym} 940 80 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 160 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1280 80 0 0 {name=M9
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1280 160 0 0 {name=M10
W=0.42
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 120 0 0 {name=l20 sig_type=std_logic lab=ring_a}
C {lab_pin.sym} 1360 120 0 1 {name=l21 sig_type=std_logic lab=pre_a}
C {lab_pin.sym} 1300 80 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 160 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 80 0 0 {name=C1 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1620 180 0 0 {name=M11
W=0.42
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1640 10 0 1 {name=l24 sig_type=std_logic lab=ring_a}
C {lab_pin.sym} 1600 180 0 0 {name=l25 sig_type=std_logic lab=band[0]}
C {lab_pin.sym} 1640 180 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 80 0 0 {name=C2 model=cap_mim_m3_1 W=1.41 L=1.41 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1860 180 0 0 {name=M12
W=0.84
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1880 10 0 1 {name=l27 sig_type=std_logic lab=ring_a}
C {lab_pin.sym} 1840 180 0 0 {name=l28 sig_type=std_logic lab=band[1]}
C {lab_pin.sym} 1880 180 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 80 0 0 {name=C3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 180 0 0 {name=M13
W=1.68
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 10 0 1 {name=l30 sig_type=std_logic lab=ring_a}
C {lab_pin.sym} 2080 180 0 0 {name=l31 sig_type=std_logic lab=band[2]}
C {lab_pin.sym} 2120 180 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 540 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 920 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M14
W=40
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 200 680 0 0 {name=M15
W=2.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 760 0 0 {name=M16
W=1
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 840 0 0 {name=M17
W=8
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 180 600 0 0 {name=l35 sig_type=std_logic lab=pbias_ring}
C {lab_pin.sym} 180 840 0 0 {name=l36 sig_type=std_logic lab=nbias_ring}
C {lab_pin.sym} 220 600 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 680 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 760 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 840 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 720 0 1 {name=l41 sig_type=std_logic lab=ring_b}
C {sky130_fd_pr/pfet_01v8.sym} 560 680 0 0 {name=M18
W=0.42
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 560 760 0 0 {name=M19
W=0.42
L=2
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 720 0 0 {name=l42 sig_type=std_logic lab=aux_b}
C {lab_pin.sym} 620 720 0 1 {name=l43 sig_type=std_logic lab=ring_b}
C {lab_pin.sym} 580 610 0 1 {name=l44 sig_type=std_logic lab=aux_head}
C {lab_pin.sym} 580 830 0 1 {name=l45 sig_type=std_logic lab=aux_foot}
C {lab_pin.sym} 580 680 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 760 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 920 680 0 0 {name=M20
W=0.42
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 920 760 0 0 {name=M21
W=0.42
L=0.3
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 860 720 0 0 {name=l48 sig_type=std_logic lab=ring_a}
C {lab_pin.sym} 980 720 0 1 {name=l49 sig_type=std_logic lab=ring_b}
C {lab_pin.sym} 940 680 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 940 760 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1280 680 0 0 {name=M22
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1280 760 0 0 {name=M23
W=0.42
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 720 0 0 {name=l52 sig_type=std_logic lab=ring_b}
C {lab_pin.sym} 1360 720 0 1 {name=l53 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 1300 680 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 760 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 680 0 0 {name=C4 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1620 780 0 0 {name=M24
W=0.42
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1640 610 0 1 {name=l56 sig_type=std_logic lab=ring_b}
C {lab_pin.sym} 1600 780 0 0 {name=l57 sig_type=std_logic lab=band[0]}
C {lab_pin.sym} 1640 780 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 680 0 0 {name=C5 model=cap_mim_m3_1 W=1.41 L=1.41 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1860 780 0 0 {name=M25
W=0.84
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1880 610 0 1 {name=l59 sig_type=std_logic lab=ring_b}
C {lab_pin.sym} 1840 780 0 0 {name=l60 sig_type=std_logic lab=band[1]}
C {lab_pin.sym} 1880 780 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 680 0 0 {name=C6 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2100 780 0 0 {name=M26
W=1.68
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2120 610 0 1 {name=l62 sig_type=std_logic lab=ring_b}
C {lab_pin.sym} 2080 780 0 0 {name=l63 sig_type=std_logic lab=band[2]}
C {lab_pin.sym} 2120 780 0 1 {name=l64 sig_type=std_logic lab=VSS}
N 2540 240 5420 240 {lab=VDD}
N 2540 690 5420 690 {lab=VSS}
C {lab_pin.sym} 2540 240 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2540 690 0 0 {name=l66 sig_type=std_logic lab=VSS}
N 2620 240 2620 270 {lab=VDD}
N 2620 330 2620 380 {}
N 2620 355 2820 355 {}
N 2820 355 2820 380 {}
N 2620 440 2620 490 {lab=vc_a}
N 2620 465 2660 465 {lab=vc_a}
N 2820 440 2820 490 {lab=vc_b}
N 2820 465 2860 465 {lab=vc_b}
N 2620 550 2620 600 {}
N 2620 575 2820 575 {}
N 2820 550 2820 575 {}
N 2620 660 2620 690 {lab=VSS}
N 2580 410 2580 520 {lab=pre_a}
N 2780 410 2780 520 {lab=pre_b}
C {sky130_fd_pr/pfet_01v8.sym} 2600 300 0 0 {name=M27
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2600 410 0 0 {name=M28
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2800 410 0 0 {name=M29
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2600 520 0 0 {name=M30
W=0.42
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2800 520 0 0 {name=M31
W=0.42
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2600 630 0 0 {name=M32
W=0.84
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2580 300 0 0 {name=l67 sig_type=std_logic lab=seg_n[0]}
C {lab_pin.sym} 2580 630 0 0 {name=l68 sig_type=std_logic lab=seg[0]}
C {lab_pin.sym} 2580 410 0 0 {name=l69 sig_type=std_logic lab=pre_a}
C {lab_pin.sym} 2780 410 0 0 {name=l70 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 2660 465 0 1 {name=l71 sig_type=std_logic lab=vc_a}
C {lab_pin.sym} 2860 465 0 1 {name=l72 sig_type=std_logic lab=vc_b}
C {lab_pin.sym} 2620 300 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 410 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 410 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 520 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 520 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 630 0 1 {name=l78 sig_type=std_logic lab=VSS}
N 3020 240 3020 270 {lab=VDD}
N 3020 330 3020 380 {}
N 3020 355 3220 355 {}
N 3220 355 3220 380 {}
N 3020 440 3020 490 {lab=vc_a}
N 3020 465 3060 465 {lab=vc_a}
N 3220 440 3220 490 {lab=vc_b}
N 3220 465 3260 465 {lab=vc_b}
N 3020 550 3020 600 {}
N 3020 575 3220 575 {}
N 3220 550 3220 575 {}
N 3020 660 3020 690 {lab=VSS}
N 2980 410 2980 520 {lab=pre_a}
N 3180 410 3180 520 {lab=pre_b}
C {sky130_fd_pr/pfet_01v8.sym} 3000 300 0 0 {name=M33
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3000 410 0 0 {name=M34
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3200 410 0 0 {name=M35
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3000 520 0 0 {name=M36
W=0.42
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3200 520 0 0 {name=M37
W=0.42
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3000 630 0 0 {name=M38
W=0.84
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2980 300 0 0 {name=l79 sig_type=std_logic lab=seg_n[1]}
C {lab_pin.sym} 2980 630 0 0 {name=l80 sig_type=std_logic lab=seg[1]}
C {lab_pin.sym} 2980 410 0 0 {name=l81 sig_type=std_logic lab=pre_a}
C {lab_pin.sym} 3180 410 0 0 {name=l82 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 3060 465 0 1 {name=l83 sig_type=std_logic lab=vc_a}
C {lab_pin.sym} 3260 465 0 1 {name=l84 sig_type=std_logic lab=vc_b}
C {lab_pin.sym} 3020 300 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 410 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 410 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3020 520 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 520 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3020 630 0 1 {name=l90 sig_type=std_logic lab=VSS}
N 3420 240 3420 270 {lab=VDD}
N 3420 330 3420 380 {}
N 3420 355 3620 355 {}
N 3620 355 3620 380 {}
N 3420 440 3420 490 {lab=vc_a}
N 3420 465 3460 465 {lab=vc_a}
N 3620 440 3620 490 {lab=vc_b}
N 3620 465 3660 465 {lab=vc_b}
N 3420 550 3420 600 {}
N 3420 575 3620 575 {}
N 3620 550 3620 575 {}
N 3420 660 3420 690 {lab=VSS}
N 3380 410 3380 520 {lab=pre_a}
N 3580 410 3580 520 {lab=pre_b}
C {sky130_fd_pr/pfet_01v8.sym} 3400 300 0 0 {name=M39
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3400 410 0 0 {name=M40
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3600 410 0 0 {name=M41
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3400 520 0 0 {name=M42
W=0.42
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3600 520 0 0 {name=M43
W=0.42
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3400 630 0 0 {name=M44
W=0.84
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3380 300 0 0 {name=l91 sig_type=std_logic lab=seg_n[2]}
C {lab_pin.sym} 3380 630 0 0 {name=l92 sig_type=std_logic lab=seg[2]}
C {lab_pin.sym} 3380 410 0 0 {name=l93 sig_type=std_logic lab=pre_a}
C {lab_pin.sym} 3580 410 0 0 {name=l94 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 3460 465 0 1 {name=l95 sig_type=std_logic lab=vc_a}
C {lab_pin.sym} 3660 465 0 1 {name=l96 sig_type=std_logic lab=vc_b}
C {lab_pin.sym} 3420 300 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 410 0 1 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 410 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 520 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 520 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 630 0 1 {name=l102 sig_type=std_logic lab=VSS}
N 3820 240 3820 270 {lab=VDD}
N 3820 330 3820 380 {}
N 3820 355 4020 355 {}
N 4020 355 4020 380 {}
N 3820 440 3820 490 {lab=vc_a}
N 3820 465 3860 465 {lab=vc_a}
N 4020 440 4020 490 {lab=vc_b}
N 4020 465 4060 465 {lab=vc_b}
N 3820 550 3820 600 {}
N 3820 575 4020 575 {}
N 4020 550 4020 575 {}
N 3820 660 3820 690 {lab=VSS}
N 3780 410 3780 520 {lab=pre_a}
N 3980 410 3980 520 {lab=pre_b}
C {sky130_fd_pr/pfet_01v8.sym} 3800 300 0 0 {name=M45
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3800 410 0 0 {name=M46
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 4000 410 0 0 {name=M47
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3800 520 0 0 {name=M48
W=0.42
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4000 520 0 0 {name=M49
W=0.42
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3800 630 0 0 {name=M50
W=0.84
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3780 300 0 0 {name=l103 sig_type=std_logic lab=seg_n[3]}
C {lab_pin.sym} 3780 630 0 0 {name=l104 sig_type=std_logic lab=seg[3]}
C {lab_pin.sym} 3780 410 0 0 {name=l105 sig_type=std_logic lab=pre_a}
C {lab_pin.sym} 3980 410 0 0 {name=l106 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 3860 465 0 1 {name=l107 sig_type=std_logic lab=vc_a}
C {lab_pin.sym} 4060 465 0 1 {name=l108 sig_type=std_logic lab=vc_b}
C {lab_pin.sym} 3820 300 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3820 410 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4020 410 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3820 520 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 520 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3820 630 0 1 {name=l114 sig_type=std_logic lab=VSS}
N 4220 240 4220 270 {lab=VDD}
N 4220 330 4220 380 {}
N 4220 355 4420 355 {}
N 4420 355 4420 380 {}
N 4220 440 4220 490 {lab=vc_a}
N 4220 465 4260 465 {lab=vc_a}
N 4420 440 4420 490 {lab=vc_b}
N 4420 465 4460 465 {lab=vc_b}
N 4220 550 4220 600 {}
N 4220 575 4420 575 {}
N 4420 550 4420 575 {}
N 4220 660 4220 690 {lab=VSS}
N 4180 410 4180 520 {lab=pre_a}
N 4380 410 4380 520 {lab=pre_b}
C {sky130_fd_pr/pfet_01v8.sym} 4200 300 0 0 {name=M51
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 4200 410 0 0 {name=M52
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 4400 410 0 0 {name=M53
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4200 520 0 0 {name=M54
W=0.42
L=0.3
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4400 520 0 0 {name=M55
W=0.42
L=0.3
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4200 630 0 0 {name=M56
W=0.84
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4180 300 0 0 {name=l115 sig_type=std_logic lab=seg_n[4]}
C {lab_pin.sym} 4180 630 0 0 {name=l116 sig_type=std_logic lab=seg[4]}
C {lab_pin.sym} 4180 410 0 0 {name=l117 sig_type=std_logic lab=pre_a}
C {lab_pin.sym} 4380 410 0 0 {name=l118 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 4260 465 0 1 {name=l119 sig_type=std_logic lab=vc_a}
C {lab_pin.sym} 4460 465 0 1 {name=l120 sig_type=std_logic lab=vc_b}
C {lab_pin.sym} 4220 300 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4220 410 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4420 410 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4220 520 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4420 520 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4220 630 0 1 {name=l126 sig_type=std_logic lab=VSS}
N 4620 240 4620 270 {lab=VDD}
N 4620 330 4620 380 {}
N 4620 355 4820 355 {}
N 4820 355 4820 380 {}
N 4620 440 4620 490 {lab=vc_a}
N 4620 465 4660 465 {lab=vc_a}
N 4820 440 4820 490 {lab=vc_b}
N 4820 465 4860 465 {lab=vc_b}
N 4620 550 4620 600 {}
N 4620 575 4820 575 {}
N 4820 550 4820 575 {}
N 4620 660 4620 690 {lab=VSS}
N 4580 410 4580 520 {lab=pre_a}
N 4780 410 4780 520 {lab=pre_b}
C {sky130_fd_pr/pfet_01v8.sym} 4600 300 0 0 {name=M57
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 4600 410 0 0 {name=M58
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 4800 410 0 0 {name=M59
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4600 520 0 0 {name=M60
W=0.42
L=0.3
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4800 520 0 0 {name=M61
W=0.42
L=0.3
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4600 630 0 0 {name=M62
W=0.84
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4580 300 0 0 {name=l127 sig_type=std_logic lab=seg_n[5]}
C {lab_pin.sym} 4580 630 0 0 {name=l128 sig_type=std_logic lab=seg[5]}
C {lab_pin.sym} 4580 410 0 0 {name=l129 sig_type=std_logic lab=pre_a}
C {lab_pin.sym} 4780 410 0 0 {name=l130 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 4660 465 0 1 {name=l131 sig_type=std_logic lab=vc_a}
C {lab_pin.sym} 4860 465 0 1 {name=l132 sig_type=std_logic lab=vc_b}
C {lab_pin.sym} 4620 300 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4620 410 0 1 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4820 410 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4620 520 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4820 520 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4620 630 0 1 {name=l138 sig_type=std_logic lab=VSS}
N 5020 240 5020 270 {lab=VDD}
N 5020 330 5020 380 {}
N 5020 355 5220 355 {}
N 5220 355 5220 380 {}
N 5020 440 5020 490 {lab=vc_a}
N 5020 465 5060 465 {lab=vc_a}
N 5220 440 5220 490 {lab=vc_b}
N 5220 465 5260 465 {lab=vc_b}
N 5020 550 5020 600 {}
N 5020 575 5220 575 {}
N 5220 550 5220 575 {}
N 5020 660 5020 690 {lab=VSS}
N 4980 410 4980 520 {lab=pre_a}
N 5180 410 5180 520 {lab=pre_b}
C {sky130_fd_pr/pfet_01v8.sym} 5000 300 0 0 {name=M63
W=2.52
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 5000 410 0 0 {name=M64
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 5200 410 0 0 {name=M65
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 5000 520 0 0 {name=M66
W=0.63
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 5200 520 0 0 {name=M67
W=0.63
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 5000 630 0 0 {name=M68
W=1.26
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 4980 300 0 0 {name=l139 sig_type=std_logic lab=seg_n[6]}
C {lab_pin.sym} 4980 630 0 0 {name=l140 sig_type=std_logic lab=seg[6]}
C {lab_pin.sym} 4980 410 0 0 {name=l141 sig_type=std_logic lab=pre_a}
C {lab_pin.sym} 5180 410 0 0 {name=l142 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 5060 465 0 1 {name=l143 sig_type=std_logic lab=vc_a}
C {lab_pin.sym} 5260 465 0 1 {name=l144 sig_type=std_logic lab=vc_b}
C {lab_pin.sym} 5020 300 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5020 410 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5220 410 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5020 520 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5220 520 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5020 630 0 1 {name=l150 sig_type=std_logic lab=VSS}
N 5420 240 5420 270 {lab=VDD}
N 5420 330 5420 380 {}
N 5420 355 5620 355 {}
N 5620 355 5620 380 {}
N 5420 440 5420 490 {lab=vc_a}
N 5420 465 5460 465 {lab=vc_a}
N 5620 440 5620 490 {lab=vc_b}
N 5620 465 5660 465 {lab=vc_b}
N 5420 550 5420 600 {}
N 5420 575 5620 575 {}
N 5620 550 5620 575 {}
N 5420 660 5420 690 {lab=VSS}
N 5380 410 5380 520 {lab=pre_a}
N 5580 410 5580 520 {lab=pre_b}
C {sky130_fd_pr/pfet_01v8.sym} 5400 300 0 0 {name=M69
W=2.52
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 5400 410 0 0 {name=M70
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 5600 410 0 0 {name=M71
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 5400 520 0 0 {name=M72
W=0.63
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 5600 520 0 0 {name=M73
W=0.63
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 5400 630 0 0 {name=M74
W=1.26
L=0.15
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5380 300 0 0 {name=l151 sig_type=std_logic lab=seg_n[7]}
C {lab_pin.sym} 5380 630 0 0 {name=l152 sig_type=std_logic lab=seg[7]}
C {lab_pin.sym} 5380 410 0 0 {name=l153 sig_type=std_logic lab=pre_a}
C {lab_pin.sym} 5580 410 0 0 {name=l154 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 5460 465 0 1 {name=l155 sig_type=std_logic lab=vc_a}
C {lab_pin.sym} 5660 465 0 1 {name=l156 sig_type=std_logic lab=vc_b}
C {lab_pin.sym} 5420 300 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5420 410 0 1 {name=l158 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5620 410 0 1 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5420 520 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5620 520 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5420 630 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5900 400 0 0 {name=M75
W=0.5
L=0.8
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 6100 400 0 0 {name=M76
W=0.5
L=0.8
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 6300 400 0 0 {name=M77
W=0.5
L=0.8
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 6500 400 0 0 {name=M78
W=0.5
L=0.8
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 5900 560 0 0 {name=M79
W=0.5
L=0.8
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 6100 560 0 0 {name=M80
W=0.5
L=0.8
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 6300 560 0 0 {name=M81
W=0.5
L=0.8
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 6500 560 0 0 {name=M82
W=0.5
L=0.8
nf=1 
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 5880 400 0 0 {name=l163 sig_type=std_logic lab=vc_a}
C {lab_pin.sym} 5920 370 0 1 {name=l164 sig_type=std_logic lab=seg_n[0]}
C {lab_pin.sym} 5920 400 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5920 430 0 1 {name=l166 sig_type=std_logic lab=seg_n[0]}
C {lab_pin.sym} 6080 400 0 0 {name=l167 sig_type=std_logic lab=vc_a}
C {lab_pin.sym} 6120 370 0 1 {name=l168 sig_type=std_logic lab=seg_n[1]}
C {lab_pin.sym} 6120 400 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6120 430 0 1 {name=l170 sig_type=std_logic lab=seg_n[1]}
C {lab_pin.sym} 6280 400 0 0 {name=l171 sig_type=std_logic lab=vc_a}
C {lab_pin.sym} 6320 370 0 1 {name=l172 sig_type=std_logic lab=seg_n[2]}
C {lab_pin.sym} 6320 400 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6320 430 0 1 {name=l174 sig_type=std_logic lab=seg_n[2]}
C {lab_pin.sym} 6480 400 0 0 {name=l175 sig_type=std_logic lab=vc_a}
C {lab_pin.sym} 6520 370 0 1 {name=l176 sig_type=std_logic lab=seg_n[3]}
C {lab_pin.sym} 6520 400 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6520 430 0 1 {name=l178 sig_type=std_logic lab=seg_n[3]}
C {lab_pin.sym} 5880 560 0 0 {name=l179 sig_type=std_logic lab=vc_b}
C {lab_pin.sym} 5920 530 0 1 {name=l180 sig_type=std_logic lab=seg_n[0]}
C {lab_pin.sym} 5920 560 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5920 590 0 1 {name=l182 sig_type=std_logic lab=seg_n[0]}
C {lab_pin.sym} 6080 560 0 0 {name=l183 sig_type=std_logic lab=vc_b}
C {lab_pin.sym} 6120 530 0 1 {name=l184 sig_type=std_logic lab=seg_n[1]}
C {lab_pin.sym} 6120 560 0 1 {name=l185 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6120 590 0 1 {name=l186 sig_type=std_logic lab=seg_n[1]}
C {lab_pin.sym} 6280 560 0 0 {name=l187 sig_type=std_logic lab=vc_b}
C {lab_pin.sym} 6320 530 0 1 {name=l188 sig_type=std_logic lab=seg_n[2]}
C {lab_pin.sym} 6320 560 0 1 {name=l189 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6320 590 0 1 {name=l190 sig_type=std_logic lab=seg_n[2]}
C {lab_pin.sym} 6480 560 0 0 {name=l191 sig_type=std_logic lab=vc_b}
C {lab_pin.sym} 6520 530 0 1 {name=l192 sig_type=std_logic lab=seg_n[3]}
C {lab_pin.sym} 6520 560 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6520 590 0 1 {name=l194 sig_type=std_logic lab=seg_n[3]}
