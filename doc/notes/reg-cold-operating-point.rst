Cold-start bench operating point at ff and -40 °C
=================================================

The cold-start bench (``reg_cold``) found no operating point at ff and -40 °C. Gmin stepping, source stepping and the transient operating point all failed, and every node of the reference turned to nan. The ring's kick was on from time zero, so the operating point had to be solved with one ring node pulled low against the stage that drives it. A 1 GΩ shunt on every node did not help.

The bench now finds the operating point with the kick off and holds en low from 40 ps to 3 ns, as the regulator bench does. It then finds its operating point and the ring oscillates at both taps at tt, ss and ff, at -40 and 125 °C (``signoff sim signoff/sislok.toml reg_cold --corner tt,ss,ff --at temp=-40,125``, schematic). At ss and -40 °C the figures are those of the earlier bench within 0.1 mV and 0.1 GHz.
