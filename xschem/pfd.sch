v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd.sch   Tri-state phase-frequency detector with delayed reset} 40 1120 0 0 0.6 0.6 {}
T {UP flip-flop, clocked by ref} 100 -540 0 0 0.4 0.4 {}
T {DN flip-flop, clocked by fb} 100 -20 0 0 0.4 0.4 {}
T {Reset, rs = (up and dn, delayed) or rst} 100 500 0 0 0.4 0.4 {}
T {External reset} 140 590 0 0 0.3 0.3 {}
T {NOR} 400 590 0 0 0.3 0.3 {}
T {Reset delay} 700 590 0 0 0.3 0.3 {}
T {NAND} 980 590 0 0 0.3 0.3 {}
T {precharge, off during reset} 300 -400 0 0 0.2 0.2 {}
T {precharges while ref is low} 300 -320 0 0 0.2 0.2 {}
T {reset discharge} 300 -240 0 0 0.2 0.2 {}
T {restores ub after reset} 640 -400 0 0 0.2 0.2 {}
T {sets on the rising ref edge} 640 -320 0 0 0.2 0.2 {}
T {sets on the rising ref edge} 640 -240 0 0 0.2 0.2 {}
T {output inverter} 880 -360 0 0 0.2 0.2 {}
T {drives the pump} 880 -200 0 0 0.2 0.2 {}
T {every device sized as on the UP side} 640 20 0 0 0.2 0.2 {}
T {long, most of the
300 ps reset delay} 780 670 0 0 0.2 0.2 {}
N 60 -300 180 -300 {lab=ref}
N 220 -350 220 -330 {lab=ua1}
N 220 -270 220 -260 {lab=ua}
N 220 -260 220 -250 {lab=ua}
N 220 -260 420 -260 {lab=ua}
N 420 -380 420 -260 {lab=ua}
N 420 -260 420 -220 {lab=ua}
N 420 -380 520 -380 {lab=ua}
N 420 -220 520 -220 {lab=ua}
N 560 -350 560 -340 {lab=ub}
N 560 -340 560 -330 {lab=ub}
N 560 -270 560 -250 {lab=ub1}
N 560 -340 680 -340 {lab=ub}
N 680 -340 760 -340 {lab=ub}
N 760 -340 760 -180 {lab=ub}
N 800 -310 800 -260 {lab=up}
N 800 -260 800 -210 {lab=up}
N 800 -260 1000 -260 {lab=up}
N 100 -460 220 -460 {lab=VDD}
N 220 -460 560 -460 {lab=VDD}
N 560 -460 800 -460 {lab=VDD}
N 220 -460 220 -410 {lab=VDD}
N 560 -460 560 -410 {lab=VDD}
N 800 -460 800 -370 {lab=VDD}
N 100 -60 220 -60 {lab=VSS}
N 220 -60 560 -60 {lab=VSS}
N 560 -60 800 -60 {lab=VSS}
N 220 -190 220 -60 {lab=VSS}
N 560 -190 560 -60 {lab=VSS}
N 800 -150 800 -60 {lab=VSS}
N 60 220 180 220 {lab=fb}
N 220 170 220 190 {lab=da1}
N 220 250 220 260 {lab=da}
N 220 260 220 270 {lab=da}
N 220 260 420 260 {lab=da}
N 420 140 420 260 {lab=da}
N 420 260 420 300 {lab=da}
N 420 140 520 140 {lab=da}
N 420 300 520 300 {lab=da}
N 560 170 560 180 {lab=db}
N 560 180 560 190 {lab=db}
N 560 250 560 270 {lab=db1}
N 560 180 680 180 {lab=db}
N 680 180 760 180 {lab=db}
N 760 180 760 340 {lab=db}
N 800 210 800 260 {lab=dn}
N 800 260 800 310 {lab=dn}
N 800 260 1000 260 {lab=dn}
N 100 60 220 60 {lab=VDD}
N 220 60 560 60 {lab=VDD}
N 560 60 800 60 {lab=VDD}
N 220 60 220 110 {lab=VDD}
N 560 60 560 110 {lab=VDD}
N 800 60 800 150 {lab=VDD}
N 100 460 220 460 {lab=VSS}
N 220 460 560 460 {lab=VSS}
N 560 460 800 460 {lab=VSS}
N 220 330 220 460 {lab=VSS}
N 560 330 560 460 {lab=VSS}
N 800 370 800 460 {lab=VSS}
N 60 840 180 840 {lab=rst}
N 180 760 180 840 {lab=rst}
N 180 840 180 920 {lab=rst}
N 220 790 220 840 {lab=rstb}
N 220 840 220 890 {lab=rstb}
N 220 840 280 840 {lab=rstb}
N 440 750 440 770 {lab=r1}
N 440 830 440 860 {lab=both}
N 440 860 440 890 {lab=both}
N 440 860 620 860 {lab=both}
N 620 860 620 890 {lab=both}
N 620 860 720 860 {lab=both}
N 720 780 720 860 {lab=both}
N 720 860 720 940 {lab=both}
N 760 810 760 860 {lab=bothb}
N 760 860 760 910 {lab=bothb}
N 760 860 980 860 {lab=bothb}
N 980 760 980 860 {lab=bothb}
N 980 860 980 880 {lab=bothb}
N 1020 790 1020 820 {lab=rs}
N 1160 790 1160 820 {lab=rs}
N 1020 820 1160 820 {lab=rs}
N 1020 820 1020 850 {lab=rs}
N 1160 820 1240 820 {lab=rs}
N 1020 910 1020 950 {lab=r2}
N 100 640 220 640 {lab=VDD}
N 220 640 440 640 {lab=VDD}
N 440 640 760 640 {lab=VDD}
N 760 640 1020 640 {lab=VDD}
N 1020 640 1160 640 {lab=VDD}
N 220 640 220 730 {lab=VDD}
N 440 640 440 690 {lab=VDD}
N 760 640 760 750 {lab=VDD}
N 1020 640 1020 730 {lab=VDD}
N 1160 640 1160 730 {lab=VDD}
N 100 1040 220 1040 {lab=VSS}
N 220 1040 440 1040 {lab=VSS}
N 440 1040 620 1040 {lab=VSS}
N 620 1040 760 1040 {lab=VSS}
N 760 1040 1020 1040 {lab=VSS}
N 220 950 220 1040 {lab=VSS}
N 440 950 440 1040 {lab=VSS}
N 620 950 620 1040 {lab=VSS}
N 760 970 760 1040 {lab=VSS}
N 1020 1010 1020 1040 {lab=VSS}
C {ipin.sym} 60 -300 0 0 {name=p1 lab=ref}
C {ipin.sym} 60 220 0 0 {name=p2 lab=fb}
C {ipin.sym} 60 840 0 0 {name=p3 lab=rst}
C {opin.sym} 1000 -260 0 0 {name=p4 lab=up}
C {opin.sym} 1000 260 0 0 {name=p5 lab=dn}
C {iopin.sym} 100 -460 0 1 {name=p6 lab=VDD}
C {iopin.sym} 100 460 0 1 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -380 0 0 {name=MU1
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
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MU2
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
C {sky130_fd_pr/nfet_01v8.sym} 200 -220 0 0 {name=MU3
W=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 540 -380 0 0 {name=MU4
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
C {sky130_fd_pr/nfet_01v8.sym} 540 -300 0 0 {name=MU5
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
C {sky130_fd_pr/nfet_01v8.sym} 540 -220 0 0 {name=MU6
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
C {sky130_fd_pr/pfet_01v8.sym} 780 -340 0 0 {name=MU8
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
C {sky130_fd_pr/nfet_01v8.sym} 780 -180 0 0 {name=MU7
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
C {sky130_fd_pr/pfet_01v8.sym} 200 140 0 0 {name=MD1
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
C {sky130_fd_pr/pfet_01v8.sym} 200 220 0 0 {name=MD2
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
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MD3
W=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 540 140 0 0 {name=MD4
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
C {sky130_fd_pr/nfet_01v8.sym} 540 220 0 0 {name=MD5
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
C {sky130_fd_pr/nfet_01v8.sym} 540 300 0 0 {name=MD6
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
C {sky130_fd_pr/pfet_01v8.sym} 780 180 0 0 {name=MD8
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
C {sky130_fd_pr/nfet_01v8.sym} 780 340 0 0 {name=MD7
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
C {sky130_fd_pr/pfet_01v8.sym} 200 760 0 0 {name=MR12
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
C {sky130_fd_pr/nfet_01v8.sym} 200 920 0 0 {name=MR11
W=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 420 720 0 0 {name=MR3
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
C {sky130_fd_pr/pfet_01v8.sym} 420 800 0 0 {name=MR4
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
C {sky130_fd_pr/nfet_01v8.sym} 420 920 0 0 {name=MR1
W=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 600 920 0 0 {name=MR2
W=0.5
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
C {sky130_fd_pr/pfet_01v8.sym} 740 780 0 0 {name=MR6
W=0.42
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 740 940 0 0 {name=MR5
W=0.42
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
C {sky130_fd_pr/pfet_01v8.sym} 1000 760 0 0 {name=MR9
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
C {sky130_fd_pr/pfet_01v8.sym} 1140 760 0 0 {name=MR10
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 880 0 0 {name=MR7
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 980 0 0 {name=MR8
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
C {lab_pin.sym} 180 -380 0 0 {name=l1 sig_type=std_logic lab=rs}
C {lab_pin.sym} 180 -220 0 0 {name=l2 sig_type=std_logic lab=rs}
C {lab_pin.sym} 520 -300 0 0 {name=l3 sig_type=std_logic lab=ref}
C {lab_wire.sym} 680 -340 0 0 {name=l4 sig_type=std_logic lab=ub}
C {lab_pin.sym} 180 140 0 0 {name=l5 sig_type=std_logic lab=rs}
C {lab_pin.sym} 180 300 0 0 {name=l6 sig_type=std_logic lab=rs}
C {lab_pin.sym} 520 220 0 0 {name=l7 sig_type=std_logic lab=fb}
C {lab_wire.sym} 680 180 0 0 {name=l8 sig_type=std_logic lab=db}
C {lab_pin.sym} 280 840 0 1 {name=l9 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 400 720 0 0 {name=l10 sig_type=std_logic lab=ub}
C {lab_pin.sym} 400 800 0 0 {name=l11 sig_type=std_logic lab=db}
C {lab_pin.sym} 400 920 0 0 {name=l12 sig_type=std_logic lab=ub}
C {lab_pin.sym} 580 920 0 0 {name=l13 sig_type=std_logic lab=db}
C {lab_pin.sym} 1120 760 0 0 {name=l14 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 980 980 0 0 {name=l15 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1240 820 0 1 {name=l16 sig_type=std_logic lab=rs}
C {lab_pin.sym} 100 -60 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 60 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 640 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 100 1040 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -380 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -300 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -220 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 -380 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 -300 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 -220 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -340 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -180 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 140 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 220 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 300 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 140 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 220 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 300 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 180 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 340 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 760 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 920 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 720 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 800 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 920 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 920 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 780 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 940 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 760 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 760 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 880 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 980 0 1 {name=l48 sig_type=std_logic lab=VSS}
