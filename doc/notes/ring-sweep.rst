Ring bench sweep order and windows
==================================

The first ring bench ran one transient per band, stepping vctrl through the five points of the window with 0.5 ns of settling and 1 ns of measurement at each. At tt and 25 °C vring was still rising during the measurement at the window top (0.5700, 0.5716 and 0.5724 V at 7.5, 7.75 and 8 ns, against 0.5730 V when settled). The regulator and its 25 pF of decoupling settle with a time constant of about 0.35 ns after a vctrl step, and more slowly near the top of the window. The top frequency of band 7 was read 0.9% low and the gain of band 0 2.8% low.

The bench now holds each vctrl and switches the bands under it, in one transient for all eight bands. A band switch leaves vring where it is, and the frequency settles within 0.25 ns (0.014% from its final value after a switch of all three bits). Only the first band after each vctrl step waits 1.5 ns, which leaves the last step about 0.2% from its final frequency. The band order turns at each step, so a vctrl step never coincides with a switch of the whole bank. The sweep is about as long in simulated time as the eight separate runs were (66 ns against 64 ns at tt), with three times the settling after each vctrl step.

The first run at ss and 125 °C stopped with two clock periods in the window of band 0, which runs near 1.25 GHz there. Periods are now taken between rising edges and between falling edges of each clock, and bands 0 to 2 are held for 1.7 ns instead of 1 ns. A shorter window of 0.75 ns would have moved no frequency at tt by more than 0.014%, but leaves too few periods at the slow corner.
