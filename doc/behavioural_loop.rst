Behavioural loop model
======================

The behavioural loop is a plain ngspice deck that ``model/loop_model.py``
writes from block figures taken at one corner. The control logic's RTL runs in
it through d_cosim on Icarus, so the band search, the gain counts, the decoded
pump code, the release of the pump and the lock flag are the logic's own. The
model bench (``python3 -m bench.model``, bench ``model`` of the sign-off
configuration) measures the blocks at the corner through the sign-off header
and netlist, fits the model, and runs calibration from reset and a phase step
at each N in calibrated and in fallback mode, at the temperature of test.

Every block figure that moves with temperature is held at the temperatures
where the bench measured it and interpolated on the deck's temperature input:
held at one, straight between two, and the quadratic through three (-40, 25
and 125 °C), because the ring's drift at the lock points is curved. A model
bench run holds its temperature fixed, so it measures the blocks at the
temperature of test alone and places the two ends one degree either side of
it; the blend then returns exactly the figures of that temperature. Its pump carries the offset of the detector and
pump copy without mismatch, because the worst seed moves none of its rows.

The ramp bench (``python3 -m bench.ramp``, bench ``ramp``) measures the same
blocks at -40, 25 and 125 °C of the corner, because its temperature input
moves, and runs the 30 pump seeds at the end where the ramp turns, because its
row is stated with the untrimmed pump offset. The seed worst there is one chip,
and it is followed through 25 °C back to the end where calibration starts. It runs them on a deck of its own that takes div2, the reference
and the detector's mean drive of each reference cycle from the oscillator's
phase, so that 100 µs cost about 100 s of CPU (``doc/notes/ramp-phase-oscillator.rst``).

Blocks
------

==========  ======================================================  =============================================
block       model                                                   fitted from
==========  ======================================================  =============================================
oscillator  Verilog-A (``sislok_vco.va``), a table of frequency      ring bench runs (``ring.characterise``) of
            at the window bottom, V1, Vmid, V2 and the window top    every band at the five window points at
            per band at each temperature, quartic through the        each temperature
            points and straight beyond them, interpolated on the
            temperature input
regulator   first-order pole from vctrl to the oscillator's          regulator step deck at each temperature: time
            control input, unity gain because the ring table holds   to settle within 5% after a 10 mV step at
            the regulator's static gain, its time constant           the mid tap, taken as ln 20 time constants
            interpolated on the temperature input
dividers    XSPICE d_fdiv for div2 and for N = 10, 12, 14 and 16,    divider deck at the temperature of test:
            the output picked by the logic's nsel                    clock edge to div_out at N = 10
detector    two XSPICE d_dff with an AND reset                       offset deck, copy without offsets: reference
                                                                     edge to up, and the mean of the up and down
                                                                     widths, interpolated to the temperature of test
pump        Verilog-A (``sislok_pump.va``), up and down current      pump deck at each temperature: operating points
            per code step at three control voltages, code from the   at code 43 at 0.30 V, 0.571·VDD and VDD − 0.20 V
            logic's bits, gated by cp_en
offset      pump offset as a mean current of code · LSB · offset /   offset deck at each temperature: the copy without
            Tref onto vctrl, interpolated on the temperature input   offsets (model bench), or the worst of either
                                                                     sign over the 30 seeds at the turning end and
                                                                     that seed at the others (ramp bench), leakage
                                                                     taken out
leakage     constant currents onto vctrl and vc1, interpolated on    pump with both switches off, preset idle at
            the temperature input                                    the mid tap and both window ends, and the
                                                                     current that the regulator draws from vctrl,
                                                                     at each temperature
filter      R, C1 and C2 of ``sislok_lf`` with the corner's          cell values
            res_scale and cap_scale
preset      taps V1, Vmid and V2 onto vctrl and vc1 through the      preset deck at each temperature
            source resistance, selected by pre_en and sel
logic       ``sislok_ctrl_cosim`` compiled by Icarus with GAIN =     RTL
            382, with mode, nsel and the fallback code (26) held
            from reset
==========  ======================================================  =============================================

The oscillator integrates its excess phase on an internal node and drives a
smooth square wave, which adc_bridge turns into the digital ring clock. Every
gate and bridge delay is written in the deck, at 1 ps where the circuit has
none, because XSPICE delays default to 1 ns. The table keeps all five window
points, because lock points lie beyond the inner taps, where a quadratic
through V1, Vmid and V2 alone misstated the gain by up to 18%.

The pump offset of a seed is the charge of one aligned edge pair through
detector and pump over the pump current at code 43, with the pump's off-state
leakage over the integrated window taken out. It includes the nominal pump's
own charge, because the Verilog-A pump has no switch charge of its own. The
model's up and down currents already give the nominal mismatch over the reset
pulse, so the offset parameter is the worst seed less that part, and the
model's total offset at each end equals the worst seed. Pump, preset and
regulator leakage are measured as magnitudes, so they are given the sign of the
larger pump offset and add to it.

The phase step starts at the loop's static error, the detector error at which
the pump's mean current cancels the offset and every leakage, so that only the
step moves the loop.

Block decks
-----------

The model bench writes its own block decks, each holding only what the model
reads, with the cells of the sign-off netlist and the same stimuli and
definitions as the block benches. They run side by side, one ngspice thread a
run, at every temperature that the bench measures (all in the table below), and
the divider at the temperature of test alone.

===========  =============  =========================================================================
deck         temperatures   content
===========  =============  =========================================================================
ring         all            ring bench runs, every band at the five window points
pump         all            operating points of pump and reference at code 43, no shunt
preset       all            supply ramp with no operating point, 30 ns, gear with a 20 ps ceiling
regulator    all            reference, regulator and ring at band 7, 10 mV step at the mid tap, 12 ns
divider      test           buffer, div2, div58 at N = 10 and the detector as load, 4.8 ns
offset       all            detector, pump and reference without offsets, driven through the bench
                            drivers, two edge pairs 0.32 ns apart at 1 ps with trap, the second
                            integrated; in the ramp bench the same with one copy a seed and a copy
                            without offsets in three decks of ten seeds, at 2 ps with gear, for each
                            seed's difference (``doc/notes/model-offset-edge-spacing.rst``)
===========  =============  =========================================================================

Runs
----

Each case first runs calibration from reset with the logic: 20 ns of reset,
then up to 3.6 µs at a maximum step of 20 ps, stopped when the lock flag or a
failure flag rises. The lock time is the time from the release of rst_n to the
lock flag. A lock counts only if the detector error within two reference cycles
of the flag is under 30 ps. The detector acts on a divided edge up to one step
late, so at a 20 ps step that error carries about 10 ps of bias towards a late
feedback edge, and the bench prints it for each N.

The phase step then runs with the band and code that calibration chose and the
logic's outputs held, from the lock point of that band and the loop's static
error, with the reference moved 50 ps early from its first edge, for 160 ns at
a maximum step of 1 ps. Crossover and phase margin are fitted to the detector
errors of that run with ``model/loopfit.py``. Refitting the responses of an
earlier run at tt and 125 °C on their first 160 ns instead of 240 ns moved the
calibrated crossovers by 0.2% and the fallback crossover at N = 16 by 1.2%.

The detector error is the time of the oscillator crossing that clocked each
divided edge, plus the feedback lag, minus the time of the reference crossing
plus one gate delay. The digital feedback edge only picks the oscillator
crossing, because adc_bridge moves every digital edge to the next time point.
The feedback lag is the divider delay plus four gate delays.

Calibrated mode and fallback mode each run at N = 10, 12, 14 and 16, side by
side (``SISLOK_MODEL_JOBS``, default 4; the ring runs take
``SISLOK_RING_JOBS``).

Two functions serve the loop bench. ``calibrate(corner, folder, divide,
temp)`` measures and fits the blocks and runs calibration in calibrated mode at
that N, and returns the blocks and the calibration figures (band, code, vctrl,
vc1, locked, flags). ``model_step(blocks, divide, temp, band, code, folder)``
returns the model's phase-step response from the lock point of that band and
code, with its time and error arrays.

Figures
-------

====================================  ======================================================================
figure                                meaning
====================================  ======================================================================
crossover_mhz                         fitted crossover in calibrated mode, the one furthest from 10 MHz
                                      over N; with crossover_min_mhz, crossover_max_mhz and
                                      crossover_nN_mhz
phase_margin_deg                      least fitted phase margin in calibrated mode, with
                                      phase_margin_nN_deg
locked                                1 when calibration locked within 3 µs at every N
lock_time_us                          longest lock time over N, with lock_time_nN_us
lock_error_nN_ps                      largest detector error within two reference cycles of the lock flag
fallback_locked, fallback_margin_deg  the same for fallback mode with the default code, with
                                      fallback_crossover_max_mhz
band_nN, code_nN, clamp_nN            band and pump code that calibration chose, and the decoder's clamp
search_fail_nN, cal_fail_nN,          the logic's failure flags at the end of the run
lock_fail_nN, osc_fail_nN
gain_constant_10mhz_nN                decoder constant that would give 10 MHz fitted at that N, scaled
                                      from 382 by the fitted crossover, before the code is rounded
gain_constant_centred                 decoder constant that puts the lowest and highest calibrated
                                      crossover of the run equally far from 10 MHz
pump_offset_tT_ps                     pump offset of the model at the temperature of test T, the copy
                                      without offsets with the leakage taken out
regulator_pole_tT_mhz                 regulator pole of the model at the temperature of test T
leakage_na                            every leakage onto vctrl and vc1 at the temperature of test
cpu_NAME_s, cpu_s                     CPU time of each kind of run and of the whole bench, children
                                      included
====================================  ======================================================================

Every N prints its own figures. A case that ends in a failure flag or without
lock is a measured result: it prints locked_nN = 0 and its flags, the bench
exits 0, and the mode's summary figures (crossover_mhz, phase_margin_deg,
lock_time_us, or fallback_margin_deg) are left unprinted, because a worst over
the other N would pass the row on the cases that worked. The row then has no
figure and fails. The bench exits non-zero only when a simulation or a
measurement fails.

Results
-------

The model bench ran at tt, ss and ff, each at -40 and 125 °C, in the CI run of
commit d2fb4a9 (``signoff run``, beside the other benches), with the blocks on
schematic, the first ring and the decoder constant k = 382. Calibration, lock
and the phase step are model figures, and the block figures that feed the model
are schematic figures. The pump carries the offset of its copy without
mismatch. An earlier revision that measured both temperature ends and the 30
pump seeds in every run gave the same crossovers within 0.9% and the same
margins within 0.13° at every N (CI run of commit ba89514).

==========================  ==========  ==========  ==========  ==========  ==========  ==========
figure                      tt, -40 °C  tt, 125 °C  ss, -40 °C  ss, 125 °C  ff, -40 °C  ff, 125 °C
==========================  ==========  ==========  ==========  ==========  ==========  ==========
locked                      1           1           1           0           0           0
crossover_mhz               10.2793     11.0556     8.4516      -           -           -
phase_margin_deg            64.401      63.819      65.432      -           -           -
lock_time_us                2.4910      2.4910      2.4910      -           -           -
fallback_locked             1           1           1           0           0           0
fallback_margin_deg         65.436      62.956      66.199      -           -           -
pump_offset_tT_ps           -4.7877     -3.3967     -9.2749     -8.5304     -2.3820     0.3223
regulator_pole_tT_mhz       526.8       264.4       719.1       175.0       708.4       464.3
leakage_na                  3.659       30.534      2.774       26.184      5.079       36.387
gain_constant_centred       379.7       351.6       449.6       -           -           -
cpu_s                       345.4       322.6       325.5       253.5       320.2       310.6
==========================  ==========  ==========  ==========  ==========  ==========  ==========

==========  ==========  ==  ====  ====  ======  ===========  ==============  ==================  ===============  ==========
run         mode        N   band  code  locked  flags        lock time (µs)  error at lock (ps)  crossover (MHz)  margin (°)
==========  ==========  ==  ====  ====  ======  ===========  ==============  ==================  ===============  ==========
tt, -40 °C  calibrated  10  0     34    1       none         2.4910          3.48                10.2793          64.401
tt, -40 °C  calibrated  12  3     33    1       none         2.4910          6.58                9.8438           64.686
tt, -40 °C  calibrated  14  4     36    1       none         2.4910          6.58                9.8976           64.653
tt, -40 °C  calibrated  16  6     36    1       none         2.4910          3.48                10.1232          64.507
tt, -40 °C  fallback    10  0     26    1       none         2.4430          7.53                7.9731           65.436
tt, -40 °C  fallback    12  3     26    1       none         2.4430          7.53                7.9006           65.445
tt, -40 °C  fallback    14  4     26    1       none         2.4430          6.58                7.2742           65.440
tt, -40 °C  fallback    16  6     26    1       none         2.4430          7.53                7.4326           65.456
tt, 125 °C  calibrated  10  3     50    1       none         2.4910          3.05                11.0556          63.819
tt, 125 °C  calibrated  12  5     52    1       none         2.4910          5.64                10.8909          63.950
tt, 125 °C  calibrated  14  6     58    1       none         2.4910          1.75                10.9366          63.914
tt, 125 °C  calibrated  16  7     62    1       none         2.3470          5.29                10.6733          64.117
tt, 125 °C  fallback    10  3     26    1       none         2.4430          9.92                5.9901           64.824
tt, 125 °C  fallback    12  5     26    1       none         2.4430          9.81                5.7116           64.544
tt, 125 °C  fallback    14  6     26    1       none         2.4430          9.91                5.1631           63.787
tt, 125 °C  fallback    16  7     26    1       none         2.2990          13.35               4.7328           62.956
ss, -40 °C  calibrated  10  5     29    1       none         2.4910          0.62                8.5418           65.432
ss, -40 °C  calibrated  12  6     31    1       none         2.4910          0.62                8.5264           65.448
ss, -40 °C  calibrated  14  7     32    1       none         2.4910          0.62                8.4516           65.526
ss, -40 °C  calibrated  16  7     37    1       none         2.3470          13.08               8.4779           65.498
ss, -40 °C  fallback    10  5     26    1       none         2.4430          5.05                7.7388           66.199
ss, -40 °C  fallback    12  6     26    1       none         2.4430          2.82                7.3118           66.540
ss, -40 °C  fallback    14  7     26    1       none         2.4430          4.13                6.9009           66.814
ss, -40 °C  fallback    16  7     26    1       none         2.2990          12.62               5.9869           67.176
ss, 125 °C  calibrated  10  6     47    1       none         2.4910          2.94                10.5627          63.005
ss, 125 °C  calibrated  12  7     49    1       none         2.4910          6.06                10.3080          63.339
ss, 125 °C  calibrated  14  7     0     0       search_fail  -               -                   -                -
ss, 125 °C  calibrated  16  7     0     0       search_fail  -               -                   -                -
ss, 125 °C  fallback    10  6     26    1       none         2.4430          15.29               6.0468           67.165
ss, 125 °C  fallback    12  7     26    1       none         2.4430          15.22               5.6617           67.199
ss, 125 °C  fallback    14  7     0     0       search_fail  -               -                   -                -
ss, 125 °C  fallback    16  7     0     0       search_fail  -               -                   -                -
ff, -40 °C  calibrated  10  0     0     0       search_fail  -               -                   -                -
ff, -40 °C  calibrated  12  0     0     0       search_fail  -               -                   -                -
ff, -40 °C  calibrated  14  0     38    1       none         2.4910          7.58                10.8781          62.555
ff, -40 °C  calibrated  16  1     42    1       none         2.4910          7.58                10.3583          62.566
ff, -40 °C  fallback    10  0     0     0       search_fail  -               -                   -                -
ff, -40 °C  fallback    12  0     0     0       search_fail  -               -                   -                -
ff, -40 °C  fallback    14  0     26    1       none         2.4430          8.53                7.7029           61.370
ff, -40 °C  fallback    16  1     26    1       none         2.4430          8.53                6.7349           60.137
ff, 125 °C  calibrated  10  0     0     0       search_fail  -               -                   -                -
ff, 125 °C  calibrated  12  0     57    1       none         2.4910          26.60               11.6162          62.446
ff, 125 °C  calibrated  14  3     59    1       none         2.4910          23.63               11.2799          62.508
ff, 125 °C  calibrated  16  5     63    1       clamp        2.4910          26.66               11.1821          62.523
ff, 125 °C  fallback    10  0     0     0       search_fail  -               -                   -                -
ff, 125 °C  fallback    12  0     26    1       none         2.4430          20.58               5.7397           58.133
ff, 125 °C  fallback    14  3     26    1       none         2.4430          25.25               5.4128           57.259
ff, 125 °C  fallback    16  5     26    1       none         2.4430          11.94               5.0881           56.259
==========  ==========  ==  ====  ====  ======  ===========  ==============  ==================  ===============  ==========

Every case that the logic calibrated locked within 2.491 µs with a margin of
at least 62.4° in calibrated mode and 56.3° in fallback mode, and the
calibrated crossovers of those cases span 8.45 MHz (ss, -40 °C, N = 14) to
11.62 MHz (ff, 125 °C, N = 12). The logic ended in search_fail at 3.5 and 4.0 GHz at ss
and 125 °C, where the fastest band stops at 3.48 GHz at the window top, at 2.5
and 3.0 GHz at ff and -40 °C, where the slowest band starts at 2.83 GHz, and at
2.5 GHz at ff and 125 °C, where the slowest band starts at 2.48 GHz, inside the
range check's margin of the window bottom. Those runs print locked = 0 and no
summary crossover, margin or lock time, so the model rows are not met there.

An earlier run of the same six points with k = 345 gave calibrated crossovers
of 7.52 MHz (ss, -40 °C, N = 16) to 10.56 MHz (ff, 125 °C, N = 12). The spread
follows the pump current per code at the centre tap, which the pump deck gave
as 0.452 µA at ss and -40 °C and 0.983 µA at ff and 125 °C against 0.665 and
0.735 µA for 0.7 µA·VDD/0.7 V, so Icp·R does not hold over corners as the
bandwidth scheme assumes. The constant that puts the lowest and the highest of
those crossovers equally far from 10 MHz is 345 · 20 / (7.52 + 10.56) = 382,
and the logic and the benches now use it. The runs above are with it.

CPU time of each kind of run in the same CI run, in seconds, children included:

=================  ==========  ==========  ==========  ==========  ==========  ==========
figure             tt, -40 °C  tt, 125 °C  ss, -40 °C  ss, 125 °C  ff, -40 °C  ff, 125 °C
=================  ==========  ==========  ==========  ==========  ==========  ==========
cpu_calibration_s  122.6       122.9       118.4       96.1        118.0       113.8
cpu_divider_s      14.2        15.2        12.5        14.5        13.4        12.4
cpu_edge_s         3.7         2.3         3.3         3.8         3.2         2.5
cpu_preset_s       8.3         6.7         7.5         7.9         6.0         7.1
cpu_pump_s         1.9         1.5         1.0         0.9         1.1         1.1
cpu_regulator_s    22.7        15.8        17.7        16.7        20.7        18.2
cpu_ring_s         90.7        83.8        84.0        70.5        104.6       85.1
cpu_step_s         63.7        57.0        64.1        30.8        38.3        54.3
cpu_s              345.4       322.6       325.5       253.5       320.2       310.6
=================  ==========  ==========  ==========  ==========  ==========  ==========

The bench costs 254 to 345 s of CPU a run, inside the architecture's 8
minutes. The eight calibration runs with the logic (96 to 123 s) and the ring
at five window points (71 to 105 s) take most of it. A run at tt and 125 °C
with the ring tables at three points cost less, but its fitted crossover at
N = 16 moved by 4% between two runs, so the five points are kept
(``doc/notes/model-ring-table-points.rst``).

The loop bench calls the same code through ``calibrate``, with the ring and
the blocks measured at the corner's own temperature alone and without the
mismatch seeds, because the transistor deck that it starts has neither a
temperature blend nor mismatch.
