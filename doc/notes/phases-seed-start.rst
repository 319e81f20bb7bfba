Phases bench seed start
=======================

With the second regulator the phases bench at ff gave a spacing error of 4.02 ps and a duty error of 8.7%, against 2.5 ps and 3%, and the frequency of every seed moved by up to 17% during its 1.7 ns run. A seed run again without any offset, from the same start, gave 3.09 ps, 7.3% and an 8% drift, so the offsets were not the cause.

Each seed started from the settled state of the run without mismatch, given as initial conditions with ``uic``. Initial conditions reach only the circuit's own nodes, not the kit model's internal ones, whose charges then start at zero. With the first regulator the disturbance died out within the run. The second regulator's mapping stage runs branches of under a microampere, which take far longer, and vring moved by 30 mV during the seed (a run with the regulator's nodes saved showed vring going from 0.506 to 0.478 and back to 0.529 V in 1.7 ns at ff, -40 °C).

Each seed now finds its own operating point at the lock vctrl, with the settled state as node guesses, and is kicked 0.1 ns after it, because its own operating point can be a latched ring (a seed at tt ended with clk5 stopped). A kick inside the operating point made the guesses mislead and failed at tt and ff. The seeds are measured over two whole cycles after 2.0 ns instead of 0.9 ns. The bench's shunt on every node is 100 MΩ, because a seed's operating point failed at ff with 1 GΩ, and vctrl is a source here.

The same seed without offsets then gives 0.07 ps and 0.59%, with no drift, from 2 ns on. The bench at tt, ss and ff is inside both rows (datasheet, phases). A seed costs about 14 s of CPU instead of 5 s, so the bench takes about 440 to 465 s a corner.

This start was replaced by a held ring in each seed's operating point (note "Phases bench seed runs and CPU time").
