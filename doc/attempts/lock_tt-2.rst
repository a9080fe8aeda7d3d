lock_tt, attempt 2
==================

Change: bias settled at the operating point, the control voltage from a secant
on open runs of the whole deck read over 24 to 56 ns (625.004 MHz), the
revised timeline split at edge 10, started with the settling run's error.

Figure: lock_error_ps = 58.6 at tt (loop bench, schematic). The ring kept
speeding up after the open runs' window (design notes, entries 13 and 14).
