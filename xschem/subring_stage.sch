v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {subring_stage.sch   One pseudo-differential stage of the sub-ring} 0 -340 0 0 0.7 0.7 {}
T {Ring stage} 120 -200 0 0 0.5 0.5 {}
T {Band capacitors and trim} 1740 -200 0 0 0.5 0.5 {}
T {Pre-driver} 2840 -200 0 0 0.5 0.5 {}
T {NMOS at L = 0.3 for phase
matching, about 6 fF on the
ring node with its PMOS} 2840 240 0 0 0.2 0.2 {}
T {Output segments and varactors} 3140 -200 0 0 0.5 0.5 {}
T {Unstarved, two fingers, for speed at ss
and 125 C under the 1:1 footer} 300 40 0 0 0.2 0.2 {}
T {Low Vt, two fingers, for speed} 300 140 0 0 0.2 0.2 {}
T {One footer for both halves, 1:1 against
the bias diode at the same L, so it limits
the current over the whole control range.
Wider footers sit in triode and the ring
then follows their resistance.} 300 320 0 0 0.2 0.2 {}
T {Cross pair of 0.29 (P) and 0.09 (N).
The PMOS breaks the even static state
at start-up. At 1.4 um the ring stayed
static after stop was released.} 700 -10 0 0 0.2 0.2 {}
T {Shares the footer, so the pair
is starved with the stage} 700 240 0 0 0.2 0.2 {}
T {Weak (L = 1), so it steers the ring
without forcing it and cannot hold
the even static state with the footer} 1100 150 0 0 0.2 0.2 {}
T {Holds an off ring high
without static current} 1500 40 0 0 0.2 0.2 {}
T {Stop hold. Every node carries
one for equal load.} 1500 150 0 0 0.2 0.2 {}
T {Gate tied low, kept for
equal load} 1500 850 0 0 0.2 0.2 {}
T {Source and drain sit on the
trim DAC. Short (L = 0.25) for
a small share of the node load.} 1760 240 0 0 0.2 0.2 {}
T {About 15, 29 and 50 fF. The top bit is a little
under twice the middle one, which evens the step
from code 3 to code 4.
PMOS switches to VDD with the drain on the plate,
in 0.42 um fingers sized to their plates (about
80 ps each when on). An off switch is held just
below threshold by its gate driver, so it bleeds
its plate to VDD in 20 ns or more with no device
at the ring node. A resistor bleed of 20 ns would
not fit the stage and its substrate capacitance
on the plate cost about 11 % of band 0 at ss_hot.} 2160 260 0 0 0.2 0.2 {}
T {Weights 4, 2 and 6 for seg[0], seg[1] and seg[2].
The switches sit next to the common node, so an off segment
loads every node alike whatever the state of its ring.
Each varactor is high with its segment.} 3140 420 0 0 0.2 0.2 {}
N 120 -60 1420 -60 {lab=VDD}
N 120 360 1420 360 {lab=VSS}
N 220 -60 220 50 {lab=VDD}
N 220 110 220 130 {lab=ring_a}
N 220 190 220 230 {lab=foot}
N 220 290 220 360 {lab=VSS}
N 180 80 180 160 {lab=in_a}
N 60 120 180 120 {lab=in_a}
N 220 120 260 120 {lab=ring_a}
N 220 210 620 210 {lab=foot}
N 620 -60 620 50 {lab=VDD}
N 620 110 620 130 {lab=ring_a}
N 620 190 620 210 {lab=foot}
N 580 80 580 160 {lab=ring_b}
N 540 120 580 120 {lab=ring_b}
N 620 120 660 120 {lab=ring_a}
N 1020 10 1020 50 {lab=aux_head}
N 1020 110 1020 130 {lab=ring_a}
N 1020 190 1020 230 {lab=aux_foot}
N 980 80 980 160 {lab=aux_a}
N 940 120 980 120 {lab=aux_a}
N 1020 120 1060 120 {lab=ring_a}
N 1420 -60 1420 50 {lab=VDD}
N 1420 110 1420 130 {lab=ring_a}
N 1420 190 1420 360 {lab=VSS}
N 1420 120 1460 120 {lab=ring_a}
N 120 640 1420 640 {lab=VDD}
N 120 1060 1420 1060 {lab=VSS}
N 220 640 220 750 {lab=VDD}
N 220 810 220 830 {lab=ring_b}
N 220 890 220 930 {lab=foot}
N 180 780 180 860 {lab=in_b}
N 60 820 180 820 {lab=in_b}
N 220 820 260 820 {lab=ring_b}
N 220 910 620 910 {lab=foot}
N 620 640 620 750 {lab=VDD}
N 620 810 620 830 {lab=ring_b}
N 620 890 620 910 {lab=foot}
N 580 780 580 860 {lab=ring_a}
N 540 820 580 820 {lab=ring_a}
N 620 820 660 820 {lab=ring_b}
N 1020 710 1020 750 {lab=aux_head}
N 1020 810 1020 830 {lab=ring_b}
N 1020 890 1020 930 {lab=aux_foot}
N 980 780 980 860 {lab=aux_b}
N 940 820 980 820 {lab=aux_b}
N 1020 820 1060 820 {lab=ring_b}
N 1420 640 1420 750 {lab=VDD}
N 1420 810 1420 830 {lab=ring_b}
N 1420 890 1420 1060 {lab=VSS}
N 1420 820 1460 820 {lab=ring_b}
N 1740 360 2620 360 {lab=VDD}
N 2140 10 2140 50 {lab=ring_a}
N 2140 110 2140 150 {lab=band0_a}
N 2140 210 2140 360 {lab=VDD}
N 2380 10 2380 50 {lab=ring_a}
N 2380 110 2380 150 {lab=band1_a}
N 2380 210 2380 360 {lab=VDD}
N 2620 10 2620 50 {lab=ring_a}
N 2620 110 2620 150 {lab=band2_a}
N 2620 210 2620 360 {lab=VDD}
N 1740 1060 2620 1060 {lab=VDD}
N 2140 710 2140 750 {lab=ring_b}
N 2140 810 2140 850 {lab=band0_b}
N 2140 910 2140 1060 {lab=VDD}
N 2380 710 2380 750 {lab=ring_b}
N 2380 810 2380 850 {lab=band1_b}
N 2380 910 2380 1060 {lab=VDD}
N 2620 710 2620 750 {lab=ring_b}
N 2620 810 2620 850 {lab=band2_b}
N 2620 910 2620 1060 {lab=VDD}
N 2860 -60 2940 -60 {lab=VDD}
N 2860 360 2940 360 {lab=VSS}
N 2940 -60 2940 50 {lab=VDD}
N 2940 110 2940 130 {lab=pre_a}
N 2940 190 2940 360 {lab=VSS}
N 2900 80 2900 160 {lab=ring_a}
N 2860 120 2900 120 {lab=ring_a}
N 2940 120 2980 120 {lab=pre_a}
N 2860 640 2940 640 {lab=VDD}
N 2860 1060 2940 1060 {lab=VSS}
N 2940 640 2940 750 {lab=VDD}
N 2940 810 2940 830 {lab=pre_b}
N 2940 890 2940 1060 {lab=VSS}
N 2900 780 2900 860 {lab=ring_b}
N 2860 820 2900 820 {lab=ring_b}
N 2940 820 2980 820 {lab=pre_b}
N 3140 -60 3960 -60 {lab=VDD}
N 3140 360 3960 360 {lab=VSS}
N 3240 -60 3240 -30 {lab=VDD}
N 3240 30 3240 70 {lab=up0_a}
N 3240 130 3240 170 {lab=vc_a}
N 3240 230 3240 270 {lab=dn0_a}
N 3240 330 3240 360 {lab=VSS}
N 3240 150 3300 150 {lab=vc_a}
N 3600 -60 3600 -30 {lab=VDD}
N 3600 30 3600 70 {lab=up1_a}
N 3600 130 3600 170 {lab=vc_a}
N 3600 230 3600 270 {lab=dn1_a}
N 3600 330 3600 360 {lab=VSS}
N 3600 150 3660 150 {lab=vc_a}
N 3960 -60 3960 -30 {lab=VDD}
N 3960 30 3960 70 {lab=up2_a}
N 3960 130 3960 170 {lab=vc_a}
N 3960 230 3960 270 {lab=dn2_a}
N 3960 330 3960 360 {lab=VSS}
N 3960 150 4020 150 {lab=vc_a}
N 3140 640 3960 640 {lab=VDD}
N 3140 1060 3960 1060 {lab=VSS}
N 3240 640 3240 670 {lab=VDD}
N 3240 730 3240 770 {lab=up0_b}
N 3240 830 3240 870 {lab=vc_b}
N 3240 930 3240 970 {lab=dn0_b}
N 3240 1030 3240 1060 {lab=VSS}
N 3240 850 3300 850 {lab=vc_b}
N 3600 640 3600 670 {lab=VDD}
N 3600 730 3600 770 {lab=up1_b}
N 3600 830 3600 870 {lab=vc_b}
N 3600 930 3600 970 {lab=dn1_b}
N 3600 1030 3600 1060 {lab=VSS}
N 3600 850 3660 850 {lab=vc_b}
N 3960 640 3960 670 {lab=VDD}
N 3960 730 3960 770 {lab=up2_b}
N 3960 830 3960 870 {lab=vc_b}
N 3960 930 3960 970 {lab=dn2_b}
N 3960 1030 3960 1060 {lab=VSS}
N 3960 850 4020 850 {lab=vc_b}
C {ipin.sym} 60 120 0 0 {name=p1 lab=in_a}
C {ipin.sym} 60 820 0 0 {name=p2 lab=in_b}
C {ipin.sym} -100 0 0 0 {name=p3 lab=aux_a}
C {ipin.sym} -100 40 0 0 {name=p4 lab=aux_b}
C {ipin.sym} -100 80 0 0 {name=p5 lab=nbias}
C {ipin.sym} -100 120 0 0 {name=p6 lab=aux_head}
C {ipin.sym} -100 160 0 0 {name=p7 lab=aux_foot}
C {ipin.sym} -100 200 0 0 {name=p8 lab=en1}
C {ipin.sym} -100 240 0 0 {name=p9 lab=hold}
C {ipin.sym} -100 280 0 0 {name=p10 lab=seg[2:0]}
C {ipin.sym} -100 320 0 0 {name=p11 lab=seg_n[2:0]}
C {ipin.sym} -100 360 0 0 {name=p12 lab=band_n[2:0]}
C {ipin.sym} -100 400 0 0 {name=p13 lab=vtrim}
C {opin.sym} 4300 300 0 0 {name=p14 lab=ring_a}
C {opin.sym} 4300 340 0 0 {name=p15 lab=ring_b}
C {opin.sym} 4300 400 0 0 {name=p16 lab=vc_a}
C {opin.sym} 4300 440 0 0 {name=p17 lab=vc_b}
C {iopin.sym} -100 480 0 0 {name=p18 lab=VDD}
C {iopin.sym} -100 520 0 0 {name=p19 lab=VSS}
C {lab_pin.sym} 120 -60 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 360 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 80 0 0 {name=M1
W=7
L=0.15
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 160 0 0 {name=M2
W=4.5
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 260 0 0 {name=M3
W=24
L=0.5
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 180 260 0 0 {name=l3 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 220 80 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 160 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 260 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 120 0 1 {name=l7 sig_type=std_logic lab=ring_a}
C {sky130_fd_pr/pfet_01v8.sym} 600 80 0 0 {name=M4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 160 0 0 {name=M5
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 540 120 0 0 {name=l8 sig_type=std_logic lab=ring_b}
C {lab_pin.sym} 660 120 0 1 {name=l9 sig_type=std_logic lab=ring_a}
C {lab_pin.sym} 620 80 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 160 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 80 0 0 {name=M6
W=0.42
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=M7
W=0.42
L=1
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
C {lab_pin.sym} 940 120 0 0 {name=l12 sig_type=std_logic lab=aux_a}
C {lab_pin.sym} 1060 120 0 1 {name=l13 sig_type=std_logic lab=ring_a}
C {lab_pin.sym} 1020 10 0 1 {name=l14 sig_type=std_logic lab=aux_head}
C {lab_pin.sym} 1020 230 0 1 {name=l15 sig_type=std_logic lab=aux_foot}
C {lab_pin.sym} 1020 80 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 160 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 80 0 0 {name=M8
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
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=M9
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
C {lab_pin.sym} 1380 80 0 0 {name=l18 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1380 160 0 0 {name=l19 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1460 120 0 1 {name=l20 sig_type=std_logic lab=ring_a}
C {lab_pin.sym} 1420 80 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 160 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 640 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 1060 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 780 0 0 {name=M10
W=7
L=0.15
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 860 0 0 {name=M11
W=4.5
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" 
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" 
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 930 0 1 {name=l25 sig_type=std_logic lab=foot}
C {lab_pin.sym} 220 780 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 860 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 230 0 1 {name=l28 sig_type=std_logic lab=foot}
C {lab_pin.sym} 260 820 0 1 {name=l29 sig_type=std_logic lab=ring_b}
C {sky130_fd_pr/pfet_01v8.sym} 600 780 0 0 {name=M13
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 860 0 0 {name=M14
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 540 820 0 0 {name=l30 sig_type=std_logic lab=ring_a}
C {lab_pin.sym} 660 820 0 1 {name=l31 sig_type=std_logic lab=ring_b}
C {lab_pin.sym} 620 780 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 860 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 780 0 0 {name=M15
W=0.42
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 860 0 0 {name=M16
W=0.42
L=1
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
C {lab_pin.sym} 940 820 0 0 {name=l34 sig_type=std_logic lab=aux_b}
C {lab_pin.sym} 1060 820 0 1 {name=l35 sig_type=std_logic lab=ring_b}
C {lab_pin.sym} 1020 710 0 1 {name=l36 sig_type=std_logic lab=aux_head}
C {lab_pin.sym} 1020 930 0 1 {name=l37 sig_type=std_logic lab=aux_foot}
C {lab_pin.sym} 1020 780 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 860 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 780 0 0 {name=M17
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
C {sky130_fd_pr/nfet_01v8.sym} 1400 860 0 0 {name=M18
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
C {lab_pin.sym} 1380 780 0 0 {name=l40 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1380 860 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 820 0 1 {name=l42 sig_type=std_logic lab=ring_b}
C {lab_pin.sym} 1420 780 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 860 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1740 360 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 160 0 0 {name=M19
W=0.42
L=0.25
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
C {lab_pin.sym} 1780 160 0 0 {name=l46 sig_type=std_logic lab=ring_a}
C {lab_pin.sym} 1820 130 0 1 {name=l47 sig_type=std_logic lab=vtrim}
C {lab_pin.sym} 1820 160 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 190 0 1 {name=l49 sig_type=std_logic lab=vtrim}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2140 80 0 0 {name=C1 model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2120 180 0 0 {name=M20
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
C {lab_pin.sym} 2140 10 0 1 {name=l50 sig_type=std_logic lab=ring_a}
C {lab_pin.sym} 2100 180 0 0 {name=l51 sig_type=std_logic lab=band_n[0]}
C {lab_pin.sym} 2140 180 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2380 80 0 0 {name=C2 model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2360 180 0 0 {name=M21
W=0.84
L=0.15
nf=2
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
C {lab_pin.sym} 2380 10 0 1 {name=l53 sig_type=std_logic lab=ring_a}
C {lab_pin.sym} 2340 180 0 0 {name=l54 sig_type=std_logic lab=band_n[1]}
C {lab_pin.sym} 2380 180 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 80 0 0 {name=C3 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2600 180 0 0 {name=M22
W=1.68
L=0.15
nf=4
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
C {lab_pin.sym} 2620 10 0 1 {name=l56 sig_type=std_logic lab=ring_a}
C {lab_pin.sym} 2580 180 0 0 {name=l57 sig_type=std_logic lab=band_n[2]}
C {lab_pin.sym} 2620 180 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1740 1060 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 860 0 0 {name=M23
W=0.42
L=0.25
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
C {lab_pin.sym} 1780 860 0 0 {name=l60 sig_type=std_logic lab=ring_b}
C {lab_pin.sym} 1820 830 0 1 {name=l61 sig_type=std_logic lab=vtrim}
C {lab_pin.sym} 1820 860 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 890 0 1 {name=l63 sig_type=std_logic lab=vtrim}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2140 780 0 0 {name=C4 model=cap_mim_m3_1 W=2.6 L=2.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2120 880 0 0 {name=M24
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
C {lab_pin.sym} 2140 710 0 1 {name=l64 sig_type=std_logic lab=ring_b}
C {lab_pin.sym} 2100 880 0 0 {name=l65 sig_type=std_logic lab=band_n[0]}
C {lab_pin.sym} 2140 880 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2380 780 0 0 {name=C5 model=cap_mim_m3_1 W=3.6 L=3.6 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2360 880 0 0 {name=M25
W=0.84
L=0.15
nf=2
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
C {lab_pin.sym} 2380 710 0 1 {name=l67 sig_type=std_logic lab=ring_b}
C {lab_pin.sym} 2340 880 0 0 {name=l68 sig_type=std_logic lab=band_n[1]}
C {lab_pin.sym} 2380 880 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 780 0 0 {name=C6 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2600 880 0 0 {name=M26
W=1.68
L=0.15
nf=4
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
C {lab_pin.sym} 2620 710 0 1 {name=l70 sig_type=std_logic lab=ring_b}
C {lab_pin.sym} 2580 880 0 0 {name=l71 sig_type=std_logic lab=band_n[2]}
C {lab_pin.sym} 2620 880 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2860 -60 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2860 360 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2920 80 0 0 {name=M27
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
C {sky130_fd_pr/nfet_01v8.sym} 2920 160 0 0 {name=M28
W=1.26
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
C {lab_pin.sym} 2860 120 0 0 {name=l75 sig_type=std_logic lab=ring_a}
C {lab_pin.sym} 2980 120 0 1 {name=l76 sig_type=std_logic lab=pre_a}
C {lab_pin.sym} 2940 80 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2940 160 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2860 640 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2860 1060 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2920 780 0 0 {name=M29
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
C {sky130_fd_pr/nfet_01v8.sym} 2920 860 0 0 {name=M30
W=1.26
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
C {lab_pin.sym} 2860 820 0 0 {name=l81 sig_type=std_logic lab=ring_b}
C {lab_pin.sym} 2980 820 0 1 {name=l82 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 2940 780 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2940 860 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3140 -60 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3140 360 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3220 0 0 0 {name=M31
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
C {sky130_fd_pr/pfet_01v8.sym} 3220 100 0 0 {name=M32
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3220 200 0 0 {name=M33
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3220 300 0 0 {name=M34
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
C {sky130_fd_pr/nfet_01v8.sym} 3320 150 0 0 {name=M35
W=2
L=0.5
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
C {lab_pin.sym} 3200 0 0 0 {name=l87 sig_type=std_logic lab=pre_a}
C {lab_pin.sym} 3200 100 0 0 {name=l88 sig_type=std_logic lab=seg_n[0]}
C {lab_pin.sym} 3200 200 0 0 {name=l89 sig_type=std_logic lab=seg[0]}
C {lab_pin.sym} 3200 300 0 0 {name=l90 sig_type=std_logic lab=pre_a}
C {lab_pin.sym} 3240 0 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3240 100 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3240 200 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3240 300 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3300 150 0 0 {name=l95 sig_type=std_logic lab=vc_a}
C {lab_pin.sym} 3340 120 0 1 {name=l96 sig_type=std_logic lab=seg_n[0]}
C {lab_pin.sym} 3340 150 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3340 180 0 1 {name=l98 sig_type=std_logic lab=seg_n[0]}
C {sky130_fd_pr/pfet_01v8.sym} 3580 0 0 0 {name=M36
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
C {sky130_fd_pr/pfet_01v8.sym} 3580 100 0 0 {name=M37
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
C {sky130_fd_pr/nfet_01v8.sym} 3580 200 0 0 {name=M38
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
C {sky130_fd_pr/nfet_01v8.sym} 3580 300 0 0 {name=M39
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
C {sky130_fd_pr/nfet_01v8.sym} 3680 150 0 0 {name=M40
W=1
L=0.5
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
C {lab_pin.sym} 3560 0 0 0 {name=l99 sig_type=std_logic lab=pre_a}
C {lab_pin.sym} 3560 100 0 0 {name=l100 sig_type=std_logic lab=seg_n[1]}
C {lab_pin.sym} 3560 200 0 0 {name=l101 sig_type=std_logic lab=seg[1]}
C {lab_pin.sym} 3560 300 0 0 {name=l102 sig_type=std_logic lab=pre_a}
C {lab_pin.sym} 3600 0 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3600 100 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3600 200 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3600 300 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3660 150 0 0 {name=l107 sig_type=std_logic lab=vc_a}
C {lab_pin.sym} 3700 120 0 1 {name=l108 sig_type=std_logic lab=seg_n[1]}
C {lab_pin.sym} 3700 150 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3700 180 0 1 {name=l110 sig_type=std_logic lab=seg_n[1]}
C {sky130_fd_pr/pfet_01v8.sym} 3940 0 0 0 {name=M41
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
C {sky130_fd_pr/pfet_01v8.sym} 3940 100 0 0 {name=M42
W=6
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
C {sky130_fd_pr/nfet_01v8.sym} 3940 200 0 0 {name=M43
W=3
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
C {sky130_fd_pr/nfet_01v8.sym} 3940 300 0 0 {name=M44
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4040 150 0 0 {name=M45
W=3
L=0.5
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
C {lab_pin.sym} 3920 0 0 0 {name=l111 sig_type=std_logic lab=pre_a}
C {lab_pin.sym} 3920 100 0 0 {name=l112 sig_type=std_logic lab=seg_n[2]}
C {lab_pin.sym} 3920 200 0 0 {name=l113 sig_type=std_logic lab=seg[2]}
C {lab_pin.sym} 3920 300 0 0 {name=l114 sig_type=std_logic lab=pre_a}
C {lab_pin.sym} 3960 0 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3960 100 0 1 {name=l116 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3960 200 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3960 300 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 150 0 0 {name=l119 sig_type=std_logic lab=vc_a}
C {lab_pin.sym} 4060 120 0 1 {name=l120 sig_type=std_logic lab=seg_n[2]}
C {lab_pin.sym} 4060 150 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4060 180 0 1 {name=l122 sig_type=std_logic lab=seg_n[2]}
C {lab_pin.sym} 3140 640 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3140 1060 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3220 700 0 0 {name=M46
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
C {sky130_fd_pr/pfet_01v8.sym} 3220 800 0 0 {name=M47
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3220 900 0 0 {name=M48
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3220 1000 0 0 {name=M49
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
C {sky130_fd_pr/nfet_01v8.sym} 3320 850 0 0 {name=M50
W=2
L=0.5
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
C {lab_pin.sym} 3200 700 0 0 {name=l125 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 3200 800 0 0 {name=l126 sig_type=std_logic lab=seg_n[0]}
C {lab_pin.sym} 3200 900 0 0 {name=l127 sig_type=std_logic lab=seg[0]}
C {lab_pin.sym} 3200 1000 0 0 {name=l128 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 3240 700 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3240 800 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3240 900 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3240 1000 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3300 850 0 0 {name=l133 sig_type=std_logic lab=vc_b}
C {lab_pin.sym} 3340 820 0 1 {name=l134 sig_type=std_logic lab=seg_n[0]}
C {lab_pin.sym} 3340 850 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3340 880 0 1 {name=l136 sig_type=std_logic lab=seg_n[0]}
C {sky130_fd_pr/pfet_01v8.sym} 3580 700 0 0 {name=M51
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
C {sky130_fd_pr/pfet_01v8.sym} 3580 800 0 0 {name=M52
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
C {sky130_fd_pr/nfet_01v8.sym} 3580 900 0 0 {name=M53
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
C {sky130_fd_pr/nfet_01v8.sym} 3580 1000 0 0 {name=M54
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
C {sky130_fd_pr/nfet_01v8.sym} 3680 850 0 0 {name=M55
W=1
L=0.5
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
C {lab_pin.sym} 3560 700 0 0 {name=l137 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 3560 800 0 0 {name=l138 sig_type=std_logic lab=seg_n[1]}
C {lab_pin.sym} 3560 900 0 0 {name=l139 sig_type=std_logic lab=seg[1]}
C {lab_pin.sym} 3560 1000 0 0 {name=l140 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 3600 700 0 1 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3600 800 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3600 900 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3600 1000 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3660 850 0 0 {name=l145 sig_type=std_logic lab=vc_b}
C {lab_pin.sym} 3700 820 0 1 {name=l146 sig_type=std_logic lab=seg_n[1]}
C {lab_pin.sym} 3700 850 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3700 880 0 1 {name=l148 sig_type=std_logic lab=seg_n[1]}
C {sky130_fd_pr/pfet_01v8.sym} 3940 700 0 0 {name=M56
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
C {sky130_fd_pr/pfet_01v8.sym} 3940 800 0 0 {name=M57
W=6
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
C {sky130_fd_pr/nfet_01v8.sym} 3940 900 0 0 {name=M58
W=3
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
C {sky130_fd_pr/nfet_01v8.sym} 3940 1000 0 0 {name=M59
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4040 850 0 0 {name=M60
W=3
L=0.5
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
C {lab_pin.sym} 3920 700 0 0 {name=l149 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 3920 800 0 0 {name=l150 sig_type=std_logic lab=seg_n[2]}
C {lab_pin.sym} 3920 900 0 0 {name=l151 sig_type=std_logic lab=seg[2]}
C {lab_pin.sym} 3920 1000 0 0 {name=l152 sig_type=std_logic lab=pre_b}
C {lab_pin.sym} 3960 700 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3960 800 0 1 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3960 900 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3960 1000 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 850 0 0 {name=l157 sig_type=std_logic lab=vc_b}
C {lab_pin.sym} 4060 820 0 1 {name=l158 sig_type=std_logic lab=seg_n[2]}
C {lab_pin.sym} 4060 850 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4060 880 0 1 {name=l160 sig_type=std_logic lab=seg_n[2]}
C {lab_pin.sym} 2140 150 0 0 {name=l161 sig_type=std_logic lab=band0_a}
C {lab_pin.sym} 2380 150 0 0 {name=l165 sig_type=std_logic lab=band1_a}
C {lab_pin.sym} 2620 150 0 0 {name=l169 sig_type=std_logic lab=band2_a}
C {lab_pin.sym} 2140 850 0 0 {name=l173 sig_type=std_logic lab=band0_b}
C {lab_pin.sym} 2380 850 0 0 {name=l177 sig_type=std_logic lab=band1_b}
C {lab_pin.sym} 2620 850 0 0 {name=l181 sig_type=std_logic lab=band2_b}
