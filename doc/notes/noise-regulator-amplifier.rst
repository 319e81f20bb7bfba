Regulator noise over its budget
===============================

The regulator's noise referred to vctrl is over the architecture's 4 nV/√Hz everywhere from 1 to 125 MHz. The figures come from .noise of the reference and regulator in the noise bench, with the ring replaced by its mean current at the lock point (schematic).

.. list-table::
   :header-rows: 1

   * - run
     - lock point
     - at 1 MHz
     - 10 to 125 MHz
   * - tt, 25 °C
     - 4.0 GHz, vctrl 0.384 V, vring 0.512 V, 118 µA
     - 29.2 nV/√Hz
     - 14 to 15 nV/√Hz
   * - ss, 125 °C
     - 3.47 GHz, vctrl 0.465 V, vring 0.541 V, 105 µA
     - 33.8 nV/√Hz
     - 22 to 23 nV/√Hz

Through Kvco and the loop's high-pass these give 2.00 ps at tt and 2.47 ps at ss against the regulator's 2.0 ps share. The split by device below comes from a copy of an earlier tt deck of the bench at the same lock point (vctrl 0.384 V, 118 µA), which writes out the contribution of each device at 1, 10 and 100 MHz. It was run once by hand and is not part of the bench.

At 1 MHz the thermal noise of the attenuator's resistors ratt and rup gives 59% of the noise power at vring and the amplifier's four devices give 37%. From 10 MHz on, the attenuator's capacitors short its resistors and the input pair and the load pair give 92%, each device close to a quarter.

The ring and regulator are kept as they are in this design round, so nothing is changed here. The regulator term of the budget is printed by the noise bench, and the regulator's redesign for noise remains open. Its levers are the amplifier's bias current and input pair area, and the attenuator's resistance against its capacitors.
