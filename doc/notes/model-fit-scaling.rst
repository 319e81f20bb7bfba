Step-response fit stopped at its starting point
===============================================

The first fit of the behavioural response returned the gain of its coarse
starting grid, whose points are 12% apart, and the fit with a free loop delay
moved neither parameter.

Cause
-----

The residuals were in seconds, about 1e-12. The least-squares solver tests the
gradient against an absolute tolerance of 1e-8, which such residuals meet at
the first iteration, so it reported convergence without a step.

Fix
---

The residuals are divided by the step before the solve, so they are of order
one. The fit of a loop simulated in circuit units with pump pulses as wide as
the phase error now returns its gain within 0.01%, and the case is kept in the
loop-fit tests.
