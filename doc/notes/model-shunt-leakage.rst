Leakage moved by the convergence shunt
======================================

With ``rshunt=1e9`` in the deck of operating points, the idle preset leakage
at tt and 125 °C came out 5.76 nA against the preset bench's 2.25 nA, and the
pump's leakage with both switches off 19.3 nA against 22.9 nA.

Cause
-----

The shunt puts 1 GΩ from every node to ground. At 0.4 V that is 0.4 nA on
each node, which is the size of the leakage being measured, and the shunts on
internal nodes move it further.

Fix
---

The decks that measure leakage carry no shunt. The pump's operating points
converge without it, and the preset is measured from a supply ramp. Both then
agree with their own benches to four digits. The offset deck keeps the shunt,
because its figure is a charge of about 1e-16 C per edge, against which 0.4 nA
over the 0.23 ns window is 1e-19 C.
