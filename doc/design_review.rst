.. ============================================================================
.. design_review.rst   Review findings and the runs that cover them
.. ============================================================================

=============
Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
with only the specification and the plan to hand. Each finding below was shown
by a failing case, and the plan was fixed before the blocks were drawn. A
second reading of the revised plan gave cases S1 to S6. The last column names
the run that covers each finding, or says plainly that none has run yet.

1. Findings of the first review
===============================

The following table lists the first review's findings.

.. list-table::
   :header-rows: 1
   :widths: 5 9 32 30 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - Tri-state buffers of their own in every segment gave about 3,400
       devices, and the 3.35 us loop run then took 33 to 93 minutes a
       corner.
     - Segment headers and footers shared, one equivalent sampler a lane,
       2,400 devices in all (650 a sub-ring), decks save only the nodes the
       figures need, the first loop work times 100 ns of the whole deck.
     - loop bench, cpu_minutes and deck_cpu_s_per_ns at every corner. The
       3.35 us run was replaced by the 1.06 us timeline of the revised plan
       (F9). The first cut holds 2,492 transistors, 687 in a sub-ring, over
       the budget, and costs more than the revised plan's bound, so lock uses
       the specification's split (design notes, entries 7 and 12).
   * - R2
     - serious
     - The filter resistor alone moves loop gain from 0.83 to 1.21 over the
       corners, and a beta-multiplier pump current spreads 2.8:1.
     - VDD/R unit current in the pump on the filter's resistor type, a 4-bit
       gain code, Kvco measured at start-up and the code set from it,
       margins judged on the REF-sampled model.
     - Pump cell bench (unit current VDD/(3 Ru) on res_high_po, gain DAC).
       The loop bench measures Kvco at the lock point on open runs of the
       whole deck at each corner and presets the gain code from it. Bandwidth
       and margin rows wait for the model bench.
   * - R3
     - serious
     - A 0.3 % residual step in eight 8-cycle steps gives 60 to 87 ps at
       ss_hot.
     - Residual free-running step at most 0.2 % at every corner, run ends at
       least 0.45 us after the last step.
     - bands bench, join_shift_pct at every corner; loop bench, join_step_ps
       at tt and ff_cold on transistors. The eight steps were replaced by one
       drive step (F9), and join_step stays open while the first-cut ring
       moves 3 % on a join.
   * - R4
     - serious
     - One varactor per ring following its own buffers leaves a 2.5 %
       free-running step.
     - Segments per ring follow the ring count, varactors sized for equal
       load per unit of drive.
     - bands bench, join_shift_2ring_pct and join_shift_3ring_pct.
   * - R5
     - serious
     - In standby REF keeps clocking the PFD, an early first FB gives a cycle
       slip, the prescaler loses its state at 125 C, and the lock windows
       report loss.
     - PFD and divider held in reset in standby, staged wake, frozen lock
       windows, relock swept over the first FB edge.
     - PFD, prescaler and counters carry resets (cell benches). The standby
       controller holds the pump off and the PFD and divider in reset, and
       wakes in two stages (logic bench, standby during calibration and wake
       at first-FB offsets of -5 to +5 oscillator cycles). The relock sweep
       of the model and the standby bench at ss_hot are not built yet.
   * - R6
     - moderate
     - Gray-count samples on the rising REF edge read k or k+1 in lock.
     - Count sampled on the falling REF edge, lock within one count.
     - logic bench, lock cases with FB offset by 0 and by plus and minus
       100 ps. An event simulator resolves an edge on the sampling edge the
       same way every time, so these cases show that lock is declared, not
       the sampling ambiguity itself.
   * - R7
     - moderate
     - The common nodes switch about 4.9 mW whatever the ring count, so one
       ring draws about 75 % of three-ring power.
     - Budget corrected, stretch row expected to stay unmet.
     - loop bench, power_ratio_pct at tt.
   * - R8
     - serious
     - From a 0.5 ns start error the loop has not settled by the join.
     - Start error 0.2 ns, lock window the ten REF cycles before 0.8 us.
     - loop bench: settling run from the revised plan's 0.15 ns
       (settle_start_error_ps, settle_lock_error_ps over edges 10 to 19) and
       the transistor run over the same window (lock_error_ps).
   * - R9
     - moderate
     - A model with 0.7 times the loop gain scores 17.9 % when the error is
       normalised to the start error.
     - Compare first zero-crossing time and first overshoot, offsets removed.
     - loop bench, step_error_pct from first zero-crossing time and first
       overshoot, offsets removed; the unit test of two responses whose loop
       gains differ by 0.7 times fails as required.
   * - R10
     - moderate
     - A join interval of four REF cycles gives 97 ps at ss_hot.
     - The register refuses intervals under two (revised plan, one drive
       step).
     - logic bench, case writing a join wait of one, which is refused and
       flagged.
   * - R11
     - moderate
     - The band bench of 32 runs took 7 to 24 minutes a corner.
     - Short runs after a short settle, time measured.
     - bands bench, cpu_minutes at every corner.

2. Cases of the second reading
==============================

The following table lists the cases of the second reading and what became of
each.

.. list-table::
   :header-rows: 1
   :widths: 5 34 33 28

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - S1
     - A header and footer shared by a whole segment joins common nodes of
       different phase through the virtual rail of every disabled segment.
     - Header and footer shared only within a complementary pair (k, k+8);
       an off ring holds its pairs complementary through the cross-coupled
       inverters.
     - bands bench, spacing_1ring_ps (rings 2 and 3 off) and the project's
       own row off_ring_spacing.
   * - S2
     - Equal segments can't keep the load per unit of drive constant when the
       drive rises 1.5 times.
     - Segments 0 to 3 carry one drive unit and the varactors, 4 and 5 half a
       unit, 6 and 7 one and a half; one ring uses all eight, two rings 0 to 5
       each, three rings 0 to 3 each.
     - bands bench, join_shift_2ring_pct and join_shift_3ring_pct. The
       intermediate patterns of the eight steps are not checked yet.
   * - S3
     - The join budget assumes three matched rings; 1 ps of ring mismatch can
       move the free-running frequency by 0.5 % at one sigma.
     - Join shift over mismatch samples, number and interval of steps from
       the worst sample.
     - Not built yet; listed as pending.
   * - S4
     - The lock detector passes a permanent frequency error of up to 1.5 %.
     - A running FB minus REF count across windows.
     - logic bench, case with a lasting 1 % frequency error, which must set
       loss_of_lock.
   * - S5
     - A newly written N has no path to band search and calibration.
     - An accepted N restarts the sequence from band search.
     - logic bench, cases writing N out of range and during a join.
   * - S6
     - locked stays high through standby and relock.
     - locked cleared on standby entry, set only after a settled count and a
       fixed wait.
     - logic bench, standby entered during calibration and wake at every
       first-FB offset.

3. Findings of the review of the first landing
==============================================

The first landing was reviewed as built (netlists, benches, tests and CI
logs), and its revised plan was read once more (F15 to F20). The following
table gives what covers each finding now. The logic, the fitted model with its
step comparison and jitter estimate, the drawn sheets, the repaired sub-ring,
vtoi with one current a ring and the pump's fifth gain bit exist. Findings
marked not built stand in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 9 42 44

   * - Id
     - Severity
     - Failing case
     - Covered by
   * - F1
     - serious
     - A joining ring's starving gates pull charge from the shared bias lines.
     - Each sub-ring has its own bias diode and decoupling, fed by its own
       vtoi output, and EN2 switches its footer gates between that diode and
       VSS through a transmission gate. join_step_ps of the loop bench at
       every corner. enable_kick_ps is not built yet.
   * - F2
     - serious
     - The fastest band tops at 559 MHz at ss_hot.
     - Only the NMOS side is starved, through low-Vt footers, and the main
       devices are 7/2.8 um (design notes, entry 21). bands bench, fmax_mhz
       and fmin_mhz at every corner.
   * - F3
     - serious
     - Drive and switched varactors do not track, so a join moves the
       free-running frequency 3 to 5 %.
     - Segments weighted 4, 2 and 6 with their varactors keep 12 units of
       drive on every common node in every mode, with one drive step. bands
       bench, join_shift_pct untrimmed and trimmed at every corner.
   * - F4
     - serious
     - Off rings leave the common nodes unequally loaded.
     - Every node carries the same hold devices, and the segment switches sit
       next to the common node, so an off ring shows the same load on every
       node whatever its internal state. bands bench, spacing_1ring_ps.
   * - F5
     - moderate
     - The subring has no wire-load estimates.
     - The sub-ring is drawn and extracted (sub-ring bench at three corners:
       26.3 to 28.0 fF of wiring on each ring node, band 3 at 0.59 to 0.67 of
       the schematic; design notes, entry 30). The loop's benches still run
       the schematic sub-ring, which carries no wire-load estimates on its
       inner nodes.
   * - F6
     - moderate
     - A 4-bit gain code saturates.
     - Five-bit gain DAC in the pump, code 16 nominal (pump cell bench at
       three corners: code 16 within 0.1 % of the former code 8). The loop
       and model benches set the code by the logic's two-point rule. The
       band-end bandwidths are not printed yet.
   * - F7
     - moderate
     - vtoi mirrors devices of unequal length.
     - vtoi has three outputs of the same length as its diode (L 0.3 um),
       one a ring, and each ring's diode has the length of its footers
       (L 0.15 um). vtoi cell bench at three corners (mirror ratio 6.3 to 6.4
       against the drawn 7, outputs equal within 1e-9 %).
   * - F8
     - serious
     - Ring points are read inside the bias recovery.
     - Every deck solves its operating point with en2 at its level while stop
       holds the rings. Every frequency reading of the loop bench is refused
       unless the halves of its window agree within 0.05 % (unit test of the
       window check). The ring bench's readings are not held to that check
       too; the ring bench reads its bands from stepped runs whose windows
       open 3 ns after each step.
   * - F9
     - serious
     - CI costs about 320 CPU-minutes and the 3.35 us run four CPU-hours.
     - The loop run follows the 1.06 us timeline with one drive step. The
       ring bench steps the band codes inside one transient for each pattern
       and control end, and the trim codes inside one transient for two and
       three rings. The device count is 584 a sub-ring against the plan's
       450.
   * - F10
     - serious
     - Three-ring power from the wrong run, corrections judged on PFD pulses,
       counts on one FB period.
     - Three-ring power over edges 29 to 33 of the transistor run; the sign
       of the filter charge over each REF cycle against the error, with at
       least four judged cycles; counts over ten FB periods (unit tests with
       an inverted response and a single period, which fail).
   * - F11
     - moderate
     - Palindromic codes and untried mutations hide a reversed bit order.
     - The band bits are checked one at a time and against the sum of the
       lower bits (band_order row at tt, unit tests of the check with each bit
       swapped and both orders), and a planted fault that swaps the outer band
       bits in the sub-ring stage must fail that row. The other mutations of
       the finding are not tried yet.
   * - F12
     - moderate
     - Machine-placed sheets with no wires are regenerated from device lists.
     - Every leaf is a drawn xschem sheet and the source of its netlist; the
       sub-ring places its drawn stage sheet as an eight-wide bus instance.
       The placer and the sub-ring generator are removed. Each redrawn sheet
       was compared with the netlist it replaced by netgen (unique match, same
       sizes and junction expressions) before the device list was deleted.
       The sheets carry no wire-load estimates on inner nodes yet (F5).
   * - F13
     - moderate
     - Figures of superseded code in the README and pending list.
     - README and datasheet figures name their run of the current code.
   * - F14
     - moderate
     - numpy 1 allowed, ngspice failures missed, stale output files read.
     - numpy 2 required; the log filter catches the four missed messages;
       every declared output is deleted before its run and required after it
       (unit tests with each message, a garbled deck and a stale file).
   * - F15
     - serious
     - Counting FB over 512 REF cycles cannot resolve a 0.05 % residual.
     - The logic counts prescaler cycles over 2,048 REF cycles through Gray
       code, interleaving ring-1 readings. The logic bench has trim cases
       with a residual of +0.2 % and -0.2 %, each ending within one bit, and a
       trim that cannot converge. The trim DAC and its varactors are built
       in every sub-ring and used in ring 1 (design notes, entry 23).
   * - F16
     - serious
     - A trim that can only add capacitance cannot correct a negative step.
     - A 5-bit R-2R trim DAC sets the source and drain of one varactor on each
       of ring 1's nodes, and one ring runs at mid-code, so the trim pulls both
       ways. bands bench, join_shift_trimmed_pct, trim_lsb_pct and
       trim_range for two and three rings.
   * - F17
     - serious
     - Scaling by device count understates the cost of a faster deck.
     - 100 ns of the whole deck timed at tt and ff_cold before the timeline
       was built on (design notes, entry 12); the loop bench prints
       deck_cpu_s_per_ns and open_cpu_s_per_ns, projects the transistor run's
       transient iterations from its open runs and stops with that reason when
       they pass the bench's bound (ff_cold; design notes, entry 37).
   * - F18
     - serious
     - A start 0.02 % off frequency spoils the lock window and the model
       comparison.
     - The lock voltage comes from a secant on open runs of the whole deck and
       is refused beyond 0.005 % (unit tests of the stop rule); start error
       0.15 ns. The fitted model runs on the settling run's stimulus with the
       start offset read from the C1 voltage, and the loop bench prints
       step_error_pct (unit tests of the comparison, including a model at 0.7
       times the loop gain, which must fail).
   * - F19
     - serious
     - EN1 and EN2 inside the lock window.
     - Lock window at edges 10 to 19, join baseline at edge 19 (unit test of
       the timeline). enable_kick_ps is not built yet.
   * - F20
     - moderate
     - Rings of about 1.1 mW leave the one-ring stretch row out of reach.
     - The repaired rings carry most of the power (loop bench,
       power_ratio_pct at tt);
       model bench, rj_1ring_ps and rj_3ring_ps (an estimate from the ISF and
       .noise).

4. Findings of the review of the repaired loop and the drawn sub-ring
=====================================================================

The repaired loop and the first drawing of the sub-ring were reviewed as
built, and the revised plan was read once more (F21 to F37). The following
table gives what covers each finding now. The fourth ring core, the halved pump
and the literal compact drawing are in the design (design notes, entries 35, 39
and 41); the figures below are from one signoff run of signoff/caudal.toml on
commit a9b755b, which landed them, on the schematic with wire estimates.
Findings that stay open are in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 9 42 44

   * - Id
     - Severity
     - Failing case
     - Covered by
   * - F21
     - serious
     - Footers in triode, so the ring is not starved and its gain at lock
       runs from 91 to 417 MHz/V.
     - In the design. The fourth core's footer is 1:1 against its
       24/0.5 um diode, and the pump's unit current is halved to follow
       its gain. Ring bench: gain at 625 MHz 671.9 and 561.9 MHz/V at tt
       and ss_hot (ff_cold in the pending list); model bench: gain codes
       14, 18 and 14 at tt, ss_hot and ff_cold, bandwidth and phase margin
       within the limits at tt and ss_hot (signoff run of commit
       a9b755b, schematic). vtoi keeps a floor-to-slope ratio of 0.31 to
       0.37 V against the plan's 1.5 V (design notes, entry 35).
   * - F22
     - serious
     - About 46 fF of device load on each ring node.
     - In part. The fourth core loads a ring node with 34.4 fF of devices
       against 30 fF. Ring bench, fmax_mhz: 1048.4 and 829.1 MHz at tt and
       ss_hot on the schematic with 8 fF wire estimates.
   * - F23
     - serious
     - Phase spacing of 13.7 to 33.7 ps over the mismatch samples.
     - In the design: 1.26/0.3 pre-driver NMOS and 4/0.3 phase-buffer
       input. Spacing bench, 20 samples at tt: 5.0 to 14.2 ps over 19 of
       them, one stopping on its window check, so the row stays open.
   * - F24
     - moderate
     - Off band plates float and creep.
     - In the design. Every off switch is held just below threshold from a
       4-finger diode, and the ring, sweep, loop and sub-ring decks damp
       the trapezoidal rule, whose beat against the period read as creep
       (design notes, entry 41). The ring bench reads every band from its
       own operating point over 20 to 60 ns and finished at tt and ss_hot.
   * - F25
     - serious
     - The layout script is a placer and router.
     - In the design. layout/subring.tcl is a literal script of 399 lines;
       the periphery script and the track tool are removed. signoff run of
       signoff/subring.toml: DRC, LVS and the varactor_open fault pass.
   * - F26
     - serious
     - 26 to 28 fF of wiring on each ring node and about 123 fF on each common
       node with three rings.
     - Open. Sub-ring bench, extracted: 25.76 fF a ring node, 40.41 fF a
       common node in one sub-ring and 121.2 fF with three, band 3 at 221.4,
       165.8 and 315.2 MHz at tt, ss_hot and ff_cold (0.59 to 0.63 of the
       schematic). The layout key of the loop is not set.
   * - F27
     - serious
     - The secant ends 0.54 % off at ss_hot.
     - The loop bench starts from a parabola through three ring points and
       keeps a bracket with Illinois steps and bisection, up to six open
       runs of 50 ns (unit tests on an exponential tuning curve and on
       falling, flat and out-of-range curves). On the fourth core it landed
       within 0.005 % in two, three and three open runs at tt, ss_hot and
       ff_cold, and the lock error was 25.6 and 11.7 ps at tt and ss_hot
       (loop bench, signoff run of commit a9b755b). lock_all, whose
       ff_cold run is skipped by the iteration bound.
   * - F28
     - serious
     - The model is compared with a behavioural settling run.
     - Not built yet. The loop bench still compares the model with the
       settling run.
   * - F29
     - serious
     - The model bench runs no behavioural loop.
     - Not built yet.
   * - F30
     - serious
     - The logic and the benches use different band rules; no acquisition
       timeout.
     - Not built yet. Both search at the high preset, and the benches keep
       the slowest band reaching the target there.
   * - F31
     - serious
     - Standby discards codes outside RUN, and four logic mutants pass.
     - Not built yet.
   * - F32
     - moderate
     - CI of about 100 minutes.
     - The trim sweep is its own bench (trim), the ring and band-order
       benches print cpu_minutes when they stop, and the spacing samples run
       at a stated band and control voltage. The jitter estimate runs at
       ss_hot only. The two-point gain still repeats a band-search reading,
       and the CI run of commit 61c3197 took 6,261 s.
   * - F33
     - serious
     - 38 fF of device load leaves 3 % of margin at ss_hot.
     - Open. The fourth core reached 829.1 MHz at ss_hot on the schematic
       with 8 fF of wire a ring node (ring bench), but the drawn sub-ring
       runs at 0.59 of its schematic there, so the extracted ring would not
       reach 800 MHz.
   * - F34
     - serious
     - The join run drifts toward the static offset.
     - Not built yet.
   * - F35
     - serious
     - 120 ns open runs cost 113 minutes at ff_cold.
     - Open runs are 50 ns, at most six. loop.cpu_minutes at every corner.
   * - F36
     - serious
     - A 5-bit trim cannot give both the least bit and the range.
     - Open. The trim bench prints trim_lsb_pct, trim_range_pct and the
       trimmed join shift at every corner but was not run on the fourth
       core; a sixth bit is not built.
   * - F37
     - serious
     - Four windows after wake take 8.19 us.
     - Not built yet.
