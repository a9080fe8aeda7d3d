subring band3, attempt 2
========================

Change: each stage split into a ring cell above a drive cell, both 25 um wide;
the drains of each row joined by a comb inside the row; band capacitors in two
rows with their switches met by a via stack; quiet nets given the tracks
nearest their devices with an empty neighbour.

Figure: 390.6, 300.6 and 488.7 MHz at tt, ss_hot and ff_cold for one
extracted sub-ring alone in band 3 (sub-ring bench), against 621.7, 455.0 and
837.5 MHz on the schematic. Every ring node carried 26.8 to 28.9 fF of wiring
and every common node 37.1 to 38.1 fF. The whole IP ran band 0 at 609.9 MHz at
mid control at tt (band-order bench, extracted), and the loop bench's secant
ended 0.017 % from 625 MHz after four open runs (loop bench, tt, extracted).
