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
     - loop bench, cpu_minutes at every corner. The timing showed about four
       CPU-hours a corner for the whole 3.35 us run at about 2,400 devices, so
       lock uses the specification's split and the join run is a make target
       outside CI (design notes, entry 7). The first cut holds 2,492
       transistors, 687 in a sub-ring, over the budget of 2,400 and 650.
   * - R2
     - serious
     - The filter resistor alone moves loop gain from 0.83 to 1.21 over the
       corners, and a beta-multiplier pump current spreads 2.8:1.
     - VDD/R unit current in the pump on the filter's resistor type, a 4-bit
       gain code, Kvco measured at start-up and the code set from it,
       margins judged on the REF-sampled model.
     - Pump cell bench (unit current VDD/(3 Ru) on res_high_po, gain DAC).
       The loop bench measures Kvco at each corner and presets the gain code
       from it. Bandwidth and margin rows wait for the model bench.
   * - R3
     - serious
     - A 0.3 % residual step in eight 8-cycle steps gives 60 to 87 ps at
       ss_hot.
     - Residual free-running step at most 0.2 % at every corner, run ends at
       least 0.45 us after the last step.
     - bands bench, join_shift_pct at every corner. The timeline keeps 0.69 us
       after the last step (unit test of the timeline). join_step is not run in
       CI.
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
       controller, the relock sweep and the standby bench at ss_hot are not
       built yet.
   * - R6
     - moderate
     - Gray-count samples on the rising REF edge read k or k+1 in lock.
     - Count sampled on the falling REF edge, lock within one count.
     - Not built yet (logic).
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
     - loop bench settling run (settle_start_error_ps, settle_lock_error_ps)
       and the join run's timeline.
   * - R9
     - moderate
     - A model with 0.7 times the loop gain scores 17.9 % when the error is
       normalised to the start error.
     - Compare first zero-crossing time and first overshoot, offsets removed.
     - Not built yet (model agreement).
   * - R10
     - moderate
     - A join interval of four REF cycles gives 97 ps at ss_hot.
     - The register refuses intervals under eight.
     - Not built yet (logic).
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
     - Not built yet (logic); listed as pending.
   * - S5
     - A newly written N has no path to band search and calibration.
     - An accepted N restarts the sequence from band search.
     - Not built yet (logic); listed as pending.
   * - S6
     - locked stays high through standby and relock.
     - locked cleared on standby entry, set only after a settled count and a
       fixed wait.
     - Not built yet (logic); listed as pending.
