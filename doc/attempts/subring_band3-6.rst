subring band3, attempt 6
========================

Change: the fourth core (commit eda67da) drawn by one literal script of 397
lines, from the lean ring's script of attempt 4 with the core's changes. Eight
stages of 36 by 23.6 um sit in two rows of four, every other one mirrored so
each link is one pitch long. The bleed rows are gone, and the periphery gains
the series auxiliary rail switches, the vbw diode and its feed. The sub-ring
bench's feed resistor is 4.6 um (about 200 uA into the 24 um bias diode at tt)
and its window 20 to 60 ns.

Figure: 197.7, 148.4 and 281.3 MHz at tt, ss_hot and ff_cold for one extracted
sub-ring alone in band 3 (sub-ring bench through signoff run), against 362.7,
281.1 and 500.8 MHz on the schematic, a ratio of 0.53 to 0.56. Every ring node
carries 30.1 to 33.9 fF of wiring and every common node 33.2 to 47.0 fF in one
sub-ring. The area is 9,024 um2.

The schematic of this core stays under 400 MHz in band 3 at tt and ss_hot, so
the row is out of reach of any drawing of it (design notes, entry 37).
