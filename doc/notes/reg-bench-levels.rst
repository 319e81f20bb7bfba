Regulator bench levels from their own operating points
======================================================

The regulator bench cost 151 s of CPU at tt and 25 °C, for 85 ns of ring oscillation under a 2 ps step ceiling. Shortened to 26 ns with each level reached from the one below it and a 4 ps ceiling, it gave the old figures at tt and 25 °C within 0.1 mV. At ss and 125 °C vring had not settled in the shorter windows. The averages over successive 0.5 ns after the step to the window top rose by 0.9, then 0.6 mV, a time constant of about 1.2 ns, and the top level read 0.5518 V where it settles at 0.5543 V.

Each window end and preset tap is now one run from its own operating point, with the ring kicked at 0.5 ns and the level averaged over 3.5 to 4.5 ns. At ss and 125 °C the level moved by at most 0.04 mV between the windows of 2.5 to 3.5 ns and 3.5 to 4.5 ns. The mid tap run carries the 10 mV step at 5 ns and averages vring over 6 to 8 ns after it, against the 2.75 ns that the step takes to settle to 5% there.

The operating point at the window top failed with "timestep too small" while the ring was disabled. The operating point is now found with the ring enabled, as in the cold-start bench, and the ring is then held off to 0.5 ns.

The 4 ps ceiling gives 50 steps a cycle at 5 GHz and 40 at the 6.2 GHz of ff. In ``signoff sim`` (schematic) f_mid_ghz reads 4.609 against 4.616 GHz at tt and 25 °C and 6.227 against 6.244 GHz at ff and -40 °C, and beta 0.5136 against 0.5131 at tt, with the top level 0.1 mV higher now that it is settled. At ss and 125 °C every level is within 0.06 mV of the old deck's and settle_ns reads 2.854 against 2.871 ns. The bench takes 31 to 38 s of CPU at tt, ss and ff against 138 to 158 s for the old deck in runs beside it, and it found its operating points at both temperature ends of every corner.

Cold-start bench
----------------

The cold-start bench ran two 30 ns transients at 2 ps, 103 s of CPU at tt and 25 °C. The ring is now kicked at 1 ns and read over 4 to 9 ns under a 4 ps ceiling. At tt and 25 °C vring averaged over 4 to 6 ns and over 6 to 8 ns agreed within 1 µV at both taps. The old frequency was a count of rising edges over 10 ns, so it moved in steps of 0.1 GHz (1.3 GHz at the discharged filter). The frequency now comes from the first and last rising edge in the window (1.372 GHz), and oscillates still asks for at least 0.5 GHz and a swing over half of vring. The bench takes 16 to 21 s of CPU at tt, ss and ff against 91 to 112 s before.
