Loop power and figure of merit
==============================

The noise bench prints the loop's figure of merit 10·log10((σ/1 s)²·(P/1 mW)) beside the jitter ("Jitter Analysis and a Benchmarking Figure-of-Merit for Phase-Locked Loops", IEEE TCAS-II, 2009). σ is the bench's jitter from 1 to 125 MHz, and P is the power of the blocks that the bench simulates, measured at the same lock point rather than taken from an estimate.

Each block runs from its own supply branch, a 0 V source in series with its supply pin, and its mean current is multiplied by VDD.

=======================  ==================  =========================================================
Block                    Run                 Current
=======================  ==================  =========================================================
ring and regulator       kick run            mean over the kicks, about 23 ns
phase buffers            kick run            eight clock buffers, the divider's buffer and three dummies, with their loads
reference                kick run            the whole cell, with the currents it sources
detector                 detector run        quiet current, plus one cycle's charge above it at 250 MHz
pump                     detector run        the same, with the pump's master diode and both switches
=======================  ==================  =========================================================

The detector run switches at 0.7 ns a cycle, so its current is taken as the current between edges plus the charge of one whole cycle above it, times the reference frequency. The divider is not simulated by the bench and is not in P. The pump side of the master current in the kick run is a bench device and is left out there, because the pump's own diode carries it in the detector run.

At ss and 125 °C, 4.06 GHz in band 7, on the regulator of commit b4987d1 (the bench run as ``python3 -m bench.noise`` with the header and netlist of signoff sim's run of that commit, schematic), the power is as below.

====================  ==========
Block                 Power
====================  ==========
ring and regulator    0.370 mW
buffers               0.202 mW
reference             0.022 mW
detector              0.002 mW
pump                  0.014 mW
loop                  0.610 mW
====================  ==========

With 61.3 ps this gives -206.4 dB, against the architecture's aim of -232 dB or better. The regulator's term sets the jitter, and at the 5 ps of the jitter row the same power would give -228.2 dB.
