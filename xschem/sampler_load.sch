v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sampler_load.sch   Clock inputs of four lane samplers on one phase} 40 260 0 0 0.6 0.6 {}
T {Route to the lanes} 150 -240 0 0 0.4 0.4 {}
T {Sampler clock gates} 720 -240 0 0 0.4 0.4 {}
T {estimated wire load, near half of 200 um met3} 170 100 0 0 0.2 0.2 {}
T {estimated wire load, 200 um met3 at 0.3 um wide} 280 -70 0 0 0.2 0.2 {}
T {estimated wire load, far half} 570 100 0 0 0.2 0.2 {}
T {one equivalent StrongARM per lane} 720 -210 0 0 0.3 0.3 {}
T {clocked tail of a 4 to 6 Gb/s sampler, one per lane} 910 50 0 0 0.2 0.2 {}
T {four 1 um precharge devices in each lane's sampler} 910 -90 0 0 0.2 0.2 {}
N 60 0 160 0 {lab=clk}
N 160 0 330 0 {lab=clk}
N 390 0 470 0 {lab=lanes}
N 470 0 560 0 {lab=lanes}
N 560 0 780 0 {lab=lanes}
N 780 -70 780 0 {lab=lanes}
N 780 0 780 70 {lab=lanes}
N 820 -100 820 -70 {lab=VDD}
N 820 -70 820 -40 {lab=VDD}
N 820 40 820 70 {lab=VSS}
N 820 70 820 100 {lab=VSS}
N 160 60 160 160 {lab=VSS}
N 560 60 560 160 {lab=VSS}
N 100 -160 820 -160 {lab=VDD}
N 820 -160 820 -100 {lab=VDD}
N 100 160 160 160 {lab=VSS}
N 160 160 560 160 {lab=VSS}
N 560 160 820 160 {lab=VSS}
N 820 100 820 160 {lab=VSS}
C {ipin.sym} 60 0 0 0 {name=p1 lab=clk}
C {iopin.sym} 100 -160 0 1 {name=p2 lab=VDD}
C {iopin.sym} 100 160 0 1 {name=p3 lab=VSS}
C {capa.sym} 160 30 0 0 {name=Cw1
m=1
value=18f
footprint=1206
device="ceramic capacitor"}
C {res.sym} 360 0 3 0 {name=Rw1
value=31
footprint=1206
device=resistor
m=1}
C {capa.sym} 560 30 0 0 {name=Cw2
m=1
value=18f
footprint=1206
device="ceramic capacitor"}
C {lab_wire.sym} 470 0 0 0 {name=l1 sig_type=std_logic lab=lanes}
C {sky130_fd_pr/pfet_01v8.sym} 800 -70 0 0 {name=M2
W=1
L=0.15
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 70 0 0 {name=M1
W=3
L=0.15
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
