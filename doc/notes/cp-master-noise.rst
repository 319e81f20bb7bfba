Reference noise through the pump's master
=========================================

With the third regulator the reference's jitter term at ss and 125 °C was 0.504 ps against the project's 0.5 ps, and under 0.15 ps of it came through the regulator. The rest came through the pump. ``.noise`` of the noise bench's block deck gives the reference's part of the pump's output current as 1.1 pA/√Hz at 1 MHz, 3.1 pA/√Hz at 3 MHz, 6.0 pA/√Hz at 10 MHz and 3.5 pA/√Hz at 30 MHz. It peaks near the loop's crossover because the pump's regulated master, whose amplifier holds ibias at nbias, rings there, and the reference's current noise enters at ibias.

The master's gate capacitor went from 1 pF to 10 pF. The reference's part is then 2.4 pA/√Hz at 10 MHz and 0.6 pA/√Hz at 30 MHz, and the pump's own devices give 6.0 against 6.4 pA/√Hz (same deck). The noise bench at ss gives 0.250 ps for the reference's term with the 100 pF pivot filter of that revision. The pump bench at ss, -40 and 125 °C gives the same current per code as before (0.9865 to 0.9974 of nominal), and pump_pull gives 15.8 to 18.9 µV (signoff sim at ss, schematic). The master's loop is slower by about ten times, which no bench times, because the pump is enabled long before the loop bench and the model's calibration use it.
