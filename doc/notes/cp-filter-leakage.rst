Leakage onto the filter at 125 °C
=================================

In lock the pump must cancel every DC current into vctrl and vc1, and at the smallest calibrated code it can do so within the 30 ps of the detector phase-error row only while the total stays below 30 ps / 4 ns times the code-18 pump current. The bound and the currents measured at 0.39 V are:

=========================================  =================  =================
figure                                     ff, 125 °C         ss, 125 °C
=========================================  =================  =================
pump current at code 18 (up / down)        18.01 / 17.94 µA   9.99 / 9.93 µA
leakage bound for 30 ps at code 18         135 nA             75 nA
pump leakage, both switches off            26.1 nA            20.4 nA
pump leakage, en low                       10.4 nA            9.6 nA
attenuator current into vctrl              4.6 nA             2.4 nA
preset leakage into vctrl, pre_en low      38.9 nA            77.4 nA
preset leakage into vc1, pre_en low        38.9 nA            77.4 nA
sum of pump, attenuator and preset         108.5 nA           177.6 nA
static phase error at code 18              24 ps              71 ps
preset leakage into each node, held taps   3.1 nA             1.6 nA
sum with the held taps                     37 nA              26 nA
static phase error at code 18, held taps   8 ps               10.5 ps
=========================================  =================  =================

The pump figures come from the pump bench (``signoff sim signoff/sislok.toml pump --corner ff --at temp=125``, and the same at ``--corner ss``), the preset figures from the preset bench at the same corners, and the attenuator current from its resistors with res_scale applied. A DC run of the pump alone showed that its leakage, the attenuator current and the preset leakage all flow into the filter, so they add. At -40 °C and ff the pump leaks 0.03 nA, so leakage measured cold says nothing about the hot corners.

The idle preset dominated. Its transmission gates onto vctrl and vc1 (6 × 48 fins on each node) stayed connected to ladder taps that floated up toward VDD while pre_en was low, and at ss and 125 °C they alone passed twice the bound. A weak divider now holds the idle ladder near the mid tap (see the note on the preset's idle leakage), and the last three rows of the table come from the preset bench after that change, with the sums taken by arithmetic from the pump and attenuator figures above. No closed-loop run at 125 °C has been made. The pump's own 26 nA is about a fifth of the bound at ff and needs no change.
