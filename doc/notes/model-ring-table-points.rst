Oscillator gain outside the inner taps
======================================

To halve the cost of the ring runs, the model's oscillator table was taken
from V1, Vmid and V2 alone, with the window bottom and top filled in from a
quadratic through those three points. Between V1 and V2 the quadratic stayed
within 0.03% of the quartic through all five points of the first ring (tt,
-40 and 125 °C, every band). The tt, 125 °C run of the model bench then fitted
a crossover of 9.62 MHz at N = 16 in one run and 9.26 MHz in the next, whose
ring runs differed by no more than 0.1% in frequency.

Cause
-----

The lock point at N = 16 lies at 0.453 V in band 7, above V2. There the
quadratic's slope was 5.6% above the quartic's at 0.45 V and 17.6% above it at
0.47 V (band 7, 125 °C), and at the low end 3.7% under it at 0.33 V. No set of
three or four of the five points held the slope within 11% over 0.31 to
0.49 V. The logic's nearer-band rule leaves lock points within half a band
step of the centre tap, which reaches past both inner taps.

Fix
---

The ring runs keep all five points of the window, and the table holds them as
measured.
