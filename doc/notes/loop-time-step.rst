Closed-loop deck stops on a collapsed time step
===============================================

The first closed-loop runs used a 5 ps maximum step, which the budget of 50 steps a ring cycle allows. The free-running preset run stopped with "timestep too small" after 10 to 13 ns, each time blaming a different quiet node (the reference driver, the detector's feedback input). A 4 ps step failed the same way at another vctrl, and the settling run with the behavioural divider failed at 10 ps on the detector's first feedback edge, with the method, charge tolerance and iteration limit changed one at a time to no effect.

The saved node voltages showed the detector's input latch flipping at the failing time. Newton iterations on the BSIM-CMG model do not converge across such a regenerative transition when the predictor lands far from the solution, and cutting the step no longer helps once that happens. Runs from the same deck at 2 ps passed every time.

Every closed-loop run now uses a 2 ps maximum step. The operating point of the whole deck also failed at first, because the dynamic divider nodes float with the clock at rest. A 1 GOhm shunt on every node (rshunt) gives them a DC path. It draws under 1 nA from vctrl, against a pump current of 12 to 42 uA.
