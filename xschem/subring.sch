v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {subring.sch   Eight-stage pseudo-differential sub-ring} 0 -360 0 0 0.7 0.7 {}
T {Control} 340 -200 0 0 0.5 0.5 {}
T {Bias} 340 540 0 0 0.5 0.5 {}
T {Auxiliary rails} 840 540 0 0 0.5 0.5 {}
T {Stop hold} 1220 540 0 0 0.5 0.5 {}
T {Ring stages} 2500 540 0 0 0.5 0.5 {}
T {Drive eight headers and
sixteen varactors} 1580 200 0 0 0.2 0.2 {}
T {The starving gates are switched, not the sources. A shared
source node would join ring nodes of different phase through
the starving devices of an off ring.} 340 1190 0 0 0.2 0.2 {}
T {pbias sits below a PMOS threshold,
so it needs a full transmission gate.} 700 1060 0 0 0.2 0.2 {}
T {Shared by all sixteen nodes
for a small drop. The rail ripple
repeats every T/16 and is the
same for every phase.} 840 980 0 0 0.2 0.2 {}
T {Overrides a starved stage.
Only ring0 and ring8 are held.} 1220 980 0 0 0.2 0.2 {}
T {Ring nodes keep the names ring0 to ring15 because
benches set initial conditions on them. The auxiliary
input of ring(m) is vc(m+5), since vc lags its ring
node by about three stages.} 2500 1060 0 0 0.2 0.2 {}
N 340 -60 1520 -60 {lab=VDD}
N 340 320 1520 320 {lab=VSS}
N 420 -60 420 50 {lab=VDD}
N 420 110 420 130 {lab=en1_n}
N 420 190 420 320 {lab=VSS}
N 380 80 380 160 {lab=en1}
N 340 120 380 120 {lab=en1}
N 420 120 460 120 {lab=en1_n}
N 660 -60 660 50 {lab=VDD}
N 660 110 660 130 {lab=en2_n}
N 660 190 660 320 {lab=VSS}
N 620 80 620 160 {lab=en2}
N 580 120 620 120 {lab=en2}
N 660 120 700 120 {lab=en2_n}
N 900 -60 900 50 {lab=VDD}
N 900 110 900 130 {lab=stop_n}
N 900 190 900 320 {lab=VSS}
N 860 80 860 160 {lab=stop}
N 820 120 860 120 {lab=stop}
N 900 120 940 120 {lab=stop_n}
N 1520 -60 1520 50 {lab=VDD}
N 1520 110 1520 130 {bus=true lab=seg7_n,seg6_n,seg5_n,seg4_n,seg3_n,seg2_n,seg1_n,seg0_n}
N 1520 190 1520 320 {lab=VSS}
N 1480 80 1480 160 {bus=true lab=seg7,seg6,seg5,seg4,seg3,seg2,seg1,seg0}
N 1440 120 1480 120 {bus=true lab=seg7,seg6,seg5,seg4,seg3,seg2,seg1,seg0}
N 1520 120 1560 120 {bus=true lab=seg7_n,seg6_n,seg5_n,seg4_n,seg3_n,seg2_n,seg1_n,seg0_n}
N 380 760 480 760 {lab=nbias}
N 480 730 480 760 {lab=nbias}
N 480 640 480 670 {lab=nbias_ring}
N 480 640 680 640 {lab=nbias_ring}
N 680 640 760 640 {lab=nbias_ring}
N 680 640 680 670 {lab=nbias_ring}
N 680 730 680 780 {lab=VSS}
N 480 990 480 1050 {lab=pbias}
N 380 1020 480 1020 {lab=pbias}
N 480 900 480 930 {lab=pbias_ring}
N 480 900 620 900 {lab=pbias_ring}
N 480 1110 480 1140 {lab=pbias_ring}
N 480 1140 620 1140 {lab=pbias_ring}
N 620 900 620 1140 {lab=pbias_ring}
N 620 1020 680 1020 {lab=pbias_ring}
N 680 1020 760 1020 {lab=pbias_ring}
N 680 910 680 1020 {lab=pbias_ring}
N 680 820 680 850 {lab=VDD}
N 920 640 920 670 {lab=VDD}
N 920 730 920 760 {lab=aux_head}
N 920 840 920 870 {lab=aux_foot}
N 920 930 920 960 {lab=VSS}
N 1320 640 1320 670 {lab=VDD}
N 1320 730 1320 760 {lab=ring8}
N 1320 840 1320 870 {lab=ring0}
N 1320 930 1320 960 {lab=VSS}
N 2350 680 2550 680 {bus=true lab=ring14,ring13,ring12,ring11,ring10,ring9,ring8,ring7}
N 2350 700 2550 700 {bus=true lab=ring6,ring5,ring4,ring3,ring2,ring1,ring0,ring15}
N 2350 730 2550 730 {bus=true lab=vc12,vc11,vc10,vc9,vc8,vc7,vc6,vc5}
N 2350 750 2550 750 {bus=true lab=vc4,vc3,vc2,vc1,vc0,vc15,vc14,vc13}
N 2350 780 2550 780 {lab=nbias_ring}
N 2350 800 2550 800 {lab=pbias_ring}
N 2350 830 2550 830 {lab=aux_head}
N 2350 850 2550 850 {lab=aux_foot}
N 2350 880 2550 880 {bus=true lab=seg7,seg6,seg5,seg4,seg3,seg2,seg1,seg0}
N 2350 900 2550 900 {bus=true lab=seg7_n,seg6_n,seg5_n,seg4_n,seg3_n,seg2_n,seg1_n,seg0_n}
N 2350 920 2550 920 {bus=true lab=band2,band1,band0}
N 2850 740 2950 740 {bus=true lab=ring7,ring6,ring5,ring4,ring3,ring2,ring1,ring0}
N 2850 760 2950 760 {bus=true lab=ring15,ring14,ring13,ring12,ring11,ring10,ring9,ring8}
N 2850 840 2950 840 {bus=true lab=vc7,vc6,vc5,vc4,vc3,vc2,vc1,vc0}
N 2850 860 2950 860 {bus=true lab=vc15,vc14,vc13,vc12,vc11,vc10,vc9,vc8}
N 2700 600 2700 640 {lab=VDD}
N 2700 960 2700 1000 {lab=VSS}
C {opin.sym} 3500 600 0 0 {name=p1 lab=vc0}
C {opin.sym} 3500 630 0 0 {name=p2 lab=vc1}
C {opin.sym} 3500 660 0 0 {name=p3 lab=vc2}
C {opin.sym} 3500 690 0 0 {name=p4 lab=vc3}
C {opin.sym} 3500 720 0 0 {name=p5 lab=vc4}
C {opin.sym} 3500 750 0 0 {name=p6 lab=vc5}
C {opin.sym} 3500 780 0 0 {name=p7 lab=vc6}
C {opin.sym} 3500 810 0 0 {name=p8 lab=vc7}
C {opin.sym} 3500 840 0 0 {name=p9 lab=vc8}
C {opin.sym} 3500 870 0 0 {name=p10 lab=vc9}
C {opin.sym} 3500 900 0 0 {name=p11 lab=vc10}
C {opin.sym} 3500 930 0 0 {name=p12 lab=vc11}
C {opin.sym} 3500 960 0 0 {name=p13 lab=vc12}
C {opin.sym} 3500 990 0 0 {name=p14 lab=vc13}
C {opin.sym} 3500 1020 0 0 {name=p15 lab=vc14}
C {opin.sym} 3500 1050 0 0 {name=p16 lab=vc15}
C {ipin.sym} 380 760 0 0 {name=p17 lab=nbias}
C {ipin.sym} 380 1020 0 0 {name=p18 lab=pbias}
C {ipin.sym} 100 0 0 0 {name=p19 lab=en1}
C {ipin.sym} 100 30 0 0 {name=p20 lab=en2}
C {ipin.sym} 100 60 0 0 {name=p21 lab=seg0}
C {ipin.sym} 100 90 0 0 {name=p22 lab=seg1}
C {ipin.sym} 100 120 0 0 {name=p23 lab=seg2}
C {ipin.sym} 100 150 0 0 {name=p24 lab=seg3}
C {ipin.sym} 100 180 0 0 {name=p25 lab=seg4}
C {ipin.sym} 100 210 0 0 {name=p26 lab=seg5}
C {ipin.sym} 100 240 0 0 {name=p27 lab=seg6}
C {ipin.sym} 100 270 0 0 {name=p28 lab=seg7}
C {ipin.sym} 100 300 0 0 {name=p29 lab=band0}
C {ipin.sym} 100 330 0 0 {name=p30 lab=band1}
C {ipin.sym} 100 360 0 0 {name=p31 lab=band2}
C {ipin.sym} 100 390 0 0 {name=p32 lab=stop}
C {iopin.sym} 60 440 0 0 {name=p33 lab=VDD}
C {iopin.sym} 60 470 0 0 {name=p34 lab=VSS}
C {lab_pin.sym} 340 -60 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 320 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=M1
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
C {sky130_fd_pr/pfet_01v8.sym} 400 80 0 0 {name=M2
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 340 120 0 0 {name=l3 sig_type=std_logic lab=en1}
C {lab_pin.sym} 460 120 0 1 {name=l4 sig_type=std_logic lab=en1_n}
C {lab_pin.sym} 420 80 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 160 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 160 0 0 {name=M3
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
C {sky130_fd_pr/pfet_01v8.sym} 640 80 0 0 {name=M4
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 580 120 0 0 {name=l7 sig_type=std_logic lab=en2}
C {lab_pin.sym} 700 120 0 1 {name=l8 sig_type=std_logic lab=en2_n}
C {lab_pin.sym} 660 80 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 160 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 160 0 0 {name=M5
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
C {sky130_fd_pr/pfet_01v8.sym} 880 80 0 0 {name=M6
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 120 0 0 {name=l11 sig_type=std_logic lab=stop}
C {lab_pin.sym} 940 120 0 1 {name=l12 sig_type=std_logic lab=stop_n}
C {lab_pin.sym} 900 80 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 160 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 160 0 0 {name=M7[7:0]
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
C {sky130_fd_pr/pfet_01v8.sym} 1500 80 0 0 {name=M8[7:0]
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
C {lab_pin.sym} 1440 120 0 0 {name=l15 sig_type=std_logic lab=seg7,seg6,seg5,seg4,seg3,seg2,seg1,seg0}
C {lab_pin.sym} 1560 120 0 1 {name=l16 sig_type=std_logic lab=seg7_n,seg6_n,seg5_n,seg4_n,seg3_n,seg2_n,seg1_n,seg0_n}
C {lab_pin.sym} 1520 80 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 160 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 700 0 0 {name=M9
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
C {sky130_fd_pr/nfet_01v8.sym} 660 700 0 0 {name=M10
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
C {lab_pin.sym} 440 700 0 0 {name=l19 sig_type=std_logic lab=en2}
C {lab_pin.sym} 480 700 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 700 0 0 {name=l21 sig_type=std_logic lab=en2_n}
C {lab_pin.sym} 680 700 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 780 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 640 0 1 {name=l24 sig_type=std_logic lab=nbias_ring}
C {sky130_fd_pr/nfet_01v8.sym} 460 960 0 0 {name=M11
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
C {sky130_fd_pr/pfet_01v8.sym} 460 1080 0 0 {name=M12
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 660 880 0 0 {name=M13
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
C {lab_pin.sym} 440 960 0 0 {name=l25 sig_type=std_logic lab=en2}
C {lab_pin.sym} 480 960 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 1080 0 0 {name=l27 sig_type=std_logic lab=en2_n}
C {lab_pin.sym} 480 1080 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 880 0 0 {name=l29 sig_type=std_logic lab=en2}
C {lab_pin.sym} 680 880 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 820 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 1020 0 1 {name=l32 sig_type=std_logic lab=pbias_ring}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=M16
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=M17
W=4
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
C {lab_pin.sym} 920 640 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 700 0 0 {name=l34 sig_type=std_logic lab=en1_n}
C {lab_pin.sym} 920 700 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 760 0 1 {name=l36 sig_type=std_logic lab=aux_head}
C {lab_pin.sym} 920 840 0 1 {name=l37 sig_type=std_logic lab=aux_foot}
C {lab_pin.sym} 880 900 0 0 {name=l38 sig_type=std_logic lab=en1}
C {lab_pin.sym} 920 900 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 960 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 700 0 0 {name=M15
W=2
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
C {sky130_fd_pr/nfet_01v8.sym} 1300 900 0 0 {name=M14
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
C {lab_pin.sym} 1320 640 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1280 700 0 0 {name=l42 sig_type=std_logic lab=stop_n}
C {lab_pin.sym} 1320 700 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 760 0 1 {name=l44 sig_type=std_logic lab=ring8}
C {lab_pin.sym} 1320 840 0 1 {name=l45 sig_type=std_logic lab=ring0}
C {lab_pin.sym} 1280 900 0 0 {name=l46 sig_type=std_logic lab=stop}
C {lab_pin.sym} 1320 900 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 960 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {xschem/subring_stage.sym} 2700 800 0 0 {name=x[7:0]}
C {lab_pin.sym} 2350 680 0 0 {name=l49 sig_type=std_logic lab=ring14,ring13,ring12,ring11,ring10,ring9,ring8,ring7}
C {lab_pin.sym} 2350 700 0 0 {name=l50 sig_type=std_logic lab=ring6,ring5,ring4,ring3,ring2,ring1,ring0,ring15}
C {lab_pin.sym} 2350 730 0 0 {name=l51 sig_type=std_logic lab=vc12,vc11,vc10,vc9,vc8,vc7,vc6,vc5}
C {lab_pin.sym} 2350 750 0 0 {name=l52 sig_type=std_logic lab=vc4,vc3,vc2,vc1,vc0,vc15,vc14,vc13}
C {lab_pin.sym} 2350 780 0 0 {name=l53 sig_type=std_logic lab=nbias_ring}
C {lab_pin.sym} 2350 800 0 0 {name=l54 sig_type=std_logic lab=pbias_ring}
C {lab_pin.sym} 2350 830 0 0 {name=l55 sig_type=std_logic lab=aux_head}
C {lab_pin.sym} 2350 850 0 0 {name=l56 sig_type=std_logic lab=aux_foot}
C {lab_pin.sym} 2350 880 0 0 {name=l57 sig_type=std_logic lab=seg7,seg6,seg5,seg4,seg3,seg2,seg1,seg0}
C {lab_pin.sym} 2350 900 0 0 {name=l58 sig_type=std_logic lab=seg7_n,seg6_n,seg5_n,seg4_n,seg3_n,seg2_n,seg1_n,seg0_n}
C {lab_pin.sym} 2350 920 0 0 {name=l59 sig_type=std_logic lab=band2,band1,band0}
C {lab_pin.sym} 2950 740 0 1 {name=l60 sig_type=std_logic lab=ring7,ring6,ring5,ring4,ring3,ring2,ring1,ring0}
C {lab_pin.sym} 2950 760 0 1 {name=l61 sig_type=std_logic lab=ring15,ring14,ring13,ring12,ring11,ring10,ring9,ring8}
C {lab_pin.sym} 2950 840 0 1 {name=l62 sig_type=std_logic lab=vc7,vc6,vc5,vc4,vc3,vc2,vc1,vc0}
C {lab_pin.sym} 2950 860 0 1 {name=l63 sig_type=std_logic lab=vc15,vc14,vc13,vc12,vc11,vc10,vc9,vc8}
C {lab_pin.sym} 2700 600 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2700 1000 0 0 {name=l65 sig_type=std_logic lab=VSS}
