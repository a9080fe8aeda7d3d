v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch   Beta-multiplier bias with start-up} 40 400 0 0 0.6 0.6 {}
T {Start-up} 100 -320 0 0 0.4 0.4 {}
T {Core} 560 -320 0 0 0.4 0.4 {}
T {Outputs} 920 -320 0 0 0.4 0.4 {}
T {weak pull-up, 8 um long
because 20 um has no
model bin at ss, 125 C} 40 -60 0 0 0.2 0.2 {}
T {beats the pull-up
once the core runs} 40 180 0 0 0.2 0.2 {}
T {pulls the mirror gate
down while the core is off} 250 190 0 0 0.2 0.2 {}
T {1 um long for
output resistance} 440 -70 0 0 0.2 0.2 {}
T {unit diode, 2 um
long for matching} 440 180 0 0 0.2 0.2 {}
T {same as the mirror leg} 790 -80 0 0 0.2 0.2 {}
T {K = 4 against the unit diode} 790 80 0 0 0.2 0.2 {}
T {sets 10 uA with K = 4} 800 250 0 0 0.2 0.2 {}
T {1:1 with the core} 990 -20 0 0 0.2 0.2 {}
T {1:1 with the core} 1250 -20 0 0 0.2 0.2 {}
N 180 -90 180 0 {lab=kick}
N 180 0 180 90 {lab=kick}
N 180 0 280 0 {lab=kick}
N 280 0 280 120 {lab=kick}
N 320 90 320 40 {lab=pb}
N 320 40 360 40 {lab=pb}
N 500 0 560 0 {lab=nb}
N 560 -90 560 0 {lab=nb}
N 560 0 560 60 {lab=nb}
N 560 60 560 90 {lab=nb}
N 660 60 560 60 {lab=nb}
N 660 120 660 60 {lab=nb}
N 600 120 660 120 {lab=nb}
N 660 120 720 120 {lab=nb}
N 600 -120 660 -120 {lab=pb}
N 660 -120 720 -120 {lab=pb}
N 660 -120 660 -60 {lab=pb}
N 660 -60 760 -60 {lab=pb}
N 760 -90 760 -60 {lab=pb}
N 760 -60 760 0 {lab=pb}
N 760 0 760 90 {lab=pb}
N 760 0 840 0 {lab=pb}
N 760 150 760 180 {lab=ns}
N 960 -90 960 -40 {lab=ib_vtoi}
N 960 -40 1040 -40 {lab=ib_vtoi}
N 1220 -90 1220 -40 {lab=ib_cp}
N 1220 -40 1300 -40 {lab=ib_cp}
N 60 -220 180 -220 {lab=VDD}
N 180 -220 560 -220 {lab=VDD}
N 560 -220 760 -220 {lab=VDD}
N 760 -220 960 -220 {lab=VDD}
N 960 -220 1220 -220 {lab=VDD}
N 180 -150 180 -220 {lab=VDD}
N 560 -150 560 -220 {lab=VDD}
N 760 -150 760 -220 {lab=VDD}
N 960 -150 960 -220 {lab=VDD}
N 1220 -150 1220 -220 {lab=VDD}
N 60 300 180 300 {lab=VSS}
N 180 300 320 300 {lab=VSS}
N 320 300 560 300 {lab=VSS}
N 560 300 760 300 {lab=VSS}
N 180 150 180 300 {lab=VSS}
N 320 150 320 300 {lab=VSS}
N 560 150 560 300 {lab=VSS}
N 760 240 760 300 {lab=VSS}
C {opin.sym} 1040 -40 0 0 {name=p1 lab=ib_vtoi}
C {opin.sym} 1300 -40 0 0 {name=p2 lab=ib_cp}
C {iopin.sym} 60 -220 0 1 {name=p3 lab=VDD}
C {iopin.sym} 60 300 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 160 -120 0 0 {name=M7
W=0.42
L=8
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
C {sky130_fd_pr/nfet_01v8.sym} 160 120 0 0 {name=M8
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
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=M9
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
C {sky130_fd_pr/pfet_01v8.sym} 580 -120 0 1 {name=M3
W=10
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
C {sky130_fd_pr/nfet_01v8.sym} 580 120 0 1 {name=M1
W=2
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
C {sky130_fd_pr/pfet_01v8.sym} 740 -120 0 0 {name=M4
W=10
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
C {sky130_fd_pr/nfet_01v8.sym} 740 120 0 0 {name=M2
W=2
L=2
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
C {sky130_fd_pr/res_high_po_1p41.sym} 760 210 2 0 {name=R1
L=50
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 940 -120 0 0 {name=M5
W=10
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
C {sky130_fd_pr/pfet_01v8.sym} 1200 -120 0 0 {name=M6
W=10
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
C {lab_pin.sym} 140 -120 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 120 0 0 {name=l2 sig_type=std_logic lab=nb}
C {lab_pin.sym} 360 40 0 1 {name=l3 sig_type=std_logic lab=pb}
C {lab_pin.sym} 500 0 0 0 {name=l4 sig_type=std_logic lab=nb}
C {lab_pin.sym} 840 0 0 1 {name=l5 sig_type=std_logic lab=pb}
C {lab_pin.sym} 920 -120 0 0 {name=l6 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1180 -120 0 0 {name=l7 sig_type=std_logic lab=pb}
C {lab_pin.sym} 180 -120 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 120 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 120 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 -120 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 560 120 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -120 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 760 120 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 210 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 -120 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -120 0 1 {name=l17 sig_type=std_logic lab=VDD}
