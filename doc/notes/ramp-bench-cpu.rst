Ramp bench CPU time
===================

The ramp bench took 570, 540 and 621 s of CPU at tt, ss and ff in the CI run of commit 592b49c, against the architecture's 8 minutes a corner.

Where the time goes
-------------------

``signoff sim signoff/sislok.toml ramp --corner ff`` with ``SISLOK_RAMP_JOBS=1`` on commit 235605b, on a machine with few other runs, took 480.3 s (the bench's own figures, seconds of CPU):

==================  ======
part                CPU, s
==================  ======
ring, -40 °C        102
ring, 25 °C         78
ring, 125 °C        69
regulator           34.1
seeds               46.4
preset              9.5
divider             7.8
edge                6.3
pump                1.7
ramp, N = 10        44.1
ramp, N = 16        75.6
total               480.3
==================  ======

The ring runs are wall times of their decks, which ran one at a time beside one other simulation, and add up to the bench's 249.4 s for the ring. Half of the bench is the three ring sweeps, each the ring bench's full sweep of 22.6 ns at the 3 ps step. The ramp runs take one time point for each 0.9 oscillator cycle (458 784 points for the 103 µs at N = 16), because every half cycle of div2 must hold a time point for the logic to count it (note "Ramp deck with edges taken from the oscillator phase"). The regulator, seed, preset, edge, pump and divider decks are the model bench's.

What can be cut
---------------

The model took the ring at -40 and 125 °C alone, and needs every band there, because calibration may visit any band and the ramp follows the calibrated one to the other end. The ring at 25 °C served only the drift figures, which read the bands that the logic's rule picks at -40 °C for the four targets. A run of those bands alone at the five window points is 14.8 ns long instead of 22.6 ns.

At ff the run of the four bands (0, 1, 3 and 4) at 25 °C, made by hand with ``ring.characterise`` on the bench's deck, took 41.3 s. Its frequencies agreed with the full sweep's within 0.062% at 19 of the 20 points and were 0.228% higher at band 4's window top, which it reads from 0.8 ns after the vctrl step instead of from 1.3 ns. That is the ring schedule's own settling error (note "Ring bench settling after vctrl steps and band switches").

The bench with that run at 25 °C was then run at each corner (``SISLOK_RAMP_JOBS=2``, while the machine's other cores were busy). Every figure that does not read the ring at 25 °C was the same to its last digit as before at ff. Those that do moved, the drift slope most, because the slope of the quadratic in temperature at 125 °C takes 0.0254 per °C of the error in ln f at 25 °C, so a reading 0.05% off moves it by 0.0013 %/°C:

==========================  =========  =========  =========  =========  =========  =========
figure                      tt before  tt cut     ss before  ss cut     ff before  ff cut
==========================  =========  =========  =========  =========  =========  =========
drift_slope_pct_per_c       0.0183     0.0195     0.0446     0.0381     0.0435     0.0439
kvco_per_f_min              1.989      1.9889     2.072      2.0719     1.6280     1.6280
kvco_per_f_max              2.750      2.7481     2.958      2.9472     2.5143     2.5126
cpu_ring_s                  --         166.9      --         182.0      249.4      209.5
cpu_s                       570        387.3      540        416.3      480.3      467.3
==========================  =========  =========  =========  =========  =========  =========

The figures before at tt and ss are the CI run's (datasheet), at ff the run above on commit 235605b. At ff the slopes of the four targets moved from 0.0368 to 0.0435 %/°C to 0.0374 to 0.0439 %/°C, and kvco_per_f_max of 3.0 and 4.0 GHz rose by 0.6%. At ss a slope of 0.0065 %/°C less means a reading at 25 °C about 0.26% away.

The full sweep reads each band at all three temperatures after the same steps and switches, so most of the schedule's error cancels in the slope. The shorter run reads them at 25 °C after other ones, and at ss the row ring_drift_slope moved from 0.0446 to 0.0381 %/°C, which is not numerical noise. The cut was therefore not kept, and the bench runs as before.

The step bound of the ramp runs could go from 0.9 toward one cycle and save at most a tenth of them, 12 s at ff. A band switch that raises the frequency within a step would then let a half cycle of div2 pass unseen, which the bench fails on, so that was not tried.

Since the model takes every band at 25 °C as well (note "Model tables at three temperatures"), the cut to the four bands at 25 °C is no longer open.
