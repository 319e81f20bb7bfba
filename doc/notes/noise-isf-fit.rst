Impulse sensitivity under the regulator's slow tail
===================================================

The noise bench takes the ring's impulse sensitivity from one transient of the ring with its regulator, reference and buffers, in which charge kicks of 100 aC fall on ph0 and a few checks fall on ph0 at twice the charge and on ph2. At ss and 125 °C on the second ring and regulator (commit b4987d1, schematic, 4.06 GHz in band 7) the bench printed a ring term of 4.15 ps with checks that had failed outright.

======================  ==========  ==========
Figure                  Before      After
======================  ==========  ==========
Fit residual            141.5 fs    5.5 fs
Twice the charge, ph0   36.1%       2.9%
Same charge, ph2        103.2%      6.1%
Sensitivity, rms        0.103 /fC   0.054 /fC
Sensitivity, mean       -0.056 /fC  0.002 /fC
Ring jitter term        4.15 ps     1.94 ps
======================  ==========  ==========

The first column is signoff sim of the noise bench at ss and 125 °C on that commit. The second is the bench as it is now, run as ``python3 -m bench.noise`` with the header and netlist that the first run wrote, so that both read the same regulator while the regulator is being redesigned.

Cause
-----

The kick run starts with vctrl at the window bottom and steps it to the lock point at 0.2 ns, and the second regulator settles from there with a tail of about 7 ns. Between kicks the local period read 253.7 ps at 3 ns, 249.8 ps at 8 ns, 247.7 ps at 13 ns, 246.8 ps at 19 ns and 246.2 ps at the end of the run at 26 ns, and vring rose from 0.507 to 0.518 V. The fit carried the drift as decays of 0.5 to 4 ns fitted once for the whole run, which the first regulator's tail (about 1.5 ns) needed. Those could not follow a 7 ns tail, and the misfit went into the kick steps. Neighbouring kicks a few hundredths of a radian apart then read 0.019 and -0.251 rad/fC, and the noise of the steps inflated the sensitivity's rms and with it the ring term, which goes as the square of the sensitivity.

Fix
---

Each kick's step is now fitted on the edges between its two neighbours alone, with a cubic drift in cycles of its own. The falling edges are first moved onto the rising edges' cycle count, by the offset between the two trains from one straight-line fit of the whole run, so that one drift serves both directions. Edges within one cycle after a kick stay out. The fit no longer assumes any time constant of the regulator.

The kick charge and the recovery time were not the cause. The shifts reach ±450 fs against the 5.5 fs residual, and the kicks of twice the charge fall within 2.9% of the peak, so 100 aC is inside the linear range and well above the fit's noise. On the first run's waveforms, refitted with the local cubic and no alignment of the falling edges, a recovery of 0.5, 1 and 1.5 cycles gave an rms sensitivity of 0.0542, 0.0540 and 0.0522 rad/fC, and a local drift of first to fourth order gave 0.0693, 0.0572, 0.0540 and 0.0539 rad/fC, so the cubic has converged. The alignment of the falling edges brought the residual from 13.7 to 5.5 fs without moving the rms.

The first kick of the run, 3 ns after the vctrl step, keeps the largest residual of any kick, 15 fs, because the period still moves fastest there. Its sensitivity lies on the curve of its neighbours.

Band bank devices
-----------------

The ring's devices on ph0 now include those with only their gate on the node, that is the fixed load, the band bank and the inputs of the next stage and latch, beside those with a drain or source on it. In the device run at the 16 bias points of one cycle they moved the node's white noise by at most 0.01% and its flicker coefficient by at most 0.07%, because a gate passes only its small induced and tunnelling noise. This is at band 7, where every bank unit is off. With the band lines set as for every unit on, at the same bias points, the node's noise did not move in the fourth digit either, since an on unit's channel noise flows between its band line and strap and not into the gate. The band lines are held at their bias in these runs, so the noise of the band drivers and straps, which reaches the node through the units' capacitance, is not in the figure.

Kick phases off the planned frequency
-------------------------------------

The kicks are planned from the lock point's frequency, 2.618 cycles apart, so that their phases spread evenly over the cycle. The lock point comes from the ring sweep, which holds each vctrl step for about 3 ns, and with the regulator's 7 ns tail the sweep reads the ring low. On the regulator of b4987d1 the kick run's ring ran 1.6% above the plan, and the checks above held. On two revisions of the regulator in the working tree while it was being redesigned, the kick run's ring ran at 4.107 and 4.082 GHz against the planned 4.000 GHz, and the bench stopped at its own check of 2%. Refitted by hand from those runs' waveforms, the fit's residual stayed at 5.7 and 5.6 fs, but the kicks on ph2 departed by 22% and 12.8%, because off the plan the main kicks bunched, and at 4.107 GHz they left a gap of 1.0 rad across the sensitivity's negative peak near 3.0 rad. No fixed spacing of 25 kicks spreads them evenly for every frequency error from -3 to +4%, and the best leaves a gap of 1.2 rad somewhere in that range. The kicks need the ring's settled frequency, which needs a longer sweep step or a settled kick run, and this is open.
