Closed-loop deck stops on a collapsed time step
===============================================

The first closed-loop runs used a 5 ps maximum step, which the budget of 50 steps a ring cycle allows. The free-running preset run stopped with "timestep too small" after 10 to 13 ns, each time blaming a different quiet node (the reference driver, the detector's feedback input). A 4 ps step failed the same way at another vctrl, and the settling run with the behavioural divider failed at 10 ps on the detector's first feedback edge, with the method, charge tolerance and iteration limit changed one at a time to no effect.

The saved node voltages showed the detector's input latch flipping at the failing time. Newton iterations on the BSIM-CMG model do not converge across such a regenerative transition when the predictor lands far from the solution, and cutting the step no longer helps once that happens. Runs from the same deck at 2 ps passed every time.

Every closed-loop run now uses a 2 ps maximum step. The operating point of the whole deck also failed at first, because the dynamic divider nodes float with the clock at rest. A 1 GOhm shunt on every node (rshunt) gives them a DC path. It draws under 1 nA from vctrl, against a pump current of 12 to 42 uA.

The trims and the ten cycles were later tried at 3 ps, on decks of the loop bench at tt, 25 °C. The last trim (8 ns) took 70 s of CPU against 89 s at 2 ps and ran 0.05% slower, so its clock edges had moved by up to 4.0 ps after 8 ns. The ten cycles (48 ns, reference taken from a trim at 2 ps) took 517 s against 593 s. They showed the right count, vc1 rose by 0.28 mV against 0.20 mV, the detector error fell from 53.6 to 17.9 ps against 49.1 to 10.2 ps because of that slower clock, and the supply power was 0.6313 mW against 0.6308 mW. Every whole-deck run now uses 3 ps, so the trims and the cycles run at the same step. The whole loop of loop_full has not been run at 3 ps. A run that stops with "timestep too small" is repeated at 2 ps, and the bench prints the step that each part ran at. In the loop bench at tt every trim and the ten cycles ran at 3 ps. At ff, -40 °C the trims and the ten cycles stopped at 3 ps (the cycles at 1.07 ns, on the detector's reference input xdut.xpfd.refb) and ran at 2 ps. The log of a stopped run is kept beside the repeated one, with its step in the name. Once a run of a corner has stopped, the later trims and the cycles of that corner start at 2 ps (Loop bench CPU time at three corners).

A settling run at tt stopped at 40.9 ns with "timestep too small" at 4 ps, on the first reference edge after the step. At 3 ps it ran to the end with 576 s of CPU against 724 s, with the crossover within 0.14% and the settled error within 0.03 ps, but the spread of the detector error over the last 20 cycles rose from 0.75 to 1.38 ps. The lock figure allows 2 ps of spread, so the settling run stays at 2 ps.
