v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {prescaler.sch   TSPC divide-by-4/5 prescaler with static reset} 0 220 0 0 0.6 0.6 {}
T {Flop a, next a = not(b or c and mod), reset to 1} 100 -440 0 0 0.4 0.4 {}
T {Flop bn, next bn = not a, reset to 0} 1500 -440 0 0 0.4 0.4 {}
T {Flop c, next c = not bn, reset to 0} 2900 -440 0 0 0.4 0.4 {}
T {Inverters} 4280 -440 0 0 0.4 0.4 {}
T {Three-high stack must
rise in half a cycle} 230 -320 0 0 0.2 0.2 {}
T {Clock next to xa
against charge sharing} 230 -160 0 0 0.2 0.2 {}
T {Two-high stack,
mod settles early} 230 50 0 0 0.2 0.2 {}
T {Reset cuts the precharge,
doubled for the stack} 730 -320 0 0 0.2 0.2 {}
T {Precharge in half a cycle
through two devices} 730 -240 0 0 0.2 0.2 {}
T {Evaluate ahead of
the input race} 400 50 0 0 0.2 0.2 {}
T {Static reset,
no contention} 830 20 0 0 0.2 0.2 {}
T {Drives one input pair} 1130 -240 0 0 0.2 0.2 {}
T {Precharge in
half a cycle} 1800 -240 0 0 0.2 0.2 {}
T {Static reset holder,
xb is low in reset} 2190 -320 0 0 0.2 0.2 {}
T {Evaluate ahead of
the input race} 1800 50 0 0 0.2 0.2 {}
T {Drives two inverters
and flop c} 2530 -240 0 0 0.2 0.2 {}
T {Holds bn low with the
clock stopped low} 2600 30 0 0 0.2 0.2 {}
T {Heaviest output} 2450 95 0 0 0.2 0.2 {}
T {Reset cuts the pull-up,
three-high stack} 3030 -320 0 0 0.2 0.2 {}
T {Static reset} 3170 30 0 0 0.2 0.2 {}
T {Precharge in
half a cycle} 3200 -240 0 0 0.2 0.2 {}
T {Static reset holder} 3590 -320 0 0 0.2 0.2 {}
T {Evaluate ahead of
the input race} 3200 50 0 0 0.2 0.2 {}
T {Drives one input pair} 3930 -240 0 0 0.2 0.2 {}
T {Holds c low with the
clock stopped low} 4000 30 0 0 0.2 0.2 {}
T {Light load,
flop a input} 4330 -320 0 0 0.2 0.2 {}
T {Drives the
counter clocks} 4530 -320 0 0 0.2 0.2 {}
T {Static control,
minimum} 4730 -320 0 0 0.2 0.2 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 -160 0 0 {name=p2 lab=mod}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=rst}
C {opin.sym} 4580 -110 0 0 {name=p4 lab=out}
C {iopin.sym} 40 -360 0 1 {name=p5 lab=VDD}
C {iopin.sym} 40 120 0 1 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=M1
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
C {sky130_fd_pr/pfet_01v8.sym} 100 -220 0 0 {name=M2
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
C {sky130_fd_pr/pfet_01v8.sym} 340 -220 0 0 {name=M3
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
C {sky130_fd_pr/pfet_01v8.sym} 100 -140 0 0 {name=M4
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
C {sky130_fd_pr/nfet_01v8.sym} 340 -20 0 0 {name=M5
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
C {sky130_fd_pr/nfet_01v8.sym} 100 -20 0 0 {name=M6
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
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=M7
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
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M8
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
C {sky130_fd_pr/pfet_01v8.sym} 600 -220 0 0 {name=M9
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
C {sky130_fd_pr/nfet_01v8.sym} 600 -20 0 0 {name=M10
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
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=M11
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
C {sky130_fd_pr/nfet_01v8.sym} 780 -20 0 0 {name=M12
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
C {sky130_fd_pr/pfet_01v8.sym} 1000 -220 0 0 {name=M13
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 -20 0 0 {name=M14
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=M15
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
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=M16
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
C {sky130_fd_pr/pfet_01v8.sym} 1500 -220 0 0 {name=M17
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
C {sky130_fd_pr/nfet_01v8.sym} 1500 -20 0 0 {name=M18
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
C {sky130_fd_pr/pfet_01v8.sym} 2000 -220 0 0 {name=M19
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
C {sky130_fd_pr/pfet_01v8.sym} 2180 -220 0 0 {name=M20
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
C {sky130_fd_pr/nfet_01v8.sym} 2000 -20 0 0 {name=M21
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
C {sky130_fd_pr/nfet_01v8.sym} 2000 60 0 0 {name=M22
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
C {sky130_fd_pr/pfet_01v8.sym} 2400 -220 0 0 {name=M23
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
C {sky130_fd_pr/nfet_01v8.sym} 2400 -20 0 0 {name=M24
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
C {sky130_fd_pr/nfet_01v8.sym} 2400 60 0 0 {name=M26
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
C {sky130_fd_pr/pfet_01v8.sym} 2900 -300 0 0 {name=M27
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
C {sky130_fd_pr/pfet_01v8.sym} 2900 -220 0 0 {name=M28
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
C {sky130_fd_pr/pfet_01v8.sym} 2900 -140 0 0 {name=M29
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
C {sky130_fd_pr/nfet_01v8.sym} 2900 -20 0 0 {name=M30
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
C {sky130_fd_pr/nfet_01v8.sym} 3140 -20 0 0 {name=M31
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
C {sky130_fd_pr/pfet_01v8.sym} 3400 -220 0 0 {name=M32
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
C {sky130_fd_pr/pfet_01v8.sym} 3580 -220 0 0 {name=M33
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
C {sky130_fd_pr/nfet_01v8.sym} 3400 -20 0 0 {name=M34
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
C {sky130_fd_pr/nfet_01v8.sym} 3400 60 0 0 {name=M35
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
C {sky130_fd_pr/pfet_01v8.sym} 3800 -220 0 0 {name=M36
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
C {sky130_fd_pr/nfet_01v8.sym} 3800 -20 0 0 {name=M37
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
C {sky130_fd_pr/nfet_01v8.sym} 3980 -20 0 0 {name=M38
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
C {sky130_fd_pr/nfet_01v8.sym} 3800 60 0 0 {name=M39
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
C {sky130_fd_pr/nfet_01v8.sym} 4300 -20 0 0 {name=M40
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
C {sky130_fd_pr/pfet_01v8.sym} 4300 -220 0 0 {name=M41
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
C {sky130_fd_pr/nfet_01v8.sym} 4500 -20 0 0 {name=M42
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
C {sky130_fd_pr/pfet_01v8.sym} 4500 -220 0 0 {name=M43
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
C {sky130_fd_pr/nfet_01v8.sym} 4700 -20 0 0 {name=M44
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
C {sky130_fd_pr/pfet_01v8.sym} 4700 -220 0 0 {name=M45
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
C {lab_pin.sym} 80 -300 0 0 {name=l1 sig_type=std_logic lab=b}
C {lab_pin.sym} 80 -220 0 0 {name=l2 sig_type=std_logic lab=c}
C {lab_pin.sym} 320 -220 0 0 {name=l3 sig_type=std_logic lab=mod}
C {lab_pin.sym} 80 -140 0 0 {name=l4 sig_type=std_logic lab=clk}
C {lab_pin.sym} 320 -20 0 0 {name=l5 sig_type=std_logic lab=b}
C {lab_pin.sym} 80 -20 0 0 {name=l6 sig_type=std_logic lab=c}
C {lab_pin.sym} 80 60 0 0 {name=l7 sig_type=std_logic lab=mod}
C {lab_pin.sym} 580 -300 0 0 {name=l8 sig_type=std_logic lab=rst}
C {lab_pin.sym} 580 -220 0 0 {name=l9 sig_type=std_logic lab=clk}
C {lab_pin.sym} 580 60 0 0 {name=l10 sig_type=std_logic lab=clk}
C {lab_pin.sym} 760 -20 0 0 {name=l11 sig_type=std_logic lab=rst}
C {lab_pin.sym} 980 -20 0 0 {name=l12 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1100 -110 0 1 {name=l13 sig_type=std_logic lab=a}
C {lab_pin.sym} 1480 -300 0 0 {name=l14 sig_type=std_logic lab=a}
C {lab_pin.sym} 1480 -220 0 0 {name=l15 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1480 -20 0 0 {name=l16 sig_type=std_logic lab=a}
C {lab_pin.sym} 1980 -220 0 0 {name=l17 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2160 -220 0 0 {name=l18 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1980 60 0 0 {name=l19 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2380 -20 0 0 {name=l20 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2560 -20 0 0 {name=l21 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2660 -80 0 1 {name=l22 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2880 -300 0 0 {name=l23 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2880 -220 0 0 {name=l24 sig_type=std_logic lab=bn}
C {lab_pin.sym} 2880 -140 0 0 {name=l25 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2880 -20 0 0 {name=l26 sig_type=std_logic lab=bn}
C {lab_pin.sym} 3120 -20 0 0 {name=l27 sig_type=std_logic lab=rst}
C {lab_pin.sym} 3380 -220 0 0 {name=l28 sig_type=std_logic lab=clk}
C {lab_pin.sym} 3560 -220 0 0 {name=l29 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 3380 60 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 3780 -20 0 0 {name=l31 sig_type=std_logic lab=clk}
C {lab_pin.sym} 3960 -20 0 0 {name=l32 sig_type=std_logic lab=rst}
C {lab_pin.sym} 4060 -80 0 1 {name=l33 sig_type=std_logic lab=c}
C {lab_pin.sym} 4240 -110 0 0 {name=l34 sig_type=std_logic lab=bn}
C {lab_pin.sym} 4380 -110 0 1 {name=l35 sig_type=std_logic lab=b}
C {lab_pin.sym} 4440 -110 0 0 {name=l36 sig_type=std_logic lab=bn}
C {lab_pin.sym} 4640 -110 0 0 {name=l37 sig_type=std_logic lab=rst}
C {lab_pin.sym} 4780 -110 0 1 {name=l38 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 120 -300 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -220 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 -220 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -140 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 -20 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -20 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 60 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -300 0 1 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -220 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -20 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 60 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -20 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -220 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -20 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 60 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 -300 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -220 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -20 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 -220 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 -220 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 -20 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2020 60 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 -220 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 -20 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2600 -20 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 60 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 -300 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2920 -220 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2920 -140 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2920 -20 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3160 -20 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 -220 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3600 -220 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3420 -20 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3420 60 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3820 -220 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3820 -20 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4000 -20 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3820 60 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4320 -220 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4320 -20 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4520 -220 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4520 -20 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4720 -220 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4720 -20 0 1 {name=l83 sig_type=std_logic lab=VSS}
N 40 -360 4720 -360 {lab=VDD}
N 40 120 4720 120 {lab=VSS}
N 120 -360 120 -330 {lab=VDD}
N 120 -270 120 -260 {lab=pa1}
N 120 -260 120 -250 {lab=pa1}
N 120 -260 360 -260 {lab=pa1}
N 360 -260 360 -250 {lab=pa1}
N 120 -190 120 -180 {lab=pa2}
N 120 -180 120 -170 {lab=pa2}
N 120 -180 360 -180 {lab=pa2}
N 360 -190 360 -180 {lab=pa2}
N 120 -110 120 -80 {lab=xa}
N 120 -80 120 -50 {lab=xa}
N 120 -80 360 -80 {lab=xa}
N 360 -80 360 -50 {lab=xa}
N 360 -80 560 -80 {lab=xa}
N 560 -80 560 -20 {lab=xa}
N 560 -20 580 -20 {lab=xa}
N 120 10 120 30 {lab=na1}
N 120 90 120 120 {lab=VSS}
N 360 10 360 120 {lab=VSS}
N 620 -360 620 -330 {lab=VDD}
N 620 -270 620 -250 {lab=pa3}
N 620 -190 620 -110 {lab=ya}
N 620 -110 620 -50 {lab=ya}
N 620 -110 800 -110 {lab=ya}
N 800 -110 800 -50 {lab=ya}
N 620 10 620 30 {lab=na2}
N 620 90 620 120 {lab=VSS}
N 800 10 800 120 {lab=VSS}
N 800 -110 940 -110 {lab=ya}
N 940 -220 940 -110 {lab=ya}
N 940 -110 940 60 {lab=ya}
N 940 -220 980 -220 {lab=ya}
N 940 60 980 60 {lab=ya}
N 1020 -360 1020 -250 {lab=VDD}
N 1020 -190 1020 -110 {lab=a}
N 1020 -110 1020 -50 {lab=a}
N 1020 -110 1100 -110 {lab=a}
N 1020 10 1020 30 {lab=na3}
N 1020 90 1020 120 {lab=VSS}
N 1520 -360 1520 -330 {lab=VDD}
N 1520 -270 1520 -250 {lab=pb1}
N 1520 -190 1520 -80 {lab=xb}
N 1520 -80 1520 -50 {lab=xb}
N 1520 -80 1960 -80 {lab=xb}
N 1960 -80 1960 -20 {lab=xb}
N 1960 -20 1980 -20 {lab=xb}
N 1520 10 1520 120 {lab=VSS}
N 2020 -360 2020 -250 {lab=VDD}
N 2200 -360 2200 -250 {lab=VDD}
N 2020 -190 2020 -110 {lab=yb}
N 2200 -190 2200 -110 {lab=yb}
N 2020 -110 2200 -110 {lab=yb}
N 2020 -110 2020 -50 {lab=yb}
N 2020 10 2020 30 {lab=nb1}
N 2020 90 2020 120 {lab=VSS}
N 2200 -110 2340 -110 {lab=yb}
N 2340 -220 2340 -110 {lab=yb}
N 2340 -110 2340 60 {lab=yb}
N 2340 -220 2380 -220 {lab=yb}
N 2340 60 2380 60 {lab=yb}
N 2420 -360 2420 -250 {lab=VDD}
N 2420 -190 2420 -80 {lab=bn}
N 2420 -80 2420 -50 {lab=bn}
N 2420 -80 2600 -80 {lab=bn}
N 2600 -80 2600 -50 {lab=bn}
N 2600 -80 2660 -80 {lab=bn}
N 2420 10 2420 20 {lab=nb2}
N 2420 20 2420 30 {lab=nb2}
N 2420 20 2600 20 {lab=nb2}
N 2600 10 2600 20 {lab=nb2}
N 2420 90 2420 120 {lab=VSS}
N 2920 -360 2920 -330 {lab=VDD}
N 2920 -270 2920 -250 {lab=pc1}
N 2920 -190 2920 -170 {lab=pc2}
N 2920 -110 2920 -80 {lab=xc}
N 2920 -80 2920 -50 {lab=xc}
N 2920 -80 3160 -80 {lab=xc}
N 3160 -80 3160 -50 {lab=xc}
N 3160 -80 3360 -80 {lab=xc}
N 3360 -80 3360 -20 {lab=xc}
N 3360 -20 3380 -20 {lab=xc}
N 2920 10 2920 120 {lab=VSS}
N 3160 10 3160 120 {lab=VSS}
N 3420 -360 3420 -250 {lab=VDD}
N 3600 -360 3600 -250 {lab=VDD}
N 3420 -190 3420 -110 {lab=yc}
N 3600 -190 3600 -110 {lab=yc}
N 3420 -110 3600 -110 {lab=yc}
N 3420 -110 3420 -50 {lab=yc}
N 3420 10 3420 30 {lab=nc1}
N 3420 90 3420 120 {lab=VSS}
N 3600 -110 3740 -110 {lab=yc}
N 3740 -220 3740 -110 {lab=yc}
N 3740 -110 3740 60 {lab=yc}
N 3740 -220 3780 -220 {lab=yc}
N 3740 60 3780 60 {lab=yc}
N 3820 -360 3820 -250 {lab=VDD}
N 3820 -190 3820 -80 {lab=c}
N 3820 -80 3820 -50 {lab=c}
N 3820 -80 4000 -80 {lab=c}
N 4000 -80 4000 -50 {lab=c}
N 4000 -80 4060 -80 {lab=c}
N 3820 10 3820 20 {lab=nc2}
N 3820 20 3820 30 {lab=nc2}
N 3820 20 4000 20 {lab=nc2}
N 4000 10 4000 20 {lab=nc2}
N 3820 90 3820 120 {lab=VSS}
N 4240 -110 4280 -110 {lab=bn}
N 4280 -220 4280 -110 {lab=bn}
N 4280 -110 4280 -20 {lab=bn}
N 4320 -360 4320 -250 {lab=VDD}
N 4320 -190 4320 -110 {lab=b}
N 4320 -110 4320 -50 {lab=b}
N 4320 -110 4380 -110 {lab=b}
N 4320 10 4320 120 {lab=VSS}
N 4440 -110 4480 -110 {lab=bn}
N 4480 -220 4480 -110 {lab=bn}
N 4480 -110 4480 -20 {lab=bn}
N 4520 -360 4520 -250 {lab=VDD}
N 4520 -190 4520 -110 {lab=out}
N 4520 -110 4520 -50 {lab=out}
N 4520 -110 4580 -110 {lab=out}
N 4520 10 4520 120 {lab=VSS}
N 4640 -110 4680 -110 {lab=rst}
N 4680 -220 4680 -110 {lab=rst}
N 4680 -110 4680 -20 {lab=rst}
N 4720 -360 4720 -250 {lab=VDD}
N 4720 -190 4720 -110 {lab=rstb}
N 4720 -110 4720 -50 {lab=rstb}
N 4720 -110 4780 -110 {lab=rstb}
N 4720 10 4720 120 {lab=VSS}
