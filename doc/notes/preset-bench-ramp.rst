Preset bench start and tolerance
================================

The preset bench drives one preset onto the loop filter through the mid tap, V1 and V2, and holds three more at each tap with a 10 mV step across it for the source impedance, and three idle ones at the window's centre and ends for the leakage. Its supply ramps from zero with no operating point, under Gear with a 100 ps step ceiling (``doc/notes/preset-bench-step.rst``).

Cause
-----

With the 128-fin switches and ideal 20 ps select edges, ``signoff sim`` stopped with "timestep too small" at the select edge at 50 ns at ss and -40 °C and at ff and -40 °C, so those runs gave no taps. On the ff deck at -40 °C, trap at the same ceiling and Gear at a 20 ps ceiling both ran.

With the wider switches of ``doc/notes/preset-switch-share.rst`` the bench stopped earlier, during the supply ramp (0.1 to 0.4 ns). A deck with one idle preset alone stopped at 83 ps at ff and -40 °C. There the tap node read 0.29 V while VDD was 73 µV, because the sources that hold the idle outputs started at their full value (0.42 V) against an unpowered cell. An operating point at full supply in place of the ramp did not converge (gmin and source stepping failed, with every node at NaN), although each preset of the bench converged alone.

Fix
---

Every held source now ramps from zero with the supply, and the enable and selects reach the cell through the benches' driver (2 and 4 fins) rather than from ideal sources. With that the one-preset deck ran. ngspice on the whole bench's ff deck at -40 °C with the passives at +20% still stopped at 0.43 ns at the default reltol of 1e-3, with itl4 at 40 or 100 and with trap as well. With reltol at 1e-4 the bench ran at all six corner and temperature ends and at the four passive crossings, and again with the wire loads doubled. With the final cell and the default reltol it stopped in three of those ten runs, so the deck keeps 1e-4.

The bench also holds each tap on the filter for 64 ns, the 16 reference cycles that calibration allows before it counts, and reads each tap over the last 5 ns. The 40 ns of the earlier bench left V1 and V2 about 1 and 1.7 mV short of their settled values at ss and 125 °C. The run is 178 ns long and takes 8 to 13 s of CPU at tt, ss and ff (``signoff sim signoff/sislok.toml preset --corner X --at temp=T``, two runs at a time).
