Disabled pump without an operating point at ff and -40 °C
=========================================================

The pump bench at its ff corner (``signoff sim signoff/sislok.toml pump --corner ff --at temp=-40``) stops at the operating point with en low. Gmin and source stepping fail, the transient operating point ends with "timestep too small", every node reads nan, and leak_en_low_na is left empty. The other figures of that run are valid: both switches off leak 0.03 nA, and the locked-like offset is -2.1 ps. The same operating point converges at 125 °C for ff and ss.

With en low the sources are cut off, and upnode, the source drains and the up switch form an island that reaches the rest of the circuit only through off transistors. At ff and -40 °C these conduct too little for the solver. Cutting the pump down device by device while the failure stayed left little more than that island (upnode, four source select switches, the up switch and their wire capacitors). A shunt of 1 Gohm on every node (rshunt) lets the point converge, but it adds 2 to 3 nA of current into vctrl and ruins the leakage figure, and 10 to 100 Gohm does not converge.

The fix is not made. Either the en-low figure is measured at a corner where it converges and stated so, or the island is given a defined level while the pump is disabled (for example, upnode pulled to vctrl through a small switch on enb), which will also settle upnode before the first up pulse after enable.
