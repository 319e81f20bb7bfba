Leakage onto the filter at 125 °C
=================================

In lock the pump must cancel every DC current into vctrl and vc1, and at the smallest calibrated code it can do so within the 30 ps of the detector phase-error row only while the total stays below 30 ps / 4 ns times the code-18 pump current. The bound and the currents measured at 0.39 V are:

=========================================  ===============  ===============
figure                                     ff, 125 °C       ss, 125 °C
=========================================  ===============  ===============
pump current at code 18 (up / down)        18.01 / 17.94 µA  9.99 / 9.93 µA
leakage bound for 30 ps at code 18          135 nA           75 nA
pump leakage, both switches off             26.1 nA          20.4 nA
pump leakage, en low                        10.4 nA          9.6 nA
attenuator current into vctrl               4.6 nA           2.4 nA
preset leakage into vctrl, pre_en low       38.9 nA          77.4 nA
preset leakage into vc1, pre_en low         38.9 nA          77.4 nA
sum of pump, attenuator and preset          108.5 nA         177.6 nA
static phase error at code 18               24 ps            71 ps
=========================================  ===============  ===============

The pump figures come from the pump bench (``signoff sim signoff/sislok.toml pump --corner ff --at temp=125``, and the same at ``--corner ss``), the preset figures from the preset bench at the same corners, and the attenuator current from its resistors with res_scale applied. A DC run of the pump alone showed that its leakage, the attenuator current and the preset leakage all flow into the filter, so they add. At -40 °C and ff the pump leaks 0.03 nA, so leakage measured cold says nothing about the hot corners.

The idle preset dominates. Its transmission gates onto vctrl and vc1 (6 × 48 fins on each node) stay connected to the floating ladder taps while pre_en is low, and at ss and 125 °C they alone pass twice the bound. The fix belongs in the preset: the idle taps must be held at the output voltage (for example by a unity-gain follower of vctrl on a T-switch middle node), or the gates made much narrower with the preset source impedance recovered elsewhere. The pump's own 26 nA is about a fifth of the bound at ff and needs no change.
