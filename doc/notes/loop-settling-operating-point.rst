Settling run operating point
============================

What failed
-----------

In the run with every wire load doubled (``make wires-2x``), the loop bench at
ff stopped in its settling run with "Transient op failed, timestep too small",
after gmin and source stepping had failed, naming the inner node of the
reference driver. The same deck converged with the oscillator replaced by a
resistor, and the same deck at 1x had converged with its own oscillator fit.
The 2x fit of the lock band had a quartic coefficient of 2.3e11 Hz/V⁴, three
times the 1x one, and the operating point search sweeps vring far outside the
window, where that quartic gives frequencies, and so excess-phase currents,
without bound.

Fix
---

The settling run's oscillator (``sislok_vcodiv.va``) holds its frequency to
0.25 to 2 times f0, 1 to 8 GHz at 4.0 GHz, which no band reaches inside the
window. The failed deck then found its operating point and ran (a 0.2 ns run
by hand in a copy of the run folder).
