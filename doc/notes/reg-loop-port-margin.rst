Regulator loop with the ring as its load
========================================

The reg_loop bench measures the phase margin and unity-gain frequency of the regulator's loop with the running ring as its load. It simulates the real reference, regulator and ring cells, at every band at the centre tap (0.571·VDD) and at bands 0 and 7 at both window ends (0.30 V and VDD − 0.20 V). It reaches the regulator through its ports only (vdd, vss, vctrl, ibias_amp, en and vring), so it serves a redesigned regulator unchanged.

The ring as a load
------------------

An oscillator has no meaningful .op or .ac, so the ring's load is measured in transient. For each vctrl one run starts the ring, switches the bands in turn and, at each band, steps a 50 µA current drawn from vring on or off. Averaged over one ring period, the ring's current against vring over the step fits i = i0 + g·v + c·dv/dt to within 0.1 µA rms. The conductance g is 1.0 to 2.8 mS over the runs, and c is under 0.1 pF against the 25 pF decoupling, so the ring loads the regulator as a conductance. At one vctrl g changes by 2% at most from band to band, because the ring draws nearly the same current in every band.

The buffers were first hung on the phases as in the ring bench. With them the transient's operating point failed at ff and −40 °C ("Transient op failed, timestep too small"), also with vctrl at the window bottom, and without them it converged. The buffers are supplied from vdd and add a few percent to each ring node. Two runs at tt and −40 °C, with and without them, on regulator revisions that differed by a 10 pF capacitor on the pivot, put g 2.4% apart at most over the twelve points, so the bench runs the ring unloaded.

The loop seen from the port
---------------------------

The regulator senses vring inside the cell, so no port opens its loop, and a Middlebrook injection or a large-L break would have to go inside the cell. The bench instead runs a .ac of the reference and regulator with the ring's g, c and mean current as the load and 1 A of ac current into vring. The port's admittance Y is the open-loop admittance Yo plus the feedback's transadmittance, so the return ratio is T = (Y − Yo)/Yo. Above about 20 GHz the loop has died and Y is the decoupling's capacitance in parallel with a conductance. Yo is that capacitance with one of two conductances, the ring's g alone or the port's own conductance at 30 GHz, which also holds the pass device's output conductance. The first gives the lower margin and the second the lower crossover, and the bench prints each figure from its less favourable end.

The estimate was compared with a break at the amplifier's feedback input. On a copy of the cell, the gate of Nfb was moved to a new net fed from fb through 1 kH and from an ac source through 1 F, with T = −v(fb)/v(fbamp). The copy and its decks were made for this note by a script beside these runs and are not part of the bench.

Cross-check on the running ring
-------------------------------

The same 50 µA steps, on the running ring and on the linear load, are each fitted to one pole pair with a drift. The pair's damping gives a margin through the two-pole loop's relation PM = atan(2ζ / √(√(1 + 4ζ⁴) − 2ζ²)). The difference between the two fits shows how far the running ring departs from its linear model. The fit needs a response that rings, so it is made only at points whose port margin is under 65°.

After the ring starts, and more after vctrl leaves the window bottom where the operating point is found, vring drifts for several nanoseconds. With the regulator of this note the drift was 1.5 mV/ns at 6 ns at ff, −40 °C and the window top, of the order of the step's response, so the first step came at 6 ns in the run at the window bottom and at 9.5 ns in the others. With the regulator of ``reg-loop-bandwidth.rst`` vring settles within about 5 ns of the kick and then drifts by 0.1 mV/ns at most at ff, −40 °C (0.02 mV/ns at ss), so every run now takes its first step at 6 ns (``reg-loop-bandwidth.rst``, bench cost).

Against a break inside the cell
-------------------------------

.. list-table::
   :header-rows: 1

   * - run
     - point, band 0
     - margin, break / port
     - crossover, break / port
   * - tt, −40 °C
     - centre, low, high
     - 59.7 / 60.0, 57.1 / 57.5, 65.9 / 66.1°
     - 550 / 551, 545 / 546, 501 / 500 MHz
   * - tt, 125 °C
     - centre, low, high
     - 86.5 / 84.9, 80.9 / 81.4, 121.7 / 94.2°
     - 193 / 183, 232 / 225, 64 / 37 MHz
   * - ss, −40 °C
     - centre, low, high
     - 65.7 / 66.3, 61.7 / 62.3, 73.8 / 74.1°
     - 363 / 361, 375 / 374, 303 / 298 MHz
   * - ss, 125 °C
     - centre, low, high
     - 89.6 / 87.4, 83.6 / 84.0, 123.9 / 94.5°
     - 116 / 108, 147 / 141, 39 / 19 MHz
   * - ff, −40 °C
     - centre, low, high
     - 53.6 / 53.6, 52.3 / 52.3, 58.0 / 57.9°
     - 832 / 839, 804 / 810, 799 / 805 MHz
   * - ff, 125 °C
     - centre, low, high
     - 82.5 / 81.3, 77.2 / 77.7, 118.9 / 93.4°
     - 327 / 316, 376 / 369, 110 / 74 MHz

Where the pass device is saturated, the port's margin lies within −2.2° and +0.6° of the break's and its crossover within −7% and +0.9%. At the window top when hot the pass device has left saturation, and the break's loop gain at low frequency is only 1.7 to 1.9. There the margin, which counts the device's own output conductance as loop, reads 25 to 30° low, and the crossover, which counts all of the port's conductance at 30 GHz as open loop, reads 32 to 51% low. The break was run at bands 0 and 7 only (band 7 agrees with band 0 within 0.1°). On the port, all eight bands at one control voltage lie within 0.07° and 0.3% of each other.

Figures
-------

The figures come from ``signoff sim signoff/sislok.toml reg_loop --corner C --at temp=-40,125 -j 1`` at tt, ss and ff, with SISLOK_REG_LOOP_JOBS=1 so that one ngspice ran at a time (schematic). The cross-check columns give the least over the points that ring. The regulator is the one before its pass device, amplifier and decoupling were resized for the window top when hot. The figures of the present regulator are in ``reg-loop-bandwidth.rst``.

.. list-table::
   :header-rows: 1

   * - run
     - least margin
     - least crossover
     - crossover at the centre tap
     - step cross-check, running ring / linear load
     - CPU
   * - tt, −40 °C
     - 57.4°, window bottom
     - 500 MHz, window top
     - 551 MHz
     - 49.6° / 51.1° over 10 points
     - 120 s
   * - tt, 125 °C
     - 81.4°, window bottom
     - 37 MHz, window top
     - 183 MHz
     - no point under 65°
     - 103 s
   * - ss, −40 °C
     - 62.3°, window bottom
     - 298 MHz, window top
     - 361 MHz
     - 47.5° / 54.3° over 2 points
     - 118 s
   * - ss, 125 °C
     - 84.0°, window bottom
     - 19 MHz, window top
     - 108 MHz
     - no point under 65°
     - 97 s
   * - ff, −40 °C
     - 52.2°, window bottom
     - 805 MHz, window top
     - 840 MHz
     - 48.9° / 48.3° over 12 points
     - 146 s
   * - ff, 125 °C
     - 77.7°, window bottom
     - 74 MHz, window top
     - 316 MHz
     - no point under 65°
     - 119 s

The margin holds its 45° at every band, control voltage and run, least at ff, −40 °C. On the steps that ring, the running ring's damping gives margins from 1.5° under to 3.7° over its linear model's, except at ss, −40 °C, window bottom, band 0 (47.5° against 54.3°). Steps that add load read about 1° under those that remove it. The two-pole relation reads 0 to 8° under the port's margin, and 15° under at that point at ss.

The unity-gain frequency misses its 200 MHz at 125 °C in every corner. At the window top the pass device leaves saturation, with 81 to 92 mV across it, and the loop's gain at low frequency falls to 1.7 to 1.9 on the break, which gives 19 to 74 MHz on the port and 39 to 110 MHz on the break. At the centre tap the crossover is 108 MHz at ss and 183 MHz at tt (116 and 193 MHz on the break), where the loop's gain at low frequency is 10 to 12 on the break against 94 to 113 at −40 °C.
