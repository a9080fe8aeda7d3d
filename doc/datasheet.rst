.. ============================================================================
.. datasheet.rst   Caudal 16-phase clock PLL, first-cut datasheet
.. ============================================================================

=================================
Caudal 16-phase clock PLL, SKY130
=================================

1. Description
==============

Caudal is a type-II, third-order charge-pump PLL that multiplies a 31.25 MHz
reference by N = 16 to 24 and delivers sixteen phases, 22.5 degrees apart, from
500 to 750 MHz. Three identical eight-stage sub-rings drive sixteen shared
common phase nodes through output buffers in three weighted segments each, so
one, two or three rings can run with the same drive on every common node. Each
sub-ring starves its NMOS pull-downs through a 1:1 footer of L = 0.5 um fed by
its own vtoi output, holds every off band switch just below threshold, and
ring 1 carries a 5-bit trim of its own nodes. Each common
node drives a phase buffer and the clock inputs of one sampler in each of the
four lanes. The loop filter is second-order and passive (res_high_po and
cap_mim_m3_1), and the pump current follows N and a 5-bit gain code, so the
loop gain can be held constant when the oscillator gain moves with the corner.

This edition covers the fourth ring core on its schematic, with estimated wire
loads of 8 fF on each ring node and 20 fF on each common node. Every analog
block is on transistors, and the whole transistor loop is run at tt and ss_hot
from a stopped ring through the join of rings 2 and 3 (section 7). The
extracted ring and several rows of the specification are still open
(section 6). On the drawn sub-ring, the fastest band fails its 750 MHz row at
tt and ss_hot, and at ss_hot no band reaches 625 MHz, so calibration fails
there at N = 20 and above; the loop bandwidth fails its row at tt; the join of
rings 2 and 3 drops phase-output edges at the segment step at every corner; and
the adjacent-phase spacing fails its 10 ps row without any mismatch. The
characteristics of section 4 hold for the schematic sub-ring only.

2. Ports
========

The following table lists the ports of ``caudal_pll`` (``spice/caudal_pll.spice``).
Controls are active high.

.. list-table::
   :header-rows: 1
   :widths: 28 10 62

   * - Port
     - Dir
     - Function
   * - ref_in
     - in
     - 31.25 MHz reference
   * - ph0 .. ph15
     - out
     - sixteen phases; ph(k) rises T/16 after ph(k-1)
   * - en1_1 .. en1_3
     - in
     - auxiliary inputs of ring 1 to 3 on
   * - en2_1 .. en2_3
     - in
     - starving current of ring 1 to 3 on
   * - s1_0 .. s3_2
     - in
     - output-buffer segment j of ring K (sK_j) on, with its varactors high;
       weights 4, 2 and 6 for j = 0, 1, 2
   * - t0 .. t4
     - in
     - trim code of ring 1; 16 is mid-code, a higher code is slower
   * - band0 .. band2
     - in
     - band code of all rings; 7 is the slowest band
   * - stop
     - in
     - cuts the footers of every enabled ring and holds its node 0 low
   * - n0 .. n4
     - in
     - N in binary, scales the pump current
   * - gain0 .. gain4
     - in
     - pump gain code G, 16 nominal
   * - cp_en
     - in
     - pump on; low tri-states it
   * - preset0, preset1
     - in
     - vctrl preset, preset1 preset0: 00 none, 01, 10, 11 give 5/12, 6/12,
       7/12 of VDD. The logic's preset[1] drives preset0 and its preset[0]
       drives preset1.
   * - p0 .. p2, sw0, sw1
     - in
     - program value P (4 to 6) and swallow value S (0 to 3), N = 4 P + S
   * - div_rst, pfd_rst
     - in
     - hold the divider and the PFD in reset
   * - ref, fb, vctrl
     - out
     - PFD inputs and control voltage, for observation
   * - VDD, VSS
     - supply
     - 1.8 V +-5 %

3. Operation
============

A ring joins in a fixed order: en1, then en2 one reference cycle later, then
the segment pattern steps from the old ring count to the new one two
reference cycles after that, every segment line at once, together with ring
1's trim code for the new ring count. The segment weights are given in the
following table; every pattern enables 12 units on each common node.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Rings
     - Ring 1 (s1_2..s1_0)
     - Ring 2 (s2_2..s2_0)
     - Ring 3 (s3_2..s3_0)
   * - one
     - 111 (12 units)
     - off
     - off
   * - two
     - 011 (6 units)
     - 100 (6 units)
     - off
   * - three
     - 001 (4 units)
     - 001 (4 units)
     - 001 (4 units)

An off ring has en1, en2 and its segments low; its nodes are held high by its
own hold devices and draw no current. At start-up the rings are held by stop
with en2 already high. Stop cuts the footers, so the ring's own bias diode and
its decoupling stay at their operating point, and the ring settles within
about 20 ns of release. The divider, released while the rings are still
held, gives its first FB edge exactly N oscillator cycles after they start. The
PFD is released 12 ns before the first compared edge.

Band search probes the band codes in binary order with the control preset
high (7/12 of VDD) and keeps the band nearest the target there; the benches
keep the slowest band that reaches it. The loop then locks at or below that
preset and within one band step of it, inside the control range.

Control logic
-------------

The control logic (``rtl/``, SystemVerilog, clocked by REF) sequences start-up
and calibration: bias settling, band search with the control preset high and
the pump off, the two-point Kvco reading at VDD/2 - 0.15 V and VDD/2 + 0.15 V
that sets the gain code, lock of ring 1, the trim calibration by counting
prescaler cycles over 2,048 REF cycles, and then the further rings. Lock is
declared after four 64-cycle windows within one count of the REF count while a
running FB minus REF count stays within two, and loss of lock when a window
differs by two or more or the running count leaves that range. ACQUIRE has no
time limit, so a lock that never comes, for example with a band override whose
band cannot reach the target, leaves cal_done and cal_fail low.

Standby stops the rings, holds the pump off and the PFD and divider in reset,
keeps the codes and vctrl, and clears locked; wake releases the rings and
divider on a rising REF edge and the PFD and pump on the following falling
edge. The logic drives the five gain bits, the segment lines and ring 1's trim
code. The loop runs of section 7 still take their enables from a stimulus.

The registers are given in the following table. An out-of-range write, or a
write to address 5 or above, is refused and sets write_error.

.. list-table::
   :header-rows: 1
   :widths: 10 20 28 10 32

   * - Address
     - Register
     - Bits
     - Reset
     - Accepted
   * - 0
     - N
     - [4:0]
     - 20
     - 16 to 24; restarts from band search
   * - 1
     - Ring count
     - [1:0]
     - 3
     - 1 to 3
   * - 2
     - Band override
     - [3] enable, [2:0] band
     - 0
     - bits 7 to 4 zero
   * - 3
     - Join wait
     - [7:0] REF cycles
     - 2
     - 2 or more
   * - 4
     - Control
     - [0] standby, [1] clear flags
     - 0
     - bits 7 to 2 zero
   * - 5
     - Status (read only)
     - [0] locked, [1] loss_of_lock, [2] cal_done, [3] cal_fail, [4] write_error
     - 0
     - writes refused

4. Characteristics
==================

The following table gives the figures at each corner from one signoff run of
commit a9b755b, on the schematic netlists with the wire estimates. A dash means
that the run did not reach the figure at that corner; section 6 and the pending
list give the reasons.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 11 23

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
     - Run
   * - Lock error, largest abs(FB - REF), REF edges 10 to 19
     - 25.6 ps
     - 11.7 ps
     - -
     - 50 ps
     - loop bench, transistor run started at edge 10
   * - Output phase movement when rings 2 and 3 join
     - 51.1 ps
     - 10.7 ps
     - -
     - 80 ps
     - loop bench, transistor run
   * - Supply power, 625 MHz, three rings
     - 25.9 mW
     - 21.5 mW
     - -
     - 40 mW at tt
     - loop bench, transistor run
   * - One-ring power as a share of three-ring power
     - 71.3 %
     - 73.5 %
     - -
     - 55 % at tt (stretch)
     - loop bench, transistor run
   * - Model against the settling run, phase-step response
     - 3.2 %
     - 8.0 %
     - 6.1 %
     - 20 %
     - loop bench, settling run against the fitted model
   * - Settling from 0.15 ns, largest error over edges 10 to 19
     - 7.5 ps
     - 11.0 ps
     - 9.4 ps
     - 50 ps (own row)
     - loop bench, settling run (behavioural oscillator and divider)
   * - Loop bandwidth, one, two, three rings
     - 1.77, 1.79, 1.79 MHz
     - 1.66, 1.66, 1.66 MHz
     - 1.91, 1.91, 1.91 MHz
     - 1.4 to 2.6 MHz
     - model bench, REF-sampled model on fitted blocks
   * - Phase margin, one, two, three rings
     - 61.9, 61.9, 61.9 deg
     - 62.1, 62.1, 62.1 deg
     - 60.3, 60.3, 60.3 deg
     - at least 55 deg
     - model bench
   * - Random jitter 10 kHz to 15 MHz, three rings, estimate
     -
     - 4.61 ps
     -
     - 12 ps at ss_hot
     - model bench, ISF and .noise estimate
   * - Random jitter, one ring, estimate
     -
     - 5.53 ps
     -
     - 20 ps at ss_hot (stretch)
     - model bench, ISF and .noise estimate
   * - Reference spur
     - -65.8 dBc
     - -67.6 dBc
     - -66.3 dBc
     - -35 dBc
     - spur bench, transistor PFD, pump and filter in lock
   * - Slowest-band bottom
     - 216.5 MHz
     - 183.5 MHz
     - 292.0 MHz
     - at most 500 MHz
     - ring bench
   * - Fastest-band top
     - 1048.4 MHz
     - 829.1 MHz
     - 1352.6 MHz
     - at least 750 MHz
     - ring bench
   * - Smallest adjacent-band overlap
     - 87.8 %
     - 61.7 %
     - 100.2 %
     - at least 5 %
     - ring bench
   * - Gain at 625 MHz, one ring, nearest band
     - 671.9 MHz/V
     - 561.9 MHz/V
     - 633.2 MHz/V
     -
     - ring bench, parabola through three points
   * - Band codes 0 to 4 out of weight order
     - 0
     -
     -
     - 0 (own row, tt)
     - band-order bench
   * - Phase spacing error, rings 2 and 3 off, no mismatch
     - 0.35 ps
     - 0.03 ps
     - 0.26 ps
     - 10 ps (own row)
     - ring bench
   * - Phase spacing error, three rings, 20 mismatch samples
     - 5.0 to 14.2 ps over 19
     -
     -
     - 10 ps
     - spacing bench, band 4 at 1.00 V; sample 8 stopped
   * - Free-running change, one ring to two and to three, untrimmed
     - -0.008, -0.011 %
     - -0.015, -0.024 %
     - -0.029, -0.094 %
     -
     - ring bench
   * - Logic bench: failed checks, cases; unknown outputs after reset
     - 0, 17; 0
     -
     -
     - 0, at least 6; 0
     - logic bench (Icarus)
   * - Lock point: band, control voltage, gain at lock, pump code
     - band 4, 0.9645 V, 645 MHz/V, code 14
     - band 2, 0.9083 V, 490 MHz/V, code 18
     - band 7, 1.0530 V, 646 MHz/V, code 14
     -
     - loop bench, open runs of the whole deck

The loop bench found the lock within 0.005 % of 625 MHz in two, three and
three 50 ns open runs at tt, ss_hot and ff_cold. Its transistor run starts
at REF edge 10 from a stopped ring and runs at tt and ss_hot; at ff_cold the
bench stops before it, since its projected transient iterations (261,442) pass
the bench's bound of 230,000 (design notes, entry 37), after its settling run
and model comparison. The lock error settles toward a static offset of about
26 ps at tt and 12 ps at ss_hot. The correction check counted 2 and 4 wrong
corrections at tt and ss_hot against 0. One spacing sample stopped on its
window check. Jitter is an estimate from the impulse sensitivity function and
.noise, with the REF buffer and divider taken at their 3 ps allowance, and
runs at ss_hot only, where its rows are read. The transistor count is 1,992,
of which 520 in each sub-ring.

5. Blocks
=========

The following table gives the transistors of each block, counted as kit
device instances in the expanded netlist of the whole IP.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 46

   * - Block
     - Each
     - In the IP
     - Note
   * - subring
     - 520
     - 1,560
     - three instances; 48 MIM band capacitors on PMOS switches held just
       below threshold, 16 trim varactors and a 5-bit R-2R trim ladder each
   * - charge_pump
     - 110
     - 110
     - steered sources, replica and dummy-node amplifiers, N and 5-bit G DACs
   * - divider (prescaler, program and swallow counters)
     - 115
     - 115
     - TSPC 4/5 prescaler, Johnson program counter, swallow decode
   * - pfd
     - 28
     - 28
     - reset path of about 350 ps
   * - phase_buffer, sampler_load, tap_buffer
     - 4, 2, 4
     - 160
     - sixteen of each
   * - bias, vtoi, ref_buffer, loop_filter
     - 9, 6, 4, 0
     - 19
     - vtoi has one output a ring
   * - Total
     -
     - 1,992
     - budget 2,000, and 450 a sub-ring, which is exceeded

6. Verification status
======================

Every block was simulated at tt in its own cell bench with its real load, and
vtoi, the pump, divider and phase buffers also at ss_hot and ff_cold. The
divider's cell bench sweeps its clock upwards and counts every N from 16 to 24
exactly up to at least 1427, 1946 and 2531 MHz at ss_hot, tt and ff_cold
(divider cell bench, schematic), past 1.2 times the fastest band's top at each
corner. The loop, ring, model and spur benches run at all three corners, and
the band-order and logic benches once. Two planted faults run in CI: the outer
band bits of the sub-ring stage swapped (band-order row) and a sequencer that
takes the drive step before EN2 (logic bench); the signoff run of commit
a9b755b caught both.

The loop bench stops at ff_cold before its transistor run, whose projected
transient iterations pass the bench's bound. One of the 20 spacing samples
stops on its window check. The trim sweep is its own bench (``make trim``),
which no row reads and CI does not run, and it has not been run on the fourth
core.

The sub-ring is drawn in Magic and has its own configuration of kind analog,
which passes DRC and LVS and catches a planted open trim varactor in LVS
(section 8). The loop's configuration still simulates the schematic sub-ring
with its wire estimates, because the extracted ring runs at 0.59 to 0.63 of the
schematic. On the drawn sub-ring, the fastest band fails its 750 MHz row at tt
and ss_hot, and at ss_hot no band reaches 625 MHz, so calibration fails there
at N = 20 and above; the loop bandwidth fails its row at tt; the join of
rings 2 and 3 drops phase-output edges at the segment step at every corner; and
the adjacent-phase spacing fails its 10 ps row without any mismatch. The
characteristics of section 4 hold for the schematic sub-ring only. The join
shift over the mismatch samples is its own bench (``make join-mismatch``) and
has not been run over them.

The following were not run or not built: the enable-kick figure of the ring
bench, the relock sweep of the model, the standby bench, the logic's OpenROAD
flow, the pump's planted fault, the fourth core at the crossings of the
specification's ranges, and the loop on the extracted sub-ring. The pending
list (``signoff/pending``) names each with its reason, and no figure above
replaces it.

7. Loop runs and CPU time
=========================

The loop bench measures the lock point on the corner's whole deck and then
runs the loop in two parts, as the specification allows when the whole run
would take more than 30 minutes:

- band search and two-point gain on ring points of the whole deck, and a
  start from the parabola through the two-point pair and one more ring point;
- at most six open-loop runs of the whole deck (PFD held in reset), 50 ns
  each, until the free-running frequency lies within 0.005 % of 625 MHz. Each
  run is read over 30 to 50 ns, with the halves of that window agreeing within
  0.05 %. Secant steps lead until one run lies on each side of the target,
  then Illinois steps keep that bracket, with bisection when a step leaves it
  or stalls. Kvco at lock comes from the two runs nearest the lock;
- a settling run of REF edges 1 to 19 from a 0.15 ns error, with a Verilog-A
  oscillator and divider fitted at the lock point around the transistor PFD,
  pump, filter, bias and reference buffer;
- a transistor run of the whole deck from REF edge 10, started at the lock
  point with the settling run's error at that edge: the lock window is edges
  10 to 19, en1 of rings 2 and 3 rises after edge 20, en2 after edge 21, the
  drive step from one ring to three after edge 23, and the run ends at edge 33.
  Until the sequencer exists, these controls come from a stimulus through kit
  buffers.

The open runs of the whole deck with the fourth core cost 2.7 to 2.8
CPU-seconds per simulated ns at tt, 1.9 to 2.0 at ss_hot and 3.3 to 3.5 at
ff_cold, and the transistor run 2.37 at tt and 1.68 at ss_hot (loop bench,
signoff run of commit a9b755b, on a machine shared by every bench). The
settling run continues to REF edge 100, and the fitted model then runs on its
stimulus for step_error_pct. The bench then projects the transistor run's
transient iterations from the open runs and stops when they pass 230,000,
which the run of about 800 ns does at ff_cold (about 338 iterations a ns) and
not at tt (236 to 243) or ss_hot (162 to 163). Iterations, unlike CPU time, do
not depend on the machine (design notes, entry 37).

CPU time of the benches in the signoff run of commit a9b755b, one thread each,
is given in the following table, in CPU-minutes.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 15 25

   * - Bench
     - tt
     - ss_hot
     - ff_cold
     - Note
   * - loop
     - 46.8
     - 36.3
     - 24.9
     - ff_cold stopped at the projection
   * - ring (bands)
     - 48.8
     - 35.5
     - 60.2
     - ring points read over 20 to 60 ns
   * - model
     - 16.0
     - 30.5
     - 20.1
     - jitter estimate at ss_hot only
   * - spur
     - 10.1
     - 7.9
     - 15.8
     -
   * - spacing
     - 1.6 to 2.5 a sample
     -
     -
     - 20 samples at tt
   * - band order
     - 5.4
     -
     -
     - tt only

The specification rows of that run took 3,626 s on 8 cores. The specification's
aim of 30 minutes is not reached.

8. Layout
=========

The sub-ring is drawn by one literal Magic script, ``layout/subring.tcl``
(``make layout``, 399 lines). It draws one stage at fixed coordinates, places
it eight times in two rows of four at a 22.8 um pitch with the bottom row
turned, so that each link is one pitch long, and draws every link,
common-node strap and ring-level device explicitly. The sub-ring measures
139.7 by 66.6 um.

.. image:: img/subring_layout.png
   :width: 100%

The following table gives the figures of the drawn sub-ring, from
``signoff run signoff/subring.toml`` and its sub-ring bench (one sub-ring
alone in band 3, all segments on, trim at mid-code, about 200 uA of bias from
a kit resistor) on commit ac62c04.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - Band 3, extracted
     - 221.4 MHz
     - 165.8 MHz
     - 315.2 MHz
     - at least 400 MHz
   * - Band 3, schematic
     - 362.7 MHz
     - 281.1 MHz
     - 500.8 MHz
     -
   * - Extracted against schematic
     - 0.61
     - 0.59
     - 0.63
     -
   * - Wiring on the worst ring node, extracted
     - 25.76 fF
     -
     -
     - 8 fF (plan)
   * - Wiring on the worst common node, extracted, one and three sub-rings
     - 40.41, 121.2 fF
     -
     -
     - 20 fF with three (plan)
   * - Area
     - 9,298 um2
     -
     -
     -

DRC (the kit's KLayout deck and Magic's full rules) and LVS pass, and the
planted fault, one trim varactor of the stage left unconnected, makes LVS
fail. The wiring on a ring node is about three times the plan's 8 fF, and the
core's own schematic runs band 3 under 400 MHz at tt and ss_hot at this
bench's bias, so the band-3 row and the loop on the extracted ring stay open
(design notes, entries 38, 39 and 41).
