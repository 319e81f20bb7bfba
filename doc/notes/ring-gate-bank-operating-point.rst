Operating point of the second ring
==================================

The second ring's band bank is made of gate capacitors. In its first form each unit had its drain and source on the ring node and its gate on the band line. The regulator bench then found no operating point at ss and -40 °C, and the ring bench none at tt and -40 °C, at ss and 25 °C and at ff and 25 °C. ngspice reported the internal drain and thermal nodes of the capacitor devices as singular during gmin stepping, as it did for the pump's dummies (Pump operating point at -40 °C).

Three changes were needed, each found on the decks that the ring bench wrote at the failing runs, run again by hand with one change at a time (schematic).

- The units now have their gate on the ring node and their channel on the band line, and each kind of line reaches the units' sources by a one-ohm strap of its own, so that no device has drain and source on one net. The band lines are buffered inside the ring, because they now carry the channel charge of eight units.
- The kick device grew from 12 to 24 fins. With 12 fins the operating point, which is solved with the kick on, failed at tt and -40 °C also with the capacitors removed, and passed with 24 or 32 fins.
- A 100 MΩ resistor pulls the pass device's gate toward its on state (under 5 nA). Without it the ring bench at ff and -40 °C failed with the trouble reported at the reference's output. Shunts of 100 MΩ on the mapping stage's and the PTAT cell's nodes did not help, and one on the gate alone did.

After these, the ring bench still failed at tt and -40 °C and at ff and 25 °C on one revision of the mapping stage, and passed on another, with trouble reported at the reference. The ring bench's shunt on every node was lowered from 1 GΩ to 100 MΩ, which is harmless there because vctrl is a source. All nine runs then found their operating points. The shunt moves the mapping stage's weak-inversion currents by up to about 1%, and the bench's figures moved with it (least room at ss and 125 °C 7.6% against 10.7% with 1 GΩ), so the benches that carry the regulator keep a shunt of one value each, and figures are compared only between runs of one bench.

The loop bench's transistor decks met the same trouble. With 1 GΩ the trims found no operating point at ss, and with 100 MΩ the regulator's weak-inversion branches moved the trimmed vctrl by 5 mV at tt, which turned the ten cycles' small vc1 rise negative. The decks now use 300 MΩ and, where an operating point fails, run again with 200 and then 400 MΩ; at ss one trim failed at 300 MΩ and passed at both others. The phases bench's seeds found no operating point at ff with 1 GΩ and use 100 MΩ (Phases bench seed start).

The regulator bench met it last. With 1 GΩ it found no operating point at tt and -40 °C for its third level (the upper tap), and ngspice named the internal nodes of the bank's pmos units as singular. Its shunt is now 500 MΩ. The six runs (tt, ss and ff at -40 and 125 °C, signoff sim of the reg bench, schematic) then all give their figures, and the row's figure at ss and 125 °C is unchanged at 0.584 V.
