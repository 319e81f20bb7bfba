Lock qualification of a slipping loop
=====================================

The architecture's lock detector set lock after 64 reference cycles with the cumulative div2 count within ±1 of N/2 per cycle. A loop held 0.3% off its target, the case of design review finding O4, set lock with that detector at every N.

Cause
-----

The lock detector check (``tb/sislok_lock_detect_tb.sv``, Icarus) runs the detector alone from a count source 0.3% fast and 0.3% slow at N = 10, 12, 14 and 16, each from 50 starting phases. With 64 cycles every one of these runs set lock, between 163 and 227 cycles after release, and cleared it with lock_fail at the next slip. A miss before lock restarts the comparison, and a miss happens at a count step, so every new attempt starts just after a step. A loop that is off by r counts a cycle then stays within ±1 for up to 2/r cycles. At N = 16 and 0.3% r is 0.024, so 2/r is 83 cycles, longer than the 64-cycle qualification. By the same arithmetic a single attempt from a random phase would pass in about half the runs at N = 16.

Fix
---

Qualification now lasts 144 cycles, longer than 2/r for 0.3% at every N (133 cycles at N = 10). The settling wait after release was shortened from 100 to 48 cycles, so that lock from reset comes 623 cycles after the release of rst_n, against 595 with the first settings. A loop that has not settled after 48 cycles fails qualification, which starts again. Both are parameters of ``sislok_lock_detect`` (SETTLE_CYCLES, QUALIFY_CYCLES).

Results
-------

With 144 cycles the same check sets lock in none of the runs at +0.3%, −0.3%, +0.5% and −1% at any N, and every such run ends in lock_fail. Runs exactly on target, with a sampling uncertainty of ±0.05 count around a div2 edge, set lock 191 cycles after release at every N and hold it for the rest of the 400 cycles. The sequence check (``tb/sislok_ctrl_sequence_tb.sv``) keeps the 0.3% case at N = 10 and 16 and the 1% case, none of which sets lock.

Open points
-----------

The time the real loop needs to settle is not known yet. If it is over 112 cycles, lock arrives after the 256-cycle timeout and lock_fail is set. The behavioural loop model will give that time.
