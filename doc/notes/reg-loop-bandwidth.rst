Regulator bandwidth when hot
============================

The regulator's loop crossed unity at 24, 11 and 52 MHz at 125 °C at tt, ss and ff, against 200 MHz, and at 282 to 771 MHz at -40 °C (reg_loop bench, schematic). The crossover of a loop whose dominant pole sits on vring is about A·β·gm/(2π·C), with A the error amplifier's gain, β = 0.75 the feedback divider's ratio, gm the pass device's transconductance and C the decoupling. Each factor fell from the cold, fast end to the hot, slow end, and at the window top when hot the pass device left saturation as well.

Cause
-----

The operating points below come from .op of the reg_loop bench's linear decks (reference, regulator and the ring's measured conductance, band 0), with the device parameters printed from the models (schematic).

.. list-table::
   :header-rows: 1

   * - point
     - pass device
     - amplifier gain
     - decoupling
   * - ff, -40 °C, centre tap
     - 655 µA, gm 12.9 mS, gds 0.60 mS
     - 14.7
     - 20 pF
   * - ss, 125 °C, centre tap
     - 409 µA, gm 4.47 mS, gds 1.26 mS
     - 7.3
     - 30 pF
   * - ss, 125 °C, window top
     - 471 µA, 79 mV across it, gm 3.50 mS, gds 4.04 mS
     - 3.3
     - 30 pF

At the centre tap A·β·gm fell 5.8 times from ff at -40 °C to ss at 125 °C, and the decoupling, an ideal capacitor that follows the passive spread, rose 1.5 times, so the crossover fell about 8.7 times. The amplifier's bias is VDD·2/7 over the reference resistor, 1.5 times lower at ss than at ff, and its devices lose gm/I and gain output conductance when hot. At the window top the pass device of 240 fins needed a gate at 0.34 V, which put the input device Nin near triode as well (0.14 V across it against 0.17 V of saturation voltage). The loop's gain at low frequency there was under 2.

Design
------

Three changes hold the crossover over process and temperature.

- The decoupling is a gate: an nmos of 140 000 fins at 100 nm with its channel at vss. The model's gate capacitance is 0.162 fF a fin at ss, 125 °C and 0.30 fF at ff, -40 °C (0.52 V, block-level .ac), so the decoupling is largest where the loop is fastest, 23 pF at ss, 125 °C against 43 pF at ff, -40 °C. A single device of 123 000 fins showed a loss of 7.9 mS at 32 GHz at ss, 125 °C, from the model's contact resistance in series with its gate, which the bench would count as load. It is therefore split into 100 devices in parallel, which show 0.08 mS there.
- The pass device has 960 fins, so it carries its 0.3 to 0.8 mA near weak inversion and keeps a gm about 2.5 times its gds with 73 mV across it at the ss window top when hot (7.8 and 3.0 mS).
- The amplifier runs at four times its current, 0.5 mA at tt, 25 °C (430 µA at ss, 125 °C, 640 µA at ff, -40 °C), with inputs of 64 fins, so that its output pole stays above the crossover with the larger gate. Its loads have 192 fins, which keeps the earlier ratio of their current density to the pass device's, so the gate rests near da as before and the amplifier's systematic offset does not change. vring at the window bottom and centre stays within 0.5 mV of the earlier regulator's at every corner and temperature end. At the window top it rises by 6.8, 8.3 and 9.7 mV at ss, tt and ff at 125 °C, where the earlier loop had too little gain to reach its target, and by under 0.5 mV at -40 °C.

The supply current of reference and regulator with a 2.2 kΩ load rose from 1.48 to 1.86 mA at tt, 25 °C. The decoupling's gate leakage is about 0.4 µA at ss, 125 °C.

Attempts
--------

The figures in this table come from .op and .ac decks of the reference and regulator with the ring's conductance, capacitance and current of band 0 measured by the reg_loop bench on the earlier regulator, evaluated with the bench's own port estimate (schematic). The decks were written for this work and are not kept. Crossovers are given at the window bottom, centre and top. The least margin is taken over ss, 125 °C and ff, -40 °C, and from attempt 5 on over ss, -40 °C as well, where the margin turned out least.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - crossover at ss, 125 °C
     - least margin
     - vring at ss, 125 °C against before
   * - 1
     - gate decoupling of 20 pF at ss, 125 °C, one device
     - 149, 60 MHz, and no crossing at the window top
     - 63.0° at ff, -40 °C
     - unchanged
   * - 2
     - the same, split into 100 devices
     - 214, 156, 11 MHz
     - 63.0° at ff, -40 °C
     - unchanged
   * - 3
     - and pass device 720 fins, amplifier at three times its current with 48-fin loads
     - 195, 192, 103 MHz
     - 58.4° at ff, -40 °C
     - +12, +16, +26 mV
   * - 4
     - as 3 with 144-fin loads
     - 301, 309, 257 MHz
     - 61.7° at ff, -40 °C
     - -2.6, -3.0, +3.7 mV
   * - 5
     - as 4 with a pass device of 960 fins
     - 285, 306, 276 MHz
     - 45.8° at ss, -40 °C
     - -0.4, -0.5, +6.8 mV
   * - 6
     - as 5 with the amplifier at four times its current, 192-fin loads and 140 000 fins of decoupling
     - 254, 274, 248 MHz
     - 51.9° at ss, -40 °C
     - -0.4, -0.5, +6.8 mV

In attempt 3 the amplifier's loads stayed at their old current density while the pass device ran at a third of its own, so the gate rested about 80 mV above da and the systematic offset raised vring by up to 26 mV. vring then had only 53 mV across the pass device at the window top, the device was in triode again, and the crossover there stayed at 103 MHz. In attempt 5 the smaller decoupling at ss left too little margin at ss, -40 °C, where the devices are fast for their capacitance. Attempt 6 is kept.

Figures
-------

The kept regulator was run with ``signoff sim signoff/sislok.toml reg_loop --corner C --at temp=T`` at each corner and temperature end, with SISLOK_REG_LOOP_JOBS=1, on the bench's present schedule (schematic). The figures before are those of the CI run of commit 592b49c. The step cross-check gives the least margin from the damping of the running ring's steps and of the linear load's, over the points whose port margin is under 65°.

.. list-table::
   :header-rows: 1

   * - run
     - least margin, before / now
     - least crossover, before / now
     - step cross-check, running ring / linear load
     - CPU
   * - tt, -40 °C
     - 57.6° / 56.8°
     - 473.4 / 593.5 MHz
     - 50.4° / 50.8° over 12 points
     - 124 s
   * - tt, 125 °C
     - 81.1° / 78.0°
     - 24.1 / 257.9 MHz
     - no point under 65°
     - 104 s
   * - ss, -40 °C
     - 62.2° / 51.9°
     - 281.6 / 579.4 MHz
     - 44.3° / 44.9° over 12 points
     - 95 s
   * - ss, 125 °C
     - 83.6° / 76.5°
     - 11.3 / 248.2 MHz
     - no point under 65°
     - 69 s
   * - ff, -40 °C
     - 52.6° / 62.0°
     - 770.6 / 581.4 MHz
     - 56.1° / 56.9° over 12 points
     - 119 s
   * - ff, 125 °C
     - 77.6° / 79.9°
     - 52.4 / 255.5 MHz
     - no point under 65°
     - 97 s

Both rows are met at every run. The least margin is at ss, -40 °C, where the decoupling is smallest for the devices' speed, and the least crossover at ss, 125 °C at the window top. The running ring's damping lies within 0.9° of its linear model's at every run. At ss, -40 °C the two-pole relation reads 44.3° against the port's 51.9°, as it read 0 to 15° under the port's margin on the earlier regulator.

The regulator bench (``signoff sim signoff/sislok.toml reg --corner C --at temp=T``, schematic, ring at band 7) gives these figures. The gain from vctrl is taken between the window ends, and the step is the bench's 10 mV at the centre tap.

.. list-table::
   :header-rows: 1

   * - run
     - vring, window bottom / top
     - gain from vctrl
     - overshoot, settling to 5%
     - supply current
   * - tt, -40 °C
     - 0.4592 / 0.5603 V
     - 0.505
     - 2.7%, 0.99 ns
     - 1797 µA
   * - tt, 125 °C
     - 0.4788 / 0.6229 V
     - 0.721
     - 0.08%, 1.79 ns
     - 2125 µA
   * - ss, -40 °C
     - 0.4567 / 0.5466 V
     - 0.545
     - 2.9%, 1.06 ns
     - 1354 µA
   * - ss, 125 °C
     - 0.4715 / 0.5922 V
     - 0.732
     - 0.08%, 1.92 ns
     - 1585 µA
   * - ff, -40 °C
     - 0.4637 / 0.5746 V
     - 0.472
     - 2.8%, 0.92 ns
     - 2440 µA
   * - ff, 125 °C
     - 0.4876 / 0.6527 V
     - 0.703
     - 0.11%, 1.71 ns
     - 2903 µA

The row regulator_top reads 0.5922 V at ss, 125 °C against 0.585 V before. The gain hot over cold is 1.34 at ss, 1.43 at tt and 1.49 at ff, against 1.26, 1.34 and 1.41 before, because the loop now reaches its target at the window top when hot. The current drawn from vctrl is at most 1.08 nA. The startup bench at ss, -40 °C (``signoff sim signoff/sislok.toml startup --corner ss --at temp=-40``, schematic) gives 68.2 ns against 60.3 ns before and the row's 120 ns.

On the noise bench at ss and 125 °C (``signoff sim signoff/sislok.toml noise --corner ss``, model estimate from schematic sensitivities) the regulator's noise referred to vctrl is 79.1 nV/√Hz against 81.5 nV/√Hz before. The lock point's Kvco rose from 7.09 to 8.46 GHz/V with the hot gain, so the regulator's term rose from 10.01 to 11.83 ps, the reference's from 3.79 to 4.03 ps and the filter resistor's from 1.36 to 1.62 ps, and the jitter is 12.74 ps against 10.94 ps. The ring's term is 1.78 ps. The loop draws 1.28 mW there, and its figure of merit is -216.8 dB against -218.9 dB at 1.08 mW before. The bench took 190 s of CPU.

Bench cost
----------

With this regulator vring settles within about 5 ns of the kick at every run's first step and then drifts by 0.1 mV/ns at most (ff, -40 °C, window top), against 1.5 mV/ns with the earlier regulator. The runs at the window centre and top therefore take their first step at 6 ns, as the run at the window bottom does, instead of 9.5 ns. That cuts the ring's simulated time from 62.5 to 55.5 ns a corner. Run on the same regulator with both schedules at all six runs, the least margin and crossover agreed within 0.02° and 0.1 MHz, every point's margin within 0.13° and its crossover within 0.25%, and the step cross-check within 0.5°. The ring's fitted conductance agreed within 4% except at the window top in band 7 at ff and tt at -40 °C (17% and 8%). That point has the largest misfit of the fit, and there the conductance also moves between schedules that differ only in timing (2.43, 2.51 and 3.01 mS at ff, -40 °C over three). A band settling of 1.0 ns instead of 1.5 ns was run at ff and tt at -40 °C only and is not taken. The six runs took 608 s of CPU in all, against 645 s on the earlier schedule and 775 s for the earlier regulator in CI. The machine ran other simulations beside them, so single runs' CPU does not compare cleanly.

Room at ss and 125 °C
---------------------

With the loop's gain restored at the window top and the amplifier's offset unchanged, vring at ss, 125 °C spans 120.6 mV over the window in the linear-load decks of the attempts, against 113.4 mV before. The ring bench at ss, 125 °C gives a least room of 12.65% against 9.45% before, band 6 reaching 4.506 GHz at the window top, and an in-band tuning of 36.2% against 32.7%. The tuning is still under the plan's 40%.

The ring bench ran at its nine runs with ``signoff sim signoff/sislok.toml ring --corner C --at temp=T`` and SISLOK_RING_JOBS=1 (schematic). The figures before are those of the CI run of commit 592b49c.

.. list-table::
   :header-rows: 1

   * - run
     - least room, before / now
     - least tuning, before / now
     - fastest band at the window top, before / now
     - least overlap, now
     - ring and regulator power at 4.0 GHz, before / now
   * - tt, -40 °C
     - 22.6 / 22.6%
     - 47.5 / 47.4%
     - 6.207 / 6.195 GHz
     - 44.5%
     - 0.97 / 1.22 mW
   * - tt, 25 °C
     - 16.7 / 17.1%
     - 46.9 / 47.0%
     - 6.220 / 6.206 GHz
     - 44.4%
     - 1.03 / 1.30 mW
   * - tt, 125 °C
     - 14.3 / 17.1%
     - 35.9 / 38.7%
     - 5.769 / 5.908 GHz
     - 32.9%
     - 1.17 / 1.45 mW
   * - ss, -40 °C
     - 21.3 / 21.2%
     - 46.4 / 45.7%
     - 5.442 / 5.399 GHz
     - 43.6%
     - 0.69 / 0.88 mW
   * - ss, 25 °C
     - 18.8 / 19.5%
     - 44.1 / 45.3%
     - 5.338 / 5.367 GHz
     - 42.6%
     - 0.74 / 0.93 mW
   * - ss, 125 °C
     - 9.5 / 12.7%
     - 32.7 / 36.2%
     - 4.887 / 5.030 GHz
     - 30.5%
     - 0.87 / 1.04 mW
   * - ff, -40 °C
     - 18.5 / 18.7%
     - 47.7 / 47.5%
     - 6.881 / 6.877 GHz
     - 42.9%
     - 1.41 / 1.76 mW
   * - ff, 25 °C
     - 19.7 / 19.7%
     - 47.4 / 48.0%
     - 6.942 / 6.964 GHz
     - 43.6%
     - 1.50 / 1.87 mW
   * - ff, 125 °C
     - 13.5 / 15.7%
     - 37.9 / 40.2%
     - 6.538 / 6.672 GHz
     - 33.1%
     - 1.69 / 2.10 mW

The band rows and the room are met at every run, the slowest band starting at 2.107 GHz or lower and the fastest reaching 5.030 GHz or higher. The power rises by about a quarter, mostly the amplifier's tail.

The ramp bench at ss and ff (``signoff sim signoff/sislok.toml ramp --corner C`` with SISLOK_RAMP_JOBS=1, schematic and model) keeps its rows met, with more slack at ss.

.. list-table::
   :header-rows: 1

   * - figure
     - ss, before / now
     - ff, before / now
   * - drift at the lock points (ring_drift)
     - -3.8 / -3.12%
     - +3.9 / +3.90%
   * - largest drift slope (ring_drift_slope)
     - 0.0446 / 0.0307 %/°C
     - 0.0435 / 0.0412 %/°C
   * - least gain ratio, 125 over -40 °C
     - 0.734 / 0.783
     - 0.871, now
   * - Kvco/f at the lock points
     - 2.26 to 2.96 per volt, now
     - 1.70 to 2.52 per volt, now
   * - peak phase error of the ramp
     - 20.6 / 19.2 ps
     - 9.1 ps, now
   * - CPU
     - 538 s
     - 552 s

Operating point at ss, -40 °C
-----------------------------

With the reference's buffer stage, the running-ring deck at the window bottom found no operating point at ss and -40 °C with the 100 MΩ shunt (CI run of commit 1970679, singular matrix at the ring's internal nodes), and converged with 200 MΩ or 50 MΩ or with KLU (ngspice on that deck, operating point only). A running-ring deck whose operating point fails is now repeated at 200 MΩ and then 50 MΩ, and the bench prints how many runs needed it (runs_second_shunt). ``signoff sim signoff/sislok.toml reg_loop --corner ss --at temp=-40`` then gave a least margin of 52.07° and a least unity-gain frequency of 582.6 MHz, with three of its four runs at 200 MΩ (schematic).
