Reference amplifier out of headroom
===================================

The first reference held 2·VDD/7 across Rref to ground through an NMOS follower, with a five-transistor amplifier of PMOS inputs. In the reference testbench at tt the voltage across Rref settled at 161 mV instead of 200 mV. With its inputs at 0.2 V, the amplifier's tail node sat near 0.49 V, so its output could not rise to the 0.45 V and more that the follower gate needed.

Rref now hangs from vdd and the amplifier holds its lower end at 5·VDD/7, so the input pair is NMOS with about 0.2 V across its tail. The NMOS driven by the amplifier feeds the master diode, whose gate serves every mirror. The start-up device sits across that NMOS and its current also flows in Rref, so it adds no error once the loop has taken over.
