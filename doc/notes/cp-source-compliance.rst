Pump source current falls at the top of the window
==================================================

The first pump mirrored the source bias from a PMOS diode carrying 7 uA. A DC sweep of vctrl at typical with code 43 gave a source current of 29.2 uA at 0.30 V and 26.6 uA at 0.50 V, against a sink current of 28.9 uA and 29.8 uA, so up and down differed by 11% at the top of the window.

Two effects added up. The ASAP7 PMOS loses about 7% of its current between 0.4 V and 0.2 V of drain-source voltage at 200 nm length, and longer channels do not improve it. The 4-fin up switch and the code switches also dropped 80 mV at that current, which pushed the sources toward the knee.

The source bias now comes from a replica branch (source, always-on switches, sink) whose middle node a five-transistor amplifier holds at vctrl, so the sources match the sinks at every point of the window. The output switches were doubled to 8 fins and the code switches scaled to half the source fins. The same sweep then gives a mismatch of 2.2% or less from 0.30 V to 0.50 V.
