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
common phase nodes through output buffers in eight segments each, so one, two
or three rings can run. Each common node drives a phase buffer and the clock
inputs of one sampler in each of the four lanes. The loop filter is
second-order and passive (res_high_po and cap_mim_m3_1), and the pump current
follows N and a 4-bit gain code, so the loop gain can be held constant when the
oscillator gain moves with the corner.

This edition covers the first cut. Every analog block is on transistors. Around
the transistor PFD, pump and filter, with the oscillator and divider fitted to
the transistor ring, the loop settles into lock at 625 MHz at tt and ff_cold;
ten REF cycles of the whole transistor deck do not hold lock yet. The logic,
the fitted model, the layout and most rows of the specification are still open
(section 6).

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
   * - s1_0 .. s3_7
     - in
     - output-buffer segment j of ring K (sK_j) on, with its varactors high
   * - band0 .. band2
     - in
     - band code of all rings; 7 is the slowest band
   * - stop
     - in
     - holds every ring in a fixed state
   * - n0 .. n4
     - in
     - N in binary, scales the pump current
   * - gain0 .. gain3
     - in
     - pump gain code G, 8 nominal
   * - cp_en
     - in
     - pump on; low tri-states it
   * - preset0, preset1
     - in
     - vctrl preset: 00 none, 01, 10, 11 give 5/12, 6/12, 7/12 of VDD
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
the segment pattern steps from the old ring count to the new one. One ring uses
all eight segments of ring 1; two rings use segments 0 to 5 of each; three rings
use segments 0 to 3 of each. Segments 0 to 3 carry one unit of drive and the
common-node varactors, segments 4 and 5 half a unit and segments 6 and 7 one and
a half, so the load per unit of drive is the same in every mode. The loop run
of the plan steps from one ring to three in eight steps, eight reference cycles
apart.

At start-up every ring is held by stop with en2 low; en2 rises, stop is
released, and the divider, released while the rings are still held, gives its
first FB edge exactly N oscillator cycles after the rings start. The PFD is
released one reference half-cycle before the first compared edge.

4. Characteristics
==================

The following table gives the first cut's figures. Each comes from the
schematic netlists at the corner named; the runs are described in section 7.

.. list-table::
   :header-rows: 1
   :widths: 40 30 12 18

   * - Figure
     - Value
     - Limit
     - Run
   * - Settling from a 0.2 ns phase error, largest error in the ten REF
       cycles before 0.8 us
     - 21.1 ps tt, 18.8 ps ff_cold; ss_hot not run
     - 50 ps
     - settling run
   * - Lock error, ten REF cycles on transistors started in lock
     - not met; the run did not finish in this session (the behavioural loop at the same 0.5 % offset peaks near 310 ps)
     - 50 ps
     - lock run, tt
   * - Lock point at 625 MHz, one ring
     - band 1, 0.874 V, 190 MHz/V, gain code 13 (tt); band 5, 0.819 V,
       207 MHz/V, gain code 12 (ff_cold); no band reaches 625 MHz at ss_hot
     -
     - ring points of the loop bench
   * - Supply power at 625 MHz, one ring
     - 11.5 mW
     -
     - lock run, tt
   * - Slowest-band bottom, fastest-band top, smallest overlap
     - 353 MHz, 743 MHz, 13.1 % (tt); 266 MHz, 559 MHz, 1.3 % (ss_hot);
       498.9 MHz, 963.9 MHz, 16.6 % (ff_cold)
     - 500 MHz, 750 MHz, 5 %
     - ring bench
   * - Free-running change at fixed vctrl, one ring to two and to three
     - -2.1 % and -3.0 % (tt); -3.2 % and -4.8 % (ss_hot); +0.34 % and
       +0.13 % (ff_cold)
     - 0.2 %
     - ring bench
   * - Adjacent-phase spacing error without mismatch, one, two, three rings
     - 33.6, 16.6, 8.2 ps (tt); 37.7, 22.1, 14.0 ps (ss_hot); 29.8, 13.9,
       4.8 ps (ff_cold)
     - 10 ps
     - ring bench
   * - Charge pump, UP and DOWN at N = 20, G = 8, vctrl 0.9 V
     - 95.8 uA, mismatch 0.01 % (tt)
     -
     - pump cell bench
   * - Pump offset with matched 300 ps pulses
     - -7.1 ps tt, -5.0 ps ss_hot, -2.5 ps ff_cold
     -
     - pump cell bench
   * - Pump leakage, cp_en low
     - 32 pA at ss_hot
     - 1 nA (relock budget)
     - pump cell bench
   * - Divider ratio, first FB edge after reset
     - exactly N for N = 16 to 24; first edge on clock edge N
     -
     - divider cell bench, tt and ff_cold
   * - Phase-buffer edge into a sampler load, 20-80 %
     - 54.6 ps rise, 51.6 ps fall at ss_hot, 750 MHz
     -
     - phase-buffer cell bench

The tuning curves and the settling run at tt are drawn below by
``tools/plots.py`` from the ring-bench and loop-bench run folders.

.. image:: img/tuning_tt.png

.. image:: img/settling_tt.png

The filter is R = 8.4 kohm, C1 = 45 pF and C2 = 2.3 pF, set for fc = 1.9 MHz and
b = 20 at Icp = 100 uA, N = 20 and Kvco = 300 MHz/V. With the measured 190 MHz/V
the gain code runs to 13 of its 15, so the loop closes at about 1.03 of its
nominal gain at tt.

5. Blocks
=========

The following table gives the transistors of each block, counted as netlist
instances (a kit device with mult counts once).

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 46

   * - Block
     - Each
     - In the IP
     - Note
   * - subring
     - 687
     - 2,061
     - three instances; 48 MIM band capacitors each
   * - charge_pump
     - 108
     - 108
     - steered sources, replica and dummy-node amplifiers, N and G DACs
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
   * - bias, vtoi, ref_buffer
     - 9, 7, 4
     - 20
     -
   * - Total
     -
     - 2,492
     - budget 2,400, and 650 a sub-ring; both are exceeded (design review, R1)

6. Verification status
======================

Every block was simulated at tt in its own cell bench with its real load, and
the pump, divider and phase buffers also at ss_hot and ff_cold. The ring and
loop benches ran at all three corners. The following were not run or not built:
the plan's whole 3.35 us transistor run with the join of rings 2 and 3 (section
7), the model bench (bandwidth, phase margin, jitter, relock, agreement with
transistors), the spur and spacing benches, the logic and its flow, the
sub-ring layout, the planted faults and the crossing corners. The pending list
(``signoff/pending``) names each with its reason, and no figure above replaces
it.

At ss_hot the fastest band tops at 564 MHz with one ring, so the loop bench
stops there and every row judged at that corner stays open. At tt and ss_hot
the ring's free-running frequency falls by 3.0 to 4.8 % when three rings join
at a fixed control voltage, so the varactor compensation does not work there
yet, and its one-ring phase spacing is 30 to 38 ps.

7. Loop runs and CPU time
=========================

The whole transistor deck (2,492 transistors plus the stimulus buffers) runs at
about 90 ms of CPU a time point with KLU, at about 21 ps a time point. The
plan's 3.35 us run with the join would take about four CPU-hours a corner, so
CI runs the specification's split for lock:

- a settling run, with a Verilog-A oscillator and divider fitted to the loop
  bench's ring points at the corner around the transistor PFD, pump, filter,
  bias and reference buffer, from a 0.2 ns start error to 0.8 us;
- ten REF cycles of the whole transistor deck started in lock, with the control
  voltage set from the ring points and corrected once from the FB period of an
  open-loop run of the same deck.

The join run is ``CAUDAL_LOOP=join make loop``; it has not been run. CPU time of
the benches, one thread each: loop bench 56.7 CPU-minutes at tt in the version before the second open-loop run (which adds about 8); ss_hot stops after its ring points; ff_cold was not completed. Ring bench 41.9 (tt), 28.7 (ss_hot), 74.5 (ff_cold).
