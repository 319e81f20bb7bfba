Cost of the pump offset under mismatch
======================================

The model needs the pump offset of 30 mismatch seeds at both temperature ends.
Taken with the pump mismatch bench's edge deck (two edge pairs 1 ns apart, the
second integrated over 1.2 ns) it cost 9.9 s of CPU a seed, 600 s a run. The
first shorter deck held the nominal copy and 15 seeds each, and cost 392 s at
tt and 125 °C.

Cause
-----

The charge of one edge needs a step of 1 ps. At 2 ps it came out -7.5e-17 C
against -3.73e-17 C at 1 ps and -3.62e-17 C at 0.5 ps (seed 1, tt, 125 °C), and
a larger step with tighter truncation control stopped with a time step too
small. The cost is therefore set by the span simulated at 1 ps. In a deck of
15 copies the Sparse solver spent 20 s on the operating point and about twice
the time a point of a one-copy deck.

Fix
---

The clearing edge comes at 10 ps and the measured edge 0.22 ns later, with
80 ps of high time, so both edges of the reference and feedback pulses fall in
the 0.23 ns that is integrated and the run stops at 0.44 ns. The decks use KLU,
which gives the same charges as Sparse and takes the operating point of 15
copies in 11 s instead of 20 s.

Only the copy without offsets runs at 1 ps with trap. The seeds run at 2 ps
with gear in three decks of ten, each deck with its own copy without offsets,
and a seed's charge is the 1 ps charge of that copy plus the seed's difference
from it in its own deck. Against the same deck at 0.5 ps with trap, the
differences of seeds 1 to 7 at tt and 125 °C came out within 0.3 ps (errors of
0.03 to 0.30 ps on differences of -2.7 to 1.2 ps). At 3 ps with gear the
difference of seed 1 was 27% off, and at 4 ps the charge of the copy without
offsets fell to less than half, so 2 ps is kept.

The integrated charge holds the pump's off-state leakage over the window, which
is taken out with the leakage of the pump's own operating point, because the
model carries the leakage as a current of its own.
