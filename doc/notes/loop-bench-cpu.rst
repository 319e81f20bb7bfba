Loop bench CPU time
===================

Where the time went
-------------------

The loop bench at tt (``signoff sim signoff/sislok.toml loop --corner tt`` on commit 03d51fd, on the 8-core machine with other benches running beside it) took 928.1 s of CPU: 121.1 s for the model's calibration, 98.7 s for two trims, 245.8 s for the ten cycles on transistors, 438.4 s for the settling run, and 23.3 s for the ring point, the regulator's map and the model's step. The settling run took nearly every step at its 2 ps ceiling, 150 896 points for 300 ns.

Settling run step
-----------------

Between the edges nothing in the settling run switches. The pump is off, and the filter, the regulator and the oscillator's excess phase move slowly. A small Verilog-A element in the deck (``sislok_pacer``, written into the run folder and compiled by the bench) now bounds the step with ``$bound_step``. It allows 2 ps from 0.12 ns before to 0.25 ns after each rising and falling edge of the reference's grid, and 20 ps between. The 50 ps step of the reference stays inside these windows. The deck's own ceiling is 20 ps. A run whose step collapses is repeated at 2 ps throughout. No run has done so yet.

Five forms of the deck were run by hand, each on the settling deck of that tt run for the full 300 ns.

=====================  ======  ==========  ======
fine window            coarse  points      CPU
=====================  ======  ==========  ======
none, 2 ps throughout  2 ps    150 896     438.4 s (in the bench)
-0.2 to +0.5 ns        10 ps   73 348      239.0 s
-0.2 to +0.5 ns        20 ps   64 048      187.8 s
-0.12 to +0.25 ns      20 ps   41 251      129.8 s
-0.12 to +0.25 ns      50 ps   34 798      127.5 s
=====================  ======  ==========  ======

Every form gave the same settled error (0.226 ps), spread (0.676 ps), crossover (10.279 MHz), margin (61.11°) and step agreement (2.46%). The fitted loop delay was 890.9 ps at 2 ps throughout, 890.8 ps in the form taken and 890.7 ps at 50 ps. In the form taken the detector error of each of the 74 reference cycles was within 0.0006 ps of the 2 ps run's, and vctrl was within 0.82 µV. At 50 ps there were fewer points, but each took more iterations, so the bench uses 20 ps.

The windows were later narrowed (Loop bench CPU time at three corners, Settling run windows).

Ten cycles on transistors
-------------------------

The count window of the ten cycles closes a quarter cycle after the last reference edge. The run now stops 0.1 ns after that instead of half a cycle after the edge, so it is 43.5 ns long instead of 44.4 ns. The waves of the tt run cut at the new stop gave the same figures.

Result
------

With both changes the loop bench at tt took 611.8 s of CPU, against 928.1 s, and the settling run took 147.3 s. Every printed figure was the same as before except the settling run's fitted loop delay, which was 890.8 ps against 890.9 ps. The CPU time of a single deck varies by about a tenth with the load on the other cores, as the ring bench's CPU note (Ring bench CPU time, Where the time goes) found. In this run the ten cycles took 274.2 s against 245.8 s, although their figures were identical and the run was 2% shorter.

At ff, -40 °C (``signoff sim signoff/sislok.toml loop --corner ff``) the bench took 789.1 s of CPU, and the settling run took 136.4 s. The trims and the ten cycles stopped at 3 ps and ran at 2 ps, as before. The settling deck of that run was also run by hand at 2 ps throughout, and took 385.1 s. Against it the lock, the settled error (4.200 ps) and the spread (1.223 ps) were the same. The crossover was 10.1184 MHz against 10.1187 MHz, the margin 62.13° against 62.12°, the fitted loop delay 115.7 ps against 117.1 ps, and the step agreement 2.855% against 2.853%, which prints as 2.86 against 2.85. The detector error of each cycle was within 0.017 ps. These differences are numerical noise. The same deck at 1 ps throughout (794.6 s) gave a settled error of 4.627 ps, a spread of 0.596 ps, a crossover of 10.1396 MHz, a fitted delay of 207.5 ps and a step agreement of 2.64%. With 1 ps in the windows and 20 ps between (219.1 s), the figures were the same, and the detector error of each cycle was within 0.0004 ps of the 1 ps run's. Both 2 ps runs were up to 0.62 ps away from it. The figures therefore follow the step in the windows alone, and the error of the 2 ps step is more than thirty times the change that the coarse step between the edges makes.

What did not help
-----------------

A shorter settling run would have changed the figures. The waves of the 2 ps run were cut at earlier stops, and the spread over the last 20 cycles was 1.555 ps at 260 ns and 1.869 ps at 240 ns. At 220 ns the lock failed with a spread of 2.146 ps. The loop is still settling until about 260 ns, so the run stays at 300 ns.

With reltol 3e-3, the ten cycles took 244.4 s against 245.8 s, which is within the load's variation. The figures moved: vc1 rose by 0.3035 mV against 0.3074 mV, the detector error went from 48.366 to 10.493 ps against 48.470 to 10.601 ps, and the power was 0.6145 mW against 0.6146 mW. The option was not taken.

The trims and the ten cycles run the ring and its buffers, which switch all through each cycle. They keep their 3 ps ceiling, with 2 ps after a collapse, as set out in Closed-loop deck stops on a collapsed time step.
