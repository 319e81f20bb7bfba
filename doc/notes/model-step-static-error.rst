Phase step started away from the static error
=============================================

The first phase steps of the model at tt and 125 °C fitted crossovers of 10.9
to 11.7 MHz in calibrated mode, 16% above the crossover of the deck's own
values at N = 16 (10.84 MHz against 9.34 MHz), with an rms residual of 2.2 ps.
With the pump offset and the leakage set to zero the same step fitted 9.31 MHz.

Cause
-----

The step run started at the lock point with zero detector error. The pump
offset and the leakage then pulled the loop towards its static error of
11.3 ps while it answered the 50 ps step, and the fit, which removes only a
constant offset, read that second step as a larger loop gain.

Fix
---

The run starts at the static error, the detector error at which the pump's
mean current cancels the offset, the up and down mismatch over the reset pulse
and every leakage onto vctrl and vc1, and the reference is moved 50 ps from
there. The same case then fits 9.17 MHz with a residual of 0.22 ps, 1.8% under
the deck's value, and the fitted offset (10.9 ps) agrees with the static error
computed from the block figures.
