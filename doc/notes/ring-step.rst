Ring bench time step
====================

The first ring bench, at tt with the regulator, reference, twelve phase buffers and their sampler loads, stopped with "timestep too small" a few hundred picoseconds after the ring started, at a 5 ps maximum step. It ran at 2 ps. The 1 GOhm node shunt (rshunt) that later let the closed-loop deck run at 5 ps did not help the ring bench.

At 5 ps with the shunt, the run at tt, 25 °C stopped between 0.4 and 1.1 ns under trap, trap with damping and gear alike, and with the kick, the supply sense source or the sampler loads changed. The node named in the log (ibias_cp, ibias_amp) was static and no guide. Without the four buffers that drive only wire (the divider buffer and the three dummies), band 0 ran to the end at 5 ps. With the divider buffer alone left on wire it stopped at 7.8 ns, and with 1 fF on all four outputs it ran to the end. These outputs carry 0.15 fF and switch in well under a picosecond.

The bench now loads the divider buffer output with the clock gates of the divide-by-2 and the retimer, and hangs the same load on the three dummy outputs. Band 7 then still stopped at 5 ps, at 7.3 ns, in the middle of an edge of the internal node xd of a phase buffer (0.39 V in the last step). That node is the output of the dummy first driver and also carries only wire. With xd loaded like x1 in a private copy of the buffer, the whole sweep ran at 5 ps. That change belongs to the buffer and is not made here.

The bench runs at a 3 ps maximum step. Against the same sweep at 2 ps every frequency is within 0.08%, and the run takes 19% less CPU.

=============================  ========  ============================  =====
Sweep of 40 points, tt, 25 °C  Max step  Largest frequency difference  CPU
=============================  ========  ============================  =====
Bench loads (reference)        2 ps      none                          312 s
Bench loads                    3 ps      0.073%                        252 s
Bench loads, buffer xd loaded  5 ps      0.32%                         151 s
=============================  ========  ============================  =====
