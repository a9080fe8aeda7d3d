subring band3, attempt 7
========================

Change: the fourth core of attempt 6 redrawn at a 22.8 um stage pitch by one
literal script of 399 lines. The two halves of a stage sit side by side, each
a PMOS row over an NMOS row on shared gate columns with its half of the footer
under the NMOS row. The left half's ring node runs on one metal2 track between
the rows and the right half's on a second track 0.95 um above it, with the
cross to the left half on a short track above both. The main and cross drains are on li with metal1 only at the
end by their gate bar. The two drive cells of attempt 6 stand over the core,
the second flipped onto the first, so a stage is 22.8 by 32.5 um. The 3.6 and
4.8 um band plates lie in a row under the ring tracks and the 2.6 um plates
over the PMOS row, never over a ring track. A plate keeps 1.34 um from its
neighbour's bottom plate, and this sets the half at 11.4 um. Eight stages sit
in two rows of four, the bottom row turned about the centre line, and each link
runs one pitch on its own track. Odd stages carry half b on the left, so the
links cross the halves as the schematic does. The turn and the wrap cross on
metal3 outside the plates. The sixteen common nodes are metal5 straps 65 um
long at a 5.7 um pitch, two of each column in the lanes between the plates,
and the aux spurs run 2 to 82 um (43 um on average) with no two of opposite
phase side by side. The sub-ring measures 139.7 by 66.6 um (9,298 um2).

Figure: 221.5, 165.9 and 315.2 MHz at tt, ss_hot and ff_cold for one extracted
sub-ring alone in band 3 (sub-ring bench through signoff run, commit 06f8760),
against 362.7, 281.1 and 500.8 MHz on the schematic (attempt 6), a ratio of
0.61, 0.59 and 0.63. Every ring node carries 20.8 to 25.8 fF of wiring and
every common node 29.3 to 40.4 fF in one sub-ring, 121.2 fF with three by the
bench's rule.

Of ring0's 20.8 fF, 5.4 fF go to VSS and VDD, 4.8 fF to the bottoms of its own
band plates, 2.9 fF to its opposite node and 2.5 fF to the common-node straps
and spurs that cross its plates (extraction of commit 06f8760 by signoff
extract). The nodes of the turn and the wrap carry 2 to 5 fF more on their
15 um metal3 crossings. The largest common node, vc8, loses 4.9 fF to the
neighbouring strap and spur of vc15 and 5.0 fF to VSS.
