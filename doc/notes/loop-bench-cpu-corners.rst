Loop bench CPU time at three corners
====================================

Where the time goes
-------------------

The loop bench was run at tt, ss and ff, one corner at a time (``signoff sim signoff/sislok.toml loop --corner C``, schematic, on commit 235605b), with the model's block and ring runs two at a time (one at a time in the second run at ff) and other benches running on the same 8 cores (load average 2 to 11). The bench's own CPU figures are given below.

=============================  =======  =======  ========
part                           tt       ss       ff
=============================  =======  =======  ========
model's calibration            140.2 s  112.9 s  156.7 s
trims (two at each corner)     102.7 s  204.4 s  206.4 s
ten cycles on transistors      283.6 s  338.2 s  455.5 s
settling run                   150.4 s  181.3 s  203.1 s
ring point, map, model step    24.4 s   18.5 s   35.2 s
whole bench                    701.9 s  856.0 s  1057.7 s
=============================  =======  =======  ========

The trims and the ten cycles take every step at their ceiling. The second trim at tt, run again by hand with ``rusage all``, had 2008 points for 6 ns at 3 ps and 4.2 Newton iterations a point, and over 90% of its time went into loading the BSIM-CMG devices. The whole deck therefore costs a fixed 6.5 to 8.6 s of CPU a simulated nanosecond at 3 ps, and about half as much again at 2 ps.

Two costs came from repeats. At ss each of the three whole-deck runs failed its operating point with the 300 MΩ shunt, after gmin and source stepping, and then ran with 200 MΩ. The failed attempts took 37, 37 and 27 s by the time stamps of their logs. At ff each of them stopped at 3 ps within its first 0.36 ns ("timestep too small" on xdriver.mid or xdut.xpfd.refb) and ran at 2 ps, and each failed attempt cost its operating point again, 21 and 27 s for the second trim and the cycles.

Shunt and step carried between runs
-----------------------------------

Every whole-deck run of a corner has the same devices, so a later trim and the ten cycles now start from the shunt and the step that the last run took. At ss the second trim and the cycles start with 200 MΩ, and at ff they start at 2 ps. This also keeps the trims and the cycles at one step, which the trimmed frequency needs to hold in the cycles, because the clock runs 0.05% slower at 3 ps than at 2 ps (Closed-loop deck stops on a collapsed time step). At tt no run failed or stopped, so nothing changes there. At ss and ff each run took the same shunt and step as before, so their figures are the same.

Settling run windows
--------------------

The supply current and the slope of vctrl in the settling runs of the three corners were binned by 25 ps around each reference edge. Around a rising edge the detector and pump are active from 50 ps before the grid to 150 ps after it at tt and ff and to 175 ps after it at ss. The reference moves 50 ps earlier at the step. Around a falling edge only the reference driver and the detector's inputs switch, from 50 ps before to 25 ps after.

The falling edges cannot go without the fine step. With the coarse step there, the settling deck of tt stopped at 3.03 ns, on the first falling edge, with "timestep too small" on xdriver.mid. With 5 ps there, the deck of ff stopped the same way at 7.03 ns. A falling window that opened 0.05 ns before the edge stopped the deck of tt at 42.97 ns, on the first falling edge after the step.

The step is now 2 ps from 0.1 ns before to 0.2 ns after each rising edge of the grid and from 0.1 ns before to 0.1 ns after each falling edge, and 20 ps elsewhere, against 2 ps from 0.12 ns before to 0.25 ns after both edges before. The settling deck of tt, run by hand in both forms side by side, took 110.2 s of CPU against 132.6 s, with 33 673 points against 41 251 and 83 564 Newton iterations against 97 822.

The figures did not move. The settled error, the spread, the crossover, the margin and the step agreement were the same to the last printed digit at tt (hand run) and ff (bench run), and the fitted loop delay was 982.11 ps against 982.13 ps at tt and 219.76 ps against 219.80 ps at ff. The detector error of each of the 74 cycles was within 0.00003 ps of the old form's at tt and within 0.0007 ps at ff. Sampled 1.5 ns after each rising edge of the grid, vctrl was within 0.008 µV at tt and 0.10 µV at ff, and vring within 0.07 µV. The change that the 2 ps step itself makes against 1 ps is 0.62 ps in the detector error (Loop bench CPU time, Settling run step).

A first form with 5 ps at the falling edges, from 0.1 ns before to 0.1 ns after each, gave the same figures in the bench runs at tt and ss (28 799 points at tt) and stopped at ff as above, so it was dropped.

Result
------

The same benches were run again on the changed bench, one corner at a time, in the same way. Every printed figure at tt, ss and ff was the same as before, to the last printed digit. At ss the settling run's unrounded figures were those of the old form but for the fitted loop delay (2409.46 ps against 2409.48 ps), and its detector error of each cycle was within 0.00003 ps. The CPU figures are given below, each from the bench's own print.

=============================  ========  ========  ========  ========  =========  ========
part                           tt        tt now    ss        ss now    ff         ff now
=============================  ========  ========  ========  ========  =========  ========
model's calibration            140.2 s   122.9 s   112.9 s   102.9 s   156.7 s    154.0 s
trims                          102.7 s   134.5 s   204.4 s   175.3 s   206.4 s    174.2 s
ten cycles on transistors      283.6 s   267.3 s   338.2 s   324.5 s   455.5 s    476.5 s
settling run                   150.4 s   167.9 s   181.3 s   171.1 s   203.1 s    162.4 s
ring point, map, model step    24.4 s    30.1 s    18.5 s    19.2 s    35.2 s     36.1 s
whole bench                    701.9 s   723.4 s   856.0 s   793.7 s   1057.7 s   1003.9 s
=============================  ========  ========  ========  ========  =========  ========

The load on the machine moves these figures more than the changes do. The two trims of tt, the same decks each time, took 102.7 s, 113.2 s and 134.5 s in three bench runs, and the settling deck that took 110.2 s by hand took 167.9 s in the bench. The bench runs with the first form of the windows took 715.1 s at tt and 613.2 s at ss, on a less loaded machine at ss. The changes remove the second and third failed operating points at ss (about 64 s), the stopped starts of the second trim and the cycles at ff (about 48 s) and a sixth of the settling run, 22 s at tt when both forms run side by side. The first trim at ss still fails its operating point at 300 MΩ, and the first trim at ff still stops at 3 ps.

The bench stays over 12 minutes at ff and near it at tt and ss. The model's calibration (103 to 157 s) is the model bench's, and the whole-deck runs, about 390 s at tt at 3 ps and 650 s at ff at 2 ps, take every step at their ceiling, so neither moves without changing the figures.

What did not help
-----------------

KLU instead of Sparse 1.3 ran the second trim of tt in 48.4 s against 50.9 s, with the same clock edges to 0.01 ps, since factoring and solving take about 6% of the run. With KLU the first trim of ss found its operating point with 300 MΩ, where Sparse fails, so the runs of ss would move to another shunt. It was not taken.

An abstol of 1e-10 A and a vntol of 10 µV cut the Newton iterations of the same trim by 4% (8068 against 8386), which is within the spread of the machine's load.

At ff the first trim stopped at 3 ps whatever was tried. With 2 ps for its first 0.5 ns and 3 ps after, it stopped at 1.12 ns on xdriver.mid, and with itl4 raised to 40 it stopped at 0.106 ns as before, so the trims and the cycles there stay at 2 ps.

The ten cycles could step on the second free-running feedback edge instead of the third, which cuts the run from 43.5 to 39.5 ns (254 s against 284 s of CPU at tt). The figures moved by more than numerical noise. The first error was 41.163 ps against 46.930 ps, the last 8.554 ps against 8.233 ps and the rise of vc1 0.1453 mV against 0.1722 mV, with the same count and power (1.3360 against 1.3361 mW). The cycles keep their lead-in.

The settling run still drifts in its last 20 cycles at tt (the detector error rises from 0.36 to 1.20 ps over them), so it keeps its 300 ns and its start at the model's lock point. A shorter run, or one started nearer its final state, would move the settled error and the spread.
