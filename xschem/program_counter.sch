v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {program_counter.sch   TSPC Johnson counter modulo 4, 5 or 6} 0 220 0 0 0.6 0.6 {}
T {Flop q0, next q0 = not(q1 and not p1 or q2 and (p0 or p1)), reset to 1} 100 -520 0 0 0.4 0.4 {}
T {Flop r1, next r1 = not q0, reset to 1} 1700 -520 0 0 0.4 0.4 {}
T {Flop q2, next q2 = not r1, reset to 0} 3300 -520 0 0 0.4 0.4 {}
T {Inverters and fb driver} 4680 -520 0 0 0.4 0.4 {}
T {Slow clock, small} 470 -400 0 0 0.2 0.2 {}
T {Static select} 470 -320 0 0 0.2 0.2 {}
T {Clock next to x0
against charge sharing} 230 -160 0 0 0.2 0.2 {}
T {Slow clock, minimum} 150 95 0 0 0.2 0.2 {}
T {Static select} 520 95 0 0 0.2 0.2 {}
T {Evaluate ahead of
the input race} 620 50 0 0 0.2 0.2 {}
T {Reset with the clock
high, no contention} 1020 20 0 0 0.18 0.18 {}
T {Drives two gates
and the fb chain} 1330 -240 0 0 0.2 0.2 {}
T {Slow clock, small} 1830 -320 0 0 0.2 0.2 {}
T {Slow clock, minimum} 1830 30 0 0 0.2 0.2 {}
T {Evaluate ahead of
the input race} 2220 50 0 0 0.2 0.2 {}
T {Reset with the clock
high, no contention} 2620 20 0 0 0.18 0.18 {}
T {Drives four gates} 2930 -240 0 0 0.2 0.2 {}
T {Slow clock, small} 3430 -320 0 0 0.2 0.2 {}
T {Slow clock, minimum,
pulls x2 low in reset} 3430 30 0 0 0.2 0.2 {}
T {Static reset holder,
x2 is low in reset} 4190 -320 0 0 0.2 0.2 {}
T {Evaluate ahead of
the input race} 3820 50 0 0 0.2 0.2 {}
T {Drives three gates} 4530 -240 0 0 0.2 0.2 {}
T {Slow clock,
minimum} 4730 -320 0 0 0.2 0.2 {}
T {Static control,
minimum} 4930 -320 0 0 0.2 0.2 {}
T {Static control,
minimum} 5130 -320 0 0 0.2 0.2 {}
T {Fan-out 3 into
the fb driver} 5330 -320 0 0 0.2 0.2 {}
T {Sharp edge into the PFD,
fb rise is the timed edge} 5530 -320 0 0 0.2 0.2 {}
C {ipin.sym} -200 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 -260 0 0 {name=p2 lab=p0}
C {ipin.sym} -200 -220 0 0 {name=p3 lab=p1}
C {ipin.sym} -200 -180 0 0 {name=p4 lab=rst}
C {opin.sym} 5760 -300 0 0 {name=p5 lab=q0}
C {opin.sym} 5760 -260 0 0 {name=p6 lab=q0b}
C {opin.sym} 5760 -220 0 0 {name=p7 lab=r1}
C {opin.sym} 5760 -180 0 0 {name=p8 lab=q2}
C {opin.sym} 5600 -110 0 0 {name=p9 lab=fb}
C {iopin.sym} 40 -440 0 1 {name=p10 lab=VDD}
C {iopin.sym} 40 120 0 1 {name=p11 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -380 0 0 {name=M1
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
C {sky130_fd_pr/pfet_01v8.sym} 340 -380 0 0 {name=M2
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
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=M3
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
C {sky130_fd_pr/pfet_01v8.sym} 340 -300 0 0 {name=M4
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
C {sky130_fd_pr/pfet_01v8.sym} 340 -220 0 0 {name=M5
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
C {sky130_fd_pr/pfet_01v8.sym} 100 -140 0 0 {name=M6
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
C {sky130_fd_pr/nfet_01v8.sym} 100 -20 0 0 {name=M7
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
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=M8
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
C {sky130_fd_pr/nfet_01v8.sym} 340 -20 0 0 {name=M9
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
C {sky130_fd_pr/nfet_01v8.sym} 340 60 0 0 {name=M10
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
C {sky130_fd_pr/nfet_01v8.sym} 480 60 0 0 {name=M11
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
C {sky130_fd_pr/pfet_01v8.sym} 800 -220 0 0 {name=M12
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
C {sky130_fd_pr/nfet_01v8.sym} 800 -20 0 0 {name=M13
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
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=M14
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
C {sky130_fd_pr/nfet_01v8.sym} 980 -20 0 0 {name=M15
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
C {sky130_fd_pr/pfet_01v8.sym} 1200 -220 0 0 {name=M16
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 -20 0 0 {name=M17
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 60 0 0 {name=M18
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
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=M19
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
C {sky130_fd_pr/pfet_01v8.sym} 1700 -220 0 0 {name=M20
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
C {sky130_fd_pr/nfet_01v8.sym} 1700 -20 0 0 {name=M21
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
C {sky130_fd_pr/pfet_01v8.sym} 2400 -220 0 0 {name=M22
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
C {sky130_fd_pr/nfet_01v8.sym} 2400 -20 0 0 {name=M23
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
C {sky130_fd_pr/nfet_01v8.sym} 2400 60 0 0 {name=M24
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
C {sky130_fd_pr/nfet_01v8.sym} 2580 -20 0 0 {name=M25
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
C {sky130_fd_pr/pfet_01v8.sym} 2800 -220 0 0 {name=M26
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
C {sky130_fd_pr/nfet_01v8.sym} 2800 -20 0 0 {name=M27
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
C {sky130_fd_pr/nfet_01v8.sym} 2800 60 0 0 {name=M28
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
C {sky130_fd_pr/pfet_01v8.sym} 3300 -300 0 0 {name=M29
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
C {sky130_fd_pr/pfet_01v8.sym} 3300 -220 0 0 {name=M30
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
C {sky130_fd_pr/nfet_01v8.sym} 3300 -20 0 0 {name=M31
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
C {sky130_fd_pr/pfet_01v8.sym} 4000 -220 0 0 {name=M32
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
C {sky130_fd_pr/pfet_01v8.sym} 4180 -220 0 0 {name=M33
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
C {sky130_fd_pr/nfet_01v8.sym} 4000 -20 0 0 {name=M34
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
C {sky130_fd_pr/nfet_01v8.sym} 4000 60 0 0 {name=M35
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
C {sky130_fd_pr/pfet_01v8.sym} 4400 -220 0 0 {name=M36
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
C {sky130_fd_pr/nfet_01v8.sym} 4400 -20 0 0 {name=M37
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
C {sky130_fd_pr/nfet_01v8.sym} 4400 60 0 0 {name=M38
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
C {sky130_fd_pr/nfet_01v8.sym} 4700 -20 0 0 {name=M39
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
C {sky130_fd_pr/pfet_01v8.sym} 4700 -220 0 0 {name=M40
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
C {sky130_fd_pr/nfet_01v8.sym} 4900 -20 0 0 {name=M41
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
C {sky130_fd_pr/pfet_01v8.sym} 4900 -220 0 0 {name=M42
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
C {sky130_fd_pr/nfet_01v8.sym} 5100 -20 0 0 {name=M43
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
C {sky130_fd_pr/pfet_01v8.sym} 5100 -220 0 0 {name=M44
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
C {sky130_fd_pr/nfet_01v8.sym} 5300 -20 0 0 {name=M45
W=0.64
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
C {sky130_fd_pr/pfet_01v8.sym} 5300 -220 0 0 {name=M46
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
C {sky130_fd_pr/nfet_01v8.sym} 5500 -20 0 0 {name=M47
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
C {sky130_fd_pr/pfet_01v8.sym} 5500 -220 0 0 {name=M48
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
C {lab_pin.sym} 80 -380 0 0 {name=l1 sig_type=std_logic lab=q1}
C {lab_pin.sym} 320 -380 0 0 {name=l2 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 80 -300 0 0 {name=l3 sig_type=std_logic lab=q2}
C {lab_pin.sym} 320 -300 0 0 {name=l4 sig_type=std_logic lab=p0}
C {lab_pin.sym} 320 -220 0 0 {name=l5 sig_type=std_logic lab=p1}
C {lab_pin.sym} 80 -140 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 80 -20 0 0 {name=l7 sig_type=std_logic lab=q1}
C {lab_pin.sym} 80 60 0 0 {name=l8 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 320 -20 0 0 {name=l9 sig_type=std_logic lab=q2}
C {lab_pin.sym} 320 60 0 0 {name=l10 sig_type=std_logic lab=p0}
C {lab_pin.sym} 460 60 0 0 {name=l11 sig_type=std_logic lab=p1}
C {lab_pin.sym} 780 -220 0 0 {name=l12 sig_type=std_logic lab=clk}
C {lab_pin.sym} 780 60 0 0 {name=l13 sig_type=std_logic lab=clk}
C {lab_pin.sym} 960 -20 0 0 {name=l14 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1180 -20 0 0 {name=l15 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1300 -110 0 1 {name=l16 sig_type=std_logic lab=q0}
C {lab_pin.sym} 1680 -300 0 0 {name=l17 sig_type=std_logic lab=q0}
C {lab_pin.sym} 1680 -220 0 0 {name=l18 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1680 -20 0 0 {name=l19 sig_type=std_logic lab=q0}
C {lab_pin.sym} 2380 -220 0 0 {name=l20 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2380 60 0 0 {name=l21 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2560 -20 0 0 {name=l22 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2780 -20 0 0 {name=l23 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2900 -110 0 1 {name=l24 sig_type=std_logic lab=r1}
C {lab_pin.sym} 3280 -300 0 0 {name=l25 sig_type=std_logic lab=r1}
C {lab_pin.sym} 3280 -220 0 0 {name=l26 sig_type=std_logic lab=clk}
C {lab_pin.sym} 3280 -20 0 0 {name=l27 sig_type=std_logic lab=r1}
C {lab_pin.sym} 3980 -220 0 0 {name=l28 sig_type=std_logic lab=clk}
C {lab_pin.sym} 4160 -220 0 0 {name=l29 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 3980 60 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 4380 -20 0 0 {name=l31 sig_type=std_logic lab=clk}
C {lab_pin.sym} 4500 -110 0 1 {name=l32 sig_type=std_logic lab=q2}
C {lab_pin.sym} 4640 -110 0 0 {name=l33 sig_type=std_logic lab=r1}
C {lab_pin.sym} 4780 -110 0 1 {name=l34 sig_type=std_logic lab=q1}
C {lab_pin.sym} 4840 -110 0 0 {name=l35 sig_type=std_logic lab=p1}
C {lab_pin.sym} 4980 -110 0 1 {name=l36 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 5040 -110 0 0 {name=l37 sig_type=std_logic lab=rst}
C {lab_pin.sym} 5180 -110 0 1 {name=l38 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 5240 -110 0 0 {name=l39 sig_type=std_logic lab=q0}
C {lab_wire.sym} 5400 -110 0 0 {name=l40 sig_type=std_logic lab=q0b}
C {lab_pin.sym} 120 -380 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 -380 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -300 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 -300 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 -220 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -140 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -20 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 60 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 -20 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 60 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 60 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -220 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -20 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 60 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 -20 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -220 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -20 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 60 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 -300 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 -220 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 -20 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -220 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 -20 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 60 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2600 -20 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 -220 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 -20 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 60 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 -300 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3320 -220 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3320 -20 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 -220 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4200 -220 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4020 -20 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4020 60 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4420 -220 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4420 -20 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4420 60 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4720 -220 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4720 -20 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4920 -220 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4920 -20 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5120 -220 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5120 -20 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5320 -220 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5320 -20 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5520 -220 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5520 -20 0 1 {name=l88 sig_type=std_logic lab=VSS}
N 40 -440 5520 -440 {lab=VDD}
N 40 120 5520 120 {lab=VSS}
N 120 -440 120 -410 {lab=VDD}
N 360 -440 360 -410 {lab=VDD}
N 120 -350 120 -340 {lab=m1}
N 120 -340 120 -330 {lab=m1}
N 360 -350 360 -340 {lab=m1}
N 360 -340 360 -330 {lab=m1}
N 120 -340 360 -340 {lab=m1}
N 360 -270 360 -250 {lab=m2}
N 120 -270 120 -180 {lab=m3}
N 120 -180 120 -170 {lab=m3}
N 360 -190 360 -180 {lab=m3}
N 120 -180 360 -180 {lab=m3}
N 120 -110 120 -80 {lab=x0}
N 120 -80 120 -50 {lab=x0}
N 120 -80 360 -80 {lab=x0}
N 360 -80 360 -50 {lab=x0}
N 360 -80 760 -80 {lab=x0}
N 760 -80 760 -20 {lab=x0}
N 760 -20 780 -20 {lab=x0}
N 120 10 120 30 {lab=m4}
N 120 90 120 120 {lab=VSS}
N 360 10 360 20 {lab=m5}
N 360 20 360 30 {lab=m5}
N 360 20 500 20 {lab=m5}
N 500 20 500 30 {lab=m5}
N 360 90 360 120 {lab=VSS}
N 500 90 500 120 {lab=VSS}
N 820 -440 820 -250 {lab=VDD}
N 820 -190 820 -110 {lab=y0}
N 820 -110 820 -50 {lab=y0}
N 820 -110 1000 -110 {lab=y0}
N 1000 -110 1000 -50 {lab=y0}
N 1000 -110 1140 -110 {lab=y0}
N 1140 -220 1140 -110 {lab=y0}
N 1140 -110 1140 60 {lab=y0}
N 1140 -220 1180 -220 {lab=y0}
N 1140 60 1180 60 {lab=y0}
N 820 10 820 30 {lab=m6}
N 820 90 820 120 {lab=VSS}
N 1000 10 1000 120 {lab=VSS}
N 1220 -440 1220 -250 {lab=VDD}
N 1220 -190 1220 -110 {lab=q0}
N 1220 -110 1220 -50 {lab=q0}
N 1220 -110 1300 -110 {lab=q0}
N 1220 10 1220 30 {lab=m7}
N 1220 90 1220 120 {lab=VSS}
N 1720 -440 1720 -330 {lab=VDD}
N 1720 -270 1720 -250 {lab=m8}
N 1720 -190 1720 -80 {lab=x1}
N 1720 -80 1720 -50 {lab=x1}
N 1720 -80 2360 -80 {lab=x1}
N 2360 -80 2360 -20 {lab=x1}
N 2360 -20 2380 -20 {lab=x1}
N 1720 10 1720 120 {lab=VSS}
N 2420 -440 2420 -250 {lab=VDD}
N 2420 -190 2420 -110 {lab=y1}
N 2420 -110 2420 -50 {lab=y1}
N 2420 -110 2600 -110 {lab=y1}
N 2600 -110 2600 -50 {lab=y1}
N 2600 -110 2740 -110 {lab=y1}
N 2740 -220 2740 -110 {lab=y1}
N 2740 -110 2740 60 {lab=y1}
N 2740 -220 2780 -220 {lab=y1}
N 2740 60 2780 60 {lab=y1}
N 2420 10 2420 30 {lab=m9}
N 2420 90 2420 120 {lab=VSS}
N 2600 10 2600 120 {lab=VSS}
N 2820 -440 2820 -250 {lab=VDD}
N 2820 -190 2820 -110 {lab=r1}
N 2820 -110 2820 -50 {lab=r1}
N 2820 -110 2900 -110 {lab=r1}
N 2820 10 2820 30 {lab=m10}
N 2820 90 2820 120 {lab=VSS}
N 3320 -440 3320 -330 {lab=VDD}
N 3320 -270 3320 -250 {lab=m11}
N 3320 -190 3320 -80 {lab=x2}
N 3320 -80 3320 -50 {lab=x2}
N 3320 -80 3960 -80 {lab=x2}
N 3960 -80 3960 -20 {lab=x2}
N 3960 -20 3980 -20 {lab=x2}
N 3320 10 3320 120 {lab=VSS}
N 4020 -440 4020 -250 {lab=VDD}
N 4200 -440 4200 -250 {lab=VDD}
N 4020 -190 4020 -110 {lab=y2}
N 4200 -190 4200 -110 {lab=y2}
N 4020 -110 4200 -110 {lab=y2}
N 4020 -110 4020 -50 {lab=y2}
N 4200 -110 4340 -110 {lab=y2}
N 4340 -220 4340 -110 {lab=y2}
N 4340 -110 4340 60 {lab=y2}
N 4340 -220 4380 -220 {lab=y2}
N 4340 60 4380 60 {lab=y2}
N 4020 10 4020 30 {lab=m12}
N 4020 90 4020 120 {lab=VSS}
N 4420 -440 4420 -250 {lab=VDD}
N 4420 -190 4420 -110 {lab=q2}
N 4420 -110 4420 -50 {lab=q2}
N 4420 -110 4500 -110 {lab=q2}
N 4420 10 4420 30 {lab=m13}
N 4420 90 4420 120 {lab=VSS}
N 4640 -110 4680 -110 {lab=r1}
N 4680 -220 4680 -110 {lab=r1}
N 4680 -110 4680 -20 {lab=r1}
N 4720 -440 4720 -250 {lab=VDD}
N 4720 -190 4720 -110 {lab=q1}
N 4720 -110 4720 -50 {lab=q1}
N 4720 -110 4780 -110 {lab=q1}
N 4720 10 4720 120 {lab=VSS}
N 4840 -110 4880 -110 {lab=p1}
N 4880 -220 4880 -110 {lab=p1}
N 4880 -110 4880 -20 {lab=p1}
N 4920 -440 4920 -250 {lab=VDD}
N 4920 -190 4920 -110 {lab=p1b}
N 4920 -110 4920 -50 {lab=p1b}
N 4920 -110 4980 -110 {lab=p1b}
N 4920 10 4920 120 {lab=VSS}
N 5040 -110 5080 -110 {lab=rst}
N 5080 -220 5080 -110 {lab=rst}
N 5080 -110 5080 -20 {lab=rst}
N 5120 -440 5120 -250 {lab=VDD}
N 5120 -190 5120 -110 {lab=rstb}
N 5120 -110 5120 -50 {lab=rstb}
N 5120 -110 5180 -110 {lab=rstb}
N 5120 10 5120 120 {lab=VSS}
N 5240 -110 5280 -110 {lab=q0}
N 5280 -220 5280 -110 {lab=q0}
N 5280 -110 5280 -20 {lab=q0}
N 5320 -440 5320 -250 {lab=VDD}
N 5320 -190 5320 -110 {lab=q0b}
N 5320 -110 5320 -50 {lab=q0b}
N 5320 -110 5400 -110 {lab=q0b}
N 5400 -110 5480 -110 {lab=q0b}
N 5320 10 5320 120 {lab=VSS}
N 5480 -220 5480 -110 {lab=q0b}
N 5480 -110 5480 -20 {lab=q0b}
N 5520 -440 5520 -250 {lab=VDD}
N 5520 -190 5520 -110 {lab=fb}
N 5520 -110 5520 -50 {lab=fb}
N 5520 -110 5600 -110 {lab=fb}
N 5520 10 5520 120 {lab=VSS}
