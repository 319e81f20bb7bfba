Preset enable load
==================

Cause
-----

The ladder's NMOS switch (3072 fins) had its gate on the pre_en port, so the logic's enable output saw about 0.2 pF at tt, roughly a thousand times a gate's input. The benches drive pre_en through the bench driver, which hid the load, but the control logic's output in the top was never sized for it.

Fix
---

An 8-fin inverter (Nenabledrivep, Nenabledriven) now takes the internal pre_enb and drives the NMOS switch's gate on its own net, pre_on. The pre_en port carries the 1-fin enable inverter and the three select gates' 1-fin inputs, eight fins in all, which is an ordinary logic load. The PMOS switch is still driven from pre_enb by the 1-fin inverter. Both switches are off while pre_en is low, as before, so the idle leakage is unchanged.

Results
-------

``signoff sim signoff/sislok.toml preset --corner C`` at ss and -40 °C, ff and 125 °C and tt at both ends (schematic) gave the same tap ratio (0.998 to 1.0012) and source impedance (at most 365.5 ohm) as the CI run of commit 592b49c, and the same leakage to the fourth figure. The mid tap settled sooner because pre_en no longer has to charge the switch gate through the bench driver: 26.4 ns against 32.0 ns at ss and -40 °C, 11.6 ns against 14.4 ns at ff and 125 °C, and 18.4 ns against 21.8 ns at tt and -40 °C.

An earlier four-inverter chain onto the switch gates made the model bench's preset deck stop with "timestep too small" at ff and -40 °C (Preset tap span and source impedance over the crossings, Fix). The model bench's preset decks of that CI run were therefore run again with ngspice, with the new cell in place of the old in their cell file, at tt, ss and ff at -40 and 125 °C. All six finished, and every figure (taps, source resistance, leakage) matched that run's to the fourth figure.
