Ring bench settling after vctrl steps and band switches
=======================================================

The ring bench steps vctrl through the five window points in one transient and switches the eight bands under each point. Runs of that transient with long holds (schematic, ring, regulator, reference and twelve buffers with their loads) showed that the earlier schedule, which waited 1.5 ns after a vctrl step and 0.25 ns after a band switch, read some points low at ss and 125 °C.

Regulator after a vctrl step
----------------------------

After a vctrl step the regulator brings vring to its new value with a time constant of about 0.35 ns at tt and 25 °C and about 0.95 ns at ss and 125 °C. At ff and -40 °C the frequency is within 0.05% of its final value 1.2 ns after a step. The ring frequency changes by about 0.5% for each millivolt of vring, and one window step moves vring by 12 to 31 mV. At ss and 125 °C the frequency read 1.5 ns after a step was still 0.3 to 1% low, and 2.5 ns after the step 0.1 to 0.25% low. A reference sweep with 5 ns after every vctrl step and 0.8 ns after every band switch (ss, 125 °C) showed that the earlier schedule read band 7 at the window top 1.02% low (3.4323 GHz against 3.4675 GHz), at 0.380 V 0.54% low, and band 0 at 0.418 V 0.44% low. Every other point of that sweep agreed within 0.2%.

The ring draws nearly the same current in every band, because a band with more capacitance runs slower (61.8 µA in band 7 against 61.5 µA in band 0 at the window bottom, ss, 125 °C). vring therefore follows the same path after a step whichever band is selected, to within 0.01 mV. The bench saves vring, takes its mean over each held segment, and moves every frequency along its own band's f(vring) to the vring of the last segment of the same vctrl step. The slope of ln f against vring is taken from the band's own points at the five vctrl steps, and a band held at one vctrl alone takes the mean slope of the other bands at that step. What is left is the regulator's settling at the end of the step, which is the same for all bands of the step. Every step is therefore followed by its bands and, where they take less, a wait until 3 ns have passed since the step.

Band switches
-------------

Each band switch was held for 1.5 ns and the frequency read over 0.3 ns windows at increasing delays (window bottom, tt 25 °C and ss 125 °C). A switch that closes connects its capacitor and settles in 0.1 ns for bit 0, 0.15 ns for bit 1 and 0.3 ns for bit 2 at ss. A switch that opens leaves its capacitor's bottom plate floating, and the frequency settles within about 0.15% after 0.4 ns at ss (0.3 ns at tt). The first faster schedule waited 0.25 ns after a switch from band 0 to band 5, which opens bits 0 and 2, and read band 5 2.7% low at ss and 125 °C.

The bench now waits 0.1 ns for each bit up to the highest one that closes, and 0.4 ns after any switch that opens. The bands under one vctrl go in the order 7, 6, 4, 5, 1, 0, 3, 2, which opens a switch only twice (4 to 5 and 0 to 3). The switch to band 7 at the next vctrl step falls inside the wait after the step.

Result
------

The figures below come from the nine runs of the changed bench (schematic). Its sweep at ss and 125 °C agrees with the reference sweep within 0.28% at every point, and with the earlier schedule within 1.31%, at band 7 and the window top, where the earlier schedule read 1.02% low. Its sweep at tt and 25 °C agrees with the earlier schedule within 0.14%. The 125 °C transients of the runs at ss and -40 °C and at ss and 25 °C, whose steps of four bands wait 3 ns in all, read the bands in use within 0.52% of the reference sweep, lowest at the window top.
