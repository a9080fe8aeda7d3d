v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_buffer.sch   Two-inverter clock buffer from a common node} 40 240 0 0 0.6 0.6 {}
T {Input stage} 150 -240 0 0 0.4 0.4 {}
T {Output stage} 550 -240 0 0 0.4 0.4 {}
T {L = 0.3 for phase matching (sigma Vth about 4 mV),
with twice the width to keep the drive of 2/0.15} 310 50 0 0 0.2 0.2 {}
T {twice the NMOS for a mid-rail threshold} 310 -90 0 0 0.2 0.2 {}
T {falls in about 50 ps into a sampler load at ss} 710 50 0 0 0.2 0.2 {}
T {2.5 times the NMOS for near-equal edges} 710 -90 0 0 0.2 0.2 {}
N 60 0 180 0 {lab=in}
N 180 -70 180 0 {lab=in}
N 180 0 180 70 {lab=in}
N 220 -40 220 0 {lab=mid}
N 220 0 220 40 {lab=mid}
N 220 0 580 0 {lab=mid}
N 580 -70 580 0 {lab=mid}
N 580 0 580 70 {lab=mid}
N 620 -40 620 0 {lab=out}
N 620 0 620 40 {lab=out}
N 620 0 760 0 {lab=out}
N 100 -160 220 -160 {lab=VDD}
N 220 -160 620 -160 {lab=VDD}
N 220 -160 220 -100 {lab=VDD}
N 620 -160 620 -100 {lab=VDD}
N 100 160 220 160 {lab=VSS}
N 220 160 620 160 {lab=VSS}
N 220 100 220 160 {lab=VSS}
N 620 100 620 160 {lab=VSS}
C {ipin.sym} 60 0 0 0 {name=p1 lab=in}
C {opin.sym} 760 0 0 0 {name=p2 lab=out}
C {iopin.sym} 100 -160 0 1 {name=p3 lab=VDD}
C {iopin.sym} 100 160 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -70 0 0 {name=M2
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
C {sky130_fd_pr/nfet_01v8.sym} 200 70 0 0 {name=M1
W=4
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
C {sky130_fd_pr/pfet_01v8.sym} 600 -70 0 0 {name=M4
W=5
L=0.15
nf=1
mult=5
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 600 70 0 0 {name=M3
W=5
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -70 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 70 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -70 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 70 0 1 {name=l4 sig_type=std_logic lab=VSS}
