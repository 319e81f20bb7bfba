Preset figures without an operating point
=========================================

The first block deck of the model bench took the pump currents, the preset
taps, the preset's source resistance and its idle leakage from operating
points. At ff and at ss, both at -40 °C, the operating point failed after dynamic
gmin stepping, true gmin stepping and source stepping, with singular matrices
at internal nodes of the idle preset cells (xidlelow.nmidseln1, xidlemid.nladderon),
and the deck ran for more than 380 s before it stopped.

Cause
-----

The idle preset holds every switch off, so some internal nodes of its select
logic and ladder switch have no conducting path at the cold ends. The preset
bench avoids the operating point for the same reason.

Fix
---

The preset figures come from a deck of their own that ramps the supply from
zero with no operating point, as the preset bench does, and reads the taps,
the source resistance and the leakage as averages near the end of each held
state. The pump keeps its operating points in a deck without the preset, and
they converge at ff and ss at -40 °C in 2 s. At tt and 125 °C the ramped deck
gives the preset bench's figures to 0.1 mV and 0.01 nA.
