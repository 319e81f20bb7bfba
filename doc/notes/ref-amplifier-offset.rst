Reference current through rref
==============================

The reference forces 2·VDD/7 across rref with a five-transistor amplifier and an NMOS pass device, and the master diode under the pass device carries the current through rref to every mirror. The pump's current per code (rows pump_current_up and pump_current_down, 0.97 to 1.03) rests on that current and on the master's copy to the pump, Ncp.

Causes
------

The first reference delivered 0.972 of VDD·2/7/Rref at ss and -40 °C and 1.035 at ff and 125 °C, a spread of 6.3% over the six pump runs, wider than the rows allow. Three errors added up.

* The amplifier drove the pass gate directly. Its output sat at the pass device's gate voltage, 0.15 V above its diode side at -40 °C and 0.13 V below it at 125 °C, and the unequal drain voltages of the pair and the loads gave a systematic offset of +5.9 to -6.6 mV on 190 to 210 mV.
* The divider's enable switch, 8 fins, dropped about 1 mV in series with 700 kΩ, which put 0.28 to 0.41% more than 2·VDD/7 across rref.
* The master (16 fins, 80 nm) sat 37 to 56 mV below ibias, where the pump's amplifier holds the drain of Ncp, and Ncp gave 1.1% more than the master at -40 °C and 1.7 to 1.8% more at 125 °C.

Changes
-------

The amplifier now drives a PMOS buffer that runs at the loads' current per fin. The buffer feeds a replica stack, a quarter of the pass device over a quarter of the master, whose gate node drives the pass device, so the pass device and the master carry four times the buffer's current. The amplifier's output then sits at its diode side at every corner and temperature, within 0.22 mV referred to its input. The inputs are swapped, vr to the output side and the tap to the diode side, because the buffer inverts. The amplifier's output is a high-impedance node and the replica's gate node a low one, so the loop has one dominant pole, a 200 fF capacitor on the output to ground.

The start-up device, at two fins and 20 nm, carried a few microamperes at 125 °C and took it from the pass device, so the replica and the pass device no longer matched and the buffer ran at 0.69 of the loads' current per fin at ff and 125 °C. At two fins and 80 nm it leaves the amplifier's offset within 0.22 mV at every run.

The amplifier's output is held low while en is low, and the buffer has an enable switch in series instead. When en rises, the buffer starts the loop at once. With the output pulled to VDD while disabled, or with its capacitor tied to VDD, the loop had to be started by the start-up device alone, and at ss and -40 °C the reference bench found 0.065 µA after 300 ns.

The divider's enable switch has 32 fins. The master, Ncp, the turn to the amplifier's bias and the tail are 160 nm long, which brings the master's gate within 13 to 17 mV of ibias.

Operating points
----------------

Several forms of the new reference found no operating point in a deck where the first reference finds one, each with dynamic and true gmin stepping and source stepping failing. Eleven decks were used to check them, all run with ngspice outside their benches: nine of the ring deck that the ramp bench writes (its transient's operating point, run to 0.1 ns, at ss and with its header rewritten for tt and ff, at -40, 25 and 125 °C), the pump bench's operating point with the pump disabled at ss and -40 °C, and the ramp bench's deck of seeds 0 and 13 at ss and -40 °C (seed 13 keeping its threshold offsets on the devices that both forms share). The first reference converges in all eleven. A form was dropped at its first failure, so not every form ran in every deck.

.. list-table::
   :header-rows: 1

   * - form
     - decks without an operating point
   * - pass device of 32 fins, start-up device one fin at 200 nm
     - pump, disabled (the buffer had 75 mV across it at ss and -40 °C)
   * - pass device of 64 fins, start-up device one fin at 200 nm
     - ring at ss and 25 °C
   * - as above, 100 MΩ from the amplifier's output to its diode side
     - ring at ff and -40 °C
   * - as above, 1 GΩ
     - pump, disabled
   * - start-up device one fin at 80 nm
     - seeds
   * - start-up device one fin at 80 nm, 10 MΩ
     - ring at tt and ff at -40 °C, seeds
   * - start-up device one fin at 80 nm, 1 GΩ·res_scale
     - ring at ff and -40 °C, pump, disabled
   * - start-up device one fin at 80 nm, 1 GΩ or 1.25 GΩ·res_scale
     - none
   * - start-up device two fins at 80 nm, 1 GΩ·res_scale (kept)
     - none

The outcome turns on small changes, so these decks sit near the edge of what ngspice's operating point finds, and a deck not in this list may still fail with this reference. The resistor sets the amplifier's output while the amplifier has no current. In operation the output sits within a few millivolts of the diode side and the resistor carries under 10 pA. While the reference is disabled it carries about 0.5 nA from the diode side to the output, which is held low.

Results
-------

The first three columns come from a DC deck of the reference and the pump alone, with code 43, vctrl at 0.571·VDD and the up or down switch closed (ngspice, schematic). The pump's figures are from ``signoff sim signoff/sislok.toml pump --corner C --at temp=-40,125`` (schematic). The amplifier's offset is v(vr) - v(vset).

.. list-table::
   :header-rows: 1

   * - run
     - current through rref over VDD·2/7/Rref
     - amplifier offset (mV)
     - ibias into the pump over VDD·2/7/Rref
     - lsb_ratio_up
     - lsb_ratio_dn
   * - tt, -40 °C
     - 0.9999
     - +0.16
     - 1.0037
     - 0.9986
     - 0.9995
   * - tt, 125 °C
     - 1.0012
     - -0.06
     - 1.0065
     - 1.0065
     - 1.0095
   * - ss, -40 °C
     - 0.9996
     - +0.22
     - 1.0033
     - 0.9865
     - 0.9875
   * - ss, 125 °C
     - 1.0004
     - +0.11
     - 1.0054
     - 0.9928
     - 0.9974
   * - ff, -40 °C
     - 1.0001
     - +0.12
     - 1.0039
     - 1.0073
     - 1.0082
   * - ff, 125 °C
     - 1.0019
     - -0.21
     - 1.0073
     - 1.0153
     - 1.0176

Both rows are met at every run, with at least 1.2% to either limit. The first reference gave 0.967 to 1.060 (up) and 0.968 to 1.063 (down) at the same runs.

The loop gain, broken at the buffer's gate in .ac, is 36 to 46 dB at low frequency and crosses unity at 152 MHz (ss, 125 °C) to 914 MHz (ff, -40 °C), with a phase margin of 64° at ff and -40 °C and 71 to 83° elsewhere. The first reference crossed at 0.34 to 2.0 GHz.

The reference bench (``signoff sim signoff/sislok.toml ref --at temp=-40,25,125``, schematic) shows 189.92 to 210.40 mV across rref against 190.00 and 210.00 mV at ss and ff, where the first reference gave 184.64 to 217.37 mV. The current into the bench's diode load reaches 90% of its final value 13.6 to 17.3 ns after the supply starts to rise in 20 ns, against 19.0 to 78.2 ns before. The supply current is 41.9 to 72.7 µA against 39.1 to 72.4 µA before, the buffer and its replica adding a quarter of the master current. Row reference_started is met at all nine runs.

The current into the regulator's bias (ibias_amp) follows the corrected current through rref. From the same DC deck, into the regulator's 4-fin diode, it is 1.020, 1.080, 1.001, 1.060, 1.035 and 1.094 of VDD·2/7/Rref at the six runs in the order of the table, against 1.010, 1.112, 0.981, 1.079, 1.032 and 1.140 before, a change of -4.0% (ff, 125 °C) to +2.0% (ss, -40 °C). Of that, -3.4% and +2.9% are the reference's own correction at those two runs. The pivot's PMOS reference in the regulator is fed from this current, so it moves by the same share.

The noise bench at ss and 125 °C (``signoff sim signoff/sislok.toml noise --corner ss``, model estimate from schematic sensitivities) puts the reference's term at 3.93 ps, against 3.79 ps from the same bench and pump with the first reference. The lock point's gain is 7.52 GHz/V against 7.09, and the regulator's term went from 10.01 to 10.50 ps with its noise referred to vctrl at 81.3 against 81.5 nV/√Hz, so both terms rose with the gain. Per unit of gain the reference's term is 2% lower. The total is 11.44 ps against 10.94 ps. The regulator bench at ss and 125 °C (``signoff sim signoff/sislok.toml reg --corner ss --at temp=125``, schematic) gives a gain from vctrl (beta) of 0.691 against 0.684 with the first reference, and 0.585 V at the window top against 0.585 V (row regulator_top, met).
