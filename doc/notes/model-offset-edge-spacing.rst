Offset deck edge spacing
========================

The model and ramp benches' offset deck drives one edge pair into every
detector and pump copy to clear the state that the operating point left in the
detector latches, and integrates the pump's charge over a second pair.

What failed
-----------

In the run with every wire load doubled (``make wires-2x``), the model bench at
ss and 125 °C and the ramp bench at ss stopped with "measure up_rise out of
interval" in the offset deck. The deck run again by hand with the stop moved
out showed the first up pulse ending at 193 ps while the second pair, 0.22 ns
after the first, reached the detector at 252 ps and was missed. The detector
held its reset for more than 60 ps after up fell, so the next up pulse came only
from the third pair.

Fix
---

The pairs are now 0.32 ns apart and the integration window, 0.23 ns long as
before, starts at 0.31 ns. In the same deck the second up pulse then rose at
412 ps, 60 ps after its reference edge, and fell at 511 ps, inside the window.
Every copy's window holds one whole pair at 1x and 2x wire loads, and the
leakage taken out over the window is unchanged because its length is.
