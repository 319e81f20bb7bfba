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
     - 25 °C (ring bench also -40 and 125 °C)
     - nominal
   * - ss
     - ss
     - 0.665 V
     - 125 °C (ring bench also -40 and 25 °C)
     - +20%
   * - ff
     - ff
     - 0.735 V
     - -40 °C (ring bench also 25 and 125 °C)
     - -20%

Frequency bands
---------------

The regulator maps the control window, vctrl from 0.30 V to VDD - 0.20 V, onto the ring supply. The table gives each band over the window at tt and 25 °C, from the ring bench (ring, regulator, reference and twelve buffers with their loads, schematic). Kvco is taken between the V1 and V2 taps, the curvature is the local gain at the mid tap against that, and the drift is the frequency change at the mid tap from -40 to 125 °C.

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
     - 0.12
     - -14.1
   * - 1
     - 1.917
     - 2.882
     - 4.85
     - 0.10
     - -14.5
   * - 2
     - 2.073
     - 3.098
     - 5.16
     - 0.10
     - -14.9
   * - 3
     - 2.229
     - 3.311
     - 5.45
     - 0.09
     - -15.4
   * - 4
     - 2.482
     - 3.650
     - 5.89
     - 0.09
     - -16.1
   * - 5
     - 2.708
     - 3.949
     - 6.25
     - 0.10
     - -16.7
   * - 6
     - 3.031
     - 4.365
     - 6.73
     - 0.09
     - -17.5
   * - 7
     - 3.377
     - 4.796
     - 7.17
     - 0.12
     - -18.4

Coverage over corners, from the same bench (schematic):

.. list-table::
   :header-rows: 1

   * - run
     - lowest (GHz)
     - highest (GHz)
     - least overlap (%)
     - CPU (s)
   * - tt, 25 °C
     - 1.801
     - 4.796
     - 29.3
     - 379
   * - ss, 125 °C
     - 1.224
     - 3.433
     - 14.7
     - 303
   * - ss, -40 °C
     - 1.223
     - 4.317
     - 31.0
     - 377
   * - ff, -40 °C
     - 2.831
     - 6.551
     - 38.0
     - 390
   * - tt, -40 °C
     - 1.895
     - 5.464
     - 36.4
     - 456
   * - tt, 125 °C
     - 1.773
     - 4.205
     - 20.9
     - 428
   * - ss, 25 °C
     - 1.194
     - 3.836
     - 23.3
     - 401
   * - ff, 25 °C
     - 2.619
     - 5.713
     - 32.4
     - 485
   * - ff, 125 °C
     - 2.481
     - 4.941
     - 25.0
     - 479

At ss the fastest band stops at 3.43 GHz (125 °C) and 3.84 GHz (25 °C), short of 4.0 GHz, and at ff the slowest band starts at 2.83 GHz (-40 °C) and 2.62 GHz (25 °C), above 2.5 GHz. The least overlap of adjacent bands is 14.7%, at ss and 125 °C. The CPU times were taken with up to seven simulations sharing eight cores. The bands tune about 46% each, far more than needed for overlap, but the whole span moves with process and temperature. The ring also slows by 14 to 18% from -40 to 125 °C at a fixed vctrl, so the regulator's bias is not yet at the ring's zero-temperature-coefficient point. Both band rows and the temperature rows stay open. These tables were made with the mid tap at 0.557 of VDD, before the preset's centre tap moved to 0.571 of VDD. The window ends and the V1 and V2 taps did not move, so the band edges, overlaps and Kvco stand, while the curvature and drift at the mid tap were not rerun at the new tap. A redesign of the ring and its supply was run and not taken, because its drift and gain were far over their budgets and two of its nine runs found no operating point (``doc/notes/ring-redesign-attempts.rst``).

Closed loop
-----------

The loop bench picks the band and vctrl for 4.0 GHz from the ring at the corner, sets the pump code for a 10.4 MHz asymptotic crossover from the measured Kvco (code = 2π · fc · N / (Kvco · 0.7 uA · 5 kΩ · VDD/0.7 V)), trims vctrl on the whole transistor deck with the pump enabled at code 0, and then applies a 50 ps reference step. The whole loop on transistors at a 2 ps step costs more than 30 minutes of CPU a corner (see below), so two runs stand in for it as the specification allows:

* the settling run: detector, pump, filter, preset, reference and regulator on transistors, with a Verilog-A oscillator and divider fitted to the ring bench's f(vctrl) at the corner, 300 ns with the step at 40 ns (transistors and model);
* the cycle run: the whole loop on transistors, started in lock, with the reference moved 50 ps earlier for ten reference cycles (schematic).

The bench reports lock only when the settling run meets the lock definition (the last 20 reference cycles count alike and the detector phase error moves by less than 2 ps) and the cycle run shows ten divided edges for ten reference edges and a correction of the right sign (vc1 rises and the phase error falls).

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - band, pump code, Kvco at the lock point
     - 7, 41, 7.22 GHz/V
     - loop bench, tt
   * - vctrl for 4.0 GHz from the ring bench, and after the trim on the whole deck
     - 0.384 V, 0.400 V (3.9998 GHz)
     - loop bench, tt
   * - settling run: lock, settled phase error, spread over the last 20 cycles
     - locked, 0.21 ps, 0.88 ps
     - loop bench, tt (transistors with a behavioural oscillator and divider)
   * - settling run: fitted crossover and phase margin
     - 9.65 MHz, 63.0°
     - loop bench, tt
   * - cycle run: divided and reference edges in ten cycles
     - 10, 10
     - loop bench, tt (schematic)
   * - cycle run: phase error on the first and last displaced cycle, rise of vc1
     - 50.8 ps, 2.89 ps, +0.23 mV
     - loop bench, tt (schematic)
   * - cycle run: supply power
     - 0.61 mW
     - loop bench, tt (schematic)
   * - whole loop, 300 ns: lock, settled phase error, spread
     - locked, 3.8 ps, 1.04 ps
     - ``make loop-full``, tt (schematic)
   * - whole loop: fitted crossover and phase margin
     - 10.05 MHz, 62.6°
     - ``make loop-full``, tt (schematic)
   * - whole loop: supply power over the last 20 cycles
     - 0.61 mW
     - ``make loop-full``, tt (schematic)
   * - CPU: whole loop on transistors for 300 ns, whole loop_full bench
     - 3220 s, 3984 s
     - ``make loop-full``, tt
   * - CPU: cycle run, settling run, whole loop bench
     - 600 s, 641 s, 1799 s
     - loop bench, tt, with the cycle and settling runs side by side
   * - ff, -40 °C: band, code, lock, settled phase error, crossover and margin, power
     - 2, 38, locked, 1.48 ps, 10.06 MHz and 61.8°, 0.84 mW
     - loop bench, ff, in the ``signoff run`` of the CI run recorded in the README (both runs as at tt, 2065 s of CPU)
   * - ss, 125 °C
     - no figure, 4.0 GHz lies above band 7 (3.43 GHz)
     - loop bench, ss, in ``signoff run``

The CPU times were taken with up to seven simulations sharing eight cores. The fitted loop delay is not quoted as a figure, because the fit trades it against the third pole. It came out at 0.53 ns in the whole-loop run, against 8 ps from clock edge to div_out on the divider bench. The power is far under the specification's 14 mW because the ring draws about 0.14 mA from its 0.55 V supply. That is expected to cost jitter, which the noise budget (not built yet) will show.

.. image:: plots/lock_transient_tt.png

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
     - 12.44/12.45, 41.97/42.33 uA
     - pump
   * - cp
     - leakage onto vctrl, switches off and en low
     - 0.051 nA, 0.051 nA
     - pump
   * - cp
     - offset and ripple at 250 MHz in a locked-like run at code 43
     - -4.22 ps, 0.074 mV (0.79 mV peak to peak)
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
     - 0.513, 4.4 nA
     - reg
   * - reg
     - overshoot and settling after a 10 mV vctrl step
     - 2.1%, 0.66 ns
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

CPU time of the block benches, one ngspice thread a run, measured with ``/usr/bin/time`` around ``signoff sim signoff/sislok.toml BENCH`` at the conditions given (schematic). The architecture budgets 120 s a corner for all seven benches together. The pfd, pump and preset benches took 61 to 77 s, 258 to 1322 s and 80 to 88 s of wall time a run at the temperature ends where they ran before this revision, and came down by shorter transients, step ceilings that move no figure by more than 0.4 ps or 0.1 mV, and Gear integration in the preset bench. The sum is still over the budget, mainly through div and reg.

.. list-table::
   :header-rows: 1

   * - bench
     - tt, 25 °C
     - ss, -40 °C
     - ff, 125 °C, 0.665 V
   * - pfd
     - 17.4 s
     - 19.3 s
     - 15.2 s
   * - pump
     - 87.3 s
     - 84.5 s
     - 75.6 s
   * - preset
     - 34 s, mean of the six temperature ends
     - 32.3 s
     - 31.2 s
   * - ref
     - not timed
     - 7.2 s
     - 5.7 s
   * - buf
     - not timed
     - 3.1 s
     - 2.9 s
   * - div
     - not timed
     - 140.4 s
     - 161.7 s
   * - reg
     - not timed
     - 132.6 s, no operating point
     - stopped after 995 s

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

The reg, reg_cold and ring benches ran at (b) on this revision (``signoff sim signoff/sislok.toml ring reg reg_cold pfd pump preset ref buf div --corner ff --at vdd=0.665 --at temp=125``), and every bench found its operating point and printed its figures there, with the pump at its final ties. The ring gave 2.21 to 4.32 GHz and a least overlap of 20.1% at (b), so the band rows hold there. At (a) the reg and reg_cold benches ran at ss and -40 °C (``--corner ss --at temp=-40``) and the ring at that point is one of the ring bench's nine runs. Crossings (c) and (d) were not run for reg, reg_cold and ring on this revision. The preset's impedance and its compressed taps at (d) stay open in ``signoff/pending``.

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

In calibrated mode the pump code is round(k·N/dcount). A 96-cycle count of div2 gives Kvco = dcount / (192 ns · 0.143 · VDD), and with Icp = 1 µA · code · VDD / 1 V and R = 5 kΩ the asymptotic crossover Icp·R·Kvco/(2π·N) is fc = code · dcount · (5 mV/V) / (2π · N · 192 ns · 0.143), so k = 2π · fc · 192 ns · 0.143 / (5 mV/V) = 345 for fc = 10 MHz. k is the parameter GAIN of ``sislok_ctrl`` and ``sislok_ctrl_cosim``, to be trimmed against the crossover fitted by the model. The quotient is clamped to 1 to 63, and a clamped code sets the clamp status bit. The loop is released with the clamped code.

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

The sequence check covers each row of this table, the clamp (Kvco of 4 GHz/V at N = 16 and 0.665 V gives dcount 74 and code 63 with clamp set), fallback mode, a restart during the gain count, a start-up that succeeds on the second try, and loops held 0.3% and 1% off target, which end in lock_fail without ever setting lock. It is a check of the RTL with an ideal loop. The specification's logic bench, with its cases closed around the behavioural loop model, is not built yet.

Open items
----------

Everything not yet met or not yet built is listed, with its reason, in ``signoff/pending``, which CI prints. Only SIGNOFF PASS from ``signoff run signoff/sislok.toml`` is signed off.
