Phases bench start of the mismatch runs
=======================================

The phases bench runs the reference, regulator, ring and twelve phase buffers with their loads once for each of the 30 mismatch seeds (schematic). Its first form found an operating point for each seed with vctrl at the window bottom and the ring held in its kick, as the ring bench does, and moved vctrl to the lock point during the kick.

What failed
-----------

The first bench found each operating point by source stepping alone, because ngspice's direct Newton start and its gmin stepping took about 9 s on this deck at ff and -40 °C, against 0.5 s for source stepping. In the first run at tt and 25 °C the operating point of seed 5 failed with "source stepping failed" and "timestep too small", with ngspice pointing at ibias_cp. The same deck with ngspice's default order (direct Newton, dynamic and true gmin stepping, source stepping) failed in the same way after 11 s. The reference, regulator and ring of that seed without the buffers found their operating point, so the failure lies in the buffers and their gate-only loads, whose internal device nodes ngspice reports as singular during every stepping method, at every corner, with or without mismatch.

An operating point at the lock point itself, which would spare the regulator its settling after the vctrl step, failed at ff and -40 °C (vctrl 0.41 V) with every method, and so did a DC sweep of vctrl from the window bottom to the lock point, after 116 s.

Nodesets from the operating point without mismatch made every seed converge at once (seed 5 at tt in 0.18 s), and that bench ran at all three corners. Each seed then still had to settle after the vctrl step. At ss and 125 °C the regulator settles with a time constant of about 1 ns, and a run that measured once the period had come within 1% of its final value (from 3.3 ns on) took 523.8 s of CPU at ss against the 6 minutes of the architecture's budget. A run that measured earlier read the ring there at 3.11 GHz against the 3.45 GHz of the settled ring, with a duty error of 2.18% against 1.16%.

Fix
---

The seeds no longer find an operating point. One run without mismatch finds its operating point as the first bench did, skipping the direct Newton start (``noopiter``, 2.3 s at ff and -40 °C against 9 s), and runs for 5 ns. Its last point is written as an initial condition of every circuit node, and each seed's run starts from there (``uic``) with vctrl at the lock point and the ring enabled. Only the seed's own offsets then settle. Device-internal nodes get no initial condition and start at zero, and no seed showed a disturbance from that.

Seeds 1 and 5 at tt and at ss read within 0.05 ps of spacing error and 0.07% of duty error of the same seeds in the bench with nodesets, which measured them after the full settling (spacing 0.873 against 0.905 ps for seed 5 at tt). A start from the same state and a measurement from 0.25 ns read seed 22 at tt at 1.21 ps, because its regulator offset moves the period by 1.3% over the first 0.5 ns, while from 0.9 ns on it reads 0.67 to 0.80 ps, the range that the same seed shows over a 4 ns run. The bench therefore measures no earlier than 0.9 ns.
