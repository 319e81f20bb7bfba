Divider operating point
=======================

The first divider testbench started with an operating point, and at typical the DC solution failed after gmin stepping, source stepping and the transient operating point.
The TSPC stages of the divide-by-2 and of the counter, and the C2MOS retiming flip-flop, hold their state on floating nodes whenever the clock is at rest, so the feedback loops through them have no unique DC solution.
The testbench now skips the operating point (uic) and ramps every supply from zero in 100 ps.
This is also the power-up case from which the counter must start by itself.
Any deck that contains the dividers must start the same way, or set initial conditions on the divider nodes.
