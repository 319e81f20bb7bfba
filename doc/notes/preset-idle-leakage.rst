Preset leakage onto the filter while idle
=========================================

The preset is idle whenever the loop runs, and any current that its tap gates pass onto vctrl and vc1 must be cancelled by the pump. At code 18 the detector phase-error rows of the specification allow about 75 nA in total at ss and 125 °C, shared with the pump and the attenuator.

Cause
-----

The preset bench at ss and 125 °C (``signoff sim signoff/sislok.toml preset --corner ss --at temp=125``) gave 77.4 nA into vctrl and 77.4 nA into vc1 with both held at 0.39 V, and 38.9 nA each at ff and 125 °C. An operating point of the idle cell at ss and 125 °C showed the cut-off ladder floating at 0.593 V, 72 mV below VDD. The 128-fin PMOS end switch leaks more than the NMOS one, and with no ladder current nothing else holds the taps. The PMOS half of every tap gate then sits only 72 mV above its source and leaks at nearly full strength, so the end switch's excess current flows through the tap gates into the filter.

Measured per fin at 125 °C with Vgs at zero and 0.39 V across the device, nmos_lvt leaks 1.9 nA (ss) and 4.4 nA (ff), and pmos_lvt 4.9 nA (ss) and 8.1 nA (ff). With both terminals inside the control window, both halves of a tap gate have their gates 0.2 V or more beyond their sources and leak two to three decades less.

Fix
---

A weak divider of 177 kΩ and 223 kΩ (scaled by res_scale) from the supplies to the mid tap holds the idle ladder near 0.557 of VDD. Its ratio is that of the mid tap, so it draws no current from the running ladder and the tap voltages, source impedance and settling are unchanged. It draws 1.75 µA at typical. The end switches' leakage lifts the held taps by about 40 mV at ss and 30 mV at ff and 125 °C, which still leaves both halves of every tap gate well off. No transistor was added or resized.

The preset bench now holds the idle outputs at the mid tap and at both window ends (0.30 V and VDD − 0.20 V) and prints the worst current into each output as leak_vctrl_na and leak_vc1_na, and the larger of the two as leak_na. It ramps the supply from zero and skips the operating point, because at ff and -40 °C the bench failed to converge from an operating point with the old cell as well as the new one.

Results
-------

======================  ==========  ===========  ===========  ===========
figure                  tt, 25 °C   ss, 125 °C   ff, 125 °C   ff, -40 °C
======================  ==========  ===========  ===========  ===========
leak_vctrl_na (nA)      0.27        1.64         3.14         0.46
leak_vc1_na (nA)        0.27        1.64         3.14         0.46
v1_v (V)                0.33905     0.31877      0.35616      0.35816
vmid_v (V)              0.38902     0.36384      0.40788      0.41149
v2_v (V)                0.43962     0.40912      0.46032      0.46556
r_source_ohm            373         520          282          265
settle_ns               27.2        33.7         18.4         17.7
======================  ==========  ===========  ===========  ===========

The worst leakage is at the top of the window in every run. At ss and 125 °C the preset now adds 3.3 nA to the filter against 154.8 nA before.

Open points
-----------

At ss and 125 °C the source impedance is 520 Ω, and the taps are 4.4, 6.6 and 9.2 mV below their fractions of VDD (0.479, 0.547 and 0.615 of VDD). The spacing V2 − V1 is then 5% short of its nominal fraction, which enters the gain measurement directly. Both come from the switch resistance, which does not follow res_scale, and were the same before this change.

Later change
------------

The mid tap later moved to 0.571 of VDD, the window's centre. The hold divider moved with it to 172 kΩ and 229 kΩ, and the figures above come from the cell before that move. The datasheet gives the preset bench after it.
