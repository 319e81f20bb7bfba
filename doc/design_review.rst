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
     - Ring bench prints Kvco and its curvature per band at every corner and temperature, and the gain at the lock points (4.0 to 8.9 GHz/V over its nine runs). The noise bench gives the jitter per source (datasheet, noise budget): 3.25 ps at tt and 4.0 GHz. Its regulator term is over budget (pending ``noise-budget``).
   * - O2
     - Near threshold the ring at ss runs 38 to 70% faster at 125 °C than at -40 °C at the same vring, so a band calibrated cold cannot hold 4.0 GHz hot.
     - fatal
     - vring is placed near the ring's zero-temperature-coefficient point by the attenuator's bias, and the drift at fixed vctrl is a datasheet figure.
     - With the first ring the ramp bench printed -19.6 to -23.0% over the window and the bands picked at -40 °C (CI run of commit d2fb4a9), and ramp_lock_held was 0 at every corner. With the second ring and its temperature-compensating regulator (finding R14) the ramp bench gives -2.9 to +3.7% at the lock points of 2.5 to 4.0 GHz over tt, ss and ff (project row ring_drift, met), -9.0 to +7.1% over the whole window, and the ramp rows are met at every corner (model, peak error 20.8 ps at ss).
   * - O3
     - The pseudo-differential ring has an even common-mode loop with a stable latched state, so it may never start and every search count is zero.
     - serious
     - Differential start-up kick while en is low, a start-up device in the reference, and an activity check with retries and osc_fail in the sequencer.
     - The kick is in the ring and the start-up device in the reference (built). The sequencer's activity check retries three times with en toggled and then reports osc_fail, and the sequence check ends a ring with no div2 edges in osc_fail at cycle 98 and a ring dead on its first try in lock. The startup bench (schematic) starts the ring from a 20 ns supply ramp with every node discharged, and from the common-mode state set as initial conditions followed by the sequencer's four kick cycles, at tt, ss and ff and -40 and 125 °C. The eighth div2 edge comes 8.3 to 33.4 ns after en from the ramp and 4.9 to 9.5 ns from the latched state, against 120 ns (row startup_time, met). With the kick device gated from en on a patched copy the ring stayed stopped and the bench gave 125 ns at tt and 125 °C (run by hand).
   * - O4
     - A lock detector that restarts each window misses a slow slip, such as a cycle every 1.3 us at N = 16 with the oscillator 0.3% low.
     - serious
     - The lock comparison is cumulative and never restarted while locked.
     - The lock detector check (``make logic-check``, Icarus, ``tb/sislok_lock_detect_tb.sv``) sets no lock at +0.3%, -0.3%, +0.5% and -1% from 50 phases at N = 10 to 16, and locks 191 cycles after release on target. It showed that the plan's 64-cycle qualification locks on the 0.3% case, so qualification now lasts 144 cycles (``doc/notes/logic-lock-qualification.rst``). The sequence check ends the 0.3% (N = 10, 16) and 1% cases in lock_fail with lock never set. The logic bench holds the model's oscillator 0.3% low at N = 16 and 1% high at N = 10 once the pump runs, and both cases end in lock_fail 688 cycles after the release of rst_n with lock never set (model, nominal blocks, 25 °C).
   * - O5
     - Taps written as fractions of 0.70·VDD land at 0.17 to 0.22 V, below the window.
     - fatal if built as written
     - Taps are 0.486, 0.557 and 0.629 of VDD, and the centre tap later moved to 0.571 of VDD (R8).
     - Preset bench prints the three tap voltages, 0.340, 0.400 and 0.440 V at tt (built).
   * - L1
     - Same root as O1 seen from the decoder. A count difference near 360 gives codes of 5 to 6 and a crossover error sum of 28%.
     - fatal
     - As O1.
     - As O1. The model bench's calibrated codes at N = 10 to 16 are 29 to 62 over its runs, and the crossover rows are met wherever calibration passed at every N (datasheet, behavioural model).
   * - L2
     - The binary search can leave the lock point a full band step above mid-window, above the upper tap, so a tap-based range check reports search_fail for a reachable target.
     - serious
     - Neighbour compare of bands b and b+1, and a range check against the window edges with a curvature margin.
     - Sequence check (``make logic-check``): a target 2% above band 4's centre at N = 12 keeps the nearer band and locks. Logic bench case above_middle_n12 keeps band 3 and locks at 0.408 V, 623 cycles after release (model, nominal blocks).
   * - L3
     - Fallback mode has no range check, so an out-of-band target ends neither locked nor failed.
     - serious
     - Both modes run the search, the gain counts and the range check. A lock not reached within 256 cycles of release ends in lock_fail.
     - Sequence check: fallback above every band ends in search_fail at cycle 367 and never locks, and fallback 1% off ends in lock_fail. Logic bench case fallback_out_of_band ends in search_fail at cycle 367, with the pump never released and lock never set.
   * - L4
     - A target just outside the window passes an extrapolated range check, and a windowed detector flags a loop that slips.
     - serious
     - Cumulative lock comparison and the lock_fail timeout.
     - Sequence check: band 7 reaching 1% under 4.0 GHz at the window top ends in search_fail at cycle 367 and never locks. Logic bench case window_1pct ends the same way around the model.
   * - L5
     - A dead oscillator gives a count difference of 0, and the code division is unknown in simulation.
     - serious
     - A count difference below a floor ends in cal_fail, never a division.
     - Sequence check: no div2 edges end in osc_fail at cycle 98, a ring with no gain in cal_fail at cycle 403, before any division. The Icarus reset test of the logic bench gives 0 unknown outputs (row reset_clean, met). Logic bench case no_div2_edges (model oscillator stopped) ends in osc_fail at cycle 98, with the pump never released.
   * - B1
     - A 350 ns transistor step response of about 450 devices at 1 ps steps takes 31 to 63 minutes a corner.
     - fatal
     - The loop run starts at the lock point with a 50 ps reference step and runs 300 ns, with merged sampler loads and its CPU time recorded.
     - Loop bench (built). The whole loop on transistors for 300 ns costs more than 30 CPU minutes at tt (``loop_full``), so the settling run and the ten-cycle transistor run stand in for it, and each prints its CPU time.
   * - B2
     - The plan's per-run figures add up to about 80 minutes of CI on 8 cores.
     - serious
     - One transient per band with vctrl stepped, merged loads, and measured times setting the budget.
     - Every command bench prints its CPU time (ring, loop, model, ramp, logic, noise, spur, phases, pump_mismatch), and the CI run's totals are in the README: 168.2 CPU minutes for the CI run of commit d2fb4a9. The phases bench starts each seed from the run without mismatch with its ring held in that run's operating point, and took 177 to 212 s a corner by hand (``doc/notes/phases-seed-cpu.rst``). The startup deck holds its 3 ps step only where the ring may switch, took 47 to 99 s a run by hand and logs each run's analysis time (``doc/notes/startup-pacer.rst``). The loop and ramp benches and the block benches are still over their own budgets (pending ``ci-time``, ``ramp-cpu``, ``blocks-cpu``). In the CI run of commit 972db1d the whole of CI took 145.6 CPU minutes and 23:28 on 8 cores, and in a second one on the same sources (commit 4a1aae1) 174.8 CPU minutes and 26:45, both inside the 180-minute budget, so ``ci-time`` is closed; the loop bench (704 to 931 s a corner), the ramp bench (405 to 618 s) and the flow bench (604 s) are still over their own budgets in one run or both (pending ``loop-cpu``, ``ramp-cpu``, ``flow-cpu``).
   * - B3
     - The fitted crossover runs 3 to 6% under the asymptotic formula, so the calibrated crossover falls to 7.38 MHz at ss.
     - serious
     - The decoder constant is set against the fitted crossover, gain counts run 96 cycles and the code is at least 18.
     - The decoder constant is 382, set against the model's fitted crossovers: with 345 the six model runs gave 7.52 to 10.56 MHz. With 382 the crossover rows are met at tt -40 and 125 °C and ss -40 °C (8.44 to 11.08 MHz); the other runs have no figure because the ring does not cover the targets there (pending ``crossover``).
   * - B4
     - A divider retimed on div2 waits 0.8 ns at 2.5 GHz and costs 4° of margin.
     - serious
     - div_out is retimed on the ring clock, and the measured divider delay is carried into the model.
     - Divider bench prints the delay from the rising clk edge that launches div_out to div_out at the detector's input, worst over N = 10 to 16: 7.2 to 11.8 ps at tt, ss and ff at -40 and 125 °C (row divider_delay, met; ``doc/notes/div-retime-delay.rst``). The model carries the measured delay, and its phase margin is at least 63.8° wherever calibration passed at every N.
   * - B5
     - The spur budget used the wrong gain at ss, and 1.8 mV of ripple gives -32 dBc.
     - serious
     - Ripple at most 1.2 mV with the largest Kvco of the bands in use, and leakage onto vctrl at most 0.4 uA at 125 °C.
     - The pump bench prints ripple and leakage at any corner and temperature. The spur bench runs detector, pump and filter in lock at N = 16 with the worst of the 30 pump seeds and prints the Kvco it used beside the ripple: at ss and 125 °C 0.039 mV and -67.7 dBc with 5.33 GHz/V, a bound taken over band 7's window because 3.5 and 4.0 GHz are out of the first ring's reach there (row reference_spur, met).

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
     - The cold-start regulator bench (``reg_cold``) at ss and -40 °C gives a ring supply of 0.309 V and a ring at about 0.6 GHz with a 0.32 V swing at vctrl = 0 V, so the case holds in part (the ring crawls rather than stalls). The sequencer holds pre_en = 1 and sel = 00 from reset through the kick, the bias wait and the activity check with its three tries, until the pump is released (``rtl/sislok_sequencer.sv``), and the sequence check locks with a ring dead on its first try. Every logic bench case starts with the filter discharged and passes the activity check on its first try (model). The startup bench holds the filter and preset with the mid tap connected from reset through the bench drivers, the filter discharged at power-up, and en released while vctrl is still charging. At ss and -40 °C the eighth div2 edge comes 33.4 ns after en, before the activity check's count begins 80 ns after en (schematic, row startup_time).
   * - S2
     - The temperature ramp at ff would use pump leakage measured at -40 °C, although leakage is highest at 125 °C.
     - serious
     - Pump offset and vctrl leakage are measured at both temperature ends for each process corner and enter the model as functions of its temperature input. The leakage limit is derived from 30 ps at the smallest calibrated pump current (code 18).
     - The pump and preset benches at ff and ss, 125 °C showed the case and more: the pump leaks about 900 times more at 125 °C than at -40 °C, and the idle preset leaked 77 nA into each filter node at ss, for a static error of 71 ps at code 18. The idle ladder is now held at the mid tap, and the preset bench gives 1.6 nA at ss and 3.1 nA at ff, 125 °C, which leaves 10.5 ps by arithmetic. The ramp bench takes the pump offset (the worst of the 30 seeds at 125 °C, that chip followed to -40 °C) and every leakage onto vctrl and vc1 at both temperature ends and interpolates them on its temperature input while the ramp moves it. At ss and 125 °C they hold 21.7 ps at the budget's smallest pump current, against 18 ps (CI run of commit d2fb4a9; pending ``static-error`` and the ramp rows). The model bench runs at a fixed temperature and takes every figure at that temperature. The static error at ss and 125 °C is inside its split in the CI run of commit 972db1d (44.7 nA against 49 nA).
   * - S3
     - The untrimmed pump offset is taken from nominal devices only, so mismatch between source and sink, worth about 30 ps at two sigma by a hand estimate, is never seen.
     - serious
     - Fixed mismatch seeds on the detector and pump at each corner, with the worst offset of either sign fed to the ramp model and the worst seed used for the spur.
     - The mismatch run ``pump_mismatch`` (30 seeds) gives a worst offset of 2.7 ps at tt and 4.3 ps at ss, 125 °C inside the window, so the hand estimate does not hold for this pump, whose mirrors are long and wide. The ramp bench draws the same 30 seeds on 30 pump copies at 125 °C, carries the worst offset of either sign, and follows that seed to -40 °C (seed 13 at ss, -12.1 ps at 125 °C and -13.0 ps at -40 °C in a run at ss). The spur bench runs the seeds of the largest and smallest static mismatch in lock at ss (row reference_spur, met).

Findings of the review of the first loop
----------------------------------------

The first loop on transistors was read block by block against the plan, and its ring, loop and block benches were run again at tt, ss and ff and at two crossings of the specification's ranges. Each finding below changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, status
   * - R1
     - The bands do not cover 2.5 to 4.0 GHz over corners. The span moves by a factor of 2.4 between ff at -40 °C and ss at 125 °C, so band 7 stops at 3.43 GHz at ss and 125 °C and band 0 starts at 2.83 GHz at ff and -40 °C.
     - fatal
     - Ring and supply redesigned so that the fastest band reaches at least 4.2 GHz at the window top and the slowest at most 2.38 GHz at the window bottom, at every corner and temperature.
     - Ring bench at three corners and three temperatures (rows band_low_edge, band_high_edge, band_overlap). The first ring missed the edges at ss and ff (3.48 GHz at ss and 125 °C, 2.83 GHz at ff and -40 °C), and three recorded redesigns held to the first plan were not taken (``doc/notes/ring-redesign-attempts.rst``). The second ring (finding R14) gives a slowest band of at most 2.095 GHz and a fastest of at least 4.805 GHz over the nine runs, and overlap of at least 25.4% (all three rows met). The model's calibration then locks at every N at all six model runs.
   * - R2
     - At a fixed vctrl the ring slows 14% (tt) to 22% (ff) from -40 to 125 °C, so a band chosen cold for 4.0 GHz at ss leaves its range when hot.
     - serious
     - Drift at most 6% over the window and the bands in use, by a temperature coefficient in the attenuator's bias, and at least the drift plus 5% of room on each side of every lock point.
     - The first ring drifted -19.5 to -23.8% over the window (CI runs of ba89514 and d2fb4a9). The second ring's regulator raises vring with temperature about a pivot (finding R14). The ramp bench at tt, ss and ff gives -2.9 to +3.7% at the lock points (row ring_drift, met) and lock points that stay inside the window over the ramp at every corner (ramp rows met). The least room at ss and 125 °C is 7.6% against 11% (pending band_room). With the regulator's wider pass device and gate decoupling the room is met at every run in the CI run of commit 972db1d, least 12.75% at ss and 125 °C.
   * - R3
     - The ring draws 0.14 mA, so its white noise alone gives about 3 ps outside a 10 MHz loop, and the regulator amplifier is estimated at 8 to 12 nV/√Hz against 4 nV/√Hz.
     - serious
     - The ring and regulator spend their 4 mW budget on noise, and the ring's ISF term and the amplifier's input noise are computed for the redesign.
     - The noise bench computes the ring's term from its impulse sensitivity (25 charge kicks in one transient, each fitted on the edges between its neighbours) and device noise from .noise at 16 bias points of the cycle, the regulator's, pump's and reference's noise from .noise by device, and the buffers' and detector's edge jitter from .noise of their drivers along each transition (datasheet, noise budget; ``doc/notes/noise-isf-fit.rst``, ``doc/notes/noise-edge-terms.rst``). At ss and 125 °C and 4.00 GHz the ring term is 1.71 ps against 2.0 and the regulator's noise 81.5 nV/√Hz against 6, the loop draws 1.08 mW and its figure of merit is -218.9 dB against the -232 dB aim. Open (pending ``noise-budget``, jitter).
   * - R4
     - On a new machine the README's ``make`` stopped with "No module named 'scipy'", because only the CI script installed the Python packages.
     - serious
     - The Makefile installs ``requirements.txt`` before any target runs, so ``make`` and ``make check`` do all the set-up, and the CI script adds only the system packages and calls ``make check``.
     - ``make test`` from a fresh clone with an empty HOME and a new Python environment installed the packages and passed 74 cases. The whole CI script is run on a fresh clone before each landing.
   * - R5
     - CI took about 40 minutes on 8 cores, and a later machine may have 2 cores, where it must still end within 120 minutes.
     - serious
     - Each bench runs its independent simulations side by side and prints its CPU time, the whole of CI is held under 180 CPU minutes, and longer sweeps are make targets with recorded results.
     - Every command bench runs its independent simulations side by side, one thread and one folder each, and prints its CPU time. In the CI run of commit 533040d the ring bench took 61 to 85 s a run, the model bench 228 to 250 s, the ramp bench 413 to 473 s, the loop bench 697 to 909 s a corner, the phases bench 345 to 398 s, and the whole CI run 137.5 CPU minutes and 23 minutes 44 seconds on 8 cores (README). The loop and phases benches are still over their budgets (pending ``ci-time``). The flow bench runs the control logic through the stock OpenROAD flow on one thread and times it at the slow and fast corners with a 5% derate. All four flow rows are met (setup 7.6 ps, hold 16.1 ps, no router or antenna violations), and it took 639.7 s of CPU against 10 minutes by hand (pending ``flow-cpu``, ``doc/notes/flow-control-logic.rst``). In the CI run of commit 972db1d the whole of CI took 145.6 CPU minutes and 23:28 on 8 cores, and in a second one on the same sources (commit 4a1aae1) 174.8 CPU minutes and 26:45, both inside the 180-minute budget, so ``ci-time`` is closed; the loop bench (704 to 931 s a corner), the ramp bench (405 to 618 s) and the flow bench (604 s) are still over their own budgets in one run or both (pending ``loop-cpu``, ``ramp-cpu``, ``flow-cpu``).
   * - R6
     - The loop bench computed the pump code in Python from the ring bench's Kvco, so the transistor loop never ran with the code that calibration would set.
     - moderate
     - One script serves the model bench and the loop bench, and the loop bench starts its transistor deck from the band, code and preset of the model's calibration with the real logic.
     - The loop bench starts from the band, pump code and preset (vctrl, vc1) of the model's calibration with the real logic at N = 16, with the blocks measured at the corner's own temperature, and prints model_band and model_code beside band and code. With the second ring the calibration succeeds at every corner (tt band 5, code 33; ss band 7, code 37; ff band 4, code 36) and the loop locks at all three (rows lock_typical and lock_every_corner, met).
   * - R7
     - The settling run's oscillator read vctrl, so the regulator's dynamics sat outside its loop.
     - moderate
     - The model's oscillator reads vctrl through the regulator's measured gain and pole.
     - The settling run's oscillator reads vring behind the transistor regulator (``doc/notes/loop-regulator-in-settling-run.rst``), and the model carries the regulator's pole measured at both temperature ends on its temperature input. With the second ring the step agreement of loop and model is 3.85% at tt, 5.32% at ff and 7.07% at ss (row step_agreement, met).
   * - R8
     - At ss the window spans 165 mV, and the search at the off-centre mid tap can keep a band whose lock point has 11.6% of room above it, while heating needs 12%.
     - fatal
     - Search and neighbour compare at the window-centre tap (0.571·VDD), drift at most 6%, at least the drift plus 5% of room on each side of every lock point, and near-geometric band steps of at most 16%.
     - The preset's centre tap is at 0.571 of VDD (preset bench, 0.399 V at tt), and the logic searches and compares at it. The sequence check keeps the nearer band. The ring bench prints the least room over the four targets (project row band_room, at least 11%). With the first ring it was met at tt -40 and 25 °C only; with the second ring it is met at eight of nine runs and is 7.6% at ss and 125 °C (pending band_room). Logic bench case nearer_band_room keeps the band nearer by count and locks; at the plan's limits that band keeps 10.8% of room against 11% (pending ``plan-room``). The ramp bench calibrated at 125 °C at ss (``make ramp-reverse``, model): N = 10 held, 9 mV above the window bottom at -40 °C, with 20.4 ps; N = 16 ended in search_fail. Calibrated at -40 °C at ss, N = 10 stays inside the window and N = 16 reaches 0.570 V against 0.465 V.
   * - R9
     - The spur budget was set at 7 GHz/V while the plan allows 10, so 1.2 mV of ripple gives -32.4 dBc at ss.
     - serious
     - Ripple at most 0.8 mV, judged with the largest Kvco of the bands in use.
     - The spur bench at ss prints kvco_ghz_v beside ripple_mv and spur_dbc. With the second ring every target is reached at ss and 125 °C and the largest gain of the bands in use is 8.31 GHz/V (band 7 at 4.0 GHz), with 0.035 mV of ripple on the worst pump seed and -64.7 dBc against -35 (row reference_spur, met). The first ring gave -67.7 dBc with a bound of 5.33 GHz/V.
   * - R10
     - The ramp's static error used the typical pump current and left nothing for tracking, so leakage alone gives 34.7 ps at ss, N = 10 and 10 GHz/V.
     - serious
     - Of the 30 ps, pump offset and every leakage onto vctrl take at most 18 ps (49 nA at ss and 125 °C), tracking 7 ps, ripple and measurement 3 ps, margin 2 ps.
     - The ramp bench prints the static error of pump offset and leakage at the budget's smallest pump current: 21.7 ps (59.2 nA) at ss and 125 °C against 18 ps (pending ``static-error``). The pump and preset benches print leakage onto vctrl at both temperature ends of every corner (pump 19 to 24 nA with en low at 125 °C). The ramp bench at ss, N = 10, band 5, code 29, with the worst seed prints a static part of 20.0 ps at 125 °C and a tracking part of 14.2 ps, a peak of 34.3 ps against 30 (model; pending ``static-error``, ramp_phase_error). With the second ring the figure was 19.96 ps (54.4 nA) in the CI run of commit 592b49c. A 0.4 fF trim on the pump's upnode halves its systematic edge offset at ss and 125 °C, and with the mended reference the ramp bench at ss gives 16.5 ps (45.0 nA) against 18 ps (49 nA), met (by hand, ``doc/notes/cp-static-error.rst``). In the CI run of commit 4eec412 the ramp bench gives 16.76 ps (45.7 nA) at ss and 125 °C and 17.93 ps (48.9 nA) at ff, inside the split, on seed draws that the pump's enable changed; with the earlier draws ff was 19.28 ps (52.5 nA), above it.
   * - R11
     - A Kvco floor of 4 GHz/V needs pump codes of 71 to 79 at N = 16, so the code clamps at 63 and the crossover falls 11 to 20% low.
     - serious
     - Kvco of 5 to 10 GHz/V at the lock points keeps the code inside 18 to 63. The decoder still clamps to 1 to 63 and reports the clamp.
     - The decoder clamps to 1 to 63 and reports the clamp (sequence check: 4 GHz/V at N = 16 and 0.665 V gives dcount 74, code 63, clamp set, lock). Logic bench case gain_clamp_n16 sets code 63 with clamp and locks (model). With the second ring Kvco at the lock points is 5.4 to 11.0 GHz/V over the nine ring runs, Kvco/f 1.66 to 2.86 per volt at the ramp bench's lock points (rows kvco_per_f_low and _high, met), and the model's codes at N = 16 are 32 to 43 over its six runs, none clamped.
   * - R12
     - The plan's own figures over three corners added up to 315 to 343 CPU minutes against 180, because three benches characterise the ring at both temperature ends.
     - serious
     - A CPU budget for every bench, 180 CPU minutes in all, and a cheaper ring sweep.
     - In the CI run of commit 533040d the ring bench cost 647 s over its nine runs, the model bench 1431 s over six against 1800 s, the ramp bench 413 to 473 s a corner against 480 s, and the loop bench 697, 797 and 909 s at tt, ss and ff against 720 s. The whole run took 137.5 CPU minutes against 180 (README; pending ``ci-time``). The CI run of commit 592b49c, with the reg_loop and pump_pull benches added, took 202.1 CPU minutes and 32:17, over the budget, with the loop bench at 895 to 1119 s a corner and the phases bench at 448 to 693 s (README, pending ``ci-time``). In the CI run of commit 972db1d the whole of CI took 145.6 CPU minutes and 23:28 on 8 cores, and in a second one on the same sources (commit 4a1aae1) 174.8 CPU minutes and 26:45, both inside the 180-minute budget, so ``ci-time`` is closed; the loop bench (704 to 931 s a corner), the ramp bench (405 to 618 s) and the flow bench (604 s) are still over their own budgets in one run or both (pending ``loop-cpu``, ``ramp-cpu``, ``flow-cpu``).
   * - R13
     - At ss and -40 °C the pfd and pump benches found no operating point, because the drain and source of the pump's half-size dummies are both vctrl. At ff and -40 °C the pump bench failed with en low.
     - serious
     - Every block bench and every block run inside the model and loop benches finds its operating point at every corner, both temperature ends and the crossings.
     - The pump's dummies reach vctrl by their own one-ohm straps, and weak switches on en tie the disabled pump's floating nodes to the rails (``doc/notes/cp-cold-operating-point.rst``). The pfd bench uses the loop bench's 1 GΩ shunt. The pfd, pump, preset, ref, buf and div benches print every figure at tt, ss and ff at -40 and 125 °C, and at the crossings (datasheet, crossings). The reg and reg_cold benches find their operating points at the same six points, reg_cold after its kick was moved past the operating point (``doc/notes/reg-cold-operating-point.rst``). All eight block decks found their operating points at tt, ss and ff at -40 and 125 °C after their last revision, and so did the model bench's own block decks at its six runs. With the second regulator the reg bench found none at tt and -40 °C with a 1 GΩ shunt and uses 500 MΩ, the model bench's regulator deck found none at ss and -40 °C with no shunt and uses 1 GΩ, and a phases seed whose operating point fails runs again at 200 MΩ and then 50 MΩ (five of the 30 seeds at ff in the CI run of commit 592b49c; ``doc/notes/ring-gate-bank-operating-point.rst``). A phases seed now holds its ring and buffers at a point of the run without mismatch in its operating point, and no seed has needed the second shunt since at tt, ss or ff (by hand, ``doc/notes/phases-seed-cpu.rst``).

Findings of the review of the calibrated loop
---------------------------------------------

The calibrated loop (logic, model with the real logic, a bench for every row, doubled wire loads) was read against the plan, its CI was run whole, and the first ring and its buffers were swept on an ideal supply at every corner and temperature end. These findings rewrote the frequency plan (Sislok architecture, frequency plan) and led to the second ring and regulator (``doc/notes/ring-second-design.rst``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, status
   * - R14
     - Above its zero-temperature-coefficient supply the first ring slows more the higher vring is (-10% at 0.45 V, -25% at 0.60 V from -40 to 125 °C) and its gain halves hot, so coverage, drift and gain could not be met together.
     - fatal
     - A mapping from vctrl to vring whose offset and gain rise with temperature about a pivot near the ring's zero-temperature-coefficient supply, with drift, drift slope, gain ratio and Kvco/f budgeted at the lock points.
     - Second ring with a gate-capacitor bank, regulator with a translinear gain cell on a PTAT tail and a pivot diode near its zero-temperature-coefficient point. Ring bench at nine runs: band edges, overlap and steps met everywhere. Ramp bench (project rows ring_drift, ring_drift_slope, ring_gain_ratio_low and _high, kvco_per_f_low and _high) at tt, ss and ff, all met in the CI run of commit 972db1d: drift at the lock points -3.16 to +3.75%, slope at most 0.0413 %/°C, Kvco/f 1.73 to 2.94 per volt, gain ratio 0.81 to 0.95. The gain ratio at ss rose from 0.66 once the mapping stage ran at thirty times its current, which also made it less sensitive to the benches' shunt, and the ff slope is held by the gain cell's constant share (``doc/notes/reg-mapping-noise.rst``). The ramp rows are met at every corner (peak error 15.9 ps at ss).
   * - R15
     - The first mapping, vring = 0.5·vctrl + 0.465·VDD, moves vring with VDD in the direction that widens the spread.
     - serious
     - No VDD term in the mapping's offset; vring reaches 0.58 V at the ss window top.
     - The pivot is a diode at the reference current and the window-bottom reference a fraction of the pivot, so neither carries VDD. Project row regulator_top on the regulator bench at ss and 125 °C, with the ring at band 7: 0.593 V against at least 0.58 in the CI run of commit 972db1d (met).
   * - R16
     - The first regulator's noise referred to vctrl is 14 to 34 nV/√Hz against 4, 2.47 ps at ss.
     - serious
     - At most 6 nV/√Hz from 10 to 125 MHz at 10 GHz/V, term at most 1.5 ps.
     - Met with the third regulator (R28): its own term is 0.937 ps and its largest noise referred to vctrl from 1 to 125 MHz 11.5 nV/√Hz at 7.63 GHz/V, most of it below 10 MHz from the filtered biases, with the amplifier, feedback and mapping at 3.52, 3.41 and 4.36 nV/√Hz (noise bench at ss, CI run of commit 4eec412, model estimate). The second regulator's translinear mapping stage gave 78.6 nV/√Hz and 11.75 ps (CI run of commit 972db1d), and its attempts are in ``doc/notes/reg-mapping-noise.rst``.
   * - R17
     - The first ring draws 105 to 140 µA and its term is 2.66 ps.
     - serious
     - The ring spends its power budget; term at most 2.0 ps.
     - The second ring draws about 240 µA at vring = 0.5 V at tt and 241 µA at ss, 125 °C, 4.00 GHz. The noise bench's impulse-sensitivity fit first could not follow the regulator's settling and read 4.15 ps with a linearity check of 36%. Each kick is now fitted on the edges between its neighbours, and the bench gives 1.71 ps against 2.0 with checks of 8.1 and 9.1% (1.73 ps, with checks of 13.5 and 8.7%, in the CI run of commit 972db1d) (``doc/notes/noise-isf-fit.rst``, met).
   * - R18
     - Both circuit faults are caught on the reference bench's row; none moves a row of the model.
     - serious
     - One circuit fault judged on a project row of the model at one corner.
     - Project row crossover_n16 holds the calibrated crossover at N = 16 within 7.5 to 12.5 MHz at tt and 125 °C alone, and the reference's pump mirror fault (``tests/faults/ref_pump_mirror.patch``) is judged on it. On the sources of commit 77d4851 the model bench at tt and 125 °C (``signoff sim signoff/sislok.toml model --corner tt --at temp=125``, model, blocks from schematic) gave 10.32 MHz on the product (met, 281.2 s of CPU) and 5.44 MHz on a patched copy (missed, 286.9 s of CPU). The bands and codes were the same at every N, because calibration measures the oscillator's gain and not the pump current. In ``signoff run signoff/sislok.toml --only faults`` on the same sources the fault's rerun gave 5.44 MHz again (269.5 s of CPU) and the band reset fault gave reset_clean 9 against 0. That run was stopped in its pass on the clean copy, which ran every row, so it gave no verdict on the faults check, and the divider swap, still on reference_started, was not rerun. The whole sign-off has not been run with the new row.
   * - R19
     - CI's CPU does not close once every row runs; the loop bench takes 1437 to 1821 s a corner against 12 minutes.
     - serious
     - CPU table re-based on measured times; loop bench at 12 minutes a corner.
     - The settling run now takes its 2 ps step only around the reference's edges and 20 ps between, and the ten transistor cycles stop when their count window closes (``doc/notes/loop-bench-cpu.rst``): 611.8 s against 928.1 s at tt on the first ring with every figure unchanged but the fitted loop delay (0.1 ps). In the CI run of commit 533040d, with the loop running whole at ss for the first time, the loop bench took 697 s at tt, 797 s at ss and 909 s at ff, and the whole CI run 137.5 CPU minutes (pending ``ci-time`` for ss and ff). A later whole-deck run of a corner now starts from the shunt and step the last one took, and the settling run's 2 ps windows are narrower, 0.1 ns before to 0.2 ns after each rising reference edge and to 0.1 ns after each falling one, with every printed figure at tt, ss and ff unchanged (``doc/notes/loop-bench-cpu-corners.rst``). On the second ring the bench still took 723, 794 and 1004 s at tt, ss and ff by hand on a loaded machine, over its 12 minutes. At ff the whole-deck runs stay at 2 ps, because every start at 3 ps there collapsed (pending ``loop-cpu``). In the CI run of commit 972db1d the whole of CI took 145.6 CPU minutes and 23:28 on 8 cores, and in a second one on the same sources (commit 4a1aae1) 174.8 CPU minutes and 26:45, both inside the 180-minute budget, so ``ci-time`` is closed; the loop bench (704 to 931 s a corner), the ramp bench (405 to 618 s) and the flow bench (604 s) are still over their own budgets in one run or both (pending ``loop-cpu``, ``ramp-cpu``, ``flow-cpu``). In the CI run of commit d2f0fd8 the loop bench took 466, 501 and 581 s at tt, ss and ff, inside its 12 minutes, and the whole of CI 113.4 CPU-minutes. In the CI run of commit 90e79c4, on a machine shared with other runs, it took 670, 722 and 861 s and the whole of CI 155.0 CPU-minutes, and in the CI run of commit 2c0d169, on an idle machine, 559, 611 and 748 s and 142.2 CPU-minutes, inside the allocations re-based on the second ring (README).
   * - R20
     - The README and a design note pointed at a branch that never reached main.
     - moderate
     - Docs point only at what is on main; an attempt keeps its sizes and figures in its note.
     - The pointers are removed, and the second ring's attempts keep their sizes and figures in ``doc/notes/ring-second-design.rst``.
   * - R21
     - The passives-against-transistors crossings left out the reg, reg_cold and ring benches.
     - moderate
     - The project's own check runs them.
     - ``make crossings`` on the second ring and third regulator (circuits of commit 556e5dd, target of commit b8d8757) ran all nine benches at crossings (a) and (b), each finding its operating point, with every row held there met but regulator_top at (a), outside its own corner (datasheet, crossings). ``signoff sim`` refused (c) and (d), the passives-against-transistors crossings, so the reg, reg_cold and ring benches have still not run there (pending ``crossings-passives``, a tool row).
   * - R22
     - The pump's current per code is 0.816 to 1.075 of nominal against 3%.
     - serious
     - Mirror headroom at the cold, slow end; a pump bench row.
     - Project rows pump_current_up and pump_current_down on the pump bench at every corner and temperature end. The master is held at the sink diode's voltage by an amplifier, so the mirrors keep their headroom at ss and -40 °C (``doc/notes/cp-regulated-master.rst``), which took the current per code from 0.815 to 1.081 to 0.967 to 1.063 of nominal. The rest was the reference's own error. Its amplifier now drives a buffer at its loads' current per fin, so it has no systematic offset, and its master is 160 nm long, near the pump's sink diode (``doc/notes/ref-amplifier-offset.rst``). The current through rref is within 0.2% of VDD·2/7/Rref, and the pump bench gives 0.9865 to 1.0153 (source) and 0.9875 to 1.0176 (sink) of nominal against 3% (both rows met, pump bench by hand at all six runs).
   * - R23
     - No block bench runs in CI, and the disabled pump's pull on vctrl is not measured.
     - moderate
     - A project row on each block bench's budget.
     - The regulator bench runs in CI through regulator_top, the pump bench through pump_current_up and pump_current_down, the preset bench through preset_tap_ratio and preset_source_impedance, the divider bench through divider_delay, and the reg_loop bench through regulator_phase_margin and regulator_bandwidth (``doc/notes/reg-loop-port-margin.rst``). The regulator's unity-gain frequency first fell to 11 to 52 MHz at 125 °C, lowest at the window top where the pass device left its saturation. With a gate decoupling that follows the devices, a pass device of 960 fins and the amplifier at four times its current, the reg_loop bench gives a phase margin of at least 51.9° (ss, -40 °C) and a unity-gain frequency of at least 248 MHz (ss, 125 °C, window top) at every band, control voltage and run (rows met, ``doc/notes/reg-loop-bandwidth.rst``, runs by hand at all six runs). The disabled pump's output ties are now released while their own switch conducts, and the pump_pull bench holds their pull on a preset tap to 15.8 to 31.0 µV against 100 µV in the CI run of commit 972db1d (row pump_disabled_pull, met; ``doc/notes/cp-disabled-pull.rst``). The preset's pre_en input carried the 3072-fin switch gate, about 0.2 pF, and now carries eight fins of logic inputs, with an 8-fin inverter inside the cell onto the switch; the preset bench at ss -40 °C, ff 125 °C and tt at both ends and the model bench's preset decks at all six runs gave the same figures (``doc/notes/preset-enable-drive.rst``).
   * - R24
     - The filter resistor's jitter grows with Kvco/f, and 4 per volt would put the total on the 5 ps row.
     - serious
     - Kvco/f at most 2.7 per volt at the jitter row's lock point.
     - The noise bench at ss, 125 °C, 4.06 GHz uses 9.85 GHz/V (2.42 per volt), filter resistor term 1.85 ps. The ramp bench's kvco_per_f_high row holds Kvco/f at most 4 per volt at every lock point (met, 2.86 at most).
   * - R25
     - The ramp's tracking error follows the steepest part of a curved drift, not its ends.
     - serious
     - \|d ln f/dT\| at most 0.05 %/°C at every temperature; the model's tables at -40, 25 and 125 °C.
     - The ramp bench characterises the ring and the blocks at -40, 25 and 125 °C and prints the slope at the lock points (row ring_drift_slope, met). The model's tables are quadratic through the three temperatures (R34).
   * - R26
     - The crossover budget left out the count quantisation, the preset's tap ratio at the crossings and the pump's error.
     - serious
     - Count and code ±4.3%, tap ratio ±2%, curvature ±6%, pump ±3%.
     - The model's crossover rows are met at all six runs (8.46 to 11.86 MHz). The preset's span is 0.997 to 1.001 of its fraction over tt, ss and ff at -40 and 125 °C (row preset_tap_ratio, met) and 0.990 to 1.004 at both passive crossings (ngspice on the bench's decks with the passives rewritten), with the switches cut to about 1% of the ladder (``doc/notes/preset-switch-share.rst``). The pump's master is regulated and the reference's amplifier has no systematic offset, and the current per code is 0.9865 to 1.0176 of nominal over the six runs against ±3% (rows pump_current_up and pump_current_down, met, ``doc/notes/ref-amplifier-offset.rst``).
   * - R27
     - Room of 11% needs the fastest band at 4.44 GHz or more at the window top and the slowest at 2.225 GHz or less, and the first regulator tops out at 0.506 V under 1.4 mA at ss.
     - serious
     - Those band edges; vring at least 0.58 V at the ss window top under the ring's full current.
     - Ring bench: slowest band at most 2.107 GHz, fastest at least 5.030 GHz over the nine runs. regulator_top met (0.592 V). band_room was 9.45% at ss and 125 °C with the first pass device and decoupling, and is now met at every run, least 12.65% at ss and 125 °C, where the in-band tuning is 36.2% (ring bench by hand at all nine runs, ``doc/notes/reg-loop-bandwidth.rst``).

Findings of the review of the second ring
-----------------------------------------

The second ring and regulator were read against the plan, a fresh clone's CI was run whole, and the regulator's noise was measured on its own. The findings R28 to R39 are listed below. The third regulator, with the quiet mapping, answers R28 to R30 and R35 to R39 (design note on the quiet mapping of the regulator), and its bias chains and law amplifier sized against mismatch answer R31 (design note on the mismatch of the regulator's pivot and law). The figures below come from the CI run of commit 2c0d169 unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run, status
   * - R28
     - Jitter at ss, 125 °C and 4.0 GHz was 12.67 ps against 5 (CI run of commit 972db1d), 11.75 ps of it the regulator's own noise, 78.6 nV/√Hz referred to vctrl, 77 of the 79 nV/√Hz from the translinear mapping stage, whose floor is about √(22·4kTR).
     - fatal
     - A new mapping: a converter forces vctrl less a window bottom across rmap and draws that current from the error amplifier's summing node, whose load is a resistor and a long triode pmos. The pivot, the window bottom and the triode's gate come from slow loops and filters that only gates see.
     - Noise bench at ss (CI run of commit 4eec412): jitter 2.55 ps (row jitter and the 4 ps stretch row met), regulator 0.937 ps (row regulator_jitter, at most 1.2 ps, met), model estimate from schematic sensitivities.
   * - R29
     - With the mapping bypassed the second regulator still gave 17.7 nV/√Hz, its amplifier about 5.6 nV/√Hz and its 5 and 15 kΩ feedback and diode pivot the rest.
     - serious
     - The amplifier at 1 mA with 128-fin inputs, the feedback replaced by the load of the summing node (85 Ω and a 546-fin triode), the pivot seen only through a 20 kΩ and 32 pF filter.
     - Noise bench at ss, regulator term by part: amplifier 0.461 ps (budget 0.6), feedback and pivot copy 0.478 ps (budget 0.5), mapping 0.596 ps (budget 0.9), references and biases 0.287 ps (CI run of commit 4eec412). The largest densities referred to vctrl from 1 to 125 MHz are 3.52, 3.41 and 4.36 nV/√Hz at the lock point's 7.63 GHz/V, so the amplifier and feedback stand above their density guides and inside their jitter budgets.
   * - R30
     - The reference's noise reached vring through the pmos reference that fed the pivot and the mapping's tails (4.05 ps), and a capacitor on the diode pivot filtered nothing below about 80 MHz.
     - serious
     - Every reference that a gate sees is filtered by a series resistor and capacitor (pivot 20 kΩ and 32 pF, shifter bias 100 kΩ and 20 pF, triode gate 100 kΩ and 10 pF after the law loop's 20 pF), and the pump's master gate slowed with 10 pF, because its loop rang near 10 MHz.
     - Noise bench at ss: reference term 0.283 ps against 0.5 (row reference_jitter, met, CI run of commit 4eec412). Through the regulator the reference gives under 1.9 nV/√Hz at 1 MHz and under 0.9 nV/√Hz from 3 to 30 MHz referred to vctrl (.noise of the reference and regulator at the lock point, schematic). Before the pump's master was slowed the term was 0.504 ps, most of it through the pump (``doc/notes/cp-master-noise.rst``).
   * - R31
     - The threshold offsets of the ring, regulator, reference and buffers move f at the fixed 4.0 GHz vctrl from 3.85 to 4.18 GHz at ff over the 30 seeds (about -3.8 to +4.5%), and no row bounded it. The loop takes the offset up in vctrl, which spends the room that the plan gives to the drift.
     - moderate
     - A project row on that spread, at most ±3% at every corner.
     - The phases bench prints f_spread_low_pct and f_spread_high_pct, the lowest and highest seed frequency as a change from the run without mismatch at the same band and vctrl. Rows mismatch_spread_low (at least -3%) and mismatch_spread_high (at most +3%) judge them at tt, ss and ff, each at its own temperature. With the third regulator as first built they were -3.602 and +4.913% at tt, -2.501 and +4.315% at ss and -4.907 and +6.321% at ff (CI run of commit d2f0fd8), because the mirrors that set the pivot's current and the law amplifier's loads were short and in weak inversion: one sigma on one device at a time moved vring by 6.0 to 6.9 mV in root sum of squares at the three corner temperatures (.op of the reference and regulator). With those mirrors, the reference's chain and the law amplifier long, the scan gives 1.8 to 1.9 mV, and the rows are met with -1.299 and +1.171% at tt, -1.004 and +0.816% at ss and -1.628 and +1.922% at ff (phases bench, schematic; design note on the mismatch of the regulator's pivot and law). With the second regulator the spread at ff was about -3.8 to +4.5% (CI run of commit 972db1d).
   * - R32
     - The pfd bench had no project row, so CI never ran it, against R23. Its figures by hand were a reset pulse of 40.3 to 72.7 ps and a width difference for a 20 ps error of 17.5 to 18.4 ps late and -21.8 to -22.9 ps early over six runs.
     - moderate
     - Rows on the detector's gain through zero, (late - early)/40 ps within 0.9 to 1.1, and on the reset pulse, at most 100 ps, at every corner and temperature end.
     - The pfd deck prints gain_through_zero from the up-minus-down width differences for a feedback edge 20 ps late and 20 ps early, and reset_pulse_ps, the longer of the up and down pulses with the edges aligned. Each figure is a single expression of its measures, so a measure that finds nothing leaves it unset and voids the run. Rows detector_gain and detector_reset_pulse run at tt, ss and ff at -40 and 125 °C. The gain is 1.000 to 1.014 (17.45 to 18.41 ps late, -21.75 to -22.91 ps early) and the reset pulse 41.2 to 74.1 ps, longest at ss and 125 °C, so both rows are met at all six runs (``signoff sim signoff/sislok.toml pfd --corner C --at temp=-40,125 -j 2`` for tt, ss and ff at commit c740069, schematic). A corner's two runs took 20.4 to 21.9 s of CPU side by side on a shared machine, 9.2 to 10.4 s of it analysis time in the deck's log. With every wire load doubled (``make wires-2x`` on commit 556e5dd) the reset pulse at ss and 125 °C is 101.8 ps against 100, the one row missed at 2x (pending ``wire-loads-doubled``).
   * - R33
     - R18 was still open. Both circuit faults were caught on the reference bench's row, and no project row on a model figure existed.
     - serious
     - As R18.
     - Closed with R18 by the project row crossover_n16 and the pump mirror fault judged on it. The model bench at tt and 125 °C gave 10.32 MHz on the sources of commit 77d4851 and 5.44 MHz on a patched copy, and in the CI runs of commits 90e79c4 and 2c0d169 10.087 MHz and 5.388 MHz with the patch, so the fault is caught (model, blocks from schematic).
   * - R34
     - The model interpolated every table linearly in temperature between -40 and 125 °C, while the ring's drift at the lock points is curved. On the second ring with the second regulator the slope of ln f from -40 to 0 °C at ff and 3.0 GHz was 0.037 %/°C against the straight line's 0.0154 %/°C, so the model's ramp understated the tracking error where the drift is steepest.
     - moderate
     - Tables at -40, 25 and 125 °C, quadratic in the temperature input (R25), in the Verilog-A oscillators and pump and in the model's Python side; the ramp bench prints the model's slope at -40 °C beside the ring's.
     - Tests with a known curved table (within 0.1% at 0 and 90 °C in the Python blend and in both oscillators under ngspice, a linear table stays linear). The ramp bench prints the model's d ln f/dT at -40 °C over the ring's at every target: 0.974 to 1.027 at tt, ss and ff (CI run of commit 2c0d169, model), against the 10% asked. On the present ring the frequency sags 0.5 to 1.1% below the straight line at 25 °C, so the slope at -40 °C is small and of either sign, and the straight line between the ends gave 0.012 to 0.028 %/°C more there. The tracking part of the ramp's error rises from 1.18 to 1.46 ps on the straight tables (CI run of commit 90e79c4) to 1.58 to 3.68 ps on the quadratic ones (design note on the model tables at three temperatures). The ramp calibrated at 125 °C and run down and back (``make ramp-reverse``) locked and held at tt, ss and ff with peak errors of 7.41, 12.62 and 4.11 ps (model and circuits of commit 659a29a, outside CI). A quadratic leakage dips below zero between -40 and 25 °C, by at most 0.67 nA over the corners (about 0.25 ps at the smallest pump current), and overstates it between 25 and 125 °C.
   * - R35
     - A filter below 1 MHz starts from 0 V after the supply ramp, which holds the ring off past the start-up row or leaves the pivot low through the band search.
     - fatal
     - A one-shot from en (300 kΩ and 1 pF into two inverters) closes a pmos switch across each filter resistor for about 300 ns after en, which covers the sequencer's start-up and preset cycles. It settles the pivot's filter, not the shifter's gate: that is set by the shifter's own slow loop and is still settling through the band search and the gain counts.
     - Startup bench at every corner and temperature end with the one-shot: startup_time met, 59.3 ns at most (ss, -40 °C), against 46.6 ns before the bias chains were made long (CI run of commit d2f0fd8) and 113.95 ns with a 100 pF pivot filter (CI run of commit 10a2a6f). The logic is unchanged, because the one-shot is inside the regulator, and the model's regulator is its measured gain and pole, so the logic and model benches do not see the filters.
   * - R36
     - The mapping's load and the amplifier's feedback return signal current to the pivot, which asks 17 Ω or less there up to 100 MHz, and a filtered pivot cannot give that.
     - fatal
     - The load returns to the amplifier's summing node, which the amplifier holds at the filtered pivot, so the node that carries signal current is the amplifier's own input and only the amplifier's gate sees the filtered pivot.
     - The transfer at the nine runs (.dc of the reference and regulator) and the ring and ramp rows, met at every corner. The summing node's impedance was not measured on its own.
   * - R37
     - A transfer tolerance of ±5 mV does not hold the ring rows, because 5 mV cold and -5 mV hot move the drift at the ss lock point from -3.16% to -6.6%.
     - serious
     - The rows run on the new regulator are the judge.
     - As first built, the third regulator's transfer differed from the second's by -22.7 to +16.2 mV common to the three temperatures and by -7.5 to +8.2 mV between them (.dc at the nine runs with a 2.6 kΩ load), outside the plan's ±5 and ±0.8 mV. With the law fitted again after the changes against mismatch (R31) it differs from the second's by -30.8 to +8.3 mV common to the three temperatures and by -7.5 to +12.4 mV between them, and from the third as first built by -9.8 to -5.3 mV and -5.9 to +4.7 mV. Its rows: drift 4.28% at ff, 2.68% at tt and 2.39% at ss, slope at most 0.0425 %/°C, gain ratio 0.764 to 0.808, Kvco/f 1.615 to 2.657 per volt, least room 11.74% (ss, 125 °C), all met. As first built (CI run of commit d2f0fd8) they were 5.31% at ff, at most 0.0432 %/°C, 0.805 to 0.853, 1.47 to 2.41 per volt and 11.44% (ff, 125 °C).
   * - R38
     - Noise limits read at 10 MHz leave filtered sources unbounded, because 42% of a flat source's jitter lies below 10 MHz.
     - moderate
     - Every budget is a jitter term integrated from 1 to 125 MHz at the lock point.
     - The noise bench prints the regulator's term by part and the rows regulator_jitter (at most 1.2 ps, met at 0.937 ps) and reference_jitter (at most 0.5 ps, met at 0.283 ps) in the CI run of commit 4eec412.
   * - R39
     - The figure-of-merit aim of -232 dB is out of reach of the plan's own budgets.
     - moderate
     - The aim is -225 dB or lower, printed beside the jitter.
     - Noise bench at ss: -227.4 dB at 2.80 mW (CI run of commit 4eec412).
   * - R40
     - Buffers sharing one offset draw hid their mismatch; with a draw each, spacing reached 3.42 ps.
     - serious
     - Wider buffer inputs with 40 nm pmos; the ring's fixed load trimmed to match.
     - Phases bench on commit 34ea48d: at most 1.75 ps (ff), met.
   * - R41
     - Enabled after running disabled, the pump's master amplifier had both inputs at ground, and the pump stayed off for about 100 µs.
     - fatal
     - cp_en gates the selects alone; biases keep running.
     - pump_start rows 0.978 to 1.004; loop-release at tt locks in 361 ns.
