v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vtoi.sch   Control voltage to ring starving bias} 40 400 0 0 0.6 0.6 {}
T {Bias current load} 60 -320 0 0 0.4 0.4 {}
T {Degenerated input and floor} 340 -320 0 0 0.4 0.4 {}
T {Ring currents} 620 -320 0 0 0.4 0.4 {}
T {long diode keeps the bias
cell's mirror in saturation} 60 180 0 0 0.2 0.2 {}
T {low threshold and small
overdrive for headroom at 1.3 V} 280 80 0 0 0.2 0.2 {}
T {slope, ring current about 245 to
835 uA from 0.5 to 1.3 V at tt} 250 200 0 0 0.2 0.2 {}
T {small floor, about 0.33 V of the slope.
The ring follows its current only as about
I^0.4, so a 1.5 V floor leaves a band at
ss_hot spanning under 5 %.} 590 45 0 0 0.2 0.2 {}
T {low-Vt diode leaves the input
out of triode up to 1.3 V} 300 -70 0 0 0.2 0.2 {}
T {one output a ring, ratio 7 and the
same length as the input diode.
Each ring carries its own diode
and decoupling.} 670 -200 0 0 0.2 0.2 {}
N 60 40 180 40 {lab=ibias}
N 180 40 220 40 {lab=ibias}
N 180 40 180 120 {lab=ibias}
N 220 40 220 90 {lab=ibias}
N 60 -20 360 -20 {lab=vctrl}
N 360 -20 360 60 {lab=vctrl}
N 360 60 400 60 {lab=vctrl}
N 480 -120 540 -120 {lab=input}
N 540 -120 600 -120 {lab=input}
N 540 -120 540 -60 {lab=input}
N 540 -60 440 -60 {lab=input}
N 440 -90 440 -60 {lab=input}
N 440 -60 440 0 {lab=input}
N 440 0 440 30 {lab=input}
N 440 0 560 0 {lab=input}
N 560 0 560 30 {lab=input}
N 440 90 440 120 {lab=source}
N 640 -90 640 0 {lab=ibias_n2,ibias_n1,ibias_n0 bus=true}
N 640 0 820 0 {lab=ibias_n2,ibias_n1,ibias_n0 bus=true}
N 60 -220 440 -220 {lab=VDD}
N 440 -220 640 -220 {lab=VDD}
N 440 -150 440 -220 {lab=VDD}
N 640 -150 640 -220 {lab=VDD}
N 60 300 220 300 {lab=VSS}
N 220 300 440 300 {lab=VSS}
N 440 300 560 300 {lab=VSS}
N 220 150 220 300 {lab=VSS}
N 440 180 440 300 {lab=VSS}
N 560 90 560 300 {lab=VSS}
C {ipin.sym} 60 -20 0 0 {name=p1 lab=vctrl}
C {ipin.sym} 60 40 0 0 {name=p2 lab=ibias}
C {opin.sym} 820 0 0 0 {name=p3 lab=ibias_n2,ibias_n1,ibias_n0}
C {iopin.sym} 60 -220 0 1 {name=p4 lab=VDD}
C {iopin.sym} 60 300 0 1 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=M1
W=2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 -120 0 1 {name=M3
W=20
L=0.5
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 60 0 0 {name=M2
W=40
L=0.5
nf=4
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
C {sky130_fd_pr/res_high_po_0p69.sym} 440 150 0 0 {name=R1
L=12
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po_0p69.sym} 560 60 0 0 {name=R2
L=120
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -120 0 0 {name=M4[2:0]
W=140
L=0.5
nf=28
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 120 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 -120 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 440 60 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 150 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 60 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -120 0 1 {name=l6 sig_type=std_logic lab=VDD}
