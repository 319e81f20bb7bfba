Time step of the logic bench
============================

The logic bench runs every case from reset to its outcome through the behavioural loop model, with the logic on Icarus through d_cosim, and must stay within the architecture's three minutes of CPU together with the reset test. A case that locks simulates about 2.5 µs.

What failed
-----------

With one maximum step over the whole run, a lock case at N = 16 cost 35 s of CPU at 10 ps, 23 s at 20 ps and 12 s at 40 and 80 ps. Above 40 ps the cost hardly falls, because the Newton iterations a time point rise as the step grows and the exchange with Icarus takes about half of the CPU. The largest detector phase error over the last 60 cycles before the lock flag, taken from the oscillator's own phase, was 3.5 ps at 10 ps, 25.7 ps at 30 ps, 24.5 ps at 40 ps and 69.9 ps at 80 ps (model, the bench's nominal table, N = 16, 25 °C). The bridge posts the divided edge at the first time point after the oscillator crossing, so the loop locks that late edge onto the reference and the oscillator leads by up to one step. At 80 ps every lock would count as a lock of a loop that is not locked against the 30 ps of the specification's lock-time definition, and at 30 to 40 ps the step alone takes most of those 30 ps.

Fix
---

The maximum step is 80 ps, which keeps a time point in every half period of the fastest ring that calibration counts (about 5 GHz), so every div2 edge is seen. From 360 cycles after the start of a case, 35 or more cycles before the pump is released, a source in the bench adds time points at the oscillator edge that clocks each divided edge and 50 ps either side, once a reference cycle. The phase error is taken from the model's oscillator phase, which the deck's excess-phase node holds, at whole cycles, and not from the sampled waveform.

Each case's ngspice is kept on one core. The logic runs in a thread of ngspice that takes turns with the simulator at every time point, and when the two threads were free to move between cores the hand-overs took about a third of the CPU. The same lock case took 12.7 to 13.6 s of CPU free and 8.9 to 9.4 s on one core (two runs each, 8.2 to 8.7 s user and 4.5 to 4.9 s system against 6.6 to 7.0 s user and 2.3 to 2.4 s system).

Results
-------

``python3 -m bench.logic --step-check`` runs two cases at 80 ps and at 8 ps (model, nominal blocks, 25 °C).

.. list-table::
   :header-rows: 1

   * - case
     - step
     - outcome
     - cycles
     - band
     - code
     - phase error at the lock flag
     - CPU
   * - middle_n16
     - 80 ps
     - lock
     - 623
     - 7
     - 32
     - 2.8 ps
     - 9.7 s
   * - middle_n16
     - 8 ps
     - lock
     - 623
     - 7
     - 32
     - 0.7 ps
     - 34.5 s
   * - held_0p3pct_low
     - 80 ps
     - lock_fail
     - 688
     - 7
     - 32
     - no lock
     - 10.5 s
   * - held_0p3pct_low
     - 8 ps
     - lock_fail
     - 688
     - 7
     - 32
     - no lock
     - 38.9 s

Band, code and the cycle of the outcome agree, so the lock detector counted the same at both steps. In the whole bench (``signoff sim signoff/sislok.toml logic``, one case at a time, with the machine shared) the detector phase error at every lock flag is 1.6 to 3.1 ps, and the bench took 167.2 s of CPU with the reset test, against the architecture's 180 s. Before each case was kept on one core, the same bench took 170.6 to 183.2 s over three runs.
