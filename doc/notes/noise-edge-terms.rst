Buffer, detector and reference terms
====================================

The noise bench now carries a term for the phase buffers, one for the detector and one for the reference, beside the ring, regulator, pump and filter resistor, and adds them to the jitter. The reference clock that drives the detector is an ideal source in this project, so its own phase noise is taken as zero, and the reference term is that of the bias reference cell, sislok_ref.

Edge jitter of a transition
---------------------------

A buffer or detector delays an edge through a chain of nodes, and the device noise that charges each node while it moves shifts its crossing. The bench finds the chain from the waveforms. It starts at the output edge, and for each node takes the input of the node's driving devices that crossed VDD/2 last before the node did, until it reaches an input port of the cell. Series stacks count as part of the node they drive, and so do nets joined to it by an always-on pass gate, whose own noise then stays inside the node.

For each node of the chain the driving devices are copied at five bias points from the time the node is a tenth of its swing from its rail to its crossing, with every other net held at its voltage from the transient. A white current of density W(t) on a node whose charging current at the crossing is I moves the crossing by a variance of ∫ W dt / (2 I²), with I read from the same copies at their operating point. One .noise of the copies' currents, each weighted by the square root of its share of the transition over I, gives the sum over the chain at once. The flicker part, which adds in amplitude rather than in power over a transition, is bounded from the same sum by the longest transition, and over 1 to 125 MHz it adds under 8 fs at any node.

The model integrates the noise over the whole transition with no restoring conductance, and where a latch's two nodes cross within a picosecond of each other the trace counts both in series. Both make the figures an upper estimate.

Terms
-----

============  ========================================  ====================================================
Term          Edge                                      How it reaches the output
============  ========================================  ====================================================
buffer        clk0 rising, xbuf0 at its sampler load    directly, as white jitter once a carrier cycle
buffer        divclk rising, xbufdiv at the divider     as the feedback edge, once a reference cycle, low-passed by the loop
detector      upb and dn, both edges of each pulse      as a charge error of the pump, once a reference cycle, low-passed by the loop
reference     none, .noise of the pump and regulator    the reference's own devices' share of each .noise
============  ========================================  ====================================================

The pump's source switch follows upb and its sink switch follows dn, so the charge goes with the up pulse's width less the down pulse's. Both pulses end on one reset chain, and a transition on both end paths moves the charge only if it also starts a pulse. The reset and its delay chain, five transitions, start neither pulse and are left out, while the feedback side's set transitions, which start the down pulse and also reach the reset, are counted once.

The reference reaches the loop through the pump's master current and through the regulator amplifier's bias. Its share is taken from the .noise runs of the pump and the regulator, which now give their noise by device, as the reference's devices alone. The pump and regulator terms keep the rest, so nothing is counted twice. The two paths share the reference's master device and are added in power, so where they are in phase the term can be up to 12% larger.

Figures
-------

At ss and 125 °C, 4.06 GHz in band 7, on the regulator of commit b4987d1 (the bench run as ``python3 -m bench.noise`` with the header and netlist of signoff sim's run of that commit, schematic), the terms are as below.

===========  ==================  =====================
Term         Edge, rms           Jitter, 1 to 125 MHz
===========  ==================  =====================
buffer       383 fs              0.18 ps
detector     426 fs              0.17 ps
reference                        2.75 ps
===========  ==================  =====================

In the buffer the two input nodes xa and xb give 235 and 287 fs, because they move slowly, over 12 and 18 ps, from the ring's 0.52 V swing, and the stages after them give 37 to 89 fs. In the detector each of the 18 transitions gives 54 to 134 fs. The reference term comes almost wholly through the regulator, 2.73 ps, and 0.36 ps through the pump, found from the regulator and pump terms of the same run before and after the reference's share was split off (61.19 against 61.13 ps, 0.72 against 0.62 ps). The reference's part is over the 1.5 ps that the architecture gives the pump, detector and reference together.
