Charge kicks during the regulator's settling
============================================

The noise bench measures the ring's impulse sensitivity from one transient of the ring with its regulator, reference and phase buffers, in which 25 charge kicks of 100 aC fall on ph0, followed by five kicks of 200 aC on ph0 and five of 100 aC on ph2. The edge shift that each kick leaves is fitted jointly over the merged edges of all eight clocks, with an offset for each edge direction and the period.

The first run at ss and 125 °C (band 7 at the window top, schematic) failed its own frequency check, with 3.27 GHz fitted against 3.45 GHz from the sweep, and its sensitivities changed sign from kick to kick. The fit then carried a cubic drift in time. The kicks began 2.5 ns after vctrl stepped from the window bottom, while vring was still rising (0.531 V at 2.5 ns, 0.540 V at 4 ns, 0.543 V from 8 ns on) with a time constant near 1.5 ns. A cubic follows that tail poorly, and its error went into the period and the kick steps. The rms residual of the fit was 756 fs.

The drift is now a set of decays with time constants of 0.5, 1, 2 and 4 ns, and the period is read from the edges after the last kick, where nothing moves them. On the same run the residual fell to 33 fs, the kicks of twice the charge fell within 1.5% of the sensitivity's peak of the single-charge curve, and the kicks on ph2 fell within 6.5%. The kicks now begin 3 ns after the vctrl step.

Kick phases
-----------

The kicks were first planned two cycles and a 25th of a cycle apart, from the frequency of the lock point's sweep. Once that sweep held all eight bands, as the logic's band choice needs, its frequency at the window top at ss and 125 °C differed a little from the kick run's own, and over the 51 cycles of the main kicks the error bunched them. No kick fell between 3.12 and 4.83 rad, and the checks departed by up to 10% of the peak from the interpolated curve. The kicks are now two cycles and a golden-ratio share of a cycle apart, which spreads any number of them over the cycle whatever the frequency error, and the checks fall at five even phases.

Results
-------

The bench's runs with the present fit and kick phases give the figures below (schematic). The checks are the largest departure of a check kick's sensitivity from the main curve, interpolated at its phase, as a share of the curve's peak.

=====================  ==============  ======================  ===================
Run                    Fit residual    Twice the charge, ph0   Same charge, ph2
=====================  ==============  ======================  ===================
tt, 25 °C, 4.00 GHz    6.5 fs          2.5% of the peak        3.1% of the peak
ss, 125 °C, 3.47 GHz   16.9 fs         1.3% of the peak        2.5% of the peak
=====================  ==============  ======================  ===================

The agreement of the kicks on ph2 with the curve of ph0, a quarter of a cycle apart, is what lets the bench take one node's sensitivity for all eight, which are alike by the ring's symmetry.
