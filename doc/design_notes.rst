.. ============================================================================
.. design_notes.rst   Design failures met, with cause and fix
.. ============================================================================

============
Design notes
============

Each entry is a failure met while building Caudal, its cause and the fix taken.

1. Sub-ring too slow and barely tuned
=====================================

The first cut of the sub-ring ran at 399 to 418 MHz in band 0 over the whole
control range at tt (one ring, cell bench). Its own load limited it: main
inverters of 2/6 um loaded each other, eight segment-buffer inputs and the
cross-coupled pairs added more, and starving devices of 12/48 um shared by four
inverters never limited the current. The ring was resized so that the starving
devices set the current, with small main inverters, weak cross-coupled pairs and
minimum segment inputs; the band capacitors set the range.

2. Operating point of the rings
===============================

With a ring's starving current on at time zero, ngspice's gmin and source
stepping both failed on the operating point and the run then crawled. Every
deck now starts the rings with en2 low and stop high, raises en2 at 0.3 ns and
releases stop at 2 ns, as the wake sequence does.

3. Multi-finger devices binned by total width
=============================================

Without ``.option wnflag=1`` ngspice picks the kit's model bin from the total
width and then evaluates one finger, so ``pfet_01v8 W=4 nf=4`` stopped with a
BSIM4 fatal error at ff and -40 C. Every deck carries ``wnflag=1``: the
sign-off configuration's options and the cell-bench headers.

4. Charge sharing in the pump
=============================

The first pump put its switches between the current sources and vctrl, so each
source drain swung to a rail while off and dumped its charge on vctrl when
switched on. Matched 300 ps UP and DOWN pulses moved vctrl by 5.9 mV/us at tt,
about 9 fC a reference cycle, which a locked loop turns into a static phase
offset near 90 ps. The pump now steers each source either to vctrl or to a
dummy node that a small buffer holds at vctrl. The offset with matched pulses
fell to -7.1 ps at tt, -5.0 ps at ss_hot and -2.5 ps at ff_cold (pump cell
bench, schematic).

5. Pump leakage at the hot corner
=================================

With cp_en low the first pump leaked 11.6 nA at ss and 125 C through one
minimum-length switch a side, against a 1 nA relock budget. Disabled, both
vctrl switches are now off with their twins on, so the off switch sees only the
buffer offset, and the idle preset string rests on the dummy node. Leakage is at
most 32 pA at ss_hot (pump cell bench, schematic).

6. Bias start-up device without a model
=======================================

A start-up PMOS of L = 20 um in the beta multiplier has no valid model bin at
ss and 125 C. It was shortened to L = 8 um.

7. CPU time of the whole transistor loop
========================================

The first timing of the whole deck (every block on transistors, about 2,400
devices, KLU) gave about 90 ms of CPU a time point at tt and about 21 ps a
time point, so the plan's 3.35 us run would need about four CPU-hours a corner
against 30 minutes. The per-device cost is three times what the device budget
assumed. The loop bench therefore uses the specification's split for lock: a
settling run with behavioural oscillator and divider fitted to the ring bench
around the transistor PFD, pump and filter, and ten reference cycles of the
whole transistor deck started in lock. The join has no such split; its run is a
make target outside CI (section 7 of the datasheet gives its state).
