Time step of the calibration runs
=================================

A calibration run from reset to lock with the logic through d_cosim cost 32 s
of CPU at a maximum step of 10 ps, against 13 s for a 240 ns phase step at
1 ps. At 10 ps the run holds 277 000 points, and each point costs about 115 µs
against 55 µs in a run with the logic's outputs held.

Cause
-----

d_cosim advances Icarus to the time of every accepted analog step, and each
advance hands control to the Icarus thread and back, which shows as two
context switches a point and a third of the CPU time in the system.

Attempts
--------

A pulse source whose corners fall every 20 ps from the release of the pump was
tried, to hold a 50 ps step through the band search and gain counts and a
finer one only while the detector acts. Each breakpoint restarts the step at a
fraction of its size (0.8, 1.6, 3.2 ps and so on), so the window took more
points than a fixed step.

Fix
---

The calibration runs use a fixed maximum step of 20 ps, about 150 000 points
and 15 s a run. The counts are exact at any step that resolves the
oscillator's half period. The detector sees a divided edge up to one step
late, so the loop settles with the error read from the analog crossings biased
by about half a step. At tt and 125 °C the error within two reference cycles of
the lock flag was 9.6 to 11.6 ps in calibrated mode and 12.7 to 15.8 ps in
fallback mode, against the 30 ps of the lock time's definition. The bench
prints it for each N (lock_error_nN_ps). The phase-step runs keep 1 ps.
