v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sampler_load.net   Clock inputs of four lane samplers on one phase} 0 -200 0 0 0.6 0.6 {}
T {Placed by tools/schematic.py from xschem/sampler_load.net; edit that file, not this one.} 0 -140 0 0 0.3 0.3 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=clk}
C {iopin.sym} 0 30 0 0 {name=p2 lab=VDD}
C {iopin.sym} 0 60 0 0 {name=p3 lab=VSS}
C {capa.sym} 400 0 0 0 {name=Cw1 m=1 value=18f footprint=1206 device="ceramic}
C {lab_pin.sym} 400 -30 0 1 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 400 30 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {estimated wire load, near half of 200 um met3} 490 -20 0 0 0.2 0.2 {}
C {res.sym} 400 120 0 0 {name=Rw1 value=31 footprint=1206 device=resistor m=1}
C {lab_pin.sym} 400 90 0 1 {name=l3 sig_type=std_logic lab=clk}
C {lab_pin.sym} 400 150 0 1 {name=l4 sig_type=std_logic lab=lanes}
T {estimated wire load, 200 um met3 at 0.3 um wide} 490 100 0 0 0.2 0.2 {}
C {capa.sym} 400 240 0 0 {name=Cw2 m=1 value=18f footprint=1206 device="ceramic}
C {lab_pin.sym} 400 210 0 1 {name=l5 sig_type=std_logic lab=lanes}
C {lab_pin.sym} 400 270 0 1 {name=l6 sig_type=std_logic lab=VSS}
T {estimated wire load, far half of 200 um met3} 490 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 360 0 0 {name=M1 W=3 L=0.15 nf=1 mult=4 ad="'int((nf+1)/2) model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 360 0 0 {name=l8 sig_type=std_logic lab=lanes}
C {lab_pin.sym} 420 390 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 360 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {clocked tail of a 4 to 6 Gb/s sampler, one per lane} 490 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 480 0 0 {name=M2 W=1 L=0.15 nf=1 mult=16 ad="'int((nf+1)/2) model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 510 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 480 0 0 {name=l12 sig_type=std_logic lab=lanes}
C {lab_pin.sym} 420 450 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 480 0 1 {name=l14 sig_type=std_logic lab=VDD}
T {four 1 um precharge devices in each lane's sampler} 490 460 0 0 0.2 0.2 {}
