Spur bench static phase
=======================

In lock the feedback edge sits at the static phase, where the pump's net charge a cycle is zero. The spur bench sets that phase on its deck of detector, pump, filter, idle preset and regulator input, driven by reference and feedback clocks through the bench drivers.

First attempt
-------------

The first bench found the phase in one calibration run, with a clearing cycle and then one cycle each with the feedback aligned, 20 ps late and 20 ps early, and a line through the three net charges. The ripple run that followed at that phase (seed 1, ss and 125 °C, code 63, 0.465 V, schematic) still took 40 aC a cycle, 1.4 ps of the pump's current, and its ripple phasor moved by about 20 µV when the phase was corrected.

Cause
-----

Each cycle leaves a tail on vctrl that decays with the filter's time constant of about 3.5 ns, and the pump's charge a cycle settles over a few cycles after a change of phase. The calibration cycles, each at a new phase, were read before they settled. A net charge Q a cycle adds a sawtooth to vctrl whose part at 250 MHz is about 2·Q/T times the impedance on vctrl (about 1 kΩ), so 40 aC a cycle gives about 20 µV against a ripple near 34 µV.

Fix
---

Every run now holds one phase for two cycles and is read on the second. The first run has the feedback aligned, the second cancels its charge with the seed's static current, and each later one takes the phase on the line through the last two runs. Both the net charge and the ripple phasor are linear in the phase near lock, since the extra charge falls within a few picoseconds of the edge, so once the charge left is under 0.5 ps of current the phasor at zero charge is read off the line through the last two runs. At ss and 125 °C this took three runs for each seed and left 0.06 ps.

With seed 1 held at one phase for five cycles, the second cycle's ripple lies 0.45% (near zero charge) to 0.8% (at 40 aC a cycle) under the fifth cycle's.

Drift in the Fourier sum
------------------------

The ripple was first fitted with a mean, a straight line and the 250 MHz pair together. On an ngspice case of 0.3 mV at 250 MHz with a 500 MHz harmonic the fit read 0.285 mV, on a train of 10 ps spikes it read 6.6 µV against 5.0 µV, and on seed 1 it read 30.4 µV where the settled cycles read 33.7 µV, because a fitted line takes in part of every harmonic. The drift is now the line through the two ends of the window, which a periodic wave leaves untouched, and the Fourier sum runs on what is left (tests/test_spur.py).

Time step
---------

The lock decks follow the truncation error of every charge down to 1e-18 C, as the pump bench does. On five cycles of seed 1 at ss and 125 °C the step ceiling moved the last cycle's ripple by at most 0.02 µV.

.. list-table::
   :header-rows: 1

   * - step control
     - time points
     - CPU
     - net charge, fifth cycle
     - ripple, fifth cycle
   * - chgtol 1e-18, 20 ps ceiling
     - 3699
     - 31.4 s
     - 41.2 aC
     - 34.38 µV
   * - chgtol 1e-18, 100 ps ceiling
     - 3000
     - 23.9 s
     - 40.2 aC
     - 34.39 µV
   * - chgtol 1e-18, 250 ps ceiling
     - 2897
     - 27.1 s
     - 40.2 aC
     - 34.38 µV
   * - chgtol 1e-19, 5 ps ceiling
     - 7439
     - 45.7 s
     - 39.8 aC
     - 34.37 µV

The bench takes the 100 ps ceiling. The CPU times were taken beside other runs on a loaded machine.
