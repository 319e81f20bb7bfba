Ramp bench's count of div2 edges
================================

The ramp bench checks that its phase-domain run gave div2 a time point on every half cycle, because a step that skips one hides an edge from the logic. It first compared the number of div2 rising crossings over the whole run with half the oscillator's integrated phase advance between the first and the last, and failed when they differed by one after rounding.

With the third regulator the fresh clone's CI run of commit cebfb65 stopped the ramp bench at tt, N = 16, with one edge too many. That run held 205,819 crossings against 205,817.45 cycles of phase. Nothing was skipped. The crossing lags the even phase by a fraction of a cycle that drifts with the oscillator's frequency, -0.28 to -0.64 cycle over the run, and the first crossing, where div2 leaves its initial state, lies 0.53 cycle off. The whole-run count therefore sat within a few hundredths of the rounding boundary, and earlier runs passed only because their drift happened to fall short of it.

The count is now taken from the jumps between neighbouring crossings after the first one. A skipped half cycle is a jump of one cycle there, while the drifting lag moves by under 0.01 cycle from one crossing to the next. The same CI run's records give no slip at N = 10 and N = 16 with the new count. Tests hold a record with a drifting lag and a spurious first crossing (no slip) and one with a dropped edge (a slip of -1).
