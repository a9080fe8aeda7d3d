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
inverters of 2/6 um loaded each other, eight segment-buffer inputs sat on every
ring node, and starving devices of 12/48 um shared by four inverters never
limited the current. A second cut moved the cross-coupled pairs onto the starved
rails and added rail decoupling, and then stalled in a static state with
ring(k) equal to ring(k+8) at low current. The ring now has one pre-driver on
each node that carries the eight segment inputs, starving devices of its own
on every node, and weak unstarved cross-coupled pairs (0.42 um, L = 0.3 um).
Its PMOS starving devices are five times the NMOS width, because at the bias
vtoi gives the kit's PMOS carries less than half the NMOS current.

Its gain was then only about 41 MHz/V at 625 MHz (loop bench ring points, tt),
because vtoi moved the starving current by just 1.4 times over the control
range, and the pump gain code ran out at 15. A steeper vtoi (degeneration
resistor L = 30 instead of 76, floor resistor L = 80 instead of 48) moves the
current 0.6 to 1.4 times its centre, and the gain at 625 MHz is now 190 MHz/V
at tt and 207 MHz/V at ff_cold (loop bench ring points, schematic).

Shared starving rails
---------------------

With one starving pair shared by four nodes, the floating rails of an off ring
joined ring nodes of different phase through the main inverters, the same fault
that the second reading found in shared segment headers (S1). A hold of the off
ring's nodes then fought itself through those rails. Per-node starving devices
remove the path, and the starving gates rather than their sources are switched
by en2.

Starving-gate charge
--------------------

Sixteen starving devices a polarity load each bias line with about a
picofarad a ring. When a ring's en2 rose, its gates shared charge with the bias
line and the ring ran far below its frequency for tens of nanoseconds. The
starving devices use the minimum length and vtoi carries 14 pF on each bias
line. A ring that joins in lock still dips the shared bias by about a tenth of
its gate charge ratio; the join run must show what that costs.

MIM multiplier
--------------

The kit's MIM model ignores MF; only the m= that xschem writes beside it
multiplies. Band capacitors are therefore binary by area (sides 1, 1.41 and
2 um).

2. Operating point of the rings
===============================

With a ring's starving current on at time zero, ngspice's gmin and source
stepping both failed on the operating point and the run then crawled. Every
deck now starts the rings with en2 low and stop high, raises en2 at 0.3 ns and
releases stop at 2 ns, as the wake sequence does.

At ff_cold the operating point still failed: with en2 low every pair of an off
ring is a free latch in a loop through the pre-drivers, the segments, the
common nodes and the auxiliary inputs, and ngspice fell back to a transient
start of about five minutes a run. The decks now give every ring node its held
level as an initial condition (nodes 0 to 7 low, 8 to 15 high), which is the
state that stop leaves, and the operating point converges at once.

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

8. Ring-bench window
====================

At 0.5 V the slowest band with three rings runs near 270 MHz at tt and 220 MHz
at ss_hot (ring bench, schematic), so a 10 ns measuring window held fewer than
three rising edges and the bench stopped. The band points now run for 22 ns and
measure from 4 ns.

9. Ring points slower than the running loop
===========================================

The first lock run on transistors at tt started with the control voltage that
the ring points gave for 625 MHz, and the oscillator ran at 645 MHz: the ring
points measure from 4 ns after stop is released, while the starving bias is
still recovering from the charge of the gates that en2 connected. The loop
slewed vctrl by 0.18 V in ten REF cycles and the FB error grew to 4.5 ns. The
loop bench now measures the FB period of the whole deck with the loop open and
corrects the control voltage once by the measured gain before the lock run.
The lasting fix, which replaced this correction, is to start the rings with
their bias already settled (entry 10).

10. Bias settled at the operating point
=======================================

Raising en2 at 0.3 ns in every deck put each ring point and each open run
inside the recovery of the starving bias. With the operating point solved with
en2 high while stop and the ring-node initial conditions hold the rings, the
whole deck at 0.874 V in band 1 runs at 651 MHz at tt, where the old ring
points gave 625 MHz (100 ns timing run of the loop deck, schematic). The
operating point still converges, through dynamic gmin stepping. Every frequency
reading is now refused unless the two halves of its window agree within
0.05 %, and the lock voltage comes from a secant on open runs of the whole
deck, refused beyond 0.005 % of 625 MHz. The periods settle within about ten
cycles of the release of stop, so open runs measure from 16 ns.

11. Band chosen at the top of the control range
===============================================

Picking the band whose frequency at VDD/2 lies nearest 625 MHz chose band 2
at tt (596.7 MHz against 655.7 MHz in band 1), so the loop had to lock near
1.15 V. The gain there falls well below the 152 MHz/V that the two points at
0.75 and 1.05 V give, and the first open run at 1.118 V read 620.8 MHz
(loop bench, tt, schematic). Band search now keeps the slowest band that
reaches the target at VDD/2, so the loop locks at or below mid-range, where
vtoi has its highest gain.

12. Cost of the whole deck against the 1.06 us timeline
=======================================================

100 ns of the whole first-cut deck, closed, cost 6.0 CPU-minutes at tt and
8.6 at ff_cold (3.6 and 5.2 CPU-seconds per simulated ns; a time step of 25 ps
instead of 32 ps saved 6 % at tt and nothing at ff_cold). The revised plan's
1.06 us run would then take about 65 CPU-minutes at tt and 94 at ff_cold before
the ring points and open runs, over the bound of 90 minutes for the slowest
corner. The lock part is therefore split as the plan allows: the settling run
covers REF edges 1 to 19 from 0.15 ns on the oscillator and divider fitted at
the corner, and the whole transistor deck starts in lock at edge 10, with the
phase error that the settling run has there, and runs the rest of the
timeline (lock window 10 to 19, EN1 at 20, EN2 at 21, the drive step at 23,
end at 33).

13. Frequency creep after stop is released
==========================================

With the bias settled, the ring still speeds up for about 100 ns after stop is
released. In an open run of the whole deck at tt in band 0 at 0.6 V the period
fell from 1518.5 ps to 1515.7 ps over the first ten cycles and to 1513.7 ps by
cycle 55, 0.32 % in all. Without rings 2 and 3 in the deck it fell 0.25 %, and
in band 7, where every band switch is on, the period stayed within 0.5 ps of
2388 ps (open runs of the loop deck, tt, schematic). The creep therefore comes
from the band capacitors whose switches are off: their bottom plates float,
and each negative swing of the ring node pulls the plate below ground through
the switch's junction and channel, so the plate charge and the effective load
settle over many cycles. The loop bench measures its open runs from 24 ns to
56 ns, where the halves of the window agree within 0.05 % at tt and ff_cold,
and the ring bench's 22 ns points are not held to that check yet. The fix
belongs to the sub-ring: each off plate needs a defined potential through a
path that neither loads the ring node at 625 MHz nor clamps its swing. An open
run of the same deck with an ideal 1 Mohm added from every plate to VDD, which
is not part of the design, settled within ten cycles and then held its period
within 0.5 ps (tt, band 0, 0.6 V). Its plates swing up to 2.65 V, above the
switch's rating, so the fix will more likely use a kit resistor to a
mid-supply node.

14. Lock drifting with the creeping ring
========================================

With open runs read over 24 to 56 ns, the secant set the control voltage for
625.004 MHz at tt (band 1, 0.7493 V), and the transistor run started at edge 10
with the settling run's error of -25.0 ps. The error then grew to -58.6 ps at
edge 16 and came back to -53.9 ps at edge 19, while the C1 voltage fell by
1.3 mV: the ring ran about 0.05 % faster over the lock window than in the
window of the open runs, because of the creep of entry 13 (loop bench, tt,
schematic). At ff_cold, in band 6 with one small band capacitor off, the same
bench held 29.4 ps. The open runs now read the frequency over 80 to 120 ns, near
the logarithmic centre of the lock window (34 to 350 ns after the rings start),
at the cost of about 16 CPU-minutes more at tt. The secant then settled on
0.7480 V (625.007 MHz over 80 to 120 ns), and the transistor run gave -23.2,
-7.8, 0.0, -2.7, -8.7, -10.7, -18.6, -25.9, -35.5 and -44.2 ps over edges 10
to 19 (loop bench, tt, schematic, CI run). lock_tt is met at 44.2 ps, but the
error still grows at the end of the window, so the margin rests on the creep
that the sub-ring must lose.

15. Sheets placed from device lists
===================================

The first cut kept each leaf as a device list, from which a script placed the
xschem sheet as columns of devices with a label on every terminal and no
wires, and the sub-ring's list came from a generator that also held its sizes
and their reasons. An edit made in xschem was lost at the next build, and
every MOS instance carried an unclosed quote in its ad attribute (xschem then
fell back to the kit symbol's own expressions, so the junction areas were
right by accident). Every leaf is now a drawn sheet and the source of its
netlist: stacks drawn as stacks, wires for local nets, labels for rails and
buses, and the reason for a size beside the device. The sub-ring places one
drawn pseudo-differential stage as the bus instance x[7:0]; stage m holds ring
nodes m and m+8, takes its inputs from ring nodes m+7 and m+15 and its
auxiliary inputs from vc(m+5) and vc(m+13). Each new sheet was compared with
the netlist it replaced by netgen (unique match) and by a device-by-device
comparison of model, sizes and junction expressions before the device list
was deleted, and a 30 ns ring run at tt gave the same 549.068 MHz from both
sub-ring netlists. With every sheet redrawn, the loop bench at tt gave the same
figures up to its transistor run, and there a lock error of 41.3 ps instead of
44.2 ps: the device order of the netlists changed, and with it the rounding of
the simulation (loop bench, tt, schematic, CI run).

16. Band bits that keep their set of capacitances
=================================================

A slip in the order of the band bits keeps the same eight capacitances, so the
coverage figures of the ring bench do not change, only which code selects
which. The band_order bench reads band codes 0, 1, 2, 3 and 4 at mid control
with one ring and requires each to be slower than the one before in weight
order (0, 1, 2, 4, and 3 before 4). It read 747.2, 655.7, 596.7, 542.2 and
513.0 MHz (band_order bench, tt, schematic, 11.5 CPU-minutes), and with the
outer bits of the stage swapped (the planted fault) it counts three pairs out
of order.

17. Crossings of the specification's ranges
===========================================

The cell benches were run once outside CI at four crossings that the sign-off
corners do not cover (make crossings: ss at 1.71 V and -40 C with res and cap
high, ff at 1.71 V and 125 C with res and cap low, and ss and ff transistors
against the opposite passives). Every bench of the bias, vtoi, filter, pump,
PFD, buffers, prescaler and divider passed except two, and the sub-ring failed
at three crossings (schematic, first-cut sub-ring):

- ss, -40 C: the sub-ring does not oscillate in bands 3 and 7 at any control
  voltage, and band 0 runs only 366 to 384 MHz. vtoi fails its own check there
  because the PMOS starving current is 23 % below the NMOS one (217 against
  282 uA at 0.9 V). The cold slow corner is the worst case of the starved
  ring, which the repair of the sub-ring must take as a design corner.
- ss, 125 C, res and cap low: band 7 does not start at 0.5 V.
- ff, 1.71 V, 125 C: every reading was made (band 0 reaches 773 MHz, band 7
  bottoms at 474 MHz), but the bench then stopped, here and at ff with
  passives high, on its own fault: its gain expression used band 3 readings
  that were vectors of earlier plots. The bench now carries them in variables
  and passes at tt; the two ff crossings were not run again after the fix.

These stand in the pending list under crossing-corners until the sub-ring is
repaired.

18. Reference spur
==================

The spur bench holds the transistor PFD, pump, filter, bias and reference
buffer in lock around an oscillator fitted to the Kvco measured on the rings
at the corner, and reads the fundamental of the vctrl ripple at 31.25 MHz over
the last eight of 24 REF cycles. It read 73.5 uV and -71.7 dBc at tt and
62.8 uV and -76.6 dBc at ff_cold (spur bench, schematic, run by hand before it
was merged), some 20 dB better than the -50 dBc budget because the pump's UP
and DN currents match within 0.05 % in its cell bench rather than the 5 % that
the budget assumed.

19. Model and the step comparison
=================================

The model bench fits the pump currents at each lock voltage and R, C1 and C2
from an AC sweep of vctrl (refused beyond 2 % from 10 kHz to 5 MHz), and reads
the gain code from the two-point Kvco as the logic sets it. At tt that Kvco is
171 MHz/V (code 14), while the loop bench still sets its code from Kvco at lock
(238 MHz/V, code 10), so the two benches run different loop gains until the
loop bench adopts the logic's rule. The settling run now continues to REF edge
100: at edge 19 the step response still holds about 20 ps with a time constant
near 0.8 us, so neither the settled offset nor the change of the C1 voltage
can be read there. step_error_pct takes the larger of the relative errors in
the first zero-crossing time and the first overshoot, each run's settled
offset removed. A model with 0.7 times the transistor loop gain scores 22 to
26 % in the unit tests; the opposite error (1/0.7 times) scores only 19.5 to
20.7 %, so the comparison is not symmetric.

20. Flicker sets the ring's phase noise
=======================================

The jitter estimate combines the impulse sensitivity function of one ring node
(20 charge kicks of 1 fC, against a run carrying the same kicks at a millionth
of the charge, so both runs share their time-step breakpoints) with .noise of
the whole deck frozen at ten points of the cycle, after Hajimiri and Lee, "A
general theory of phase noise in electrical oscillators". The open-loop phase
noise at 1 MHz came out at -91.1 dBc/Hz with one ring and -97.9 dBc/Hz with
three at tt (hand run), far above the -114 dBc/Hz that the plan assumed,
because flicker of the starving devices dominates up to about 10 MHz. With the
first-cut sub-ring the estimate still lands at 9.0 ps (one ring) and 5.0 ps
(three rings) over 10 kHz to 15 MHz at tt, but longer starving devices, which
the plan already prefers for flicker, belong to the repair of the sub-ring.

21. A starved stack too slow for the slow corner
================================================

The first-cut ring topped out at 594 MHz at ss_hot, and the plan asks for
900 MHz there on the schematic. In exploratory runs of a three-ring deck with
ideal bias currents (not kept), a stage starved on both sides with 2/5 um main
devices reached 642 MHz at ss_hot, starving the NMOS side only gave 825 MHz,
and 7/2.8 um main devices with low-Vt NMOS and a smaller pre-driver gave
920 MHz. The repaired stage therefore starves only its NMOS pull-downs through
a low-Vt footer of 16 um on every node, and leaves the 7 um PMOS pull-ups
unstarved. Its control then acts on the falling edges, and the cross pair,
which shares the footer, makes each stage switch both nodes together.

22. Cross pair too weak to break the static state
=================================================

Node k of the ring is driven from node k+7, so the sixteen inverters alone
form an even loop with a static state, and only the cross pairs break it. With
the cross pair at 0.4 of the main pair the repaired ring settled into that
state (even nodes low, odd high) and never oscillated (same exploratory deck,
ss_hot). At 0.6 it started at every corner tried, and at 0.5 it latched again.
The cross pair is 4.2/1.68 um against 7/2.8 um.

23. Trim on the common nodes moves nothing
==========================================

The plan put the trim varactors on the common nodes. In the repaired ring the
common nodes are buffered outputs, and the ring sees them only through the
weak auxiliary inverters. One, two and three rings then ran at the same
638.6 MHz, and a trim varactor on every common node moved the frequency by
less than 0.03 % over its whole range (exploratory deck, tt, band 3). The trim
varactor now sits on ring 1's own nodes, with its source and drain on the trim
DAC. Since ring 1 then pulls the two other rings only through the common
nodes, the trim moves the three-ring frequency by about a third of what it
moves ring 1 alone (1.15 % against 0.38 % for the same DAC step, same deck).

24. Stop lost to the unstarved pull-ups
=======================================

With the pull-ups unstarved, the hold device on ring0 (0.42 um) could no
longer win against the 7 um PMOS, and the ring kept running near 1 GHz with
stop high (sub-ring cell bench, tt, drawn sheets). Stop now also cuts the
footers, through the same switch as EN2, so a stopped ring has no pull-down
path except the hold device on ring0. Its nodes then sit high except ring0,
which is a static state with no current.

25. Footer gates that settled for tens of nanoseconds
=====================================================

After stop was released the ring sped up by 0.7 % between the halves of a
10 to 28 ns window at tt and by 5 % at ss_hot, and every band search stopped on
the window check (loop and ring benches, drawn sheets). The footer gates were
charged from the ring's diode through NMOS switches, which pass a node near
1 V with almost no overdrive, and a 1.8 pF decoupling capacitor on the diode
recovered from the charge taken by the footer gates in about 5 ns. The switch
is now a transmission gate, the decoupling is 0.45 pF, and the trim ladder
has about 6 kohm instead of 23 kohm, so the trim node recovers from the
varactors' charge in a few ns too. The ring then settles within 0.06 % by
20 ns at tt and within 0.1 % by 23 ns at ss_hot in band 0 at 0.5 V, the
slowest case found (open ring runs of the whole deck, drawn sheets), and the
benches read their first window from 20 ns.

26. Band plates that creep after a start or a band step
=======================================================

An off band capacitor leaves its bottom plate floating on the switch. With
NMOS switches to VSS the plates sat at 0 V in the operating point while the
held ring nodes sat high, so every plate swung below ground once the ring ran,
the switch clamped it and the frequency crept by about 0.03 % every 10 ns for
tens of ns (open ring runs, tt, band 0). With PMOS switches to VDD the plates
start at VDD beside nodes that are held high, which is where the running ring
keeps them, and the same runs settled within 0.01 % by 20 ns at tt, ss_hot and
ff_cold. A band bit switched off inside a running ring still leaves its plate
wherever the node was at that instant, so stepped band sweeps crept by 0.08 %
over the following 12 ns (ring bench, tt). The ring and band-order benches
therefore read each band from its own operating point, and only the trim
codes are stepped inside one run. Band 1 (bit 0 on, bits 1 and 2 off) still
drifts when it starts from its own operating point: down by 0.25 % between 20
and 36 ns at ss_hot at mid control, while its bias and trim nodes had settled
(loop bench band search and a probe of the same deck), and up by 0.06 % between
the halves of 20 to 40 ns at tt (band-order bench, CI run). This is not
understood yet. Stepped from band 0, band 1 settled within its window at tt,
so the band-order bench reads bands 0 to 4 from one stepped run.

27. Lock below the control range
================================

The repaired ring's gain flattens as its current rises: band 3 ran 666.8 and
712.4 MHz at 0.75 and 1.05 V (152 MHz/V) and 695.4 MHz at 0.9 V, while band 4
ran 613.2 MHz at 0.9 V (loop bench, tt, drawn sheets). The band search at VDD/2
kept band 3, the slowest band reaching 625 MHz there, and its lock voltage
extrapolated to 0.476 V, below the control range, so the loop and model benches
stopped. The search now runs at the high preset (7/12 of VDD, about
VDD/2 + 0.15 V), and the lock lies at most one band step below that voltage.
The logic keeps the band nearest the target at the preset, and the benches keep
the slowest band reaching it; both searches now use the same voltage.

28. Gain at lock far from the two-point gain
============================================

The repaired ring's gain depends strongly on where it locks. At ss_hot the
band search keeps band 1, the lock lies at 0.56 V, and the gain there is 417
MHz/V, while the two-point reading at 0.71 and 1.01 V gives 133 MHz/V; the
gain code then saturates at 31 and the loop gain is 2.7 times nominal
(bandwidth 4.03 MHz, phase margin 46.5 deg with one ring; model bench, CI run).
At tt the lock near 1.0 V sits where the gain has flattened to about
95 MHz/V, so the same saturated code gives too little loop gain (bandwidth
1.14 MHz with one ring; model bench, CI run). The secant of the loop bench at
ss_hot ran out of its four open runs 0.54 % from 625 MHz on the steep part of
band 1 (loop bench, CI run). The ring needs a gain that varies less over its
control range and a gain code that can reach the measured gain at both ends;
both belong to the next step of the sub-ring.

29. Band order under a planted fault
====================================

With the band capacitor bits 0 and 2 swapped (the band_bit_order fault), code
4 steps from the largest capacitor to the smallest, and its window's halves
read 902.99 and 906.78 MHz (band-order bench, tt, schematic): the plate creep
of entry 26 exceeds the 0.05 % window check, so the bench stopped and the row
got no value; a fault that only stops its bench does not show as a failed row
(CI run of the repaired ring). The bench now judges the order from the two
halves of each window: a pair of codes is decided only where their readings do
not overlap, and refused otherwise, while a band figure is printed only where
its window settles. The fault now gives three order errors and the unfaulted
ring none (band-order bench, tt, schematic).

30. Wiring of the drawn sub-ring
================================

The first drawing placed each stage as one cell 46 um wide, with ring wires
two stage pitches long in a channel under the row. Extraction gave 51 to 56 fF
of wiring on every ring node and 64 to 67 fF on every common node, against 15 fF
estimated for a common node, and the whole IP ran band 0 at 442 MHz at mid
control at tt against 1039.7 MHz on the schematic (band-order bench, tt,
extracted). Each stage is now a ring cell above a drive cell, both 25 um
wide, with the drains of each row joined by a comb in the row, band switches
met by a via stack under their plates, ring wires on alternate metal2 and
metal4 tracks, and wires of near phase placed side by side from a track table
(tools/ring_tracks.py). Every ring node now carries 26.3 to 28.0 fF and every
common node 36.1 to 37.2 fF. One sub-ring alone in band 3 runs at 397.8,
305.9 and 498.1 MHz at tt, ss_hot and ff_cold against 621.7, 455.0 and 837.5
MHz on the schematic (sub-ring bench, extracted and schematic), a ratio of
0.59 to 0.67.

The spacing of wires barely matters, since every um of wire edge adds about
0.04 fF to the substrate whatever the metal. About 17 fF of a ring node lies
inside its own ring cell, 4 fF on the next stage's input lane and 7 fF on the
wire between stages, and the 24 um NMOS rows fix the stage pitch. The ring
core must be rebuilt by hand, P devices over N devices on shared gate columns
and the eight cores clustered, to reach about 10 fF. Wiring on a band switch
node loads the ring in band 0 almost one for one through the capacitor, so
those nodes are kept short.

With the second drawing (rings at 0.59 of the schematic in band 0) the whole
IP reached 626.1 MHz in band 0 at 1.05 V at tt, and the loop bench's secant
ended 0.017 % from 625 MHz after four open runs near 1.035 V, whose readings
scatter by about 0.02 % (loop bench, tt, extracted, run by hand). The loop's
configuration therefore still simulates the schematic sub-ring.

31. Phase spacing under mismatch
================================

The kit draws only a threshold offset for each device, and multiplies the
draw of a narrow, short nfet_01v8 by its bin factors (4.15 at 0.42/0.15,
sigma 55 mV). With three rings near 614 MHz at tt, a 20 mV offset on one gate
of one stage showed that the ring devices matter little (footer 0.08 ps rms
of one spacing, main devices 0.3 to 0.45 ps) and that the 0.42/0.15
pre-driver NMOS gives 7.6 ps rms, because its threshold sets when the common
node starts to rise (scratch runs of the whole-IP deck; the rms figures are
estimates from those sensitivities). Two mismatch samples gave 20.4 and 21.9
ps of spacing error against 0.25 ps without mismatch (spacing bench, tt,
schematic). A pre-driver NMOS of nfet_01v8_lvt 1.26/0.15 cut four samples
from 20.4 to 27.9 ps to 8.8 to 16.1 ps and band 0 from 1039.7 to 1010.7 MHz
(spacing and band-order benches, tt, schematic, on a trial copy). The rest
comes mostly from the phase buffer's input NMOS (nfet_01v8 2/0.15, 0.30 ps
per mV on a common-node edge of 292 ps from 20 to 80 %); a 4/0.3 input NMOS
would cut that share to about a third (estimate from single-offset runs).
Neither change is in the design yet: the pre-driver needs the layout
redrawn, and both need the loop rerun at every corner.

32. Divider count limit set by the bench's driver
=================================================

The divider was said to lose count at 1.0 GHz at ss_hot. Its cell bench drove
the tap buffer from a kit inverter of 0.42/1 um into 50 fF, which swung only
0.52 to 1.46 V at 0.9 GHz and 0.61 to 1.43 V at 1.05 GHz, and FB stopped near
1.0 GHz. A ring node swings from rail to rail (one sub-ring at ss_hot, band 0,
1.3 V: -0.02 to 1.68 V at 830 MHz), so the bench now drives a 1.5/3 um
inverter into 20 fF and the tap buffer, and sweeps the clock upwards every FB
period. Every N from 16 to 24 then counts exactly up to at least 1427 MHz at
ss_hot, 1946 MHz at tt and 2531 MHz at ff_cold (divider cell bench,
schematic), past 1.2 times any band top the ring can reach. A frequency step
inside the sweep moved the count read at an FB edge by about a quarter of a
cycle, because the divider's latency stays the same in time, so the sweep
starts near the reset clock and a count is judged to half a cycle.

33. Lock search on a curved tuning curve
========================================

The secant of the loop bench started from the two-point gain and ran out of
runs on the curved tuning of the repaired ring (entry 28). The search now
starts from a parabola through three ring points, keeps a bracket once the
target has been seen on both sides, and takes Illinois steps with bisection
as fallback. On an exponential tuning curve of 417 MHz/V at a 0.56 V lock it
lands within 0.005 % in three runs (unit test). The three open runs at tt
scatter by about 10 kHz around a line, a third of the acceptance band, so the
gain at lock is taken from the landing run and the nearest run at least 2 mV
away, with one more run when no earlier run is that far. A first version took
that run exactly 2 mV away, measured the distance as 1.9999999 mV and ran the
same voltage twice.

34. Lean ring on trial
======================

A lean sub-ring was built and drawn on a branch of its own and not taken into
the loop. Its two halves share one low-Vt footer of 24/0.5 um at 2:1 against a
12/0.5 um diode, its main devices are 4.5/3.5 um, its cross pair 2.0/0.42 um,
its pre-driver and phase-buffer inputs follow the spacing finding (entry 31),
and every band switch node has a res_xhigh_po bleed to VDD of about 2.5 ns
against its plate. The following faults kept it out.

- A cross pair of 0.3 of the inverter latched the ring into its even static
  state at low current at tt and ff_cold. The PMOS of the pair decides the
  escape, and 2.0 um was needed, so a ring node carries about 35 fF of devices
  against 30 fF.
- The fastest band reached 759 MHz at ss_hot against 800 MHz, and the gain at
  625 MHz ran 72, 173 and 200 MHz/V at ss_hot, tt and ff_cold, a spread of
  2.8 against 1.5 (one sub-ring with vtoi, scratch deck, schematic). Frequency
  follows the footer current only as about I^0.1 to I^0.6, because the
  pull-ups are not starved, so a floor-to-slope ratio near 1.5 V would leave
  the ss_hot bands spanning under 5 %.
- Bleeds of 20 ns slowed band 0 at ss_hot from 815 to 723 MHz through the
  resistor's own substrate capacitance on the plate.
- The whole-IP deck cost 4.5 to 4.9 CPU-seconds per simulated ns at tt against
  2.3 for the repaired ring (40 ns open-loop decks, schematic, same machine),
  so the loop bench projected 130 CPU-minutes for its transistor run and
  stopped. Of that, about 30 % comes from the 144 bleeds, whose kit model
  evaluates a voltage-dependent body at every iteration (3.1 CPU-s/ns with a
  linear body in a scratch copy of the model), and about 20 % from rejected
  time points that the low-Vt vtoi mirrors add.
- At ss_hot a band-search point read 687.26 and 687.62 MHz in the halves of
  20 to 36 ns, just over the 0.05 % check, and the model bench stopped. Over
  80 ns the same point wanders between 687.2 and 687.8 MHz in 6 ns windows
  with no trend, so it is a scatter of the reading rather than a creep.
- Five trim bits cannot give both the 0.04 % bit and the plus and minus 0.3 %
  range with three rings, which see about a third of ring 1's shift.

The drawing of the lean ring (one literal Magic script of 396 lines, DRC and
LVS clean, 10,765 um2) did not reach the compact core. A half stage holds 29
transistors, three plates and three bleeds, which drawn device by device need
a 36 um stage pitch, and every ring node then carries 30 to 34 fF of wiring.
One extracted sub-ring ran band 3 at 288.7, 221.3 and 382.9 MHz at tt, ss_hot
and ff_cold, 0.48 to 0.49 of its schematic (sub-ring bench). The wire
estimates of 8 fF on the stage sheet had to go before LVS would match, since
the sheet may hold only kit devices. The three output segments of every node,
with their varactors, take most of a stage's devices, so the next core needs
fewer devices at each node before a 14 um pitch can be drawn.

A study of single sub-ring decks afterwards (schematic, lean ring with its
wire estimates, one run at a time) gave the following leads. Two output
segments of weights 4 and 8, the 8 built as two fingers of the 4, take a node
from 29 to 24 devices and a sub-ring to 434, with the three-ring drive within
-0.45 to +0.33 % of one ring over the corners (a DC run of the output stage),
but two rings then share the drive 2:1. Segment enables at the ring level
float the segment rails and join common nodes of different phase. The gain
spread over the corners comes mostly from where 625 MHz falls inside the
kept band, and starving the PMOS side too does not flatten it. Leaving every
off band switch just below threshold, with its gate driven from a PMOS diode
of about 100 nA, bleeds a plate through about 1 Mohm with no device at the
node, runs band 0 at ss_hot at 768.3 MHz against 752.3 MHz with the
res_xhigh_po bleeds, and costs about as little to simulate as no bleed at all
(the 100 nA came from an ideal bench current, so this is not yet a design).

35. Second ring core on trial
=============================

A second starved core was built on branch core2 from the lessons of entry 34
and is not in the design yet. Its footer is 1:1 against a 24/0.5 um diode, so
the footer limits the current, and the speed that costs comes back from a
stronger main pair (PMOS 7/0.15 and low-Vt NMOS 4.5/0.15 um, two fingers
each) and a smaller trim varactor (0.42/0.25 um). The band switches have
their drain on the plate, in 0.42 um fingers. The res_xhigh_po bleeds are
gone. An off switch is held just below threshold instead, because its gate
driver takes its high level from a ring-level node that a 48-finger PMOS
diode holds, fed by a long NMOS mirrored from the ring's bias. At 20 ns the
plan's res_xhigh_po would need 60 to 260 um of resistor on every plate, which
no compact stage can hold, and it costs about 11 % of speed and 30 % of
simulation time. The held switch gives a plate time constant of at least
21.2 ns at every corner with no device at the ring node, and band 0 at
ss_hot moved by only 0.01 % between 20 and 42 ns after a start (single
sub-ring scratch decks, schematic).

On one sub-ring with its 8 fF wire estimates (scratch decks, schematic) the
core reached 807.5 MHz at the top of band 0 at ss_hot and 302 MHz at the
bottom of band 7 at ff_cold, adjacent bands overlapped by more than 50 %,
and the gain at 625 MHz ran 602, 474 and 631 MHz/V at tt, ss_hot and ff_cold
(1.33 times). A ring draws 8.2 mW at tt near 625 MHz. Its devices still load
a ring node with 34.4 fF (read from the charge through sense sources in each
lead), against the plan's 30 fF, and a sub-ring holds 518 transistors.

The following faults were met on the way.

- With the cross-pair PMOS cut to 1.4 um the ring stayed static after stop
  was released in the whole-IP deck at tt, with both halves of stage 0 low.
  The sixteen inverters form an even loop, whose common-mode static state
  (even stages low, odd stages high on both halves) is stable when the shared
  footer and the auxiliary pull-downs out-sink the cross PMOS. Stop releases
  the ring from ring0 held low, which is close to that state. The single
  sub-ring study decks started from a differential state and hid it. The
  cross PMOS is back at 2.0 um and the auxiliary inverters are at L = 1 um,
  which starts the ring at every case run except ff_cold, band 0, 0.5 V.
  A switch in each auxiliary rail (MAHS, PMOS 4/0.15 um on hold0, and MAFS,
  NMOS 2/0.15 um on stop_nand) now opens the auxiliary inverters while the
  ring is stopped, so the stopped ring rests in one known state and starts
  from it.
- At 16 fingers the held-switch diode gave a plate time constant of 8.4 ns at
  ff_cold, where the bias current is highest. 48 fingers give 21.2 ns.
- vtoi keeps the lean ring's floor-to-slope ratio of 0.31 to 0.37 V. At
  1.5 V the ring is no longer starved above about 550 uA and band 0 at ss_hot
  spans only 1.05 times, and a regular-Vt mirror leaves vtoi's input device
  in triode near the top of the range.
- The gain at lock is about twice the 300 MHz/V at which the pump gain code
  is 16, so the pump's unit current was halved to 2.5 uA on branch pump
  (Ru doubled, and the replica diode widened from 6.9 to 7.45 um, since
  halving Ru alone gave 0.534 of the current at tt).

The loop bench at tt on this core (commit 66afe94 with the cross PMOS at
2.0 um set in the netlist by hand, the old pump, gain code 7) found the lock
at 0.947 V in three open runs and settled to 7.86 ps with a step error of
6.2 % against the model.

The branches core2, draw2 and pump were lost with the machine that held
them before they were merged, so their sources are gone. The core with its
rail switches was rebuilt from the sizes above on branch lean (commit
eda67da, 520 transistors a sub-ring) and the pump on branch pump (commits
3eca72c and 5715827), and both are kept as parents of the merge commit that
records them. The rebuilt core started at every whole-IP ring point tried
(bands 0, 4 and 7 at 0.5 V and VDD - 0.5 V at tt, ss_hot and ff_cold, and
three rings at tt; ring bench decks, schematic). On one sub-ring with its wire
estimates it reached 815.3 MHz at the top of band 0 at ss_hot and 298.1 MHz
at the bottom of band 7 at ff_cold, the smallest overlap of adjacent bands
was 57.7 % (ss_hot), and the gain at 625 MHz ran 604, 455 and 630 MHz/V at
tt, ss_hot and ff_cold (scratch decks of the sub-ring cell bench read over 20
to 40 ns). The held switches keep a plate's time constant above 20 ns at the
lock point at every corner, but at ff_cold it falls to 16.1 ns at 1.39 V
(small-signal estimate of one off finger), so MBW needs more fingers or MBN
a longer gate. The pump's current at gain code 16 is 47.93, 39.70 and
58.51 uA at tt, ss_hot and ff_cold, 0.50 of before (pump cell bench). The
sequencer's gain product and the model's K_TOP follow the new nominal gain
of 600 MHz/V, so the logic bench expects codes near 16 again rather than the
clamp at 31.

36. Second compact drawing
==========================

The second core was drawn by one literal script of 400 lines on branch draw2
(DRC, LVS and the varactor_open fault clean, 120.1 by 63.8 um, 7,666 um2),
which was lost with its branch (entry 35), so only the figures below stand. A
stage is 20.4 by 19.9 um with an 11.2 um drive row, the ring node runs on one
metal2 bus between the PMOS and NMOS rows, and the band plates lie over the
footers and switches rather than over the ring rows. Every ring node still
carries 19.6 to 21.9 fF of extracted wiring and every common node 28.5 to
36.9 fF in one sub-ring, so with the aux inverters removed from scratch
copies the extracted ring ran band 3 at 0.60 to 0.65 of its schematic (sub-
ring bench; attempt record 5 of the sub-ring's band-3 row).

- Magic gives each bare cap_mim_m3_1 plate a parasitic of its own, 0.97,
  1.66 and 2.72 fF for the three plates of a node, so 5.4 fF of every ring
  node comes before any wire.
- A metal5 strap over a metal4 top plate couples a common node to a ring
  node, so the straps run in lanes between the plates, and capm.11 keeps
  metal3 1.34 um from any unrelated plate. Both widened the stage.
- Two straps 1.6 um apart in a shared lane couple about 5 fF, and stage k's
  auxiliary inverter reads vc(k+5), up to three columns away in the
  two-by-four fold, so the aux wires average 36 um.
- Erasing mcon in Magic also removes the li under it, so the transistor
  primitive paints metal1 and mcon only where they are wanted.

37. Loop bench stop counted in iterations
=========================================

The loop bench used to project its transistor run's CPU-minutes from the open
runs and stop when the projection passed its 95-minute bound. The verdict then
depended on the machine. On the slower CI machines ff_cold projected 139 CPU-
minutes and stopped, while a clean-clone CI run of commit 65cc5c3 on the
development machine projected 67.3 and finished it (lock error 30.3 ps, one
wrong correction, join step 16.2 ps, 54.6 CPU-minutes). The project's CI
failed on the same commit at its sign-off step after 5,612 s, and the part of
its output that was kept does not name the failed item. A verdict that hangs
on the machine's speed can't stand either way, so the projection is now
counted in ngspice's transient iterations, which the open runs print through
rusage and which do not depend on the machine. The first open run took about
160, 225 and 360 iterations a ns at ss_hot, tt and ff_cold, and the bound of
230,000 for the run of about 800 ns lies between tt and ff_cold, so every
machine runs the transistor run at tt and ss_hot and skips it at ff_cold
(278,377 projected). The settling run and the model comparison now come before
that point, and a skipped run ends the bench without an error, so settle_lock
and model_agreement are read at every corner while the rows of the transistor
run get no figure at ff_cold and stay unmet.

38. Literal drawing of the fourth core
======================================

The fourth core (commit eda67da) was drawn on branch draw, kept in the
history and not in the design, by one literal script of 397 lines, started
again from the lean ring's script of commit 2684766. It is DRC and LVS clean,
the varactor_open fault fails LVS as it should, and the sub-ring measures
186.4 by 48.4 um (9,024 um2). A stage is 36 by 23.6 um, two mirrored
halves side by side with the drive above each, and eight stages sit in two rows
of four. The script took the core's changes as follows.

- The auxiliary inverters at L = 1 um start 0.5 um further out, so their drain
  line stays where the cross line meets it.
- The main PMOS of 7 um runs down to 7.4 um in two fingers, and the well with
  it. The bleed resistors and the outer VDD strap are gone, which takes 6.7 um
  off every stage's height.
- MAHS and MAFS stand in series with MAH and MAF at the right end of the
  periphery's first row. The 48-finger vbw diode MBW is drawn as four fingers
  of 5.04 um on the VDD rail extended to the left, with MBN (0.42 by 8 um)
  under it, and the three band inverters' PMOS sources run up past their gate
  bars to the vbw track.
- The sub-ring bench's feed of 6.5 um gave 154 uA into the 24 um bias diode at
  tt, so it is now 4.6 um (201.5 uA, DC operating point at tt). The extracted
  ring then ran below 200 MHz, and the 30 to 50 ns window held too few edges
  for a reading, so the window is now 20 to 60 ns.

One extracted sub-ring ran band 3 at 197.7, 148.4 and 281.3 MHz at tt, ss_hot
and ff_cold, against 362.7, 281.1 and 500.8 MHz on the schematic, a ratio of
0.53 to 0.56 (sub-ring bench through signoff). The schematic alone stays under
the row's 400 MHz at tt and ss_hot, so no drawing of this core can meet the
band-3 row. Every ring node carries 30.1 to 33.9 fF of wiring and every common
node 33.2 to 47.0 fF in one sub-ring (signoff extract).

- A ring node is about 120 um of wire. It holds 60 um of metal1 lines from
  the NMOS to the PMOS rows of its seven columns and the next input, a cross
  line of 23.5 um to the other half's cross-pair gate and a link of one
  36 um pitch. Of ring1's 31.3 fF, 8.6 fF go to VSS and VDD, 3.6 fF to its
  opposite node ring9, 4.5 fF to its band plates' bottom nodes and 4.6 fF to
  ring2, ring8 and ring10.
- A common node is mostly its auxiliary spur. Stage k reads vc(k+5), and in
  the two-by-four fold the spurs on metal4 run 9 to 121 um at a 1.12 um pitch
  in the drive rows. vc0 couples 5.9 fF to vc5, whose spur runs beside its own.
- The 36 um pitch comes from both the drive (18 um a half) and the core
  columns with the footer between the halves, so a compact core needs both
  redrawn, not this drawing moved.

39. Compact drawing of the fourth core
======================================

The fourth core was drawn again on branch compact (commit 06f8760, kept in the
history, not in the design) by one literal script of 399 lines at a stage
pitch of 22.8 um, against 36 um in entry 38. It is DRC and LVS clean and the
varactor_open fault fails LVS. Every ring node carries 20.8 to 25.8 fF of
wiring and every common node 29.3 to 40.4 fF in one sub-ring, and one
extracted sub-ring runs band 3 at 0.59 to 0.63 of its schematic (attempt
record 7 of the sub-ring's band-3 row). The sub-ring measures 139.7 by
66.6 um (9,298 um2), since the two drive cells of entry 38 stand over the core.

- The kit keeps unrelated metal3 1.34 um from a MIM plate, the neighbour's
  bottom plate included, so plates of 3.6 and 4.8 um set a half stage at
  11.4 um and the pitch near 23 um. The plates' own parasitic, 4.8 fF a ring
  node here, already rules out the plan's 8 fF.
- The schematic crosses the halves on every link (ring_a(k) drives
  in_b(k+1)), so odd stages carry half b on the left and the wrap crosses the
  tracks.
- Lower wiring now needs the drives beside the core and a shorter link; the
  auxiliary spurs of a two-by-four fold average 43 um.


40. Fourth core in the whole loop
=================================

The fourth core and the halved pump were run together through every bench of
the loop on branch leanloop (kept in the history, not in the design; signoff
run of signoff/caudal.toml on that branch, schematic, 8 fF and 20 fF wire
estimates). The whole deck costs about what the repaired ring's does: the
open runs took 221 transient iterations a ns at tt (225 for the repaired
ring) and 348 at ff_cold, so the transistor run ran at tt and ss_hot and was
skipped at ff_cold as for the design.

The loop found the lock at 0.972 V in band 4 at tt in three open runs, with a
gain at lock of 622 MHz/V and gain code 14. The model bench set codes 14, 18
and 15 at tt, ss_hot and ff_cold, and gave a bandwidth of 1.75, 1.59 to 1.60
and 2.02 MHz and a phase margin of 61.9, 62.3 and 60.3 deg over the three ring
counts, inside the specification's limits at every corner, where the design
misses both. The jitter estimate at ss_hot was 4.58 ps with three rings and
5.48 ps with one, the spur -66.0, -68.1 and -66.0 dBc, the band order
correct, and the spacing error 4.9 to 14.4 ps over 18 of the 20 mismatch
samples, against 14.2 to 33.8 ps for the design.

The lock itself failed. At tt the error went from -5.8 ps at edge 10 to 54.8
ps at edge 19, and at ss_hot to 81.6 ps, against 50 ps, while the settling run
of the same lock point stayed at 6.4 ps. The ring drifts after its start: a
500 ns run of the whole deck at tt with the control voltage held at the lock
point read 624.97 MHz over 30 to 70 ns and 624.80 to 624.85 MHz from 150 ns
on, 0.027 % slower, which is what the 50 ns open runs do not see. The held
band switches give plate time constants of 33 to 83 ns at tt (small-signal
estimate). With the vbw diode cut from 48 to 16 fingers in a copy of that deck
(21.2 to 8.4 ns at ff_cold), the same run read 624.80 to 624.85 MHz in every
40 ns window from 30 to 310 ns, so the drift is the off plates settling and
the settled frequency does not move. Sixteen fingers give only 8.4 ns at
ff_cold against the plan's 20 ns, so the hold must be strong at the start and
weak afterwards, or the plan's bound revisited. A drift of the same kind
stopped the ring bench at ss_hot and ff_cold (820.99 then 820.54 MHz in the
halves of 20 to 40 ns at ss_hot) and two spacing samples, and at tt the ring
bench found only two edges in one of its windows and stopped. With the
band_bit_order fault applied, the band-order bench read band 2 at 710.6 MHz
and then found only two edges in a window of a slower code, so it stopped and
the fault was not caught; its windows, like the ring bench's, must hold enough
edges of the slowest band. The plates must settle in well under the open runs'
window, or start at their settled level, before this core can go into the
design.

41. Band-gate diode of four fingers, and trapezoidal damping
============================================================

The off plates of the fourth core settle through their held switches, whose
leak is the vbw diode's current divided over its fingers, so the diode's
finger count sets how fast a plate reaches its running level after a start.
Copies of the whole deck with one ring and the control voltage held at each
corner's lock point (300 ns, schematic, 8 fF wire estimates, 32 ps steps,
branch leanloop with only the diode changed) read the following frequencies
in 20 ns windows from 20 ns on.

- At tt (band 4, 0.972 V) 48 fingers went from 625.02 MHz to 624.82 MHz over
  140 ns, 16 fingers from 624.88 MHz to 624.80 MHz over 100 ns, and 8 fingers
  stayed within 624.83 to 624.87 MHz from the first window.
- At ss_hot (band 2, 0.920 V) 48 fingers went from 624.27 MHz to 623.79 MHz
  over 300 ns, 16 fingers from 623.98 MHz to 623.65 MHz over 100 ns, 8
  fingers from 623.78 MHz to 623.64 MHz over 60 ns, and 4 fingers stayed
  within 623.61 to 623.67 MHz from the first window.
- At ff_cold the lock falls in band 7, where every plate is on, and 16, 24
  and 48 fingers all read 626.16 to 626.20 MHz with no trend.

The plan asks a plate time constant of at least 20 ns so that an off plate
costs little at 625 MHz. The held switch costs little at any of these
strengths: at the top of band 0 at ss_hot (1.21 V, one ring, 80 ns) the
settled frequency was 819.8 MHz with 48 fingers, 819.2 to 819.5 MHz with 8
and 819.4 to 819.7 MHz with 4, and the supply current 10.941, 10.944 and
10.951 mA, and at the tt lock point the current was 10.251 mA with 48 fingers
and 10.254 mA with 8. The diode is therefore 4 fingers of 0.42 um, its time
constants are about a twelfth of those of entry 35, and the design departs
from the plan's 20 ns on this evidence.

With the 4-finger diode in the design, every bench of the loop still stopped
at tt and ss_hot on a ring point that moved 0.06 % between the halves of 20
to 36 ns (band 4 at 0.9 V at tt, 576.80 then 576.46 MHz), and the ring bench
on band 4 at the top of the control range at tt and ff_cold (782.22 then
781.11 MHz over 20 to 60 ns at tt). The first point, rerun for 60 ns with the
transient's largest step at 32, 16 and 8 ps, gave periods that rose by about
1.5 ps for some twenty cycles and came back at 32 ps, and stayed within
0.3 ps at 16 and 8 ps, where the 48-finger diode still crept by 0.4 ps over
the run. The bump is the trapezoidal rule's, so part of each creep
listed above, read at 32 ps, is the rule's too: the steps sit at the largest
step nearly all the time (2,230 time points in 60 ns), and when a period
lies near a multiple of the step the error beats slowly against it. Halving
the step costs 2.4 times the transient iterations of an open run (26,356
against 11,074 for 50 ns at tt), which the loop bench's transistor run cannot
afford. A damping factor of 0.45 (xmu) at 32 ps kept every period of that
point within 0.1 ps at the same cost, with the period 0.4 % shorter than the
8 ps run's and the undamped 32 ps run 0.3 % longer, so the ring, sweep, loop
and sub-ring decks now use it. The jitter bench's kick runs keep the
undamped rule, since damping would take energy out of the kicks it reads.

The ring and band-order benches now read over windows that hold at least four
edges of the slowest band in each half (20 to 60 ns for a ring point, 22 ns
after 5 ns for a stepped code), since the slowest band at 0.5 V runs near
215 MHz at tt.

From this entry on the fourth core with the 4-finger diode, the halved pump
of entry 35 and the compact drawing of entry 39 are the design. One signoff
run of signoff/caudal.toml on commit a9b755b (schematic with the wire
estimates) then met the band rows, bandwidth, phase margin, jitter, spur and
power at every corner it reached, and the lock at tt and ss_hot (25.6 and
11.7 ps); the datasheet gives its figures.

42. The drawn sub-ring in the whole IP
======================================

Runs of the whole IP with the extracted sub-ring instanced three times by the
vco level, which no bench of the project makes yet, failed the band, join,
spacing and bandwidth rows that the datasheet's section 1 lists. The cause is
the drawing's wiring of entries 38, 39 and 41, 25.76 fF on a ring node against
the plan's 8 fF and 121.2 fF on a common node with three sub-rings against
20 fF (sub-ring bench, extracted, commit ac62c04). The ring runs slower, so
the fastest band tops under 750 MHz at tt and ss_hot, and in those runs common
node vc0, which also carries the divider's tap, stayed under the phase
buffer's threshold for a few periods after the segment step, so phase-output
edges dropped. The logic reads the gain between its low and high presets,
where the drawn ring is steeper than at its lock point, so the gain code it
sets leaves the bandwidth under its row. No fix is built. The loop's
configuration keeps the schematic sub-ring, and the rows stand in the pending
list.
