Design review
=============

Before design work began, the plan was read by reviewers who had no part in it, and a second reading of the plan and the specification later added three cases. Each finding below has a failing case, a severity, the fix taken into the plan, and the test or run that covers it. The cases of the second reading were found without simulation, and the last column says what the shortest run showed. Where that test belongs to a part that is not built yet, the finding is listed in ``signoff/pending`` under the key given in the last column, and the status says so.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, status
   * - O1
     - With vring equal to vctrl the ring runs near threshold, where Kvco is 11 to 17 GHz/V at 4 GHz. Pump codes fall to 7 to 10, code rounding alone is 5 to 7%, and the jitter budget is lost.
     - fatal
     - The regulator attenuates vctrl toward a bias (beta about 0.5) so vring sits at 0.48 to 0.60 V. Kvco is budgeted at 5 to 10 GHz/V, the LSB is 0.7 uA and codes run from 18 to 60.
     - Ring bench prints Kvco and its curvature per band at every corner and temperature (built). The noise bench with jitter per source is not built (pending ``noise-budget``).
   * - O2
     - Near threshold the ring at ss runs 38 to 70% faster at 125 °C than at -40 °C at the same vring, so a band calibrated cold cannot hold 4.0 GHz hot.
     - fatal
     - vring is placed near the ring's zero-temperature-coefficient point by the attenuator's bias, and the drift at fixed vctrl is a datasheet figure.
     - Ring bench prints the drift per band (built). The ramp rows need the model (pending ``ramp-bench``).
   * - O3
     - The pseudo-differential ring has an even common-mode loop with a stable latched state, so it may never start and every search count is zero.
     - serious
     - Differential start-up kick while en is low, a start-up device in the reference, and an activity check with retries and osc_fail in the sequencer.
     - The kick is in the ring and the start-up device in the reference (built). The startup bench and the sequencer are not built (pending ``startup-bench`` and ``logic``).
   * - O4
     - A lock detector that restarts each window misses a slow slip, such as a cycle every 1.3 us at N = 16 with the oscillator 0.3% low.
     - serious
     - The lock comparison is cumulative and never restarted while locked.
     - Logic bench cases with the oscillator 0.3% and 1% off target (pending ``logic``).
   * - O5
     - Taps written as fractions of 0.70·VDD land at 0.17 to 0.22 V, below the window.
     - fatal if built as written
     - Taps are 0.486, 0.557 and 0.629 of VDD.
     - Preset bench prints the three tap voltages, 0.339, 0.389 and 0.440 V at tt (built).
   * - L1
     - Same root as O1 seen from the decoder. A count difference near 360 gives codes of 5 to 6 and a crossover error sum of 28%.
     - fatal
     - As O1.
     - As O1, and the model's crossover rows at every N (pending ``model``).
   * - L2
     - The binary search can leave the lock point a full band step above mid-window, above the upper tap, so a tap-based range check reports search_fail for a reachable target.
     - serious
     - Neighbour compare of bands b and b+1, and a range check against the window edges with a curvature margin.
     - Logic bench case with the target just above a band's mid frequency, and the model's lock at every N (pending ``logic``, ``model``).
   * - L3
     - Fallback mode has no range check, so an out-of-band target ends neither locked nor failed.
     - serious
     - Both modes run the search, the gain counts and the range check. A lock not reached within 256 cycles of release ends in lock_fail.
     - Logic bench fallback case with an out-of-band target (pending ``logic``).
   * - L4
     - A target just outside the window passes an extrapolated range check, and a windowed detector flags a loop that slips.
     - serious
     - Cumulative lock comparison and the lock_fail timeout.
     - Logic bench case with the target 1% outside the window (pending ``logic``).
   * - L5
     - A dead oscillator gives a count difference of 0, and the code division is unknown in simulation.
     - serious
     - A count difference below a floor ends in cal_fail, never a division.
     - Logic bench case with no div2 edges, and the Icarus reset test (pending ``logic``).
   * - B1
     - A 350 ns transistor step response of about 450 devices at 1 ps steps takes 31 to 63 minutes a corner.
     - fatal
     - The loop run starts at the lock point with a 50 ps reference step and runs 300 ns, with merged sampler loads and its CPU time recorded.
     - Loop bench (built). The whole loop on transistors for 300 ns costs more than 30 CPU minutes at tt (``loop_full``), so the settling run and the ten-cycle transistor run stand in for it, and each prints its CPU time.
   * - B2
     - The plan's per-run figures add up to about 80 minutes of CI on 8 cores.
     - serious
     - One transient per band with vctrl stepped, merged loads, and measured times setting the budget.
     - CPU time per bench printed by the ring and loop benches (built). The other benches are not built yet.
   * - B3
     - The fitted crossover runs 3 to 6% under the asymptotic formula, so the calibrated crossover falls to 7.38 MHz at ss.
     - serious
     - The decoder constant is set against the fitted crossover, gain counts run 96 cycles and the code is at least 18.
     - Model crossover rows at both temperature ends and every N (pending ``model``).
   * - B4
     - A divider retimed on div2 waits 0.8 ns at 2.5 GHz and costs 4° of margin.
     - serious
     - div_out is retimed on the ring clock, and the measured divider delay is carried into the model.
     - Divider bench prints its delay, 8.1 ps at tt (built). The model's phase-margin row is pending (``model``).
   * - B5
     - The spur budget used the wrong gain at ss, and 1.8 mV of ripple gives -32 dBc.
     - serious
     - Ripple at most 1.2 mV with the largest Kvco of the bands in use, and leakage onto vctrl at most 0.4 uA at 125 °C.
     - The pump bench prints ripple and leakage at any corner and temperature (built). The spur bench at ss is not built (pending ``spur-bench``).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, status
   * - S1
     - The oscillator activity check runs before vctrl is preset. After a cold power-up at ss and -40 °C the filter is discharged, the attenuator lifts vctrl only by its leakage, and the ring supply sits far below its window, so the check can end in osc_fail.
     - serious
     - The sequencer connects the mid tap from reset, through the activity check and its retries, and waits for it to settle. The startup bench contains the filter and the preset, discharged, and runs at ss and -40 °C.
     - The cold-start regulator bench (``reg_cold``) at ss and -40 °C gives a ring supply of 0.309 V and a ring at about 0.6 GHz with a 0.32 V swing at vctrl = 0 V, so the case holds in part (the ring crawls rather than stalls). The sequencer rule is written into the calibration sequence of the datasheet. The sequencer and the startup bench are not built (pending ``logic``, ``startup-bench``).
   * - S2
     - The temperature ramp at ff would use pump leakage measured at -40 °C, although leakage is highest at 125 °C.
     - serious
     - Pump offset and vctrl leakage are measured at both temperature ends for each process corner and enter the model as functions of its temperature input. The leakage limit is derived from 30 ps at the smallest calibrated pump current (code 18).
     - The pump and preset benches at ff and ss, 125 °C showed the case and more: the pump leaks about 900 times more at 125 °C than at -40 °C, and the idle preset leaked 77 nA into each filter node at ss, for a static error of 71 ps at code 18. The idle ladder is now held at the mid tap, and the preset bench gives 1.6 nA at ss and 3.1 nA at ff, 125 °C, which leaves 10.5 ps by arithmetic. The model input is pending (``model``, ``ramp-bench``).
   * - S3
     - The untrimmed pump offset is taken from nominal devices only, so mismatch between source and sink, worth about 30 ps at two sigma by a hand estimate, is never seen.
     - serious
     - Fixed mismatch seeds on the detector and pump at each corner, with the worst offset of either sign fed to the ramp model and the worst seed used for the spur.
     - The mismatch run ``pump_mismatch`` (30 seeds) gives a worst offset of 2.7 ps at tt and 4.3 ps at ss, 125 °C inside the window, so the hand estimate does not hold for this pump, whose mirrors are long and wide. Feeding the worst offset to the ramp model and the worst seed to the spur bench is pending (``model``, ``spur-bench``).
