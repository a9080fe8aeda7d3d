v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {subring.sch   Eight-stage pseudo-differential sub-ring} 0 -360 0 0 0.7 0.7 {}
T {Control} 340 -200 0 0 0.5 0.5 {}
T {Stop hold} 2480 -200 0 0 0.5 0.5 {}
T {Bias} 340 540 0 0 0.5 0.5 {}
T {Auxiliary rails} 1160 540 0 0 0.5 0.5 {}
T {Trim DAC} 1480 540 0 0 0.5 0.5 {}
T {Ring stages} 2800 540 0 0 0.5 0.5 {}
T {Each drives sixteen switches
and sixteen varactors} 1100 200 0 0 0.2 0.2 {}
T {Stop acts only on an enabled ring. On an off ring
it would fight the devices that hold its nodes high.} 2480 360 0 0 0.2 0.2 {}
T {Same size as each stage footer, so the
footers copy its current 1:1.} 340 800 0 0 0.2 0.2 {}
T {0.45 pF. The footer gates add about 0.5 pF when
the ring starts, and a larger capacitor would
stretch the diode's recovery past 5 ns.} 340 880 0 0 0.2 0.2 {}
T {EN2 switches the footer gates between the diode
of this ring and VSS. A joining ring therefore takes
no charge from the bias of a running ring. Stop also
cuts the footers, since the ring0 hold alone cannot
beat the unstarved pull-ups. The switch is a full
transmission gate: the diode sits near 1 V, where an
NMOS alone settles the footers over tens of ns.} 340 960 0 0 0.2 0.2 {}
T {Shared by all sixteen nodes
for a small drop. The rail ripple
repeats every T/16 and is the
same for every phase.} 1160 1100 0 0 0.2 0.2 {}
T {MAHS and MAFS open the rails
while the ring is stopped, so the
stopped ring is static and starts
from one known state. Sized as MAH
and MAF for the same rail drop.} 1160 1200 0 0 0.2 0.2 {}
T {The ladder is driven from trim_n. A higher code
gives a lower vtrim, more varactor capacitance and
a slower ring, as the calibration search expects.
RH, equal to the ladder's output resistance, halves
the span to 0 to 0.9 V, where the varactor acts:
above 0.9 V a code moved the ring under 0.03 %.} 1480 1000 0 0 0.2 0.2 {}
T {0.2 pF against the varactors' charge
kicks. With about 6 k of ladder it settles
in a few ns after a trim step.} 2560 790 0 0 0.2 0.2 {}
T {Ring nodes keep the names ring0 to ring15 because
benches set initial conditions on them. The auxiliary
input of ring(m) is vc(m+5), since vc lags its ring
node by about three stages. Only stage 0 takes hold0.
The hold gates of the other stages are tied to VSS
to keep the same load on every node.} 2800 1100 0 0 0.2 0.2 {}
N 340 -60 2840 -60 {lab=VDD}
N 340 320 2840 320 {lab=VSS}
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
N 1060 -60 1060 50 {lab=VDD}
N 1060 110 1060 130 {bus=true lab=seg2_n,seg1_n,seg0_n}
N 1060 190 1060 320 {lab=VSS}
N 1020 80 1020 160 {bus=true lab=seg2,seg1,seg0}
N 980 120 1020 120 {bus=true lab=seg2,seg1,seg0}
N 1060 120 1100 120 {bus=true lab=seg2_n,seg1_n,seg0_n}
N 1860 -60 1860 50 {lab=VDD}
N 1860 110 1860 130 {bus=true lab=trim4_n,trim3_n,trim2_n,trim1_n,trim0_n}
N 1860 190 1860 320 {lab=VSS}
N 1820 80 1820 160 {bus=true lab=trim4,trim3,trim2,trim1,trim0}
N 1780 120 1820 120 {bus=true lab=trim4,trim3,trim2,trim1,trim0}
N 1860 120 1900 120 {bus=true lab=trim4_n,trim3_n,trim2_n,trim1_n,trim0_n}
N 2560 -60 2560 50 {lab=VDD}
N 2700 -60 2700 50 {lab=VDD}
N 2520 80 2520 160 {lab=stop}
N 2480 120 2520 120 {lab=stop}
N 2560 110 2560 130 {lab=stop_nand}
N 2700 110 2700 120 {lab=stop_nand}
N 2560 120 2700 120 {lab=stop_nand}
N 2700 120 2800 120 {lab=stop_nand}
N 2560 190 2560 210 {lab=stop_mid}
N 2560 200 2600 200 {lab=stop_mid}
N 2560 270 2560 320 {lab=VSS}
N 2840 -60 2840 50 {lab=VDD}
N 2840 110 2840 130 {lab=hold0}
N 2840 190 2840 320 {lab=VSS}
N 2800 80 2800 160 {lab=stop_nand}
N 2840 120 2880 120 {lab=hold0}
N 380 640 840 640 {lab=ibias}
N 480 640 480 670 {lab=ibias}
N 440 660 480 660 {lab=ibias}
N 440 660 440 700 {lab=ibias}
N 480 730 480 760 {lab=VSS}
N 620 640 620 670 {lab=ibias}
N 620 730 620 760 {lab=VSS}
N 840 640 840 670 {lab=ibias}
N 840 730 840 860 {lab=nbias}
N 840 860 1160 860 {lab=nbias}
N 980 860 980 890 {lab=nbias}
N 980 950 980 980 {lab=VSS}
N 840 640 920 640 {lab=ibias}
N 920 640 920 730 {lab=ibias}
N 920 790 920 860 {lab=nbias}
N 1280 -60 1280 50 {lab=VDD}
N 1280 110 1280 130 {lab=run_p}
N 1280 190 1280 220 {lab=run}
N 1280 280 1280 320 {lab=VSS}
N 1280 220 1440 220 {lab=run}
N 1400 280 1400 320 {lab=VSS}
N 1440 220 1440 120 {lab=run}
N 1440 120 1480 120 {lab=run}
N 1480 80 1480 160 {lab=run}
N 1520 -60 1520 50 {lab=VDD}
N 1520 110 1520 130 {lab=run_n}
N 1520 190 1520 320 {lab=VSS}
N 1520 120 1560 120 {lab=run_n}
N 1260 640 1260 670 {lab=VDD}
N 1260 730 1260 750 {lab=aux_supply}
N 1260 810 1260 830 {lab=aux_head}
N 1260 870 1260 890 {lab=aux_foot}
N 1260 950 1260 970 {lab=aux_return}
N 1260 1030 1260 1060 {lab=VSS}
N 1560 700 1700 700 {lab=ladder0}
N 1760 700 1900 700 {lab=ladder1}
N 1960 700 2100 700 {lab=ladder2}
N 2160 700 2300 700 {lab=ladder3}
N 2360 700 2560 700 {lab=vtrim}
N 1600 700 1600 850 {lab=ladder0}
N 1600 910 1600 940 {lab=trim0_n}
N 1800 700 1800 850 {lab=ladder1}
N 1800 910 1800 940 {lab=trim1_n}
N 2000 700 2000 850 {lab=ladder2}
N 2000 910 2000 940 {lab=trim2_n}
N 2200 700 2200 850 {lab=ladder3}
N 2200 910 2200 940 {lab=trim3_n}
N 2400 700 2400 850 {lab=vtrim}
N 2400 910 2400 940 {lab=trim4_n}
N 2480 700 2480 730 {lab=vtrim}
N 2480 790 2480 820 {lab=VSS}
N 3160 110 3160 130 {bus=true lab=band2_n,band1_n,band0_n}
N 3120 80 3120 160 {bus=true lab=band2,band1,band0}
N 3080 120 3120 120 {bus=true lab=band2,band1,band0}
N 3160 120 3200 120 {bus=true lab=band2_n,band1_n,band0_n}
N 3250 650 3450 650 {bus=true lab=ring14,ring13,ring12,ring11,ring10,ring9,ring8,ring7}
N 3250 670 3450 670 {bus=true lab=ring6,ring5,ring4,ring3,ring2,ring1,ring0,ring15}
N 3250 700 3450 700 {bus=true lab=vc12,vc11,vc10,vc9,vc8,vc7,vc6,vc5}
N 3250 720 3450 720 {bus=true lab=vc4,vc3,vc2,vc1,vc0,vc15,vc14,vc13}
N 3250 750 3450 750 {lab=nbias}
N 3250 780 3450 780 {lab=aux_head}
N 3250 800 3450 800 {lab=aux_foot}
N 3250 830 3450 830 {lab=en1}
N 3250 850 3450 850 {bus=true lab=VSS,VSS,VSS,VSS,VSS,VSS,VSS,hold0}
N 3250 880 3450 880 {bus=true lab=seg2,seg1,seg0}
N 3250 900 3450 900 {bus=true lab=seg2_n,seg1_n,seg0_n}
N 3250 920 3450 920 {bus=true lab=band2_n,band1_n,band0_n}
N 3250 950 3450 950 {lab=vtrim}
N 3750 740 3850 740 {bus=true lab=ring7,ring6,ring5,ring4,ring3,ring2,ring1,ring0}
N 3750 760 3850 760 {bus=true lab=ring15,ring14,ring13,ring12,ring11,ring10,ring9,ring8}
N 3750 840 3850 840 {bus=true lab=vc7,vc6,vc5,vc4,vc3,vc2,vc1,vc0}
N 3750 860 3850 860 {bus=true lab=vc15,vc14,vc13,vc12,vc11,vc10,vc9,vc8}
N 3600 570 3600 610 {lab=VDD}
N 3600 990 3600 1030 {lab=VSS}
C {opin.sym} 4650 600 0 0 {name=p1 lab=vc0}
C {opin.sym} 4650 630 0 0 {name=p2 lab=vc1}
C {opin.sym} 4650 660 0 0 {name=p3 lab=vc2}
C {opin.sym} 4650 690 0 0 {name=p4 lab=vc3}
C {opin.sym} 4650 720 0 0 {name=p5 lab=vc4}
C {opin.sym} 4650 750 0 0 {name=p6 lab=vc5}
C {opin.sym} 4650 780 0 0 {name=p7 lab=vc6}
C {opin.sym} 4650 810 0 0 {name=p8 lab=vc7}
C {opin.sym} 4650 840 0 0 {name=p9 lab=vc8}
C {opin.sym} 4650 870 0 0 {name=p10 lab=vc9}
C {opin.sym} 4650 900 0 0 {name=p11 lab=vc10}
C {opin.sym} 4650 930 0 0 {name=p12 lab=vc11}
C {opin.sym} 4650 960 0 0 {name=p13 lab=vc12}
C {opin.sym} 4650 990 0 0 {name=p14 lab=vc13}
C {opin.sym} 4650 1020 0 0 {name=p15 lab=vc14}
C {opin.sym} 4650 1050 0 0 {name=p16 lab=vc15}
C {ipin.sym} 380 640 0 0 {name=p17 lab=ibias}
C {ipin.sym} 100 0 0 0 {name=p18 lab=en1}
C {ipin.sym} 100 30 0 0 {name=p19 lab=en2}
C {ipin.sym} 100 60 0 0 {name=p20 lab=seg0}
C {ipin.sym} 100 90 0 0 {name=p21 lab=seg1}
C {ipin.sym} 100 120 0 0 {name=p22 lab=seg2}
C {ipin.sym} 100 150 0 0 {name=p23 lab=trim0}
C {ipin.sym} 100 180 0 0 {name=p24 lab=trim1}
C {ipin.sym} 100 210 0 0 {name=p25 lab=trim2}
C {ipin.sym} 100 240 0 0 {name=p26 lab=trim3}
C {ipin.sym} 100 270 0 0 {name=p27 lab=trim4}
C {ipin.sym} 100 300 0 0 {name=p28 lab=band0}
C {ipin.sym} 100 330 0 0 {name=p29 lab=band1}
C {ipin.sym} 100 360 0 0 {name=p30 lab=band2}
C {ipin.sym} 100 390 0 0 {name=p31 lab=stop}
C {iopin.sym} 60 440 0 0 {name=p32 lab=VDD}
C {iopin.sym} 60 470 0 0 {name=p33 lab=VSS}
C {lab_pin.sym} 340 -60 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 320 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=MI1N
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
C {sky130_fd_pr/pfet_01v8.sym} 400 80 0 0 {name=MI1P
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
C {sky130_fd_pr/nfet_01v8.sym} 640 160 0 0 {name=MI2N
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
C {sky130_fd_pr/pfet_01v8.sym} 640 80 0 0 {name=MI2P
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
C {sky130_fd_pr/nfet_01v8.sym} 1040 160 0 0 {name=MISN[2:0]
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
C {sky130_fd_pr/pfet_01v8.sym} 1040 80 0 0 {name=MISP[2:0]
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
C {lab_pin.sym} 980 120 0 0 {name=l11 sig_type=std_logic lab=seg2,seg1,seg0}
C {lab_pin.sym} 1100 120 0 1 {name=l12 sig_type=std_logic lab=seg2_n,seg1_n,seg0_n}
C {lab_pin.sym} 1060 80 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1060 160 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1840 160 0 0 {name=MITN[4:0]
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
C {sky130_fd_pr/pfet_01v8.sym} 1840 80 0 0 {name=MITP[4:0]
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
C {lab_pin.sym} 1780 120 0 0 {name=l15 sig_type=std_logic lab=trim4,trim3,trim2,trim1,trim0}
C {lab_pin.sym} 1900 120 0 1 {name=l16 sig_type=std_logic lab=trim4_n,trim3_n,trim2_n,trim1_n,trim0_n}
C {lab_pin.sym} 1860 80 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 160 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2540 80 0 0 {name=MSPS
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
C {sky130_fd_pr/pfet_01v8.sym} 2680 80 0 0 {name=MSPE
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
C {sky130_fd_pr/nfet_01v8.sym} 2540 160 0 0 {name=MSNS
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
C {sky130_fd_pr/nfet_01v8.sym} 2540 240 0 0 {name=MSNE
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
C {lab_pin.sym} 2480 120 0 0 {name=l19 sig_type=std_logic lab=stop}
C {lab_pin.sym} 2660 80 0 0 {name=l20 sig_type=std_logic lab=en1}
C {lab_pin.sym} 2520 240 0 0 {name=l21 sig_type=std_logic lab=en1}
C {lab_pin.sym} 2560 80 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2700 80 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2560 160 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2560 240 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2780 120 0 0 {name=l26 sig_type=std_logic lab=stop_nand}
C {lab_pin.sym} 2600 200 0 1 {name=l27 sig_type=std_logic lab=stop_mid}
C {sky130_fd_pr/nfet_01v8.sym} 2820 160 0 0 {name=MHN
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
C {sky130_fd_pr/pfet_01v8.sym} 2820 80 0 0 {name=MHP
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
C {lab_pin.sym} 2880 120 0 1 {name=l28 sig_type=std_logic lab=hold0}
C {lab_pin.sym} 2840 80 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2840 160 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 700 0 0 {name=MDIODE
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
C {lab_pin.sym} 480 700 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 760 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 700 0 0 {name=CDEC model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 760 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 820 700 2 1 {name=MEN2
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
C {lab_pin.sym} 800 700 0 0 {name=l34 sig_type=std_logic lab=run}
C {lab_pin.sym} 840 700 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 920 0 0 {name=MOFF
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
C {lab_pin.sym} 940 920 0 0 {name=l36 sig_type=std_logic lab=run_n}
C {lab_pin.sym} 980 920 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 980 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 860 0 1 {name=l39 sig_type=std_logic lab=nbias}
C {sky130_fd_pr/pfet_01v8.sym} 1240 700 0 0 {name=MAH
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
C {sky130_fd_pr/nfet_01v8.sym} 1240 1000 0 0 {name=MAF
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
C {lab_pin.sym} 1260 640 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 700 0 0 {name=l41 sig_type=std_logic lab=en1_n}
C {lab_pin.sym} 1260 700 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1260 830 0 1 {name=l43 sig_type=std_logic lab=aux_head}
C {lab_pin.sym} 1260 870 0 1 {name=l44 sig_type=std_logic lab=aux_foot}
C {lab_pin.sym} 1220 1000 0 0 {name=l45 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1260 1000 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 1060 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1240 780 0 0 {name=MAHS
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
C {lab_pin.sym} 1220 780 0 0 {name=l117 sig_type=std_logic lab=hold0}
C {lab_pin.sym} 1260 780 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 920 0 0 {name=MAFS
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
C {lab_pin.sym} 1220 920 0 0 {name=l119 sig_type=std_logic lab=stop_nand}
C {lab_pin.sym} 1260 920 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1260 740 0 0 {name=l121 sig_type=std_logic lab=aux_supply}
C {lab_wire.sym} 1260 960 0 0 {name=l122 sig_type=std_logic lab=aux_return}
C {sky130_fd_pr/res_high_po_0p35.sym} 1530 700 1 0 {name=RT
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 700 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1530 680 3 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1660 700 0 0 {name=l50 sig_type=std_logic lab=ladder0}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 880 0 0 {name=RL0
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1580 880 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 940 0 0 {name=l52 sig_type=std_logic lab=trim0_n}
C {sky130_fd_pr/res_high_po_0p35.sym} 1730 700 1 0 {name=RS0
L=5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1730 680 3 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1860 700 0 0 {name=l54 sig_type=std_logic lab=ladder1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 880 0 0 {name=RL1
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1780 880 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 940 0 0 {name=l56 sig_type=std_logic lab=trim1_n}
C {sky130_fd_pr/res_high_po_0p35.sym} 1930 700 1 0 {name=RS1
L=5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1930 680 3 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2060 700 0 0 {name=l58 sig_type=std_logic lab=ladder2}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 880 0 0 {name=RL2
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1980 880 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2000 940 0 0 {name=l60 sig_type=std_logic lab=trim2_n}
C {sky130_fd_pr/res_high_po_0p35.sym} 2130 700 1 0 {name=RS2
L=5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2130 680 3 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 2260 700 0 0 {name=l62 sig_type=std_logic lab=ladder3}
C {sky130_fd_pr/res_high_po_0p35.sym} 2200 880 0 0 {name=RL3
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2180 880 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 940 0 0 {name=l64 sig_type=std_logic lab=trim3_n}
C {sky130_fd_pr/res_high_po_0p35.sym} 2330 700 1 0 {name=RS3
L=5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2330 680 3 0 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 880 0 0 {name=RL4
L=10
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2380 880 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2400 940 0 0 {name=l67 sig_type=std_logic lab=trim4_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2480 760 0 0 {name=CT model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2480 820 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2560 700 0 1 {name=l69 sig_type=std_logic lab=vtrim}
C {sky130_fd_pr/res_high_po_0p35.sym} 2640 790 0 0 {name=RH
L=5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 2640 760 0 1 {name=l114 sig_type=std_logic lab=vtrim}
C {lab_pin.sym} 2640 820 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 790 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {xschem/subring_stage.sym} 3600 800 0 0 {name=x[7:0]}
C {lab_pin.sym} 3250 650 0 0 {name=l70 sig_type=std_logic lab=ring14,ring13,ring12,ring11,ring10,ring9,ring8,ring7}
C {lab_pin.sym} 3250 670 0 0 {name=l71 sig_type=std_logic lab=ring6,ring5,ring4,ring3,ring2,ring1,ring0,ring15}
C {lab_pin.sym} 3250 700 0 0 {name=l72 sig_type=std_logic lab=vc12,vc11,vc10,vc9,vc8,vc7,vc6,vc5}
C {lab_pin.sym} 3250 720 0 0 {name=l73 sig_type=std_logic lab=vc4,vc3,vc2,vc1,vc0,vc15,vc14,vc13}
C {lab_pin.sym} 3250 750 0 0 {name=l74 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 3250 780 0 0 {name=l75 sig_type=std_logic lab=aux_head}
C {lab_pin.sym} 3250 800 0 0 {name=l76 sig_type=std_logic lab=aux_foot}
C {lab_pin.sym} 3250 830 0 0 {name=l77 sig_type=std_logic lab=en1}
C {lab_pin.sym} 3250 850 0 0 {name=l78 sig_type=std_logic lab=VSS,VSS,VSS,VSS,VSS,VSS,VSS,hold0}
C {lab_pin.sym} 3250 880 0 0 {name=l79 sig_type=std_logic lab=seg2,seg1,seg0}
C {lab_pin.sym} 3250 900 0 0 {name=l80 sig_type=std_logic lab=seg2_n,seg1_n,seg0_n}
C {lab_pin.sym} 3250 920 0 0 {name=l81 sig_type=std_logic lab=band2_n,band1_n,band0_n}
C {lab_pin.sym} 3250 950 0 0 {name=l82 sig_type=std_logic lab=vtrim}
C {lab_pin.sym} 3850 740 0 1 {name=l83 sig_type=std_logic lab=ring7,ring6,ring5,ring4,ring3,ring2,ring1,ring0}
C {lab_pin.sym} 3850 760 0 1 {name=l84 sig_type=std_logic lab=ring15,ring14,ring13,ring12,ring11,ring10,ring9,ring8}
C {lab_pin.sym} 3850 840 0 1 {name=l85 sig_type=std_logic lab=vc7,vc6,vc5,vc4,vc3,vc2,vc1,vc0}
C {lab_pin.sym} 3850 860 0 1 {name=l86 sig_type=std_logic lab=vc15,vc14,vc13,vc12,vc11,vc10,vc9,vc8}
C {lab_pin.sym} 3600 570 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3600 1030 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 760 0 0 {name=MEN2P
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
C {lab_pin.sym} 880 760 0 0 {name=l94 sig_type=std_logic lab=run_n}
C {lab_pin.sym} 920 760 0 1 {name=l95 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1260 80 0 0 {name=MRUNP1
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
C {lab_pin.sym} 1240 80 0 0 {name=l96 sig_type=std_logic lab=en2_n}
C {lab_pin.sym} 1280 80 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1260 160 0 0 {name=MRUNP2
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
C {lab_pin.sym} 1240 160 0 0 {name=l98 sig_type=std_logic lab=stop}
C {lab_pin.sym} 1280 160 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1260 250 0 0 {name=MRUNN1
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
C {lab_pin.sym} 1240 250 0 0 {name=l100 sig_type=std_logic lab=en2_n}
C {lab_pin.sym} 1280 250 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1380 250 0 0 {name=MRUNN2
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
C {lab_pin.sym} 1360 250 0 0 {name=l102 sig_type=std_logic lab=stop}
C {lab_pin.sym} 1400 250 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 80 0 0 {name=MRUNIP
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
C {lab_pin.sym} 1520 80 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 160 0 0 {name=MRUNIN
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
C {lab_pin.sym} 1520 160 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 120 0 1 {name=l106 sig_type=std_logic lab=run_n}
C {lab_wire.sym} 1360 220 0 0 {name=l107 sig_type=std_logic lab=run}
C {sky130_fd_pr/nfet_01v8.sym} 3140 160 0 0 {name=MIBN[2:0]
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
C {sky130_fd_pr/pfet_01v8.sym} 3140 80 0 0 {name=MIBP[2:0]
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
C {lab_pin.sym} 3080 120 0 0 {name=l108 sig_type=std_logic lab=band2,band1,band0}
C {lab_pin.sym} 3200 120 0 1 {name=l109 sig_type=std_logic lab=band2_n,band1_n,band0_n}
C {lab_pin.sym} 3160 80 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3160 160 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3160 50 0 1 {name=l112 sig_type=std_logic lab=vbw}
C {lab_pin.sym} 3160 190 0 1 {name=l113 sig_type=std_logic lab=VSS}
T {Band switches are PMOS, so the
stages take the inverted code. The
high level is vbw, which holds an
off switch just below threshold.} 3060 230 0 0 0.2 0.2 {}
N 3360 50 3360 20 {lab=VDD}
N 3360 110 3360 120 {lab=vbw}
N 3360 120 3360 130 {lab=vbw}
N 3320 80 3320 120 {lab=vbw}
N 3320 120 3360 120 {lab=vbw}
C {sky130_fd_pr/pfet_01v8.sym} 3340 80 0 0 {name=MBW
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
C {lab_pin.sym} 3360 20 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3360 80 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3400 120 0 1 {name=l125 sig_type=std_logic lab=vbw}
N 3360 120 3400 120 {lab=vbw}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3340 160 0 0 {name=MBN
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 3320 160 0 0 {name=l126 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3360 160 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3360 190 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {4 fingers of the switches' 0.42 um,
so an off finger carries a quarter of
the diode current. At 48 fingers the off
plates crept for 150 ns after a start.} 3440 20 0 0 0.2 0.2 {}
T {Long, so it draws about 100 nA
from the ring's bias} 3440 150 0 0 0.2 0.2 {}
