Disabled pump without an operating point at ff and -40 °C
=========================================================

The pump bench at its ff corner (``signoff sim signoff/sislok.toml pump --corner ff --at temp=-40``) stops at the operating point with en low. Gmin and source stepping fail, the transient operating point ends with "timestep too small", every node reads nan, and leak_en_low_na is left empty. The other figures of that run are valid: both switches off leak 0.03 nA, and the locked-like offset is -2.1 ps. The same operating point converges at 125 °C for ff and ss.

With en low the sources are cut off, and upnode, the source drains and the up switch form an island that reaches the rest of the circuit only through off transistors. The replica branch (repsource, replica, repsink) is a second island of the same kind. A shunt of 1 Gohm on every node (rshunt) lets the point converge, but it adds 2 to 3 nA of current into vctrl and ruins the leakage figure, and 10 to 100 Gohm does not converge.

The island at upnode is not the whole cause. The point still fails with every code bit low, with the up switch held on (upnode tied to vctrl), and with both switches held on. It also fails for the pump alone, biased by an ideal 10 µA master current, and there the solver reports no singular matrix before every node turns to nan, which points to a model evaluation that returns nan rather than to a floating node.

The following bench-side remedies were run at ff and -40 °C and none gives a valid figure:

========================================================  ==========================================================
remedy                                                    result
========================================================  ==========================================================
``.nodeset`` on both switch islands, or on the replica     fails as before
``.options pivtol`` down to 1e-24                         fails as before
more Newton, gmin and source steps (itl1, gminsteps)      the en-high points fail too
``optran`` at 1 ns steps for 10 µs                        fails with "timestep too small"
``optran`` at 10 ps steps for 100 ns                      converges to 1060 nA, a capacitive current, not a leakage
DC sweep of en from VDD down, from a converged point      fails at en = 0.415 V
DC sweep of temperature from 125 °C down, en low          converges to -30 °C (-0.016 nA), fails at -31 °C
transient with en falling after a converged point         islands not settled after 40 ns, no DC figure
========================================================  ==========================================================

The transient figure is not usable at any corner. At ff and 125 °C, where the DC point gives 10.4 nA, the holding-source current averaged from 30 to 40 ns after en falls is 20.6 nA, and 40.8 nA from 15 to 20 ns, because the coupling of the en edge leaves the islands beyond the rails (upnode at 0.76 V and dnnode at -31 mV at -40 °C).

The islands now have a defined level while the pump is disabled. Four 1-fin switches on en tie upnode to VDD, dnnode to ground and both ends of the replica's switches to ground, and the en-low point converges at ff and ss, -40 °C. The note on operating points of the detector and pump at -40 °C gives the runs and the figures.
