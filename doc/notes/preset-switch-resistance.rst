Preset taps pulled together by the ladder switches
==================================================

The first preset ladder of 800 ohm was cut off by 64-fin switches at both ends. A DC run at typical gave taps of 0.485, 0.549 and 0.609 of VDD instead of 0.486, 0.557 and 0.629, and a source impedance of 409 ohm with 40-fin transmission gates.

The switches carried 0.73 mA and together measured about 210 ohm, over twice the allowance in the end resistors, so the tap spacing shrank by a fifth.

The switches were widened to 128 fins, their measured resistance (about 60 ohm for the PMOS and 47 ohm for the NMOS) was taken out of the end resistors, and the gates were widened to 48 fins. The preset bench then gives taps of 0.339, 0.389 and 0.440 V at 0.70 V and 374 ohm. The switch resistance does not follow res_scale, so the tap spacing can move by a few percent over corners. The figures at ss and ff are given in the note Preset leakage onto the filter while idle.

The mid tap later moved to 0.571 of VDD. The inner resistors became 46.4 Ω and 68.0 Ω, and the end resistors and the switches were kept, so the switch resistance is still taken out of the end resistors. The preset bench at tt then gives taps of 0.339, 0.399 and 0.440 V and 370 ohm.

At the specification's crossing of slow devices at 125 °C with the passives at -20%, the switch resistance weighs most against the ladder. The preset bench there (ngspice on the bench's ss deck with res_scale and cap_scale at 0.8) gives taps of 0.471, 0.548 and 0.600 of VDD and 453 ohm, so V2 - V1 is 10% short of its fraction and the source impedance is over the plan's 400 ohm. This is not mended yet. Wider end switches, or end switches whose resistance is a smaller share of the ladder, would shrink both errors.
