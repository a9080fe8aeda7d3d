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

This edition covers the first cut. Every analog block is on transistors and the
loop locks at 625 MHz at the typical corner. The logic, the fitted model, the
layout and most rows of the specification are still open (section 6).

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

CHARACTERISTICS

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

STATUS

7. Loop runs and CPU time
=========================

CPUTIME
