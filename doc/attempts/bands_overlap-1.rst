bands_overlap, attempt 1
========================

Change: the repaired sub-ring (NMOS-only starving through low-Vt footers, main
devices of 7/2.8 um, band capacitors of 10, 20 and 40 fF on PMOS switches, one
bias diode a ring, vtoi giving about 90 to 430 uA a ring over the control
range).

Figure: the smallest overlap of adjacent bands rose from -3.9 % to 2.9 % at
ss_hot (band 1 tops at 722.4 MHz, band 0 bottoms at 701.8 MHz; ring bench,
schematic). The ring's frequency saturates at high current, so one band spans
only 1.19 times at ss_hot while the band step is about 1.17 times. A steeper
band needs the ring to stay current-limited at the top of the control range:
smaller footers against the diode, or a narrower current range with the
fastest band reached by a lighter band 0.
