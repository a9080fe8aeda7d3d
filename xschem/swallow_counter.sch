v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {swallow_counter.sch   Swallow count decoded from the program counter} -200 340 0 0 0.6 0.6 {}
T {modn = not(q2 (r1 (s0 + s1) + q0b s1) + q0 r1 s0 s1)} -200 400 0 0 0.35 0.35 {}
T {Pull-up} -60 -540 0 0 0.4 0.4 {}
T {Pull-down} -60 -140 0 0 0.4 0.4 {}
T {Output} 740 -320 0 0 0.4 0.4 {}
T {All minimum, settles within
three prescaler cycles} 720 140 0 0 0.2 0.2 {}
T {s0 and s1 are static} 720 110 0 0 0.2 0.2 {}
T {drives one prescaler
input pair} 880 -100 0 0 0.2 0.2 {}
T {2x NMOS for
equal edges} 880 -240 0 0 0.2 0.2 {}
C {ipin.sym} -120 -420 0 0 {name=p1 lab=q0}
C {ipin.sym} -120 -380 0 0 {name=p2 lab=q0b}
C {ipin.sym} -120 -340 0 0 {name=p3 lab=r1}
C {ipin.sym} -120 -300 0 0 {name=p4 lab=q2}
C {ipin.sym} -120 -260 0 0 {name=p5 lab=s0}
C {ipin.sym} -120 -220 0 0 {name=p6 lab=s1}
C {opin.sym} 920 -160 0 0 {name=p7 lab=mod}
C {iopin.sym} 40 -560 0 1 {name=p8 lab=VDD}
C {iopin.sym} 40 260 0 1 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -500 0 0 {name=M11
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
C {sky130_fd_pr/pfet_01v8.sym} 260 -500 0 0 {name=M12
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
C {sky130_fd_pr/pfet_01v8.sym} 420 -500 0 0 {name=M13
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
C {sky130_fd_pr/pfet_01v8.sym} 580 -500 0 0 {name=M14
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
C {sky130_fd_pr/pfet_01v8.sym} 100 -380 0 0 {name=M15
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
C {sky130_fd_pr/pfet_01v8.sym} 260 -380 0 0 {name=M16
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
C {sky130_fd_pr/pfet_01v8.sym} 420 -380 0 0 {name=M17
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
C {sky130_fd_pr/pfet_01v8.sym} 420 -300 0 0 {name=M18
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
C {sky130_fd_pr/pfet_01v8.sym} 260 -220 0 0 {name=M19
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
C {sky130_fd_pr/pfet_01v8.sym} 580 -220 0 0 {name=M20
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
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=M1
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
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M2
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
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M3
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
C {sky130_fd_pr/nfet_01v8.sym} 260 100 0 0 {name=M4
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
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M5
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
C {sky130_fd_pr/nfet_01v8.sym} 420 100 0 0 {name=M6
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
C {sky130_fd_pr/nfet_01v8.sym} 580 -100 0 0 {name=M7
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
C {sky130_fd_pr/nfet_01v8.sym} 580 0 0 0 {name=M8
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
C {sky130_fd_pr/nfet_01v8.sym} 580 100 0 0 {name=M9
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
C {sky130_fd_pr/nfet_01v8.sym} 580 200 0 0 {name=M10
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
C {sky130_fd_pr/pfet_01v8.sym} 780 -220 0 0 {name=M22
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
C {sky130_fd_pr/nfet_01v8.sym} 780 -100 0 0 {name=M21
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
C {lab_pin.sym} 80 -500 0 0 {name=l1 sig_type=std_logic lab=q0}
C {lab_pin.sym} 240 -500 0 0 {name=l2 sig_type=std_logic lab=r1}
C {lab_pin.sym} 400 -500 0 0 {name=l3 sig_type=std_logic lab=s0}
C {lab_pin.sym} 560 -500 0 0 {name=l4 sig_type=std_logic lab=s1}
C {lab_pin.sym} 80 -380 0 0 {name=l5 sig_type=std_logic lab=q2}
C {lab_pin.sym} 240 -380 0 0 {name=l6 sig_type=std_logic lab=r1}
C {lab_pin.sym} 400 -380 0 0 {name=l7 sig_type=std_logic lab=s0}
C {lab_pin.sym} 400 -300 0 0 {name=l8 sig_type=std_logic lab=s1}
C {lab_pin.sym} 240 -220 0 0 {name=l9 sig_type=std_logic lab=q0b}
C {lab_pin.sym} 560 -220 0 0 {name=l10 sig_type=std_logic lab=s1}
C {lab_pin.sym} 80 -100 0 0 {name=l11 sig_type=std_logic lab=q2}
C {lab_pin.sym} 80 0 0 0 {name=l12 sig_type=std_logic lab=r1}
C {lab_pin.sym} 80 100 0 0 {name=l13 sig_type=std_logic lab=s0}
C {lab_pin.sym} 240 100 0 0 {name=l14 sig_type=std_logic lab=s1}
C {lab_pin.sym} 400 0 0 0 {name=l15 sig_type=std_logic lab=q0b}
C {lab_pin.sym} 400 100 0 0 {name=l16 sig_type=std_logic lab=s1}
C {lab_pin.sym} 560 -100 0 0 {name=l17 sig_type=std_logic lab=q0}
C {lab_pin.sym} 560 0 0 0 {name=l18 sig_type=std_logic lab=r1}
C {lab_pin.sym} 560 100 0 0 {name=l19 sig_type=std_logic lab=s0}
C {lab_pin.sym} 560 200 0 0 {name=l20 sig_type=std_logic lab=s1}
C {lab_pin.sym} 120 -500 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -500 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 -500 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 -500 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -380 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -380 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 -380 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 -300 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -220 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 -220 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -220 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -100 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 0 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 100 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 100 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 -100 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 0 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 100 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 200 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -100 0 1 {name=l42 sig_type=std_logic lab=VSS}
N 40 -560 120 -560 {lab=VDD}
N 120 -560 280 -560 {lab=VDD}
N 280 -560 440 -560 {lab=VDD}
N 440 -560 600 -560 {lab=VDD}
N 600 -560 800 -560 {lab=VDD}
N 120 -560 120 -530 {lab=VDD}
N 280 -560 280 -530 {lab=VDD}
N 440 -560 440 -530 {lab=VDD}
N 600 -560 600 -530 {lab=VDD}
N 800 -560 800 -250 {lab=VDD}
N 120 -470 120 -440 {lab=h1}
N 280 -470 280 -440 {lab=h1}
N 440 -470 440 -440 {lab=h1}
N 600 -470 600 -440 {lab=h1}
N 120 -440 280 -440 {lab=h1}
N 280 -440 440 -440 {lab=h1}
N 440 -440 600 -440 {lab=h1}
N 120 -440 120 -410 {lab=h1}
N 280 -440 280 -410 {lab=h1}
N 440 -440 440 -410 {lab=h1}
N 440 -350 440 -330 {lab=h3}
N 280 -350 280 -260 {lab=h2}
N 280 -260 280 -250 {lab=h2}
N 440 -270 440 -260 {lab=h2}
N 280 -260 440 -260 {lab=h2}
N 440 -260 600 -260 {lab=h2}
N 600 -260 600 -250 {lab=h2}
N 120 -350 120 -160 {lab=modn}
N 280 -190 280 -160 {lab=modn}
N 600 -190 600 -160 {lab=modn}
N 120 -160 280 -160 {lab=modn}
N 280 -160 600 -160 {lab=modn}
N 600 -160 760 -160 {lab=modn}
N 120 -160 120 -130 {lab=modn}
N 600 -160 600 -130 {lab=modn}
N 120 -70 120 -50 {lab=k1}
N 120 -50 120 -30 {lab=k1}
N 120 -50 440 -50 {lab=k1}
N 440 -50 440 -30 {lab=k1}
N 120 30 120 50 {lab=k2}
N 120 50 120 70 {lab=k2}
N 120 50 280 50 {lab=k2}
N 280 50 280 70 {lab=k2}
N 440 30 440 70 {lab=k3}
N 600 -70 600 -30 {lab=k4}
N 600 30 600 70 {lab=k5}
N 600 130 600 170 {lab=k6}
N 760 -220 760 -160 {lab=modn}
N 760 -160 760 -100 {lab=modn}
N 800 -190 800 -160 {lab=mod}
N 800 -160 800 -130 {lab=mod}
N 800 -160 920 -160 {lab=mod}
N 40 260 120 260 {lab=VSS}
N 120 260 280 260 {lab=VSS}
N 280 260 440 260 {lab=VSS}
N 440 260 600 260 {lab=VSS}
N 600 260 800 260 {lab=VSS}
N 120 130 120 260 {lab=VSS}
N 280 130 280 260 {lab=VSS}
N 440 130 440 260 {lab=VSS}
N 600 230 600 260 {lab=VSS}
N 800 -70 800 260 {lab=VSS}
