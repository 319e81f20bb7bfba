Start-up bench step outside the switching windows
=================================================

The startup bench ran every step at its 3 ps ceiling (note "Start-up bench time step") and took 153 to 298 s of CPU a run on the second ring and regulator, against the architecture's 2 minutes. At ss and -40 °C, the run with the longest start, ``signoff sim signoff/sislok.toml startup --corner ss --at temp=-40`` took 240.8 s on commit 235605b (schematic), with a start-up time of 60.2586 ns from the supply ramp and 11.265 ns from the latched ring.

Where the time goes
-------------------

The deck's two runs were written out by hand at ss and -40 °C (schematic) to see what switches when.

* In the ramped run nothing switches before en at 24 ns. After en, vring stays between 1 and 5 mV until about 60 ns while vctrl rises from 0.32 to 0.379 V. It reaches 50 mV at 63.15 ns and 0.2 V at 64.37 ns. The ring's first edge follows at 65.6 ns. The first rising edge of div2 comes at 49.6 ns with the ring still, as the divide-by-2 leaves its power-up state, and counts as the first of the eight.
* In the latched run the ring nodes leave their common-mode state within 0.5 ns of en falling at 0.1 ns, and nothing else switches until en rises at 16.1 ns. During the kick vring falls from 0.50 to 0.39 V, so the ring starts again at about 1.4 GHz.

So about 36 ns of the ramped run's 61 ns after en, and 15 ns of the latched run's 16 ns of kick, passed at 3 ps with nothing switching.

Fix
---

A Verilog-A element (``model/behavioural/sislok_start_pacer.va``) bounds the step with ``$bound_step``, as the loop bench's pacer does. It allows 3 ps in the latched run's first 1 ns, from 0.2 ns before en to 0.8 ns after it, and from then on whenever vring is at 50 mV or more, and 50 ps elsewhere, which is the deck's ceiling. The deck compiles it into its run folder with ``pre_shell openvaf`` and loads it with ``pre_osdi`` before the circuit is read. The ring cannot switch while vring is below 50 mV, and the ramped copy ran through the supply ramp and the wait at 20 and 100 ps ceilings in the first trials of the time-step note, so the coarse step is not used where the step has collapsed before. The deck also keeps only the three vectors its measures read and solves with KLU, and prints each run's analysis time from ``rusage time``.

ngspice's ``rusage`` prints that time as "Total analysis time (seconds) = ...", which is not a figure of the form that signoff reads, and the control language cannot hold it in a variable, so the bench prints no CPU figure of its own.

Trials
------

Hand runs of the deck at ss and -40 °C (schematic), each with ``/usr/bin/time``. The first four ran one at a time as the machine grew busier, the last four in two pairs side by side while its other cores were busy.

=================================================  ========  ========  =========  ==========
form                                               points    CPU       ramped     latched
=================================================  ========  ========  =========  ==========
3 ps throughout (``signoff sim``)                  --        240.8 s   60.2586    11.265
3 ps after en and in the latched run's first 3 ns  26 627    174.8 s   60.2582    11.265
3 ps while vring is at 50 mV or more, 50 ps else   13 910    93.3 s    60.2384    11.2649
same, 20 ps else                                   16 192    98.4 s    60.2507    11.2649
the 50 ps form, busy machine                       13 910    138.6 s   60.2384    11.2649
the 50 ps form with KLU and three vectors, busy    13 910    114.5 s   60.2384    11.2649
the same again beside the next                     13 910    117.4 s   60.2384    11.2649
the same with a 4 ps fine step                     10 892    93.0 s    60.2396    11.2655
=================================================  ========  ========  =========  ==========

The start-up times are in nanoseconds. These trials held the fine step from 0.5 ns before en, the deck now from 0.2 ns before it. The coarse step moves the ramped time by 20 ps at 50 ps and 8 ps at 20 ps, because the regulator's start after the long wait is integrated at the coarse step within the deck's reltol of 3e-3. Every edge after it moves by the same 22 ps, and vring reached 50 mV at 63.153 ns against 63.176 ns. That is 0.03% of the figure, against the row's 120 ns. KLU and the three saved vectors changed no step, iteration count or figure.

The 4 ps fine step ran at ss and -40 °C and saved a fifth, but the ring bench stopped with "simulation aborted" at 4 ps and this deck with "timestep too small" at 5 ps on the first ring, and the six runs have not been tried at 4 ps, so the deck keeps 3 ps.

Result
------

The six runs of ``signoff sim signoff/sislok.toml startup --corner tt,ss,ff --at temp=-40,125 -j 2`` (schematic) were made with the change and then on commit 235605b without it, 14 minutes apart, both while the machine's other cores were busy. The CPU time of a run is its deck's wall time, one ngspice thread each, and after the change also the sum of the two runs' analysis times that the deck prints.

=============  ==========  ==========  ==================  ==================
run            CPU before  CPU after   ramped, ns          latched, ns
=============  ==========  ==========  ==================  ==================
tt, -40 °C     173 s       79 s        33.159 / 33.154     15.285 / 15.285
tt, 125 °C     141 s       51 s        15.033 / 15.031     8.4906 / 8.4906
ss, -40 °C     205 s       99 s        60.259 / 60.238     11.265 / 11.265
ss, 125 °C     138 s       63 s        22.895 / 22.893     9.147 / 9.1469
ff, -40 °C     118 s       76 s        19.010 / 19.007     14.602 / 14.601
ff, 125 °C     83 s        47 s        10.191 / 10.188     7.4303 / 7.4301
all six        824 s       414 s
=============  ==========  ==========  ==================  ==================

The six runs took 824 and 414 s of CPU in all from ``/usr/bin/time`` around each command. Every start-up time moved by 21 ps or less. The run at ss and -40 °C, the longest start, takes 99 s against the 2 minutes a run.

Coarse step with the mended reference
-------------------------------------

In the CI run of commit 1970679, with the regulator's gate decoupling and the reference's buffer stage, the supply-ramp run stopped with "timestep too small" at 9.87 ns (node xpath.vring) at tt and ff, -40 °C, at the 50 ps coarse step. At 20 ps both finished, with start-up times of 4.06 and 3.66 ns from the ramp (ngspice on the decks of that run). The coarse step is now 20 ps, and ``signoff sim signoff/sislok.toml startup --corner tt,ss,ff --at temp=-40,125`` met the row at all six runs with 3.66 to 5.54 ns (schematic). The start-up is now this short because the mended reference is up about 14 to 17 ns after the supply starts to rise, before en rises at 24 ns, where the first reference took up to 78 ns.

Coarse step with the wider phase buffers
----------------------------------------

With the phase buffers of commit 34ea48d (wider inputs and gates on the dummy driver's output) the supply-ramp run at ff and -40 °C stopped with "timestep too small" at 16.8 ns (node xpath.vring) at the 20 ps coarse step, and the other five runs ended. On that run's deck, ngspice ran to the end with a 10 ps coarse step and with Gear at 20 ps, and also with the earlier merged buffer inputs or with the earlier buffer, while straps on the buffer's gate-only loads stopped at the same time. The failure moves with small changes of the circuit, so the coarse step and the ``.tran`` ceiling are now 10 ps (commit 56c6135).
