subring band3, attempt 1
========================

Change: the first drawing of the sub-ring. Each stage is one cell 46 um wide,
eight stages in the folded order 0, 7, 1, 6, 2, 5, 3, 4, with the ring wires
two stage pitches long in a channel under the row and the sixteen common-node
lines running the whole row.

Figure: 306.9 MHz at tt and 383.6 MHz at ff_cold for one extracted sub-ring
alone in band 3 (sub-ring bench), against 621.7 and 837.5 MHz on the
schematic; at ss_hot the ring gave too few edges to read. Every ring node
carried 51 to 56 fF of wiring and every common node 64 to 67 fF. The whole IP
ran band 0 at 442 MHz at mid control at tt against 1039.7 MHz on the
schematic (band-order bench, extracted).
