Regulator compensated for the wrong load
========================================

The first regulator was sized for a ring drawing a few milliamperes, with a pass device of 1200 fins, 2 pF on vring and the dominant pole at the pass device gate. Loaded by the ring itself at band 7 and tt, vring drew only 90 to 180 µA, and a 5 mV vctrl step overshot by about 30% before settling in 3 ns. An open-loop AC run with a 3 kΩ stand-in gave a phase margin near 40°, falling further as the load got lighter, because the output pole moved down through the crossover.

The output pole is now the dominant one. vring carries 25 pF, the pass device has 240 fins, an NMOS sink of 200 µA from the reference current keeps the pass transconductance up at light load, and the amplifier runs at 160 µA with short loads so that the gate pole stays above the crossover.
