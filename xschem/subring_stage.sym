v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -170 130 -170 {}
L 4 130 -170 130 170 {}
L 4 130 170 -130 170 {}
L 4 -130 170 -130 -170 {}
L 4 -150 -150 -130 -150 {}
L 4 -150 -130 -130 -130 {}
L 4 -150 -100 -130 -100 {}
L 4 -150 -80 -130 -80 {}
L 4 -150 -50 -130 -50 {}
L 4 -150 -20 -130 -20 {}
L 4 -150 0 -130 0 {}
L 4 -150 30 -130 30 {}
L 4 -150 50 -130 50 {}
L 4 -150 80 -130 80 {bus=true}
L 4 -150 100 -130 100 {bus=true}
L 4 -150 120 -130 120 {bus=true}
L 4 -150 150 -130 150 {}
L 4 130 -60 150 -60 {}
L 4 130 -40 150 -40 {}
L 4 130 40 150 40 {}
L 4 130 60 150 60 {}
L 4 0 -190 0 -170 {}
L 4 0 170 0 190 {}
B 5 -152.5 -152.5 -147.5 -147.5 {name=in_a dir=in}
B 5 -152.5 -132.5 -147.5 -127.5 {name=in_b dir=in}
B 5 -152.5 -102.5 -147.5 -97.5 {name=aux_a dir=in}
B 5 -152.5 -82.5 -147.5 -77.5 {name=aux_b dir=in}
B 5 -152.5 -52.5 -147.5 -47.5 {name=nbias dir=in}
B 5 -152.5 -22.5 -147.5 -17.5 {name=aux_head dir=in}
B 5 -152.5 -2.5 -147.5 2.5 {name=aux_foot dir=in}
B 5 -152.5 27.5 -147.5 32.5 {name=en1 dir=in}
B 5 -152.5 47.5 -147.5 52.5 {name=hold dir=in}
B 5 -152.5 77.5 -147.5 82.5 {name=seg[2:0] dir=in}
B 5 -152.5 97.5 -147.5 102.5 {name=seg_n[2:0] dir=in}
B 5 -152.5 117.5 -147.5 122.5 {name=band_n[2:0] dir=in}
B 5 -152.5 147.5 -147.5 152.5 {name=vtrim dir=in}
B 5 147.5 -62.5 152.5 -57.5 {name=ring_a dir=out}
B 5 147.5 -42.5 152.5 -37.5 {name=ring_b dir=out}
B 5 147.5 37.5 152.5 42.5 {name=vc_a dir=out}
B 5 147.5 57.5 152.5 62.5 {name=vc_b dir=out}
B 5 -2.5 -192.5 2.5 -187.5 {name=VDD dir=inout}
B 5 -2.5 187.5 2.5 192.5 {name=VSS dir=inout}
T {@symname} -40 -15 0 0 0.3 0.3 {}
T {@name} 135 -195 0 0 0.25 0.25 {}
T {in_a} -125 -156 0 0 0.2 0.2 {}
T {in_b} -125 -136 0 0 0.2 0.2 {}
T {aux_a} -125 -106 0 0 0.2 0.2 {}
T {aux_b} -125 -86 0 0 0.2 0.2 {}
T {nbias} -125 -56 0 0 0.2 0.2 {}
T {aux_head} -125 -26 0 0 0.2 0.2 {}
T {aux_foot} -125 -6 0 0 0.2 0.2 {}
T {en1} -125 24 0 0 0.2 0.2 {}
T {hold} -125 44 0 0 0.2 0.2 {}
T {seg[2:0]} -125 74 0 0 0.2 0.2 {}
T {seg_n[2:0]} -125 94 0 0 0.2 0.2 {}
T {band_n[2:0]} -125 114 0 0 0.2 0.2 {}
T {vtrim} -125 144 0 0 0.2 0.2 {}
T {ring_a} 125 -66 0 1 0.2 0.2 {}
T {ring_b} 125 -46 0 1 0.2 0.2 {}
T {vc_a} 125 34 0 1 0.2 0.2 {}
T {vc_b} 125 54 0 1 0.2 0.2 {}
T {VDD} 5 -166 0 0 0.2 0.2 {}
T {VSS} 5 152 0 0 0.2 0.2 {}
