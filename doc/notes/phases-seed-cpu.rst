Phases bench seed runs and CPU time
===================================

The phases bench took 553, 448 and 693 s of CPU at tt, ss and ff in the CI run of commit 592b49c, against the 5 minutes a corner of the architecture's budget (schematic). At ff five seeds failed their first operating point and ran again with a 200 MΩ shunt.

Where the time went
-------------------

A run at ff and -40 °C on commit 235605b (``signoff sim signoff/sislok.toml phases --corner ff`` with ``SISLOK_PHASES_JOBS=2``, on a machine with few other runs) took 503 s of CPU. The two ring runs of the lock point took about 26 and 28 s and the run without mismatch about 24 s, 77.6 s together. Each of the 30 seeds took about 12 s, and a seed that ran again took twice that. A seed found its own operating point with dynamic gmin stepping, was kicked 0.1 ns after it and ran to 2.8 ns, since its figures were read after 2.0 ns, while the regulator settled from its operating point under the held ring to its running state. Every step of a seed sits at the 3 ps ceiling. The seeds that failed their operating point at ff failed in every stepping method, with singular matrices at the internal nodes of the sampler and divider loads.

Start state
-----------

A seed now starts from one time point of the last cycle of the run without mismatch. In its operating point the ring and buffer nodes (``ph*``, ``clk*``, ``divclk``, ``dummy*`` and the nodes inside ``Xring``, ``Xbuf*`` and ``Xdummy*``) are held there by ``.ic``, without ``uic``, while the regulator and reference find their own point under the seed's offsets with ``.nodeset`` guesses from the same time point. The kit model's internal nodes are solved with the held nodes, so the ring runs on at once and needs no kick. No seed's operating point has failed in this form at any corner, and every seed runs with the first shunt.

The regulator finds its operating point under the ring current of the chosen time point, and that current swings over a cycle (181.6 to 233.6 µA at ss and 125 °C, against a mean of 207.4 µA). With the last time point, where the ring drew 182.5 µA, the frequency of a seed fell by about 0.3% over its first 1.8 ns at ss and 125 °C, and the run without mismatch started again from there fell from 4.096 to 4.0895 GHz in 2 ns. A 0 V source (``vsense``) now carries the ring's current, and the start state is the time point of the last cycle at which that current is nearest its mean over the cycle. From there the run without mismatch holds 4.0883 to 4.0890 GHz from its first cycle on.

Holding the regulator's nodes as well was tried and is worse. Every node held at the last point gave seed 22 at ff 3.93 GHz against its settled 3.83 GHz, still 2.8% away after 2.5 ns. The regulator's nodes held at the nominal values plus the shift of the seed's own operating point under the held ring moved seed 19 at ss from 3.938 to 3.984 GHz over 1.8 ns. A held value that is not the regulator's own operating point recovers slowly once it is let go.

Measuring window and step
-------------------------

A seed now runs 0.5 ns plus three periods of the start state times 1.06, about 1.3 ns, and is read over its last two whole cycles of clk0, which must begin after 0.5 ns. Started from the held last time point at ff and -40 °C, seed 22 gave 3.8291 GHz, 0.900 ps and 1.158% over the first two cycles after 0.3 ns, against 3.8301 GHz, 0.893 to 0.965 ps and 1.123 to 1.140% over the next 2 ns. From the mean-current point at ss and 125 °C, seed 19 gave 3.9788 to 3.9710 GHz, 0.483 to 0.510 ps and 1.610 to 1.618% over windows from 0.18 to 1.94 ns.

Two cycles at the 3 ps step differ from one window to the next by numerical noise alone. Seed 14 at ff and -40 °C, started from the same state, gave 0.837 to 0.947 ps and 0.397 to 0.447% over seven windows at 3 ps, and 0.883 to 0.891 ps and 0.408 to 0.413% at 1.5 ps, whose frequency was 0.08% higher. The 3 ps step thus holds the spacing within about 0.06 ps and the duty error within about 0.025% (0.06 ps) of the finer step, inside 0.1 ps, and the finer step cost 1.6 times as much.

Settling at ss and 125 °C
-------------------------

At ss and 125 °C the regulator had not settled in the old seed runs. Seed 19 run in the old form for 6 ns read 3.9622 GHz after 2.05 ns, 3.9674 GHz after 3 ns and 3.9699 GHz after 5 ns, and its duty error went from 1.638% to 1.630%. In the new form it reads 3.9754 GHz and 1.618%. The run without mismatch has not settled after 5 ns there either, since over its last three cycles its frequency rose from 4.0905 to 4.0991 GHz and vring by 0.25 mV a cycle. The frequencies that the bench prints at ss therefore move by up to 0.33%, toward the settled values, while its spacing and duty errors stay within numerical noise.

Result
------

Runs on commit 235605b before the change and with it, schematic. The runs before the change used ``SISLOK_PHASES_JOBS=2`` at ff and 1 at ss, the runs after it 1, and the run at tt after the change shared the machine with other simulations.

==========================  ==========  ==========  ==========  ==========  ==========
figure                      ff before   ff after    ss before   ss after    tt after
==========================  ==========  ==========  ==========  ==========  ==========
cpu_s                       503.0       202.8       312.3       177.0       211.6
cpu_lock_s                  77.6        79.8        47.7        53.0        85.0
seeds_second_shunt          5           0           0           0           0
spacing_error_ps            0.930       0.908       0.873       0.850       0.970
spacing_worst_seed          14          14          22          22          22
duty_error_pct              1.552       1.540       1.638       1.618       1.512
duty_worst_seed             19          19          19          19          19
f_mean_ghz                  3.9898      3.9901      4.0885      4.0893      3.9764
f_min_ghz                   3.8003      3.8003      3.9622      3.9754      3.8222
f_max_ghz                   4.2652      4.2646      4.2348      4.2255      4.1872
spacing_error_nominal_ps    0.068       0.059       0.044       0.044       0.040
duty_error_nominal_pct      0.458       0.451       0.298       0.298       0.349
f_nominal_ghz               3.9999      3.9992      4.0991      4.0991      3.9976
period_drift_pct            0.059       0.059       0.057       0.049       0.047
==========================  ==========  ==========  ==========  ==========  ==========

Seed by seed, the spacing error moved by at most 0.061 ps at ss and 0.111 ps at ff, and the duty error by at most 0.024% at ss and 0.073% at ff, within the window-to-window noise above. The frequency moved by at most 0.077% at ff and 0.33% at ss. The five seeds that took the second shunt at ff before now run with the first, which moves the regulator's weak-inversion branches. The run without mismatch gained one node (``vsense``), which moved its figures at ff by numerical noise alone.

A repeat at ff with the default two seeds at a time printed the same figures and took 203.5 s. The lock point's three ring-and-buffer runs now take about two fifths of the bench. They took 85 s in the run at tt, against 53 and 80 s at ss and ff with fewer other runs on the machine, so the bench's CPU time rises by roughly a third when every core is busy.
