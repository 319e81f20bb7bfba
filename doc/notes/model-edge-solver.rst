Edge deck operating point with the mended reference
===================================================

Cause
-----

In the CI run of commit 1970679 the model bench at tt and 125 °C and the ramp bench at tt stopped in the edge deck at 125 °C, the single copy of detector, pump and reference that gives the pump's edge offset without mismatch. ngspice reported a singular matrix at the nodes of the pump's regulated master amplifier (xcp0.nbias, xcp0.ninmaster) through gmin and source stepping and then "Transient op failed, timestep too small". The deck ran with KLU. With the reference before its buffer stage the same deck converged with KLU, and with the mended reference it converged with the default sparse solver, so the failure sits in how KLU handles this operating point rather than in the circuit.

Fix
---

The single-copy edge deck now runs with the default solver, and only the many-copy seed decks, where KLU saves time, keep it. On the edge decks of that CI run at tt, ss and ff at -40 and 125 °C, run again with ngspice, both solvers gave the same charge, reset pulse and delay to five figures wherever both converged. At tt and 125 °C the default solver gives a charge of 5.31e-18 C, a reset pulse of 57.9 ps, and ``signoff sim signoff/sislok.toml model --corner tt --at temp=125`` met every model row (schematic blocks, model loop). With the old reference the two solvers differed by 0.1% on that deck.
