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

Trim on upnode
--------------

A trim capacitor of 0.4 fF on upnode now balances part of the charge that the two nodes share with vctrl. Its size was chosen for the smallest edge charge over the six runs rather than for none at ss and 125 °C, because the share of the two swings moves with VDD. The figures below are the edge charge of the nominal edge deck of ``bench/pump_mismatch.py``, written by its own function and run with ngspice outside the bench, at code 43 and 0.39 V (schematic).

.. list-table::
   :header-rows: 1

   * - run
     - no trim (fC)
     - 0.3 fF (fC)
     - 0.4 fF (fC)
     - 0.5 fF (fC)
   * - ss, 125 °C
     - -0.157
     - -0.093
     - -0.072
     - -0.050
   * - tt, 125 °C
     - -0.059
     - +0.005
     - +0.027
     - +0.048
   * - ff, 125 °C
     - +0.057
     - +0.116
     - +0.135
     - +0.155
   * - ss, -40 °C
     - -0.186
     -
     - -0.089
     -
   * - tt, -40 °C
     - -0.146
     -
     - -0.051
     -
   * - ff, -40 °C
     - -0.084
     -
     - +0.002
     -

With 0.4 fF the largest charge of either sign falls from -0.186 fC (ss, -40 °C) to +0.135 fC (ff, 125 °C), +3.4 ps at that run's pump current. ``signoff sim signoff/sislok.toml pump_mismatch --corner ss --at temp=125`` (30 seeds, schematic, with the mended reference of ``doc/notes/ref-amplifier-offset.rst``) gives:

.. list-table::
   :header-rows: 1

   * - figure
     - no trim
     - 0.4 fF
   * - offset_edge_ps_mean
     - -6.80
     - -3.16
   * - offset_edge_ps_sigma
     - 2.00
     - 1.94
   * - offset_edge_ps_min
     - -10.87 (seed 25)
     - -7.05 (seed 25)
   * - offset_edge_ps_max
     - -2.33
     - +1.29

The pump bench's leakage is unchanged, 20.4 nA at ss and 125 °C. Taken by hand the way the ramp bench takes them, the worst seed with the pump's leakage over the model's 0.23 ns edge window removed (-7.25 ps at 23.7 µA) and the 23.5 nA of leakage that the model bench sums at ss and 125 °C given its sign, this comes to 43.3 nA, 15.9 ps at 10.9 µA.

``signoff sim signoff/sislok.toml ramp --corner ss`` (model, blocks from schematic) then gave 45.0 nA, 16.5 ps at 10.9 µA, against the 49 nA of the ramp's split (static_current_t125_na), with seed 13 worst and a pump offset of -6.79 ps at 125 °C and -6.07 ps at -40 °C in the model. Its peak error is 17.2 ps (row ramp_phase_error, 30 ps), of which 3.4 ps is tracking, and its other rows are met at ss. The bench took 501.5 s of CPU.

In the pump bench's locked-like run the offset is -3.63 and -0.45 ps at ss, -1.64 and +2.95 ps at tt and -0.03 and +5.39 ps at ff, at -40 and 125 °C, against -7.74 and -4.00, -4.77 and +0.16, and -1.96 and +3.46 ps without the trim. The ripple at 250 MHz is 0.004 to 0.078 mV against 0.023 to 0.091 mV.

Longer up switch, tried and not kept
------------------------------------

The up switch leaks 35.6 nA and the down switch -15.2 nA at ss and 125 °C with both open, so the pump's net 20.4 nA is the up switch's excess. At 24 nm and 30 nm, with its dummy and the replica's up switch at the same length, the up switch leaked 28.8 and 22.7 nA, and the net fell to 13.6 and 7.5 nA. At 30 nm the up current at code 63 and VDD - 0.2 V fell from 32.09 to 31.31 µA, and the 30 seeds' edge offset went to a mean of -10.82 ps and a worst of -15.07 ps (seed 25), because the longer switch turns on more slowly within the 72 ps reset pulse. That costs more than the leakage saves. Switch widths of 6 to 10 fins traded the two the same way on the nominal edge deck, for instance 10 fins up, 8 down gave -0.087 fC and 29.3 nA, and 8 up, 6 down -0.100 fC and 24.2 nA, so the switches keep their sizes.
