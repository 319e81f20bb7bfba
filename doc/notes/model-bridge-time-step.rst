Pump pulses shortened by the analog-to-digital bridge
=====================================================

The first run of the behavioural loop at N = 16 held the time step at 2 ps. Its
fitted loop gain came out 3.5% under the gain set by the deck (6.06e7 against
6.28e7 per second, a crossover of 9.45 MHz against 9.77 MHz).

Cause
-----

adc_bridge posts an edge at the first time point after its input crosses the
threshold, so every reference and divided edge is late by up to one step. The
pump charge integrated over each cycle was found to be a whole number of 2 ps
steps (39.99, 30.00, 20.45, 12.01 and 8.02 ps for detector errors of 39.93,
29.48, 20.63, 13.77 and 8.85 ps). The loop saw a detector with a dead band and
a quantised gain, while the error read from the interpolated analog crossings
did not.

Fix
---

The maximum step is 0.5 ps. The fitted gain is then within 0.3% of the deck's
value (crossover 9.80 MHz against 9.77 MHz), and 0.2 ps changes it by a further
0.6% at three times the CPU time. The detector error is still taken from the
interpolated crossings of the oscillator and the reference, never from the
digital events.
