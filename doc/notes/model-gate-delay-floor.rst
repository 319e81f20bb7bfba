Detector error offset from sub-picosecond gate delays
=====================================================

The first step run of the per-corner loop model set every XSPICE gate and
bridge delay to 0.1 ps. The detector error, read from the interpolated
oscillator and reference crossings, settled at -3.3 ps instead of zero, and the
fitted crossover came out 3% under the value set by the deck.

Cause
-----

The digital feedback edge arrived about 4 ps after the oscillator crossing plus
the delays written in the deck, which matches a floor of 1 ps on each of the
four gates in the feedback path. The loop nulled the error between the digital
edges, so the error computed from the analog crossings with the written delays
carried the difference.

Fix
---

Every gate and bridge delay is 1 ps, and the feedback lag used by the
measurement is the divider bench's delay plus four gate delays. The reference
edge is taken one gate delay after its crossing. The step run at N = 16 with a
linear 7 GHz/V oscillator then settles to -0.5 ps and gives a fitted crossover
of 9.70 MHz at a 1 ps step and 9.74 MHz at 0.5 ps, against 9.77 MHz from the
deck's values.
