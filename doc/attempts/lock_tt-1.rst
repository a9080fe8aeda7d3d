lock_tt, attempt 1
==================

Change: ten REF cycles of the whole transistor deck started in lock, the control
voltage from the ring points corrected once from the FB period of an open run.

Figure: the oscillator started 0.5 % slow (621.9 MHz with the loop open) and
the run was not completed in that session; the earlier version without the
correction reached 4.5 ns. The ring points were read while the starving bias
still recovered from en2 (review F8).
