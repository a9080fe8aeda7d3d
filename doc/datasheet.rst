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
sub-ring starves only its NMOS pull-downs, from its own bias diode fed by its
own vtoi output, and ring 1 carries a 5-bit trim of its own nodes. Each common
node drives a phase buffer and the clock inputs of one sampler in each of the
four lanes. The loop filter is second-order and passive (res_high_po and
cap_mim_m3_1), and the pump current follows N and a 5-bit gain code, so the
loop gain can be held constant when the oscillator gain moves with the corner.

This edition covers the repaired sub-ring on its schematic. Every analog block
is on transistors, and the whole transistor loop is run at every corner from
the settled lock state through the join of rings 2 and 3 (section 7). The
layout and several rows of the specification are still open (section 6).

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
and calibration: bias settling, band search with the control preset high
and the pump off, the two-point Kvco reading at VDD/2 - 0.15 V and
VDD/2 + 0.15 V that sets the gain code, lock of ring 1, the trim calibration by
counting prescaler cycles over 2,048 REF cycles, and then the further rings.
Lock is declared after four 64-cycle windows within one count of the REF count
while a running FB minus REF count stays within two, and loss of lock when a
window differs by two or more or the running count leaves that range. Standby
stops the rings, holds the pump off and the PFD and divider in reset, keeps the
codes and vctrl, and clears locked; wake releases the rings and divider on a
rising REF edge and the PFD and pump on the following falling edge. The logic
drives the five gain bits, the segment lines and ring 1's trim code. The loop
runs of section 7 still take their enables from a stimulus.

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

The following table gives the figures at each corner from the CI run of commit 61c3197,
on the schematic netlists. A dash means that the run did not reach the
figure at that corner; section 6 and the pending list give the reasons.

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
     - 9.46 ps
     - 9.93 ps
     - -
     - 50 ps
     - loop bench, transistor run started in lock at edge 10
   * - Output phase movement when rings 2 and 3 join
     - 21.9 ps
     - 54.0 ps
     - -
     - 80 ps
     - loop bench, transistor run
   * - Supply power, 625 MHz, three rings
     - 24.4 mW
     - 18.3 mW
     - -
     - 40 mW at tt
     - loop bench, transistor run, edges 29 to 33
   * - One-ring power as a share of three-ring power
     - 68.4 %
     - 71.9 %
     - -
     - 55 % at tt (stretch)
     - loop bench, transistor run
   * - Model against the settling run, phase-step response
     - 9.2 %
     - 15.6 %
     - 4.2 %
     - 20 %
     - loop bench, settling run against the fitted model (ff_cold from the
       clean-clone CI run of 87d8b9d)
   * - Settling from 0.15 ns, largest error over edges 10 to 19
     - 38.6 ps
     - 10.3 ps
     - 31.6 ps
     - 50 ps (own row)
     - loop bench, settling run (behavioural oscillator and divider; ff_cold
       from the clean-clone CI run of 87d8b9d)
   * - Loop bandwidth, one, two, three rings
     - 1.14, 1.11, 1.11 MHz
     - 3.63, 4.02, 4.03 MHz
     - 1.86, 1.70, 1.70 MHz
     - 1.4 to 2.6 MHz
     - model bench, REF-sampled model on fitted blocks
   * - Phase margin, one, two, three rings
     - 60.4, 60.2, 60.2 deg
     - 49.1, 46.5, 46.5 deg
     - 60.2, 59.9, 59.9 deg
     - at least 55 deg
     - model bench
   * - Random jitter 10 kHz to 15 MHz, three rings, estimate
     -
     - 3.54 ps
     -
     - 12 ps at ss_hot
     - model bench, ISF and .noise estimate
   * - Random jitter, one ring, estimate
     -
     - 3.84 ps
     -
     - 20 ps at ss_hot (stretch)
     - model bench, ISF and .noise estimate
   * - Reference spur
     - -81.3 dBc
     - -63.3 dBc
     - -76.1 dBc
     - -35 dBc
     - spur bench, transistor PFD, pump and filter in lock
   * - Slowest-band bottom
     - 334.6 MHz
     - 274.4 MHz
     - -
     - at most 500 MHz
     - ring bench
   * - Fastest-band top
     - 1079.4 MHz
     - 837.3 MHz
     - -
     - at least 750 MHz
     - ring bench
   * - Smallest adjacent-band overlap
     - 21.8 %
     - 2.9 %
     - -
     - at least 5 %
     - ring bench
   * - Gain at 625 MHz, one ring, nearest band
     - 455.7 MHz/V
     - -
     - -
     -
     - ring bench, parabola through three points
   * - Band codes 0 to 4 out of weight order
     - 0
     -
     -
     - 0 (own row, tt)
     - band-order bench
   * - Phase spacing error, rings 2 and 3 off, no mismatch
     - 0.58 ps
     - -
     - -
     - 10 ps (own row)
     - ring bench
   * - Phase spacing error, three rings, 20 mismatch samples
     - 14.2 to 33.8 ps
     -
     -
     - 10 ps
     - spacing bench, band 4 at 1.00 V
   * - Free-running change, one ring to two and to three, untrimmed
     - -0.006, -0.022 %
     - -
     - -
     -
     - ring bench
   * - Logic bench: failed checks, cases; unknown outputs after reset
     - 0, 17; 0
     -
     -
     - 0, at least 6; 0
     - logic bench (Icarus)
   * - Lock point: band, control voltage, gain at lock, pump code
     - band 4, 1.0009 V, 77.2 MHz/V, code 31
     - band 1, 0.5614 V, 388 MHz/V, code 31
     - band 7, 0.9395 V, 138 MHz/V, code 31
     -
     - loop bench, open runs of the whole deck

The loop bench now finds the lock voltage by a bracketed search from a
parabola through three ring points, and at tt and ss_hot it landed within
0.005 % of 625 MHz in three 50 ns open runs. At ss_hot the loop then locked,
joined and finished its transistor run for the first time. At ff_cold the bench stops before its transistor run, whose projected
transient iterations pass the bench's bound (design notes, entry 37), after
its settling run and model comparison. At tt the correction check needs four REF cycles
with an error over 3 ps and found three, so wrong_corrections is left out
there; at ss_hot it gave 0. The ring bench finishes at tt, stops on the window
check of its join points at ss_hot, and stops on a window check of its first
run at ff_cold. Jitter is an estimate from the impulse sensitivity function
and .noise, with the REF buffer and divider taken at their 3 ps allowance, and
runs at ss_hot only, where its rows are read. The gain code saturates at 31 at
every corner, because the two-point Kvco of the repaired bands is 133 to 150
MHz/V against the nominal 300 MHz/V (design notes, entry 28). The transistor
count is 2,209, of which 584 in each sub-ring.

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
     - 584
     - 1,752
     - three instances; 48 MIM band capacitors on PMOS switches, 16 trim
       varactors and a 5-bit R-2R trim ladder each
   * - charge_pump
     - 129
     - 129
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
     - 10, 8, 4, 3
     - 25
     - vtoi has one output a ring
   * - Total
     -
     - 2,209
     - budget 2,000, and 450 a sub-ring; both are exceeded (review F9)

6. Verification status
======================

Every block was simulated at tt in its own cell bench with its real load, and
vtoi, the pump, divider and phase buffers also at ss_hot and ff_cold. The
divider's cell bench sweeps its clock upwards and counts every N from 16 to 24
exactly up to at least 1427, 1946 and 2531 MHz at ss_hot, tt and ff_cold
(divider cell bench, schematic). The loop, ring, model and spur benches run at
all three corners in CI, and the band-order and logic benches once. Two
planted faults run in CI: the outer band bits of the sub-ring stage swapped
(band-order row) and a sequencer that takes the drive step before EN2 (logic
bench). The CI run of commit 61c3197 ended SIGNOFF FAIL on one item, the spur
bench at ff_cold, which ran past its 30-minute bound on a shared machine;
every other failed item was on the pending list, and both faults were caught.

Several benches still stop on their own checks. The ring bench stops at
ss_hot on the window check of its join points, and at ff_cold on a window
check of its first run. The loop bench stops at ff_cold before its transistor
run, whose projected transient iterations pass the bench's bound. The
trim sweep is its own bench (``make trim``), which no row reads and CI does
not run; at tt it stopped on the unsettled three-ring codes 26 to 31.

The sub-ring is drawn in Magic and has its own configuration of kind analog,
which passes DRC and LVS and catches a planted open trim varactor in LVS
(section 8). The loop's configuration still simulates the schematic sub-ring,
because the extracted ring runs at 0.59 to 0.67 of the schematic. The spacing
bench runs three rings at band 4 and 1.00 V at tt over 20 mismatch samples on
the schematic sub-ring, and gave 14.2 to 33.8 ps against the 10 ps limit
(spacing bench, CI run of commit 61c3197; design notes, entry 31). The join
shift over the same samples is its own bench (``make join-mismatch``) and has
not been run over them.

Two trial ring cores and literal drawings of them were built and tried, and
are not in the design (design notes, entries 34 to 36).

The following were not run or not built: the enable-kick figure of the ring
bench, the relock sweep of the model, the standby bench, the logic's OpenROAD
flow, the pump's planted fault, and the repaired sub-ring at the crossings of
the specification's ranges. The pending list (``signoff/pending``) names each
with its reason, and no figure above replaces it.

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

The open runs of the whole deck with the repaired ring cost 3.6 to 3.9
CPU-seconds per simulated ns at tt, 2.6 to 3.0 at ss_hot and 6.5 to 6.9 at ff_cold, and the
transistor run 3.19 at tt and 2.36 at ss_hot (loop bench, CI run of commit
61c3197, on a machine shared by every bench); the plan's 1.06 us run from
edge 1 would take about 60 and 94 CPU-minutes, hence the split. The settling
run continues to REF edge 100, and the fitted model then runs on its stimulus
for step_error_pct. The bench then projects the transistor run's transient
iterations from the open runs and stops when they pass 230,000, which the
run of about 800 ns does at ff_cold (about 360 iterations a ns) and not at
tt (225) or ss_hot (160). Iterations, unlike CPU time, do not depend on the
machine (design notes, entry 37).

CPU time of the benches in the CI run of commit 61c3197, one thread each, is
given in the following table, in CPU-minutes.

.. list-table::
   :header-rows: 1
   :widths: 30 15 15 15 25

   * - Bench
     - tt
     - ss_hot
     - ff_cold
     - Note
   * - loop
     - 72.5
     - 55.2
     - 45.8
     - tt leaves the correction figure out, ff_cold stopped at the projection
   * - ring (bands)
     - 62.5
     - 43.4
     - 75.0
     - ss_hot stops on its join points, ff_cold on its first run
   * - model
     - 28.5
     - 45.5
     - 38.8
     - jitter estimate at ss_hot only
   * - spur
     - 21.5
     - 15.6
     - 24.4
     - ff_cold ran past the bench's 30-minute bound (now 60); 24.4 from a run of the bench alone
   * - spacing
     - 3.1 to 3.9 a sample
     -
     -
     - 20 samples at tt
   * - band order
     - 7.1
     -
     -
     - tt only

The whole CI run took 6,261 s on 8 cores. The specification's aim of 30
minutes is not reached.

8. Layout
=========

The sub-ring is drawn by a Magic script (``layout/subring.tcl``, ``make
layout``) as eight stages in the folded order 0, 7, 1, 6, 2, 5, 3, 4, all in
the same orientation. Each stage is a ring cell, holding every device on its
two ring nodes with the band switches and capacitors, above a drive cell
holding the output segments, both 25 um wide. The sixteen ring wires run on
alternate metal2 and metal4 tracks beneath the ring cells, all two stage
pitches long, and the sixteen common-node lines run the whole row between the
ring wires and the drive cells. The ring-level devices (enable, segment, band
and trim inverters, stop gate, bias diode and switch, R-2R trim ladder) form a
cell 95.2 by 20.4 um at the left end.

.. image:: img/subring_layout.png
   :width: 100%

The following table gives the figures of the drawn sub-ring, from
``signoff run signoff/subring.toml`` and its sub-ring bench (one sub-ring
alone in band 3, all segments on, trim at mid-code, about 200 uA of bias from
a kit resistor).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Limit
   * - Band 3, extracted
     - 397.8 MHz
     - 305.9 MHz
     - 498.1 MHz
     - at least 400 MHz
   * - Band 3, schematic
     - 621.7 MHz
     - 455.0 MHz
     - 837.5 MHz
     -
   * - Extracted against schematic
     - 0.64
     - 0.67
     - 0.59
     -
   * - Wiring on each ring node, extracted
     - 26.3 to 28.0 fF
     -
     -
     -
   * - Wiring on each common node, extracted
     - 36.1 to 37.2 fF
     -
     -
     -
   * - Area
     - 24,369 um2
     -
     -
     -

DRC (the kit's KLayout deck and Magic's full rules) and LVS pass, and the
planted fault, one trim varactor of the stage left unconnected, makes LVS
fail. The wiring on the ring nodes is about three times what the ring can
afford (design notes, entry 30).
