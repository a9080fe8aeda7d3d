subring band3, attempt 4
========================

Change: the starved, lean ring (shared L = 0.5 footer, small cross pair, bled
band plates) drawn by one literal script: eight stages in two rows of four at a
36 um pitch, every other column mirrored so each link is one stage pitch long,
the ring's links and cross wires at twice the track pitch, the common nodes as
metal5 straps across the cell; the bench's feed resistor shortened to 4.3 um,
about 200 uA into the ring's new bias diode.

Figure: 288.7, 221.3 and 382.9 MHz at tt, ss_hot and ff_cold for one extracted
sub-ring alone in band 3 (sub-ring bench through signoff run; ss_hot read by
hand from the bench's waveform over 20 to 50 ns, its 30 to 50 ns window holding
too few edges), against 592.6, 459.7 and 790.0 MHz on the schematic, a ratio
of 0.48 to 0.49. Every ring node carries 29.8 to 33.6 fF of wiring and every
common node 35.3 to 50.2 fF in one sub-ring. A half stage holds 29
transistors, three band plates and three bleed resistors of 23, 13 and 7.5 um,
which do not fit the planned 14 um pitch in this column-by-column drawing.

The lean ring and this drawing are not in the design. They are kept in the
history as parents of the merge commit that records them, and the drawn
sub-ring of the design is still that of attempt 3 (design notes, entry 34).
