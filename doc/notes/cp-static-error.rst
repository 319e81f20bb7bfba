Pump offset and leakage at ss and 125 °C
========================================

The ramp's split allows 49 nA of pump offset and leakage onto vctrl and vc1 at ss and 125 °C, taken at the smallest calibrated pump current of 10.9 µA. The ramp bench gave 56.5 nA for the first pump: a worst-seed offset of -12.1 ps (33 nA) and 23.5 nA of leakage, of which the pump's own is 20.4 nA with both switches open.

Where the offset comes from
---------------------------

``signoff sim signoff/sislok.toml pump_mismatch --corner ss --at temp=125`` gives the edge offset of each of the 30 seeds. Its mean is -7.05 ps for the first pump and -6.81 ps for the present one, with a spread of 1.66 and 1.97 ps, so the offset is mostly systematic. Between pulses the sinks pull dnnode to ground and the sources pull upnode toward VDD. When the switches close, both nodes share their charge with vctrl, and dnnode swings further. On the nominal edge deck at ss and 125 °C, with the pump as it stood during this change, 0.5 fF more on upnode moved the edge charge from -0.166 to -0.078 fC, and 0.5 fF more on dnnode moved it to -0.317 fC. A fixed capacitor that cancels the charge at ss (0.9 fF on upnode, -0.2 ps) overshoots to +4.2 ps at tt and +8.8 ps at ff, both at 125 °C, so it was not kept.

The present pump leaves the figures nearly as they were, 20.4 nA of leakage and a worst edge offset of -10.8 ps (seed 25). Taken by hand the way the ramp bench takes them, with the leakage over the edge window removed in either sign, this comes to 51 to 57 nA, still over 49 nA. The ramp bench itself was not run on this pump.

Current steering, tried and not kept
------------------------------------

A pump that steers each open switch's current into a node held at vctrl by a small buffer was built and run. Both dump switches close together in lock, so the source current flows straight into the sinks and the buffer carries only their mismatch. The output nodes then stay within a switch drop of vctrl, and the open switches see almost no voltage.

.. list-table::
   :header-rows: 1

   * - figure, pump bench (schematic)
     - present pump
     - with current steering
   * - leak_off_na, ss, 125 °C
     - 20.4
     - 0.041
   * - leak_off_na, tt, 125 °C
     - 22.9
     - 0.013
   * - leak_off_na, ff, 125 °C
     - 26.1
     - 0.0019
   * - edge charge on the nominal edge deck, ss, 125 °C
     - -0.166 fC
     - -0.141 to -0.257 fC, by layout of the dump nodes
   * - ripple_mv at 250 MHz, ff, 125 °C
     - 0.021
     - 0.148

The leakage all but vanishes, which alone would bring the static current to about 32 nA. The systematic offset did not fall, because the dump switches inject charge of their own, and the ripple at the reference frequency rose. Eleven variants of the dump nodes, the dump switches and the disabled pump's ties were run. Nine found no operating point at ss and -40 °C, with the pump disabled or in the bench's locked-like run. The other two were not taken through the pump bench, and their edge charge is -0.246 and -0.257 fC. The cell therefore keeps its plain switches.
