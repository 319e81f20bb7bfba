Ring bench operating point at ff and -40 °C
===========================================

At ff and -40 °C the drift run (eight bands at Vmid) stopped at its operating point with "Transient op failed" and vdd reported as NaN, while the sweep of the same corner, which starts at the window bottom, found its operating point. Gmin stepping, true gmin stepping and source stepping all failed. The same deck found its operating point with vctrl at the window bottom, and did not with a pump-side diode of the charge pump's size or without the node shunt.

Every run now finds its operating point with vctrl at the window bottom and moves vctrl to its first value during the 0.2 ns start-up kick. A run that starts above the bottom waits the vctrl settling time in addition to the start time before its first measurement.
