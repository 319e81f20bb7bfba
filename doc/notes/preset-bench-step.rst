Preset bench step at the passive crossing
=========================================

The preset bench ran its 130 ns transient with trap and a 10 ps step ceiling, which cost 70 to 88 s of CPU a run. A 50 ps ceiling gave the same figures at tt and 25 °C in 13 s, but stopped with "timestep too small" at the first sel edge (50 ns) at tt and -40 °C. A 20 ps ceiling ran at every corner and both temperature ends, and then stopped the same way at the sel edge at 90 ns at ff and -40 °C with the passives at +20%, one of the specification's crossings.

The sel edges switch the 48-fin tap gates onto the filter while the 128-fin ladder switches are on, and trap rings on that step when the ceiling is long. The bench now uses Gear with the 20 ps ceiling. At ff, -40 °C and passives +20% it gives taps of 0.3599, 0.4258 and 0.4707 V, 328 ohm and 33.5 ns, the same as trap at 10 ps, in 33 s of CPU against 64 s. ``signoff sim signoff/sislok.toml preset --corner tt,ss,ff --at temp=-40,125`` then ran all six points in 202 s of CPU with the same figures as before.

The ceiling is now 100 ps, still with Gear, which takes coarse steps through the slow settling and fine ones at the sel edges. In ``signoff sim`` at ss and 125 °C it gives taps of 0.31894, 0.37285 and 0.40913 V, 515 ohm, 36.6 ns and 1.549 nA, the old deck's figures within 0.01 mV, and it ran at both temperature ends of every corner. Run with ngspice at ff, -40 °C and passives +20% (schematic) it gives the same figures as above. The bench takes 8 to 11 s of CPU at tt, ss and ff against 37 to 42 s for the 20 ps ceiling in runs beside it.
