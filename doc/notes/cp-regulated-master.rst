Pump current per code at the corners
====================================

The pump's current per code at code 43 and the centre tap was 0.815 of its design value at ss and -40 °C and 1.070 at ff and 125 °C (rows pump_current_up and pump_current_down, 0.97 to 1.03). Two causes lay in the pump and one lies in the reference.

Causes
------

The first pump took the reference's current into a PMOS diode master (ibias) and mirrored 7 µA through an NMOS series switch into the sink diode. At ss and -40 °C that switch, with its gate at 0.665 V and its source at the sink diode's 0.34 V, dropped 0.20 V, so the mirror's drain sat at 0.535 V and the mirror worked with 0.13 V across it, in triode. The pump then passed 0.850 of the current it received.

The replica that sets the sources had one switch in series where every source has two (its code switch and the up switch), so the sources worked with 27 mV less across them than the replica. Up was 1.5% below dn at 125 °C.

The reference's own current, through rref, is 0.972 of its design at ss and -40 °C and 1.035 at ff and 125 °C. Its five-transistor amplifier has a systematic offset of about ±6 mV, because its output (the pass device's gate) sits 0.15 V above the diode side at -40 °C and 0.13 V below it at 125 °C. The reference's output mirror (Ncp, 80 nm) also gives about 3% more current for every 0.1 V on ibias, so the pump's input voltage moves the current it receives.

Changes
-------

The master is no longer a diode. A five-transistor amplifier, biased from en, drives the gates of the master and of the sink mirror so that ibias sits at nbias, the sink diode's gate. The master and its mirror then work at the same drain voltage at every corner, and the series switch is gone (pmaster is pulled to VDD while disabled). A 10 MΩ resistor from ibias to pmaster makes the master a diode while the amplifier has no current. Without it the operating point of mismatch seed 9 at ss and 125 °C settled with the pump off (50 nA out of both sides), because with ibias and nbias both low the amplifier's inputs are cut off and its output rises. The resistor takes 0.02% of the master current.

The replica branch now carries a copy of the code switches on each side (5 fins, 1.4 µA per fin like the code switches at code 43).

Results
-------

``signoff sim signoff/sislok.toml pump --corner C --at temp=-40,125`` (schematic) gave:

.. list-table::
   :header-rows: 1

   * - run
     - lsb_ratio_up before
     - lsb_ratio_up now
     - lsb_ratio_dn now
     - reference current through rref
     - pump output over its input
   * - tt, -40 °C
     - 0.959
     - 0.989
     - 0.990
     - 0.984
     - 0.995
   * - tt, 125 °C
     - 1.027
     - 1.038
     - 1.042
     - 1.022
     - 0.998
   * - ss, -40 °C
     - 0.815
     - 0.967
     - 0.968
     - 0.972
     - 0.984
   * - ss, 125 °C
     - 0.969
     - 1.012
     - 1.017
     - 1.009
     - 0.986
   * - ff, -40 °C
     - 0.996
     - 1.004
     - 1.005
     - 0.990
     - 1.003
   * - ff, 125 °C
     - 1.070
     - 1.060
     - 1.063
     - 1.035
     - 1.006

The last two columns come from a DC deck of the reference and the pump alone at the same points (ngspice, code 43, vctrl at 0.571·VDD, up switch closed, schematic). The pump's output over its input, up or down, now stays within -1.6% and +0.8%. The rows are met at tt and -40 °C, ss and 125 °C and ff and -40 °C. At tt and 125 °C and at ff and 125 °C the reference alone is 2.2% and 3.5% high, and its mirror adds about 1.8% because ibias now sits 50 mV above the reference's master, so those rows stay open. At ss and -40 °C the sink diode works at 0.35 V against 0.29 V on the sinks and takes 1.6% off. The spread of the reference's current over the six runs is 6.3% by itself, wider than the rows' 6%, so no pump gain meets both rows everywhere without a change to the reference. On a copy of the reference with its amplifier loads at 200 nm in place of 40 nm the current through rref ran from 0.958 at ss and -40 °C to 1.017 at ff and 125 °C, still a spread of 5.9%, so longer loads alone do not close the rows.

The reference has since been mended (``doc/notes/ref-amplifier-offset.rst``). Its current through rref is now within 0.2% of its design value at the six runs and ibias within 0.8%, and the pump bench gives 0.9865 to 1.0153 (up) and 0.9875 to 1.0176 (down), so both rows are met with the pump's mirrors as they were.

Operating points
----------------

The bench's DC sweep now starts from an enabled pump and ends at code 60, and the disabled case gets an ``op`` of its own after the sweep. At ss and -40 °C the sweep found no point while the pump's en passed through intermediate levels, and it needs ``.options itl2=500``. The locked-like run starts with the static pump enabled again, because with it disabled the first time step failed at ss and -40 °C. The pump deck that the model bench writes finds every operating point at tt, ss and ff, -40 and 125 °C with this pump, and its 31-copy mismatch deck runs at ss at both ends. Both were written by the model bench's own functions and run with ngspice outside it, and the model bench itself was not run.

The bench costs more. At ss and -40 °C its deck took 54 s of ngspice time against 31 s for the first pump, both run on the same loaded machine, and signoff sim took 60 to 75 s of CPU a corner for both temperature ends. The DC sweep takes twice as long as before, and the disabled case's own operating point adds about 5 s.
