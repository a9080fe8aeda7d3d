subring band3, attempt 3
========================

Change: ring wires on alternate metal2 and metal4 tracks, placed from a track
table (tools/ring_tracks.py) that puts wires of near phase side by side;
channel tracks at the metal2 minimum pitch; band capacitor top plates kept
inside their plates.

Figure: 397.8, 305.9 and 498.1 MHz at tt, ss_hot and ff_cold for one
extracted sub-ring alone in band 3 (sub-ring bench, CI run of commit
116ad28), against 621.7, 455.0 and 837.5 MHz on the schematic. Every ring node
carries 26.3 to 28.0 fF of wiring and every common node 36.1 to 37.2 fF. The
coupling between nodes of opposite phase fell (ring0 to ring8 from 3.8 to 2.5
fF), while the total barely moved: within a 25 um stage pitch the wire
lengths are fixed, and a compact, clustered ring core is the next step
(design notes, entry 30).
