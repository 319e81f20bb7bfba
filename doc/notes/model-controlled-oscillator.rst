Edges of the XSPICE controlled oscillator
=========================================

An XSPICE d_osc was tried as the edge generator of the loop model, with the
Verilog-A law driving its control input, because it places each edge at a
predicted time instead of at the next time point. A reference made the same
way, raised by 12.5 MHz for 1 ns, moved its next edge by 95.2 ps instead of
50 ps, and a loop built on it gave a fitted gain that moved by 11% between
time steps of 10 and 50 ps.

Cause
-----

The model integrates its phase with the frequency at the end of each step and
predicts the next edge from the frequency of the moment. While the control
input moves, an edge can be placed from a stale prediction, so a frequency
step is integrated wrongly.

Fix
---

The oscillator stays in Verilog-A with its phase integrated by the simulator,
and its crossings are turned into digital edges by adc_bridge at a fixed
maximum step. A Verilog-A step bound ($bound_step) was tried as well, to land a
time point on each crossing, and it had no visible effect on the time points.
