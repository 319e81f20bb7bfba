Sislok datasheet
================

Sislok is an eight-phase ring PLL that synthesises 2.5, 3.0, 3.5 and 4.0 GHz from a 250 MHz reference (N = 10, 12, 14, 16) for the samplers of a four-lane serial receiver. It is designed in ASAP7 low-threshold FinFETs at 0.7 V ± 5% from -40 to 125 °C and is pre-layout. Every figure below names the run that made it and says whether it comes from the schematic (transistors, pre-layout) or from a behavioural model. A run is named by its bench and corner, as made by ``signoff sim signoff/sislok.toml BENCH --corner C`` (with ``--at temp=T`` where given) on the sources of this revision unless stated otherwise.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ref_in
     - in
     - 250 MHz reference, full swing
   * - clk0 to clk7
     - out
     - eight phases, 45° apart, each loaded by four sampler inputs and 5 fF of wire
   * - div_out
     - out
     - divided clock, rises once every N ring cycles (detector feedback)
   * - div2
     - out
     - ring clock divided by 2, counted by the control logic
   * - band2 to band0
     - in
     - capacitor band, 0 slowest, 7 fastest
   * - code5 to code0
     - in
     - pump code, Icp = 0.7 uA · code at 0.7 V
   * - nsel1, nsel0
     - in
     - divider, N = 2 · (5 + nsel)
   * - pre_en
     - in
     - connects the selected preset tap onto vctrl and vc1
   * - sel1, sel0
     - in
     - preset tap: 00 and 11 Vmid, 01 V1, 10 V2
   * - cp_en
     - in
     - pump enable
   * - en
     - in
     - reference, regulator and ring enable; the ring receives its start-up kick while en is low
   * - vdd, vss
     - supply
     - 0.7 V ± 5%

Registers
---------

The control logic has a synchronous register port on ref_clk (reg_write, reg_address[2:0], reg_write_data[15:0] and reg_read_data[15:0] of ``sislok_ctrl``). A write takes effect at the next rising edge of ref_clk, and read data appears one cycle after the address. The sequencer takes mode, N and the fallback code during start-up, so a later write takes effect at the next restart. Unlisted bits and addresses 5 to 7 read 0.

.. list-table::
   :header-rows: 1

   * - address
     - register
     - bits
     - field
     - reset value
     - access
     - function
   * - 0
     - control
     - 0
     - mode
     - 1
     - read, write
     - 1 calibrated, 0 fallback
   * - 0
     - control
     - 2:1
     - nsel
     - 0
     - read, write
     - N = 10 + 2·nsel
   * - 0
     - control
     - 8:3
     - fallback_code
     - 26
     - read, write
     - pump code in fallback mode
   * - 1
     - command
     - 0
     - restart
     - 0
     - write
     - writing 1 restarts the whole sequence from the start-up step; reads 0
   * - 2
     - status
     - 0
     - lock
     - 0
     - read
     - loop locked
   * - 2
     - status
     - 1
     - search_fail
     - 0
     - read
     - predicted lock point outside the window
   * - 2
     - status
     - 2
     - cal_fail
     - 0
     - read
     - dcount below its floor
   * - 2
     - status
     - 3
     - lock_fail
     - 0
     - read
     - no lock within 256 cycles of release, or lock lost
   * - 2
     - status
     - 4
     - osc_fail
     - 0
     - read
     - no div2 activity after three start-up tries
   * - 2
     - status
     - 5
     - clamp
     - 0
     - read
     - decoded code clamped to 1 or 63
   * - 2
     - status
     - 6
     - done
     - 0
     - read
     - calibration finished and pump released
   * - 2
     - status
     - 10:8
     - band
     - 4
     - read
     - band in use
   * - 3
     - code
     - 5:0
     - code
     - 0
     - read
     - pump code in use
   * - 4
     - dcount
     - 13:0
     - dcount
     - 0
     - read
     - count at V2 minus count at V1 over 96 cycles, two's complement

The fallback code resets to 26. With the budget's highest Kvco of 10 GHz/V at N = 10 and VDD = 0.735 V, code 26 gives an asymptotic crossover of 15.2 MHz, the highest fallback crossover of the architecture's loop budget. At 5 GHz/V, N = 16 and 0.665 V it gives 4.3 MHz.

Operating corners
-----------------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD
     - temperature
     - resistors, capacitors
   * - tt
     - tt
     - 0.700 V
     - 25 °C
     - nominal
   * - ss
     - ss
     - 0.665 V
     - 125 °C
     - +20%
   * - ff
     - ff
     - 0.735 V
     - -40 °C
     - -20%

A row that names temperatures runs at each of them at every corner: the ring bench and the reference bench at -40, 25 and 125 °C, the model bench and the startup bench at -40 and 125 °C. The ramp bench runs once a corner and moves its own temperature input from -40 to 125 °C and back. The jitter and spur rows run at ss alone.

Rows and margins
----------------

The table holds every row of the specification and of the project's own configuration, with its limit, its worst figure and the margin to the limit, in calibrated and in fallback mode, at the estimated wire loads (1x, each local net 0.15 fF and each sampler wire 5 fF) and with every wire load doubled (2x, 0.30 fF and 10 fF, ``spice/sislok_wire_2x.inc``), and how each margin moves. On ASAP7 no analog block is drawn, so the run at 2x stands in for layout parasitics. The 1x figures come from the CI run of commit d2fb4a9 (``signoff run signoff/sislok.toml``) and the 2x figures from ``make wires-2x`` on the same commit, both ended SIGNOFF OPEN with all three planted faults caught. A figure names its bench, corner and temperature and says whether it comes from the model or the schematic, and a row that a run could not measure lists the places without a figure. Fallback mode has rows of its own only for lock and phase margin; rows of benches that no pump code bears on hold for both modes, and the loop, ramp, noise and spur benches run in calibrated mode only.

.. include:: margins.rst

With every wire load doubled the ring slows by about 4 to 6% (the fastest band at ss and 125 °C falls from 3.48 to 3.29 GHz and the least room from -13.2 to -17.7%), so at tt and 125 °C calibration at N = 16 also ends in search_fail and the model rows lose that run. The reference spur rises by 3.9 dB to -63.8 dBc, the duty error by 0.33 points to 1.78%, the settled phase error at tt from 0.23 to 6.59 ps, the step agreement at ff from 2.85 to 4.79% and the power from 0.61 to 0.73 mW at tt. The start-up time grows by 0.7 ns. The first run at 2x, on commit e2c5144, also stopped the model and ramp benches at ss and 125 °C, whose offset deck missed its second edge pair (``doc/notes/model-offset-edge-spacing.rst``), and the loop bench at ff, whose settling run found no operating point (``doc/notes/loop-settling-operating-point.rst``). Both were mended before the runs above.

Frequency bands
---------------

The regulator maps the control window, vctrl from 0.30 V to VDD - 0.20 V, onto the ring supply. The table gives each band over the window at tt and 25 °C, from the ring bench (ring, regulator, reference and twelve buffers with their loads, schematic, in the nine-run sweep named below). Kvco is taken between the V1 and V2 taps, and the curvature is the local gain at the centre tap (0.571 of VDD) against that. The drift is the frequency change at the centre tap from -40 to 125 °C at tt, from the ramp bench, which measures every band at both temperature ends.

.. list-table::
   :header-rows: 1

   * - band
     - f min (GHz)
     - f max (GHz)
     - Kvco (GHz/V)
     - curvature (%)
     - drift -40 to 125 °C (%)
   * - 0
     - 1.801
     - 2.719
     - 4.62
     - -0.24
     - -14.7
   * - 1
     - 1.917
     - 2.883
     - 4.85
     - -0.34
     - -15.1
   * - 2
     - 2.074
     - 3.098
     - 5.16
     - -0.31
     - -15.5
   * - 3
     - 2.229
     - 3.312
     - 5.46
     - -0.27
     - -16.0
   * - 4
     - 2.482
     - 3.652
     - 5.89
     - -0.39
     - -16.6
   * - 5
     - 2.708
     - 3.949
     - 6.25
     - -0.51
     - -17.3
   * - 6
     - 3.033
     - 4.370
     - 6.75
     - -0.33
     - -18.1
   * - 7
     - 3.374
     - 4.802
     - 7.13
     - -0.99
     - -18.9

Coverage over corners, from the ring bench's nine runs (``signoff sim signoff/sislok.toml ring --corner tt,ss,ff --at temp=-40,25,125``, schematic). The room is the least, over the four targets 2.5, 3.0, 3.5 and 4.0 GHz, of the chosen band's reach beyond the target to the nearer window edge, as a share of the target, and it is negative by how far a target lies outside its band. The step is the largest between adjacent bands at the centre tap, the tuning the least in-band tuning over the window, Kvco the gain at the lock points of the targets that have one, and the power that of the ring and regulator at the 4.0 GHz lock point (at the window edge nearer 4.0 GHz where it has none).

.. list-table::
   :header-rows: 1

   * - run
     - lowest (GHz)
     - highest (GHz)
     - least overlap (%)
     - room (%)
     - step (%)
     - tuning (%)
     - Kvco at lock (GHz/V)
     - ring power (mW)
     - CPU (s)
   * - tt, -40 °C
     - 1.896
     - 5.469
     - 36.4
     - 17.9
     - 11.6
     - 39.9
     - 5.83 to 8.70
     - 0.31
     - 94
   * - tt, 25 °C
     - 1.801
     - 4.802
     - 29.5
     - 12.8
     - 11.1
     - 34.7
     - 4.79 to 7.15
     - 0.32
     - 84
   * - tt, 125 °C
     - 1.774
     - 4.233
     - 21.4
     - 5.8
     - 10.5
     - 28.0
     - 4.04 to 5.06
     - 0.36
     - 93
   * - ss, -40 °C
     - 1.224
     - 4.325
     - 31.5
     - 8.1
     - 16.5
     - 41.4
     - 7.14 to 8.88
     - 0.23
     - 88
   * - ss, 25 °C
     - 1.196
     - 3.849
     - 23.7
     - -3.8
     - 15.9
     - 35.0
     - 5.55 to 6.64
     - 0.25
     - 71
   * - ss, 125 °C
     - 1.226
     - 3.477
     - 15.3
     - -13.1
     - 14.9
     - 27.3
     - 4.67 to 5.21
     - 0.27
     - 87
   * - ff, -40 °C
     - 2.830
     - 6.555
     - 38.0
     - -13.2
     - 7.8
     - 37.0
     - 7.02 to 7.45
     - 0.48
     - 108
   * - ff, 25 °C
     - 2.619
     - 5.721
     - 32.3
     - -4.8
     - 7.7
     - 33.1
     - 5.55 to 6.39
     - 0.47
     - 87
   * - ff, 125 °C
     - 2.481
     - 4.961
     - 25.0
     - 0.7
     - 7.2
     - 27.6
     - 4.02 to 4.67
     - 0.52
     - 98

At ss the fastest band stops at 3.48 GHz (125 °C) and 3.85 GHz (25 °C), short of 4.0 GHz, and at ff the slowest band starts at 2.83 GHz (-40 °C) and 2.62 GHz (25 °C), above 2.5 GHz, so the rows band_low_edge and band_high_edge stay open. The least overlap of adjacent bands is 15.3%, at ss and 125 °C, and that row is met. The room row of the project (band_room, at least 11%, the drift budget plus 5%) is met only at tt -40 and 25 °C. The bands tune 27 to 41% each, but the whole span moves with process and temperature. At a fixed vctrl the ring slows by 19.6% (ss) to 23.0% (ff) from -40 to 125 °C, worst over the window and the bands that the logic's rule picks at -40 °C (ramp bench drift_pct), against the plan's 6%. The figures and CPU times are those of the CI run of commit d2fb4a9, with the machine's cores shared by every bench. A redesign of the ring and its supply was run three times and not taken, because its drift and gain were far over their budgets and two of its nine runs found no operating point (``doc/notes/ring-redesign-attempts.rst``). How the bench settles after each vctrl step and band switch is in ``doc/notes/ring-settling.rst``, and where its CPU time goes in ``doc/notes/ring-bench-cost.rst``.

Closed loop
-----------

The loop bench (``signoff sim signoff/sislok.toml loop``) starts from the band, pump code and preset (vctrl, vc1) that the model's calibration with the real logic chose at N = 16 and the corner's temperature, with the model's blocks and ring measured at that temperature alone and without mismatch seeds, as in the transistor deck. It trims vctrl on the whole transistor deck with the pump enabled at code 0 (6 ns runs at a 3 ps step, 2 ps where 3 ps stops), and then applies a 50 ps reference step. The whole loop on transistors at a 2 ps step costs more than 30 minutes of CPU a corner, so two runs stand in for it as the specification allows, side by side with the model's own response to the same step:

* the settling run: detector, pump, filter, preset, reference and regulator on transistors, with a Verilog-A oscillator and divider that read vring behind the transistor regulator and follow the ring bench's f(vring) at the corner, 300 ns at a 2 ps step with the step at 40 ns (transistors and model);
* the cycle run: the whole loop on transistors, started in lock, with the reference moved 50 ps earlier for ten reference cycles (schematic).

The bench reports lock only when the settling run meets the lock definition (the last 20 reference cycles count alike and the detector phase error moves by less than 2 ps) and the cycle run shows ten divided edges for ten reference edges and a correction of the right sign (vc1 rises and the phase error falls). The step agreement is the larger of the relative difference of the crossovers fitted to the settling run's and the model's responses, and their largest difference normalised to the step. Where the model's calibration ends without a band, the loop has no start point and the bench prints locked = 0.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 25 °C
     - ff, -40 °C
     - ss, 125 °C
   * - model calibration at N = 16: band, code, vctrl
     - 7, 44, 0.384 V
     - 1, 42, 0.439 V
     - search_fail (4.0 GHz above band 7)
   * - Kvco at the lock point, trims, trimmed vctrl, frequency
     - 7.15 GHz/V, 2 at 3 ps, 0.400 V, 3.997 GHz
     - 6.86 GHz/V, 2 at 2 ps, 0.449 V, 3.998 GHz
     -
   * - settling run: lock, settled phase error, spread over the last 20 cycles
     - locked, 0.23 ps, 0.68 ps
     - locked, 4.20 ps, 1.22 ps
     -
   * - settling run: fitted crossover and phase margin
     - 10.28 MHz, 61.1°
     - 10.12 MHz, 62.1°
     -
   * - model's response: fitted crossover
     - 10.34 MHz
     - 10.41 MHz
     -
   * - step agreement (crossover part, peak part)
     - 2.46% (0.59%, 2.46%)
     - 2.85% (2.85%, 2.55%)
     -
   * - cycle run: divided and reference edges, first and last error, rise of vc1
     - 10, 10, 48.5 ps, 10.6 ps, +0.31 mV (3 ps step)
     - 10, 10, 49.2 ps, 7.0 ps, +0.37 mV (2 ps step)
     -
   * - supply power at 4.0 GHz (cycle run)
     - 0.61 mW
     - 0.86 mW
     -
   * - CPU: model calibration, trims, cycle run, settling run, whole bench
     - 145 s, 95 s, 439 s, 731 s, 1437 s
     - 156 s, 219 s, 649 s, 773 s, 1821 s
     - 117 s in all

These figures come from the loop bench in the CI run of commit d2fb4a9 (``signoff run``, the same bench at tt, ff and ss, two simulations at a time beside the other benches; schematic, the settling run transistors and model). The whole loop on transistors for 300 ns (``make loop-full``, tt, an earlier revision of the bench that set the code from the ring's Kvco) locked with 3.8 ps of settled phase error and a fitted 10.05 MHz and 62.6°, at 3220 s of CPU for the run. The power is far under the specification's 14 mW because the ring draws about 0.12 mA, which costs jitter (see the noise budget). The fitted loop delay is not quoted as a figure, because the fit trades it against the third pole.

.. image:: plots/lock_transient_tt.png

Behavioural model
-----------------

The model bench (``signoff sim signoff/sislok.toml model``) measures the blocks and the ring at the corner and the temperature of test, fits the behavioural loop and runs it with the real logic through d_cosim from reset at N = 10, 12, 14 and 16 in both modes, then fits crossover and margin to each lock's response to a 50 ps reference step. Its deck, its blocks and its full results are in ``doc/behavioural_loop.rst``. The table gives both modes side by side, over the N whose calibration passed, from its six runs in the CI run of commit d2fb4a9 with the decoder constant 382 (model, blocks from schematic). Fallback mode uses the default code 26.

.. list-table::
   :header-rows: 1

   * - run
     - calibrated: crossover, least margin
     - fallback: crossover, least margin
     - lock time
     - CPU
   * - tt, -40 °C
     - 9.84 to 10.28 MHz, 64.4°
     - 7.27 to 7.97 MHz, 65.4°
     - 2.49 µs
     - 345 s
   * - tt, 125 °C
     - 10.67 to 11.06 MHz, 63.8°
     - 4.73 to 5.99 MHz, 63.0°
     - 2.49 µs
     - 323 s
   * - ss, -40 °C
     - 8.45 to 8.54 MHz, 65.4°
     - 5.99 to 7.74 MHz, 66.2°
     - 2.49 µs
     - 326 s
   * - ss, 125 °C
     - 10.31 to 10.56 MHz, 63.0°, search_fail at N = 14, 16
     - 5.66 to 6.05 MHz, 67.2°, search_fail at N = 14, 16
     - 
     - 254 s
   * - ff, -40 °C
     - 10.36 to 10.88 MHz, 62.6°, search_fail at N = 10, 12
     - 6.73 to 7.70 MHz, 60.1°, search_fail at N = 10, 12
     - 
     - 320 s
   * - ff, 125 °C
     - 11.18 to 11.62 MHz, 62.4°, search_fail at N = 10
     - 5.09 to 5.74 MHz, 56.3°, search_fail at N = 10
     - 
     - 311 s

Lock from reset, calibration included, took 2.49 µs in every calibrated case that passed its search. The model rows are met at tt -40 and 125 °C and ss -40 °C. At the other three runs the first ring leaves some targets outside its bands, so calibration and fallback end in search_fail for those N, and the rows have no figure there. The static error of pump offset and leakage is a figure of the ramp bench, which carries the mismatch seeds (see the temperature ramp). How each margin moves when every wire load doubles is in the section on rows and margins.

Control logic around the model
------------------------------

The logic bench (``signoff sim signoff/sislok.toml logic``) runs the Icarus reset test and nineteen closed-loop cases, each a calibration from reset with the real logic through d_cosim in the behavioural loop (model). The bench takes no figures from other benches: its oscillator is a nominal ring of the frequency plan (eight bands, steps of 7.5%, Kvco of 5.6 to 9.4 GHz/V at 0.70 V and 25 °C), and its pump, filter, taps and preset are the nominal values of the architecture. Each case is judged against its expected outcome, within the architecture's cycle counts plus two cycles of the reset synchroniser. A lock flag counts as false when, over the 20 reference cycles before it, the divided count differs from the reference count or the model's detector phase error reaches 30 ps. The table comes from the run with the decoder constant k = 382 (logic bench, 152.8 s of CPU). Cycles are counted from the release of rst_n, or from the restart.

.. list-table::
   :header-rows: 1

   * - case
     - finding
     - expected
     - outcome
     - cycles
     - band
     - code
     - vctrl at lock (V)
   * - middle n10
     - -
     - lock
     - lock
     - 623
     - 0
     - 35
     - 0.400
   * - middle n12
     - -
     - lock
     - lock
     - 623
     - 3
     - 35
     - 0.400
   * - middle n14
     - -
     - lock
     - lock
     - 623
     - 5
     - 35
     - 0.400
   * - middle n16
     - -
     - lock
     - lock
     - 623
     - 7
     - 35
     - 0.400
   * - edge n10
     - -
     - lock
     - lock
     - 623
     - 0
     - 30
     - 0.335
   * - edge n16
     - -
     - lock
     - lock
     - 587
     - 7
     - 41
     - 0.465
   * - edge n12
     - -
     - lock
     - lock
     - 623
     - 3
     - 34
     - 0.384
   * - edge n14
     - -
     - lock
     - lock
     - 623
     - 5
     - 34
     - 0.384
   * - above middle n12
     - L2
     - lock
     - lock
     - 623
     - 3
     - 36
     - 0.408
   * - out of band
     - -
     - search fail
     - search fail
     - 367
     - -
     - -
     - -
   * - fallback out of band
     - L3
     - search fail
     - search fail
     - 367
     - -
     - -
     - -
   * - window 1pct
     - L4
     - search fail
     - search fail
     - 367
     - -
     - -
     - -
   * - held 0p3pct low
     - O4
     - lock fail
     - lock fail
     - 688
     - -
     - -
     - -
   * - held 1pct high
     - O4
     - lock fail
     - lock fail
     - 688
     - -
     - -
     - -
   * - no div2 edges
     - L5
     - osc fail
     - osc fail
     - 98
     - -
     - -
     - -
   * - gain clamp n16
     - R11
     - lock
     - lock
     - 623
     - 7
     - 63 (clamped)
     - 0.400
   * - nearer band room
     - R8
     - lock
     - lock
     - 623
     - 4
     - 45
     - 0.439
   * - fallback n16
     - -
     - lock
     - lock
     - 611
     - 7
     - 26
     - 0.400
   * - restart in gain count
     - -
     - lock
     - lock
     - 625
     - 5
     - 35
     - 0.400

The bench printed failures = 0, cases = 19, out_of_band_flagged = 1, false_locks = 0 and reset_unknowns = 0, so the rows logic_failures, logic_cases, search_failure_reported, no_false_lock and reset_clean are met. The held cases move the oscillator 0.3% low at N = 16 and 1% high at N = 10 once the pump runs, so their final vctrl lies outside the window by design. The case nearer_band_room keeps the band nearer by count at the centre tap, as the architecture asks, and that band keeps 10.8% of room against the 11% of the room budget (``doc/notes/logic-nearer-band-room.rst``). The bench's time step and its check against a ten times finer step are in ``doc/notes/logic-time-step.rst``.

Noise budget
------------

The noise bench (``signoff sim signoff/sislok.toml noise``) estimates the jitter from 1 to 125 MHz by source. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an estimate from simulated sensitivities and device noise (model). The ring's impulse sensitivity comes from 25 charge kicks of 100 aC on one ring node in one transient of the ring with its regulator, reference and buffers (five kicks at 200 aC check that it is linear, five on another node that the nodes are alike), and its device noise from ``.noise`` at 16 bias points along the cycle, combined in the form of "A General Theory of Phase Noise in Electrical Oscillators" with the noise modulated through the sensitivity. The regulator's noise referred to vctrl and the pump's output noise come from ``.noise`` at the lock point. Each source passes through the loop's transfer function (5 kΩ, 19 pF, 0.5 pF, N = 16, 250 MHz). The phase buffers, the detector and the reference are not in the budget.

.. list-table::
   :header-rows: 1

   * - term
     - tt, 25 °C, 4.0 GHz
     - ss, 125 °C, 3.47 GHz (fastest reachable)
     - budget
   * - ring (white; flicker corner under 0.5 MHz)
     - 2.26 ps
     - 2.66 ps
     - 2.5 ps
   * - regulator, largest noise referred to vctrl from 1 to 125 MHz
     - 2.00 ps, 29.2 nV/√Hz
     - 2.47 ps, 33.8 nV/√Hz
     - 2.0 ps, 4 nV/√Hz
   * - pump (reset pulse 53 and 72 ps)
     - 0.50 ps
     - 0.86 ps
     - 1.5 ps
   * - filter resistor
     - 1.08 ps
     - 1.11 ps
     - 1.0 ps
   * - total
     - 3.25 ps
     - 3.90 ps
     - 5 ps (stretch 4 ps)
   * - carrier, band, Kvco, pump code, crossover
     - 4.00 GHz, 7, 7.19 GHz/V, 42, 10.26 MHz
     - 3.47 GHz, 7, 5.07 GHz/V, 62, 9.96 MHz
     -
   * - ring current, figure of merit
     - 118 µA, -165.2 dB
     - 105 µA, -164.3 dB
     -
   * - CPU
     - 236 s
     - 196 s
     - 5 min

The jitter row is stated at ss, 125 °C and 4.0 GHz, which the ring does not reach, so the bench prints no jitter figure there and the row stays open. At 1 MHz the attenuator's resistors give 59% of the regulator's noise, and from 10 MHz on the amplifier's four devices give 92% (``doc/notes/noise-regulator-amplifier.rst``). The ring term at ss is set by white noise, and meeting 2.5 ps needs about 14% more ring current there (``doc/notes/noise-ring-budget.rst``). Phase noise by source at tt, 25 °C and 4.0 GHz:

.. image:: plots/phase_noise_tt.png

Reference spur
--------------

The spur bench (``signoff sim signoff/sislok.toml spur``) takes the reference spur from the ripple that the detector, pump and filter leave on vctrl in lock at N = 16, as 20·log10(Kvco·A/(2·fref)), with A the amplitude of vctrl at 250 MHz and Kvco the largest gain of the bands in use (schematic). One ring run holds every band at the centre tap, from which the logic's rule picks the bands for 2.5, 3.0, 3.5 and 4.0 GHz, and a second holds those bands at the window's five points. A target inside its band takes the local gain at its lock point. A target outside its band takes the band's largest gain between adjacent window points as a bound, at the window edge nearer the target. The pump code is the one that the decoder sets at N = 16 from the count difference at the V1 and V2 taps of the band with the largest gain.

The detector, pump and reference carry the threshold offsets of the 30 mismatch seeds. The seeds with the largest and the smallest mismatch of the static up and down currents at the lock point are run in lock, and the larger ripple stands. The lock deck drives reference and feedback through the bench drivers into the detector, pump, filter, idle preset and the regulator's input. The feedback phase is moved until the net charge into the filter a cycle is under 0.5 ps of the pump current, and the ripple is read at zero net charge (``doc/notes/spur-static-phase.rst``, ``doc/notes/spur-seed-ranking.rst``).

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 25 °C
     - ss, 125 °C
     - ff, -40 °C
   * - band, vctrl, Kvco used
     - 7, 0.384 V, 7.17 GHz/V
     - 7, 0.465 V, 5.33 GHz/V (bound)
     - 0, 0.323 V, 7.42 GHz/V
   * - dcount, pump code
     - 138, 44
     - 90, 63 (clamped)
     - 139, 44
   * - worst seed, static phase
     - 9, +5.5 ps
     - 22, +28.4 ps
     - 11, -7.9 ps
   * - ripple at 250 MHz
     - 0.014 mV
     - 0.039 mV
     - 0.009 mV
   * - spur
     - -73.8 dBc
     - -67.7 dBc
     - -77.3 dBc
   * - CPU
     - 137 s
     - 108 s (161 s on a loaded machine)
     - 229 s

At ss and 125 °C the ring reaches neither 3.5 nor 4.0 GHz, so the figure there uses band 7's largest gain over the window as a bound, with the pump at the window top, where its up current is weakest, and the decoder's code clamped to 63. Calibration would end in search_fail at that point, so the figure bounds the spur rather than describing a lock that the logic reaches. The ripple is 0.039 mV against the 0.8 mV that the plan allows at 10 GHz/V. It is read on the second cycle of each run, which lies 0.45 to 0.8% under the fifth cycle's. These runs were made with ``--corner tt``, ``ss`` and ``ff`` on the bench's first revision, one simulation at a time, and the CI run of commit d2fb4a9 gave the same -67.7 dBc at ss in 155 s of CPU.

Phases
------

The phases bench (``signoff sim signoff/sislok.toml phases``) measures the eight buffered clocks at 4.0 GHz over the 30 fixed mismatch seeds (schematic). The reference, regulator, ring, eight phase buffers with their sampler loads, the divider path buffer and three dummies are simulated as in the top cell. Every transistor of the ring, regulator, reference and buffers carries a threshold offset of 10 mV / sqrt(nfin · L / 20 nm) sigma. The band and vctrl for 4.0 GHz come from two ring runs without mismatch. Each seed starts from the settled state of a run without mismatch at that vctrl and is measured over two whole cycles after 0.9 ns. The spacing error is the largest \|t(k) − t(0) − k·T/8\| over the rising edges at VDD/2, and the duty error the largest \|high time / T − 50%\|, each the worst over the clocks, the cycles and the seeds.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 25 °C
     - ss, 125 °C
     - ff, -40 °C
   * - band, vctrl
     - 7, 0.384 V
     - 7, 0.465 V (window top)
     - 2, 0.408 V
   * - mean frequency over the seeds
     - 4.000 GHz
     - 3.462 GHz
     - 4.008 GHz
   * - spacing error, worst seed
     - 0.873 ps (seed 5)
     - 0.759 ps (seed 22), at 3.46 GHz
     - 0.847 ps (seed 5)
   * - duty error, worst seed
     - 1.456% (seed 29)
     - 1.069% (seed 29), at 3.46 GHz
     - 1.243% (seed 29)
   * - without mismatch
     - 0.063 ps, 0.474%
     - 0.023 ps, 0.25%
     - 0.061 ps, 0.427%
   * - CPU
     - 258 s
     - 253 s
     - 309 s

The specification's rows (2.5 ps, 50 ± 3%) are met at tt and ff. At ss and 125 °C the ring does not reach 4.0 GHz, so the bench prints the figures at the window top under other names, and the rows stay open there. The seeds run at the fixed lock vctrl, so the regulator's offsets spread their frequencies by about ±2.5%. Runs with the offsets on one group of cells at a time (tt, worst seeds) show the ring giving the spacing error (0.812 of 0.873 ps) and the buffers most of the duty error (1.283 of 1.456%). The pump, the sampler loads and the divider's clock loads carry no offsets. The runs were made with ``--corner tt,ss,ff -j 2`` on the bench's first revision, on a machine with other runs beside them, and the CI run of commit d2fb4a9 gave the same figures at 268 to 282 s of CPU a corner.

Start-up
--------

The startup bench (``signoff sim signoff/sislok.toml startup --corner tt,ss,ff --at temp=-40,125``, schematic) holds the reference, regulator, ring, filter and preset, the divider buffer with its three dummies and the divide-by-2. The eight phase buffers are merged into one input inverter of twice the width on each ring node. The logic's outputs reach the blocks through bench drivers, with pre_en and band2 high and sel and the other band bits low from reset, as the sequencer drives them. In the first case the supply ramps from zero in 20 ns with every node discharged. rst_n is taken as released when the ramp starts, the earliest release, so en rises six reference cycles later at 24 ns while the filter is still charging toward the mid tap. In the second case the ring starts in its common-mode state (0.40 V on ph0, ph2, ph4 and ph6, 0.04 V on the others), set as initial conditions with en high and the mid tap on the filter, and then receives the four kick cycles of a retry. The start-up time runs from en rising to the eighth rising edge of div2. The logic's own load on div2 is not in the bench.

.. list-table::
   :header-rows: 1

   * - corner, temperature
     - from the supply ramp
     - from the latched state
     - CPU
   * - tt, -40 °C
     - 20.73 ns
     - 7.93 ns
     - 146 s
   * - tt, 125 °C
     - 11.87 ns
     - 5.87 ns
     - 133 s
   * - ss, -40 °C
     - 33.38 ns
     - 9.48 ns
     - 149 s
   * - ss, 125 °C
     - 17.05 ns
     - 7.69 ns
     - 130 s
   * - ff, -40 °C
     - 12.79 ns
     - 7.40 ns
     - 137 s
   * - ff, 125 °C
     - 8.31 ns
     - 4.92 ns
     - 113 s

The row startup_time (at most 120 ns) is met at all six runs, and the worst is 33.4 ns at ss and -40 °C from the supply ramp. The CI run of commit d2fb4a9 gave the same times. The activity check counts div2 edges from 80 ns after en, so the ring runs before the check begins at every run. The bench runs at a 3 ps step ceiling, because ngspice stops with "timestep too small" above it, and takes 113 to 149 s of CPU a run against the architecture's 1 minute (``doc/notes/startup-time-step.rst``). A planted slip with the ring's kick device gated from en instead of its inverse left the ring stopped and gave 125 ns at tt and 125 °C on a patched copy (startup bench, run by hand, 297 s of CPU). It is not a sign-off fault, because a ring that never starts must be simulated to 125 ns after en, about 30 minutes of CPU over the row's six runs.

Temperature ramp
----------------

The ramp bench (``signoff sim signoff/sislok.toml ramp``) measures the blocks at -40 and 125 °C of the corner, runs the 30 pump seeds at 125 °C and follows the seed whose offset is worst there back to -40 °C, because one seed is one chip. It then calibrates the behavioural loop from reset at -40 °C with the real logic and ramps its temperature input to 125 °C in 50 µs and back, at N = 10 and 16 (model, blocks from schematic). A deck of 100 µs with every oscillator edge would cost about 700 s a run, so the ramp deck takes div2, the reference and the detector's mean up and down drive of each reference cycle from the oscillator's phase, and no ring edge or divider is simulated (``doc/notes/ramp-phase-oscillator.rst``). The detector error is read from that phase at each reference edge, and ripple within a reference cycle is not included. On a ramp ten times faster, run on both decks with one block set at tt, the peak error differed by 2.0 ps (309.3 against 311.3 ps). A run whose vctrl leaves the measured window after lock counts as not held, because beyond the window the model runs on straight lines that no bench measured, and the logic's own flag is printed beside it. The static part is the model's static phase error of pump offset and leakage at 125 °C at the code that calibration set, and the tracking part is the peak error with the static part taken out.

.. list-table::
   :header-rows: 1

   * - run
     - band, code
     - flag held
     - vctrl from -40 to 125 °C, window top
     - peak error
     - tracking part
     - static part at 125 °C
   * - tt, N = 10
     - 0, 33
     - 1
     - 0.402 to 0.512 V, 0.500 V
     - 27.81 ps
     - 13.55 ps
     - 14.26 ps
   * - tt, N = 16
     - 6, 36
     - 1
     - 0.384 to 0.527 V, 0.500 V
     - 30.61 ps
     - 16.78 ps
     - 13.82 ps
   * - ss, N = 10
     - 5, 29
     - 1
     - 0.360 to 0.424 V, 0.465 V
     - 34.27 ps
     - 14.23 ps
     - 20.03 ps
   * - ss, N = 16
     - 7, 37
     - 1
     - 0.428 to 0.570 V, 0.465 V
     - 50.86 ps
     - 30.78 ps
     - 20.08 ps
   * - ff, N = 10
     - search_fail
     -
     -
     -
     -
     -
   * - ff, N = 16
     - 2, 40
     - 1
     - 0.408 to 0.597 V, 0.535 V
     - 13.03 ps
     - 11.60 ps
     - 4.22 ps

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - drift at a fixed vctrl, -40 to 125 °C, worst over the window and the bands picked at -40 °C
     - -21.9%
     - -19.6%
     - -23.0%
   * - seed worst at 125 °C
     - 13
     - 13
     - 15
   * - pump offset and leakage at 125 °C at 10.9 µA, as a current and as a phase
     - 48.5 nA, 17.8 ps
     - 59.2 nA, 21.7 ps
     - 43.7 nA, 16.0 ps
   * - CPU
     - 526 s
     - 519 s
     - 492 s

The logic's lock flag held and the band did not change in every run that calibrated. In the band chosen cold, vctrl passed the window top before 125 °C in every 4.0 GHz run and at tt at 2.5 GHz, because the first ring slows 20 to 23% at a fixed vctrl, so ramp_lock_held is 0 at every corner and ramp_phase_error has no figure. The oscillator gain at the hot lock point is about half the cold one, which halves the loop's bandwidth and lifts the tracking part to 12 to 31 ps against the 7 ps of the ramp's split. At ss and 125 °C pump offset and leakage hold 21.7 ps at the budget's smallest pump current, against the 18 ps (49 nA) of the split. Calibrated at 125 °C at ss and ramped down and back (``make ramp-reverse CORNER=ss``, on the bench's first revision with the worst seed at each end), N = 10 held with a peak error of 20.4 ps and vctrl 9 mV above the window bottom at -40 °C, and N = 16 ended in search_fail. The figures of the tables come from the ramp bench in the CI run of commit d2fb4a9 (model, blocks from schematic). The bench costs 492 to 526 s of CPU a corner there, against the architecture's 8 minutes.

Blocks
------

Figures of the block benches at tt and 25 °C (schematic). Each bench loads its block with the next stage and feeds clocks through driver inverters.

.. list-table::
   :header-rows: 1

   * - block
     - figure
     - value
     - bench
   * - pfd
     - reset pulse, ref and fb aligned
     - 53.2 ps
     - pfd
   * - pfd
     - ref to up delay
     - 37.5 ps
     - pfd
   * - pfd
     - up minus dn width, fb 20 ps late and early
     - +18.1 ps, -22.4 ps
     - pfd
   * - cp
     - up and dn current at code 43, 0.30 V / mid tap (0.40 V) / VDD - 0.20 V
     - 28.79/28.89, 29.42/29.57, 29.15/29.79 uA
     - pump
   * - cp
     - up and dn current at code 18 and 60, 0.39 V
     - 12.44/12.45, 40.66/40.99 uA
     - pump
   * - cp
     - leakage onto vctrl, switches off and en low
     - 0.051 nA, 0.051 nA
     - pump
   * - cp
     - offset and ripple at 250 MHz in a locked-like run at code 43
     - -4.19 ps, 0.074 mV (0.80 mV peak to peak)
     - pump
   * - preset
     - taps V1, Vmid, V2 (0.486, 0.571, 0.629 of VDD)
     - 0.339, 0.399, 0.440 V
     - preset
   * - preset
     - source impedance, settling to 1 mV
     - 370 ohm, 28.6 ns
     - preset
   * - preset
     - leakage onto vctrl and vc1 with pre_en low, worst over the window
     - 0.27 nA
     - preset
   * - ref
     - master current into the pump, amplifier bias current
     - 10.22 uA, 10.44 uA
     - ref
   * - ref
     - start-up from a 20 ns VDD ramp
     - 32.8 ns
     - ref
   * - reg
     - vring at vctrl 0.30, V1, Vmid, V2, VDD - 0.20 V
     - 0.480, 0.501, 0.526, 0.552, 0.583 V
     - reg
   * - reg
     - slope beta, current drawn from vctrl
     - 0.514, 4.4 nA
     - reg
   * - reg
     - overshoot and settling after a 10 mV vctrl step
     - 1.7%, 0.68 ns
     - reg
   * - buf
     - rise and fall delay, duty, 20-80% rise
     - 25.8 ps, 26.0 ps, 49.87%, 9.0 ps
     - buf
   * - div
     - ratio at N = 10, 12, 14, 16
     - 10.001, 12.001, 14.001, 16.001
     - div
   * - div
     - clk edge to div_out (loop delay)
     - 8.07 ps
     - div

The same benches at both temperature ends of each corner, from ``signoff sim signoff/sislok.toml pfd pump --corner tt,ss,ff --at temp=-40,125`` and ``signoff sim signoff/sislok.toml preset ref buf div --corner tt,ss,ff --at temp=-40,125`` (schematic). Each corner keeps its supply and passives (tt 0.70 V, ss 0.665 V with passives +20%, ff 0.735 V with passives -20%). The taps are absolute voltages. At ss and 125 °C they sit 0.6 to 1.4% of VDD under their fractions, because the switch resistance does not follow res_scale. At ss the preset's source impedance of 515 to 534 ohm exceeds the plan's 400 ohm.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - tt, -40 °C
     - tt, 125 °C
     - ss, -40 °C
     - ss, 125 °C
     - ff, -40 °C
     - ff, 125 °C
   * - pfd
     - reset pulse, ref and fb aligned (ps)
     - 48.5
     - 58.6
     - 60.4
     - 72.8
     - 40.4
     - 48.8
   * - pfd
     - ref to up delay (ps)
     - 34.6
     - 40.9
     - 42.6
     - 49.8
     - 29.4
     - 34.5
   * - pfd
     - up minus dn width, fb 20 ps late / early (ps)
     - 18.3 / -21.8
     - 17.8 / -22.4
     - 17.9 / -22.5
     - 17.5 / -22.9
     - 18.5 / -22.1
     - 18.2 / -22.4
   * - pump
     - up / dn current at code 43 and the mid tap (µA)
     - 28.87 / 28.92
     - 30.91 / 31.28
     - 19.43 / 19.45
     - 23.09 / 23.43
     - 39.34 / 39.41
     - 42.26 / 42.69
   * - pump
     - up / dn current at code 18, 0.39 V (µA)
     - 12.17 / 12.17
     - 13.29 / 13.21
     - 8.204 / 8.211
     - 10.01 / 9.933
     - 16.5 / 16.51
     - 18.04 / 17.95
   * - pump
     - leakage onto vctrl, switches off / en low (nA)
     - 0.0161 / 0.0158
     - 22.9 / 21.3
     - 0.00864 / 0.00849
     - 20.4 / 19.0
     - 0.0294 / 0.0289
     - 26.1 / 24.5
   * - pump
     - offset in a locked-like run (ps)
     - -5.03
     - -0.378
     - -9.27
     - -4.98
     - -2.44
     - 2.53
   * - pump
     - ripple, peak to peak / at 250 MHz (mV)
     - 0.857 / 0.087
     - 0.748 / 0.064
     - 0.632 / 0.091
     - 0.66 / 0.1
     - 1.15 / 0.06
     - 1.07 / 0.0098
   * - preset
     - taps V1, Vmid, V2 (V)
     - 0.34, 0.401, 0.442
     - 0.337, 0.396, 0.436
     - 0.323, 0.379, 0.417
     - 0.319, 0.373, 0.409
     - 0.358, 0.422, 0.466
     - 0.356, 0.418, 0.46
   * - preset
     - source impedance (ohm), settling to 1 mV (ns)
     - 365, 28.6
     - 375, 28.5
     - 534, 39.2
     - 515, 36.6
     - 263, 18.3
     - 280, 19.1
   * - preset
     - leakage onto vctrl / vc1, idle, worst over the window (nA)
     - 0.25 / 0.25
     - 2.3 / 2.3
     - 0.14 / 0.14
     - 1.5 / 1.5
     - 0.46 / 0.46
     - 3.1 / 3.1
   * - ref
     - master current into the pump (µA), start-up (ns)
     - 10.03, 43.6
     - 10.73, 24.1
     - 7.756, 78.2
     - 8.304, 32.3
     - 13.37, 28.8
     - 14.36, 19
   * - buf
     - rise / fall delay (ps), duty (%)
     - 23.8 / 24.3, 49.91
     - 28 / 27.8, 49.85
     - 28.8 / 28.9, 49.78
     - 33.9 / 33.2, 49.69
     - 20.3 / 21.1, 49.98
     - 23.8 / 23.9, 49.98
   * - div
     - clk edge to div_out at N = 16 (ps)
     - 7.61
     - 8.55
     - 9.13
     - 10.3
     - 6.61
     - 7.43
   * - div
     - ratio at N = 16
     - 16.001
     - 16.001
     - 16.001
     - 16.001
     - 16.001
     - 16.001

CPU time of the block benches, one ngspice thread a run, measured with ``/usr/bin/time`` around ``signoff sim signoff/sislok.toml BENCH --corner C -j 1`` at each corner's own temperature, the decks before and after their last revision run back to back (schematic). The machine ran other simulations on its eight cores at the same time, and the same run varied by up to two times in CPU. The architecture budgets 120 s a corner for the block benches together. The pump bench now sweeps its DC cases in one ``.dc`` of a case number and lets the step follow the error of its pulses, the regulator bench starts each level from its own operating point, and the divider bench measures every N in one run (``doc/notes/cp-bench-step.rst``, ``doc/notes/reg-bench-levels.rst``, ``doc/notes/div-bench-single-run.rst``). No printed figure moved by more than about 0.2%, except the pump's code-60 currents, which the earlier deck took at code 62, and its offset at ff and -40 °C, which the earlier 1 ps grid overstated. The sum is still over the budget, mainly through div, whose 2 ps step and two periods at each N it needs.

.. list-table::
   :header-rows: 1

   * - bench
     - tt, 25 °C
     - ss, 125 °C
     - ff, -40 °C
   * - pfd
     - 20.0 s to 14.4 s
     - 19.1 s to 14.1 s
     - 19.8 s to 14.6 s
   * - pump
     - 92.0 s to 27.9 s
     - 100.4 s to 32.5 s
     - 86.3 s to 35.2 s
   * - preset
     - 42.3 s to 11.1 s
     - 36.5 s to 8.2 s
     - 39.0 s to 8.5 s
   * - ref
     - 9.4 s to 2.7 s
     - 7.2 s to 2.6 s
     - 9.2 s to 2.4 s
   * - reg
     - 157.5 s to 38.3 s
     - 138.0 s to 31.1 s
     - 148.8 s to 34.3 s
   * - reg_cold
     - 106.7 s to 21.0 s
     - 90.9 s to 15.5 s
     - 111.6 s to 19.9 s
   * - buf
     - 3.8 s to 3.8 s
     - 3.4 s to 3.6 s
     - 3.7 s to 3.5 s
   * - div
     - 188.4 s to 102.8 s
     - 172.2 s to 97.0 s
     - 185.3 s to 104.1 s
   * - all eight
     - 620 s to 222 s
     - 568 s to 205 s
     - 604 s to 223 s

The pump's current per code at code 43 and the centre tap, over the 0.7 µA · (VDD / 0.7 V) / res_scale on which the constant-bandwidth scheme rests (pump bench figure lsb_ratio, mean of up and down, schematic, ``signoff sim ... pump --corner C --at temp=-40,125`` and each corner's own temperature):

.. list-table::
   :header-rows: 1

   * - corner
     - -40 °C
     - 25 °C
     - 125 °C
   * - tt
     - 0.960
     - 0.980
     - 1.033
   * - ss
     - 0.816
     -
     - 0.976
   * - ff
     - 0.997
     -
     - 1.075

The loop budget allows 3% for mirrors and reference. It holds at tt 25 °C, ss 125 °C and ff -40 °C only. At ss and -40 °C the reference is 2% low and most of the 18% loss is in the pump's own mirrors, and the model's crossover there is the lowest of all its runs. This is an open item (``pump-gain``).

Leakage onto the filter at 125 °C
---------------------------------

In lock the pump must cancel every DC current into vctrl and vc1, so the total must stay under 30 ps / 4 ns times the pump current at the smallest calibrated code (code 18): 75 nA at ss and 125 °C, 135 nA at ff and 125 °C. The pump leaks 900 (ff) to 2400 (ss) times more at 125 °C than at -40 °C, so leakage figures taken cold say nothing about the hot corners. The pump and preset benches print their leakage at both temperature ends of every corner for the model.

.. list-table::
   :header-rows: 1

   * - source
     - ff, 125 °C
     - ss, 125 °C
     - ff, -40 °C
     - ss, -40 °C
     - run
   * - pump, switches off
     - 26.1 nA
     - 20.4 nA
     - 0.029 nA
     - 0.0086 nA
     - pump bench at that corner and temperature
   * - pump, en low
     - 24.5 nA
     - 19.0 nA
     - 0.029 nA
     - 0.0085 nA
     - pump bench at that corner and temperature
   * - regulator attenuator at 0.39 V
     - 4.6 nA
     - 2.4 nA
     -
     -
     - from its resistors, not simulated
   * - preset, into each of vctrl and vc1, worst over the window
     - 3.08 nA
     - 1.55 nA
     - 0.46 nA
     - 0.14 nA
     - preset bench at that corner and temperature
   * - static phase error at code 18, by arithmetic
     - 8 ps
     - 10.4 ps
     -
     -
     -

The pump and preset figures come from ``signoff sim signoff/sislok.toml pump preset --corner tt,ss,ff --at temp=-40,125`` on the schematic, with the disabled pump's floating nodes tied to the rails (see the note on operating points of the detector and pump at -40 °C). The static phase error adds the pump with its switches off, the attenuator and the preset on both nodes. No closed-loop run at 125 °C has been made. The preset leaked 39 and 77 nA into each node at these corners before its idle ladder was held at the mid tap.

Pump offset over mismatch
-------------------------

``python3 -m bench.pump_mismatch`` (signoff bench ``pump_mismatch``) draws a threshold offset for every device of the detector, pump and reference with a sigma of 10 mV / sqrt(nfin · L / 20 nm), for the fixed seeds 1 to 30, and measures the up and down currents at codes 18, 43 and 60 and the charge of one aligned edge. Its vctrl points are 0.30, 0.39 and 0.50 V at every corner, so the 0.50 V point lies outside the window at ss. The seeds run side by side, one ngspice process and folder each, in a pool of at most as many workers as the machine has cores, and the bench prints the CPU time of all its simulations as cpu_s. The figures below come from ``signoff sim signoff/sislok.toml pump_mismatch --corner C`` at each corner's own temperature with one worker (schematic). The pump's disabled-state switches and dummy straps add devices, so every seed draws different offsets than before they were added.

.. list-table::
   :header-rows: 1

   * - corner
     - reset pulse (ps)
     - worst offset, either sign (ps)
     - worst current mismatch, code 18 / 43 / 60 (%)
     - edge offset, mean and sigma (ps)
     - cpu_s
   * - tt, 25 °C
     - 52.7
     - +2.56 / -2.81
     - 4.82 / 4.51 / 4.37
     - -3.95, 1.39
     - 339
   * - ss, 125 °C
     - 72.3
     - +3.68 / -4.49 (inside the window)
     - 5.05 / 4.27 / 6.21
     - -7.06, 1.65
     - 331
   * - ff, -40 °C
     - 39.8
     - +2.34 / -2.19
     - 5.55 / 5.74 / 4.94
     - -2.16, 1.26
     - 325

The side-by-side wall time with more than one worker was not measured. ff at 125 °C was not run again after the pump change.

Crossings
---------

Each block's shortest bench was run once at the crossings that the specification's ranges allow: (a) slow devices at -40 °C and 0.665 V with passives +20%, (b) fast devices at 125 °C and 0.665 V with passives -20%, (c) fast devices at 0.735 V and -40 °C with passives +20%, and (d) slow devices at 0.665 V and 125 °C with passives -20%. Crossings (a) and (b) ran through ``signoff sim`` (``make crossings``). ``signoff sim`` refuses ``--at res_scale`` and ``--at cap_scale`` for a deck whose passives are all inside the cells, so (c) and (d) ran with ngspice on the deck that ``signoff sim`` writes for ff and ss, with the process, temperature, supply and passive scales rewritten. The runs used the pump with its output ties at minimum length, before they were lengthened (``doc/notes/cp-cold-operating-point.rst``). All figures are schematic.

.. list-table::
   :header-rows: 1

   * - bench
     - (a)
     - (b)
     - (c)
     - (d)
   * - pfd
     - ok
     - ok
     - ok
     - ok
   * - pump
     - ok
     - ok
     - ok
     - ok
   * - preset
     - ok, source impedance 534 ohm against the plan's 400 ohm
     - ok, 322 ohm
     - failed with trap at a 20 ps step (timestep too small at a select edge), ok after the bench moved to Gear, 328 ohm
     - runs, but the taps are 0.471, 0.548 and 0.600 of VDD (V2 - V1 10% short) and the impedance is 453 ohm, because the switch resistance does not follow res_scale
   * - ref
     - ok
     - ok
     - ok
     - ok
   * - buf
     - ok
     - ok
     - ok
     - ok
   * - div
     - ok
     - ok
     - ok
     - ok

The reg, reg_cold and ring benches ran at (b) on an earlier revision (``signoff sim signoff/sislok.toml ring reg reg_cold pfd pump preset ref buf div --corner ff --at vdd=0.665 --at temp=125``), and every bench found its operating point and printed its figures there. At (a) the reg and reg_cold benches ran at ss and -40 °C (``--corner ss --at temp=-40``) and the ring at that point is one of the ring bench's nine runs.

After the block decks and the ring bench were revised for their CPU time, crossings (a) and (b) ran again for all nine benches (``signoff sim ... pfd pump preset ref reg reg_cold buf div ring --corner ss --at temp=-40`` and ``--corner ff --at vdd=0.665 --at temp=125``, folders ``build/crossings/ss_cold`` and ``build/crossings/ff_hot_low_supply``, schematic). Every bench found its operating point and printed its figures. The ring gave 1.22 to 4.33 GHz with a least overlap of 31.5% at (a) and 2.21 to 4.32 GHz with 20.1% at (b), so the band rows hold at both, while its room was 8.1% at both, under the project's 11%. The pump's current per code over its design value was 0.816 at (a) and 1.013 at (b), the reference started at both, and the preset's source impedance was 322 ohm at (b). Crossings (c) and (d) were not rerun for the revised decks. The preset's impedance and its compressed taps at (d) stay open in ``signoff/pending``.

Cold start
----------

``bench/reg_cold.sp`` holds vctrl at 0 V, as after power-up with the filter discharged, and then at the mid tap, with the reference, regulator and ring at ss and -40 °C (0.665 V, passives +20%, schematic, run from a header written for that corner). With vctrl at 0 V the ring supply sits at 0.309 V and the ring runs at about 0.6 GHz with a 0.32 V swing; at the mid tap (0.571 of VDD) it sits at 0.503 V and runs at about 4.1 GHz. The bench finds its operating point with the ring's kick off and then holds en low to 3 ns, and it runs at tt, ss and ff at -40 and 125 °C (``doc/notes/reg-cold-operating-point.rst``). The buffers and div2 were not run at that swing. The start-up sequence must therefore connect the mid tap from reset, through the oscillator activity check and its retries, and wait for it to settle before the check counts div2 edges.

Calibration sequence
--------------------

The control logic (``rtl/``, SystemVerilog) runs on ref_clk. The only other clock is div2, which drives a six-bit Gray counter. The counter is taken into ref_clk by two flip-flops, decoded and differenced every reference cycle, so every count below is a number of div2 edges. rst_n is asserted asynchronously and released through a two-stage synchroniser. The sequence starts when reset is released and again at every restart. The mid tap (sel = 00) stays connected onto vctrl and vc1 from reset until the pump is released, as the cold-start result requires.

.. list-table::
   :header-rows: 1

   * - step
     - reference cycles
     - pre_en, sel
     - en, cp_en
     - action
   * - reset release
     - 2
     - 1, 00
     - 0, 0
     - synchroniser
   * - start-up, each try
     - 32
     - 1, 00
     - en low for 4 cycles, then high; cp_en 0
     - The ring receives its kick while en is low. The bias and regulator settle for 20 cycles, then at least 8 div2 edges must arrive in 8 cycles. A failed try toggles en again, and the third failed try ends in osc_fail.
   * - band search
     - 108
     - 1, 00
     - 1, 0
     - Three steps of 4 settling and 32 counting cycles, starting at band 4. A band that counts fewer than 16·N edges is too slow, and its bit is kept.
   * - neighbour compare
     - 36
     - 1, 00
     - 1, 0
     - The neighbour of the last searched band on the target's side is counted for 4 + 32 cycles, and the band whose count is nearer 16·N is kept. The step is skipped when band 7 is still too slow.
   * - gain
     - 224
     - 1, 01 then 10
     - 1, 0
     - 16 settling and 96 counting cycles at V1 and again at V2. dcount is the count at V2 minus the count at V1.
   * - range check
     - 1
     - 1, 00
     - 1, 0
     - dcount floor and predicted lock point, in both modes.
   * - decode
     - 12
     - 1, 00
     - 1, 0
     - Calibrated mode only. Start, ten cycles of restoring division, result.
   * - mid tap
     - 16
     - 1, 00
     - 1, 0
     - vctrl and vc1 return to the mid tap with the new band and code in place.
   * - loop settling
     - 48
     - 0, 00
     - 1, 1
     - The pump is released and done is set.
   * - lock qualification
     - 144
     - 0, 00
     - 1, 1
     - lock is set after 144 cycles of cumulative count error within ±1.
   * - total
     - 623 (2.49 µs)
     -
     -
     -

The sequence check (``tb/sislok_ctrl_sequence_tb.sv``, Icarus, RTL through the cosimulation top with a behavioural ring and an ideal loop) sets lock 623 cycles after the release of rst_n in calibrated mode at N = 10, 12, 14 and 16, after 611 cycles in fallback mode, and after 655 cycles when the ring starts only on the second try. Three start-up tries add 64 cycles, which gives 687 cycles (2.75 µs). These counts assume a loop that settles within the 48 cycles after release. A loop that takes longer fails qualification, which then starts again, and the lock time with the real loop dynamics is a figure of the behavioural loop model.

The band search and neighbour compare leave the band whose count at the mid tap is nearest the target. The lock point is then predicted from the two gain counts as a fraction of VDD,

   x = 0.486 + 0.143 · (48·N − count at V1) / dcount,

and must lie between 0.461 and 0.689. The control window, 0.30 V to VDD − 0.20 V, spans 0.451 to 0.699 of VDD at 0.665 V, where it is narrowest, so these fractions hold from 0.665 to 0.735 V. The margin of 0.010 of VDD on each side covers the extrapolation from the taps to the lock point (8% Kvco curvature over at most 0.07 of VDD) and one count of quantisation. The comparison is made by multiplying through by dcount, so no division is needed. Fallback mode runs the same search, gain counts and range check, and only its code differs.

In calibrated mode the pump code is round(k·N/dcount). A 96-cycle count of div2 gives Kvco = dcount / (192 ns · 0.143 · VDD), and with Icp = 1 µA · code · VDD / 1 V and R = 5 kΩ the asymptotic crossover Icp·R·Kvco/(2π·N) is fc = code · dcount · (5 mV/V) / (2π · N · 192 ns · 0.143), so k = 2π · fc · 192 ns · 0.143 / (5 mV/V) = 345 for an asymptotic fc of 10 MHz. k is the parameter GAIN of ``sislok_ctrl`` and ``sislok_ctrl_cosim``, set against the crossover fitted by the model: with 345 the model's crossovers over its six runs spanned 7.52 to 10.56 MHz, and 382 puts their ends equally far from 10 MHz, so GAIN is 382. The quotient is clamped to 1 to 63, and a clamped code sets the clamp status bit. The loop is released with the clamped code.

After release the lock detector waits 48 cycles and then accumulates, every cycle, the div2 count less N/2. The lock flag is set when this error has stayed within ±1 for 144 consecutive cycles. A miss before lock restarts the comparison. Once lock is set, the comparison is never restarted, so any drift that accumulates to two counts, and every slipped cycle (N/2 counts), clears lock and sets lock_fail. Because a restart falls just after a count step, a loop that is off by r counts a cycle can pass for up to 2/r cycles. With 144 cycles a frequency error of 0.28% at N = 10 (0.18% at N = 16) or more never sets lock.

Every path from reset ends in lock or in a failure flag. The flags hold until reset or restart.

.. list-table::
   :header-rows: 1

   * - condition
     - reference cycles after reset release
     - flag
     - outputs afterwards
   * - fewer than 8 div2 edges in the activity check, three times
     - 98
     - osc_fail
     - en 1, pre_en 1, sel 00, cp_en 0, done 0
   * - dcount below 32 (Kvco under about 1.75 GHz/V at 0.665 V)
     - 403 (367 without the neighbour compare)
     - cal_fail
     - pre_en 1, sel 00, cp_en 0, done 0
   * - predicted lock point outside 0.461 to 0.689 of VDD, which includes every target outside all bands
     - 403 (367 without the neighbour compare)
     - search_fail
     - pre_en 1, sel 00, cp_en 0, done 0
   * - no lock within 256 cycles of release
     - 688 (676 in fallback mode)
     - lock_fail
     - pump stays released, done 1
   * - count error beyond ±1 after lock
     - at the slip
     - lock cleared, lock_fail
     - pump stays released, done 1

The sequence check covers each row of this table, the clamp (Kvco of 4 GHz/V at N = 16 and 0.665 V gives dcount 74 and code 63 with clamp set), fallback mode, a restart during the gain count, a start-up that succeeds on the second try, and loops held 0.3% and 1% off target, which end in lock_fail without ever setting lock. It is a check of the RTL with an ideal loop. The specification's logic bench, with its cases closed around the behavioural loop model, is in the section on the control logic around the model.

Open items
----------

Everything not yet met or not yet built is listed, with its reason, in ``signoff/pending``, which CI prints. Only SIGNOFF PASS from ``signoff run signoff/sislok.toml`` is signed off.
