subring band3, attempt 5
========================

Change: the compact core on the second ring core (branch core2, commit
66afe94), drawn by one literal script of 400 lines. A stage is 20.4 by 19.9 um
with its drive row of 11.2 um above it: the PMOS row over the NMOS row on shared
gate columns, the ring node on one metal2 bus between the rows, the main
devices' stripes on li with metal1 only at their ends, and the band plates in
two rows over the footer and the band switches, so that no plate lies over a
ring node. Eight stages sit in two rows of four, every other one mirrored, and
each link runs one pitch on its own track; the turn from stage 3 to 4 crosses
on metal3 outside the plates. The sixteen common nodes are metal5 straps in the
lanes between the plates, 62 um long.

Figure: the sub-ring bench read no band 3 on this ring core, schematic or
extracted, because the lone sub-ring holds static at tt (ring0 at 0.35 V,
ring1 at 1.72 V after the stop is released). In scratch copies of both netlists
without the aux inverters (M6, M7, M15, M16 of every stage) the same deck runs
band 3 at 218.8, 171.5 and 301.2 MHz at tt, ss_hot and ff_cold extracted,
against 346.7, 285.6 and 461.2 MHz on the schematic, a ratio of 0.60 to 0.65
(frequencies read from the bench's waveform over 20 to 50 ns). Every ring node
carries 19.6 to 21.9 fF of wiring and every common node 28.5 to 36.9 fF in one
sub-ring (extraction of commit d0248b7 by signoff extract). Magic gives the three
band plates of a node 5.4 fF of parasitic of their own (top plate to bottom
plate and substrate, bare capacitors extracted alone), so 8 fF a ring node is
out of reach with these plates. The common nodes lose most to the neighbouring
strap at 1.6 um in the shared lanes (about 5 fF), to the substrate and rails
(about 7 fF) and to the aux wires, which run on average 36 um to a strap in
another column.

The second ring core and this drawing are not in the design. Their branches
were lost with the machine that held them, so the drawing's sources are gone
and only the figures above stand. The core was rebuilt on branch lean, kept
in the history, and the drawn sub-ring of the design is still that of
attempt 3 (design notes, entries 35 and 36).
