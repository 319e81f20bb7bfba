Noise of the regulator's mapping stage
======================================

The second regulator's mapping stage first ran its branches at one to four microamperes, with resistors of 60 to 250 kΩ. Its noise referred to vctrl was 373 nV/√Hz at ss and 125 °C, against the 6 nV/√Hz of the architecture's regulator budget, and its jitter term was 61 ps against 1.5 ps (noise bench at the 4.0 GHz lock point). Every device of the stage gave a few percent of the noise power at 30 MHz: the input pair with its tails and mirrors 37%, the translinear cell 23%, the output mirror and load 15%, the PTAT cell 9%, the error amplifier and its feedback 5%, the pivot and its divider 5% and the bias 2%.

Figures below, unless a bench is named, come from .noise and .dc of the reference and regulator alone, with the ring replaced by its 201 µA at the CI noise bench's lock point (ss, 125 °C, vctrl 0.355 V) and by 1.5 kΩ for the transfer over the nine corner and temperature runs (schematic). Those decks were written for this work and are not kept.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - result
   * - 1
     - Every device of the mapping stage 30 times wider and its resistors a thirtieth, so that each node keeps its voltage, and the feedback resistors a tenth (5 and 15 kΩ, 1 pF).
     - 85.8 nV/√Hz. The transfer moved by up to 33 mV and the gain's rise from -40 to 125 °C at ss fell from 1.28 to 1.04, because the load's current into the pivot grew thirty times. With an ideal copy of the pivot for the load and the feedback, and decoupling on the bias nodes, the transfer held within 3 mV and the noise was 70.9 nV/√Hz for 0.30 mA more supply current, and 44.2 nV/√Hz at 100 times for 1.0 mA more.
   * - 2
     - Real copies of the pivot for the load at 30 times: a five-transistor follower at 80 µA, and a flipped follower biased by a replica diode.
     - The follower's output resistance is near its 1/gm, about that of the 3.3 kΩ load, and the transfer rose by up to 38 mV. The flipped follower's device sat in triode and its copy was 60 to 160 mV low. Neither was kept.
   * - 3
     - The pivot itself ten times wider at ten times the current (40 fins, 500 µA), with the stage at 30 times, 2 pF on the window-bottom reference and on the PTAT gate, and the constant share of the gain cell's tail 28 fins instead of 30 (see the temperature slope below).
     - 83.5 nV/√Hz at block level. With the constant share at 33 fins the transfer stayed within -2 to +1 mV of the first stage at every run. With the 28 fins kept (see the temperature slope below) the regulator bench gives a gain from vctrl, hot over cold, of 1.26 at ss, 1.34 at tt and 1.41 at ff, against 1.30, 1.38 and 1.45 for the first stage, because the cold gain is higher, and 0.585 V at the ss window top at 125 °C (signoff sim of the reg bench, schematic). This stage is kept.

On the noise bench at ss and 125 °C (``signoff sim signoff/sislok.toml noise --corner ss --at temp=125``, this revision, model estimate from schematic sensitivities) the kept stage gives 81.5 nV/√Hz from the regulator's own devices and a regulator term of 10.01 ps at 4.00 GHz in band 6 (Kvco 7.09 GHz/V), against 373 nV/√Hz and 61.1 ps before. The reference's noise reaches vring through the pmos reference that feeds the pivot and the stage's tails, and its term is 3.79 ps. The total jitter there is 10.94 ps against 5 ps, so the jitter row stays unmet.

A 10 pF capacitor on the pivot was tried with attempt 3 and removed. The pivot then settled over a few nanoseconds after each step of vctrl, and the ring bench, which measures each level 3 ns after its step, read a room of 11.05% at ss and 125 °C where the same stage without it reads 7.66%. The capacitor lowered the noise by under 2%.

Start-up
--------

Attempt 3 first also had 1 pF on the tails' replica and on the pmos reference. The startup bench at ss and -40 °C then took 116.9 ns from the supply ramp to the eighth div2 edge, against 64.2 ns for the first stage and the row's 120 ns. Run again by hand on that deck with one change at a time (schematic), it gave 44.4 ns with no bias capacitor, 60.7 ns without the one on the pmos reference, and 60.3 ns with only those on the window-bottom reference and the PTAT gate. The pmos reference has to slew about 0.3 V on the reference's 10 µA, so 1 pF there cost 56 ns. The two capacitors that stay cost 16 ns and lower the noise from 93.2 to 83.5 nV/√Hz at block level (78.8 with all four).

Feedback capacitor
------------------

The amplifier's feedback divider carried a capacitor across its upper resistor (100 fF with 50 kΩ in the first stage, 1 pF with 5 kΩ after scaling). It put a pole and zero near 32 and 42 MHz into the transfer from vctrl to vring, so that after a step vring first moved by three quarters of its final change and crept up the rest with a time constant of about 5 ns (76% at 3 ns, 92% at 10 ns, block-level step of 20 mV at ss and 125 °C, with the ring replaced by 2.5 kΩ). The ring bench reads each vctrl level about 3 ns after its step, so its curves lagged by a fifth of each step, and the noise bench's kick run, which settles 3 ns from the window bottom, ran 1.6 to 2.7% above the target that the curves gave. The capacitor was removed. vring now reaches 87% of a step at 3 ns and 99.7% at 6 ns, the transfer holds 99% of its 1 MHz gain at 30 MHz, with 19° of phase lag there, and the regulator bench's overshoot is 0.1 to 1.4% with settling to 5% in 0.8 to 4.2 ns at the six corner and temperature ends (1.1 to 2.3% and 4.1 to 5.2 ns with the capacitor). The ring bench at ss and 125 °C then gives 9.16% of room instead of 7.66%, and the noise bench's kick run lands at 4.0024 GHz.

The supply current of the regulator bench (ring at band 7, window centre) rose from 704 to 1427 µA at tt and -40 °C, from 609 to 1270 µA at ss and 125 °C and from 1149 to 2341 µA at ff and 125 °C. Of the increase, 450 µA is the pivot.

Temperature slope at ff
-----------------------

With the constant share at 33 fins, which held the hot gain of the first stage at block level, and the feedback capacitor gone, the CI-equivalent run of the whole configuration gave a drift slope of 0.061 %/°C at ff for 3.0 GHz against the row's 0.05, with the drift at the lock points +2.8 to +5.0%. Before, the ring bench's lag behind each vctrl step had hidden part of the hot rise, because the lag grows with the regulator's gain. The share sets how much faster than absolute temperature the gain cell's tail rises, and ff has more of that rise than the ring needs. The ramp bench at ff and ss (signoff sim of the ramp bench, schematic) gave with 28 fins a slope of 0.0435 %/°C and drift +3.9% at ff, and 0.0446 %/°C, drift -3.8% and a least gain ratio of 0.734 at ss. With 30 fins the ramp bench's ring at ff and -40 °C found no operating point, and at ss it gave 0.0451 %/°C and 0.735. 28 fins is kept.

Floor of this structure
-----------------------

The stage converts the whole control window into a current through a degeneration resistor R and carries that current, plus a bias at least as large, through each device of its pair, mirrors and gain cell. A device in weak inversion at current I adds a noise current of about 2qI, against the resistor's 4kT/R with I = V/R over a window V of 0.165 to 0.235 V, so each such device adds about V/(2kT/q), three to four times the resistor's own noise. With six such devices in the path the stage's noise referred to vctrl is near √(22·4kTR), and 9 nV/√Hz (a jitter term of 1.5 ps at the noise bench's 0.164 ps per nV/√Hz) asks R of under 200 Ω and more than a milliampere a branch. Scaling the present stage cannot reach the budget. A stage that meets it must carry no bias beside its signal current and keep the window out of its devices' currents, for example an operational V-to-I converter whose output device carries only (vctrl − vbottom)/R into a load of triode devices that follow mobility, with the pivot seen only at a gate. That stage was not built.
