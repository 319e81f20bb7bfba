Preset tap span and source impedance over the crossings
========================================================

The preset is a ladder of four resistors between a PMOS switch to VDD and an NMOS switch to ground, with taps at 0.486, 0.571 and 0.629 of VDD, and a transmission gate from each tap onto vctrl and onto vc1. The gain measurement counts at V1 and V2, so the span V2 - V1 must hold its fraction of VDD. The architecture's crossover budget gives it 2% over the crossings, and the plan asks for a source impedance of at most 400 ohm.

Cause
-----

The ladder had 693 ohm of resistors and two 128-fin switches of about 97 ohm together at typical, 14% of the resistors. The resistors follow res_scale and the switches do not, so the span moved with every corner. The preset bench read tap_span_ratio 1.019 at tt and -40 °C, 0.984 at tt and 125 °C and 0.948 at ss and 125 °C, and ngspice on the ss deck at 125 °C with the passives at -20% gave a span 10% short (``doc/notes/preset-switch-resistance.rst``). The source impedance at the mid tap was 515 to 534 ohm at ss.

Part of the figure at ss came from the bench, which held each tap for 40 ns. The filter settles with a time constant of about 9.4 ns at ss and 125 °C, so V1 was read about 1 mV high and V2 about 1.7 mV low, near 3% of the span. The bench now holds each tap for the 16 reference cycles (64 ns) that calibration allows before it counts (``doc/notes/preset-bench-ramp.rst``). On that bench the old cell still reads 0.974 at ss and 125 °C, 0.903 there with the passives at -20% and 1.023 at tt and -40 °C, with 524 ohm at its worst tap at ss and 125 °C (ngspice on the bench's decks with the old cell in place).

With the switches a share s of the resistors at typical, the resistors scaled by a and the switches by b, the span is a(1 + s)/(a + b·s) of its nominal. DC runs of single fins at VDD - 20 mV, one of each kind, gave b from 0.72 (ff, -40 °C) to 1.50 (ss, 125 °C). The worst case is ss at 125 °C with the passives at -20%, where the error is about -0.87·s, so s must be near 1% to leave margin inside 2%.

Fix
---

The switches are now 1536 fins (PMOS, 4.7 ohm) and 3072 fins (NMOS, 1.7 ohm). The NMOS switch has twice the fins because an nmos_lvt fin leaks about half as much as a pmos_lvt fin at 125 °C (1.8 against 4.7 nA at ss, 4.3 against 7.9 nA at ff, Vgs at zero), so the two cut-off switches leak about equally into the idle ladder. The resistors are 210.5, 33.64, 49.30 and 280.2 ohm, with the switch resistance at typical taken out of the end resistors, 580 ohm in all. The idle hold divider is 17.5 and 23.3 kohm (10 kohm at the mid tap, 17 µA) against the remaining difference of the switches' leakage, about 1.6 µA at ss and 125 °C from the figures per fin.

The source impedance is x(1 - x) of the ladder plus the transmission gate. At ss and -40 °C a gate fin pair measures 14.3 kohm at the mid tap, so the gates are 72 fins each half (199 ohm), and the ladder adds 0.245 · 1.2 · 580 = 170 ohm. The bench now steps each tap in turn and prints the worst of the three as r_source_ohm.

The select decode and its drivers are unchanged. A version with a four-inverter chain onto the switch gates and two inverters onto each pair of tap gates ran in the preset bench, but the model bench's preset deck (Gear, 20 ps ceiling, default tolerances) then stopped with "timestep too small" at the 10 ns select edge at ff and -40 °C, and a break-before-make select stopped the same way. ngspice named the first internal node of the cell (xtaps.enable1b) each time, not a node of the switched path. With the old drivers and the new sizes, that deck ran at tt, ss and ff at -40 and 125 °C, at tt and 25 °C and at both passive crossings, and again with the wire loads doubled.

Results
-------

From ``signoff sim signoff/sislok.toml preset --corner tt,ss,ff --at temp=-40,125`` (schematic, two runs at a time). The passive crossings ran with ngspice on the decks that ``signoff sim`` wrote at ss and ff, with res_scale and cap_scale rewritten to 0.8 at ss and 1.2 at ff, because ``signoff sim`` refuses ``--at res_scale`` for this deck. The last column is ``signoff sim ... preset --corner ff --at vdd=0.665 --at temp=125``.

=================  =======  =======  =======  =======  =======  =======  ========  ========  ========  ========  ============
run                tt -40   tt 125   ss -40   ss 125   ff -40   ff 125   ss -40    ss 125    ff -40    ff 125    ff 125
passives           1.0      1.0      1.2      1.2      0.8      0.8      0.8       0.8       1.2       1.2       0.8, 0.665 V
=================  =======  =======  =======  =======  =======  =======  ========  ========  ========  ========  ============
V1 (V)             0.3405   0.3399   0.3233   0.3227   0.3576   0.3571   0.3226    0.3216    0.3580    0.3577    0.3229
V2 (V)             0.4407   0.4398   0.4185   0.4175   0.4628   0.4621   0.4173    0.4158    0.4636    0.4631    0.4178
tap_span_ratio     1.0012   0.9982   1.0003   0.9968   1.0012   0.9985   0.9956    0.9903    1.0044    1.0027    0.9976
r_source_ohm       267.2    265.7    365.5    353.6    196.5    200.1    310.7     301.1     249.1     253.9     220.5
settle_ns          21.8     21.7     32.0     30.3     13.9     14.4     19.4      18.2      25.9      26.5      13.9
leak_na            0.38     3.73     0.21     2.66     0.69     4.99     0.21      2.70      0.69      5.04      4.47
=================  =======  =======  =======  =======  =======  =======  ========  ========  ========  ========  ============

The span stays within 1% of its fraction of VDD in every run, and the source impedance is at most 365.5 ohm (mid tap, ss and -40 °C). The project rows preset_tap_ratio and preset_source_impedance hold these two figures at both temperature ends of every corner.

The fix has costs. The ladder draws 1.2 mA at tt while the preset is on, against 0.89 mA before, and the hold divider draws 17 µA at all times, against 1.75 µA. The idle leakage onto each filter node rose from 1.64 to 2.66 nA at ss and 125 °C and from 3.14 to 4.99 nA at ff and 125 °C, because the gates are wider. pre_en now carries the gate of the 3072-fin switch, about 0.2 pF, so the logic's output must drive it through a buffer.
