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

Every block figure that moves with temperature is held at two temperature ends
and interpolated linearly on the deck's temperature input. A model bench run
holds its temperature fixed, so it measures the blocks at the temperature of
test alone and places the two ends one degree either side of it; the blend
then returns exactly the figures of that temperature, as a run with both ends
measured does at either end. Its pump carries the offset of the detector and
pump copy without mismatch, because the worst seed moves none of its rows.

The ramp bench (``python3 -m bench.ramp``, bench ``ramp``) measures the same
blocks at -40 and 125 °C of the corner, because its temperature input moves,
and runs the 30 pump seeds at the end where the ramp turns, because its row is
stated with the untrimmed pump offset. The seed worst there is one chip, and it
is followed back to the end where calibration starts. It runs them on a deck of its own that takes div2, the reference
and the detector's mean drive of each reference cycle from the oscillator's
phase, so that 100 µs cost about 100 s of CPU (``doc/notes/ramp-phase-oscillator.rst``).

Blocks
------

==========  ======================================================  =============================================
block       model                                                   fitted from
==========  ======================================================  =============================================
oscillator  Verilog-A (``sislok_vco.va``), a table of frequency      ring bench runs (``ring.characterise``) of
            at the window bottom, V1, Vmid, V2 and the window top    every band at the five window points at
            per band at each end, quartic through the points         each end
            and straight beyond them, interpolated linearly on the
            temperature input
regulator   first-order pole from vctrl to the oscillator's          regulator step deck at each end: time
            control input, unity gain because the ring table holds   to settle within 5% after a 10 mV step at
            the regulator's static gain, its time constant           the mid tap, taken as ln 20 time constants
            interpolated on the temperature input
dividers    XSPICE d_fdiv for div2 and for N = 10, 12, 14 and 16,    divider deck at the temperature of test:
            the output picked by the logic's nsel                    clock edge to div_out at N = 10
detector    two XSPICE d_dff with an AND reset                       offset deck, copy without offsets: reference
                                                                     edge to up, and the mean of the up and down
                                                                     widths, interpolated between the ends
pump        Verilog-A (``sislok_pump.va``), up and down current      pump deck at each end: operating points
            per code step at three control voltages, code from the   at code 43 at 0.30 V, 0.571·VDD and VDD − 0.20 V
            logic's bits, gated by cp_en
offset      pump offset as a mean current of code · LSB · offset /   offset deck at each end: the copy without
            Tref onto vctrl, interpolated on the temperature input   offsets (model bench), or the worst of either
                                                                     sign over the 30 seeds at the turning end and
                                                                     that seed at the other (ramp bench), leakage
                                                                     taken out
leakage     constant currents onto vctrl and vc1, interpolated on    pump with both switches off, preset idle at
            the temperature input                                    the mid tap and both window ends, and the
                                                                     current that the regulator draws from vctrl,
                                                                     at each end
filter      R, C1 and C2 of ``sislok_lf`` with the corner's          cell values
            res_scale and cap_scale
preset      taps V1, Vmid and V2 onto vctrl and vc1 through the      preset deck at each end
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
run.

===========  =============  =========================================================================
deck         temperatures   content
===========  =============  =========================================================================
ring         each end       ring bench runs, every band at the five window points
pump         each end       operating points of pump and reference at code 43, no shunt
preset       each end       supply ramp with no operating point, 30 ns, gear with a 20 ps ceiling
regulator    each end       reference, regulator and ring at band 7, 10 mV step at the mid tap, 12 ns
divider      test           buffer, div2, div58 at N = 10 and the detector as load, 4.8 ns
offset       each end       detector, pump and reference without offsets, driven through the bench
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

The model bench ran once at tt, ss and ff, each at -40 and 125 °C
(``signoff sim signoff/sislok.toml model --corner tt,ss,ff --at temp=-40,125
-j 3`` with one simulation a run at a time), with the blocks on schematic, the
first ring and the decoder constant k = 382. Calibration, lock and the phase
step are model figures, and the block figures that feed the model are
schematic figures.

==========================  ==========  ==========  ==========  ==========  ==========  ==========
figure                      tt, -40 °C  tt, 125 °C  ss, -40 °C  ss, 125 °C  ff, -40 °C  ff, 125 °C
==========================  ==========  ==========  ==========  ==========  ==========  ==========
locked                      1           1           1           0           0           0
crossover_mhz               10.2529     11.0845     8.4415      -           -           -
phase_margin_deg            64.420      63.796      65.353      -           -           -
lock_time_us                2.4910      2.4910      2.4910      -           -           -
fallback_locked             1           1           1           0           0           0
fallback_margin_deg         65.437      62.982      66.157      -           -           -
pump_offset_t-40_ps         -9.4712     -9.4712     -15.3549    -15.3549    -5.2725     -5.2725
pump_offset_t125_ps         -6.5305     -6.5305     -11.9423    -11.9423    -2.6067     -2.6067
regulator_pole_t-40_mhz     526.8       526.8       719.1       719.1       708.4       708.4
regulator_pole_t125_mhz     264.4       264.4       175.0       175.0       464.3       464.3
leakage_na                  3.659       30.534      2.774       26.184      5.079       36.387
static_current_na           29.468      48.330      44.616      58.727      19.446      43.490
static_error_ps             10.814      17.736      16.373      21.551      7.136       15.960
static_error_calibrated_ps  10.132      9.923       16.205      16.090      5.860       5.194
gain_constant_centred       378.9       351.2       447.9       -           -           -
cpu_s                       766.9       757.2       782.1       632.9       576.1       665.1
==========================  ==========  ==========  ==========  ==========  ==========  ==========

==========  ==========  ==  ====  ====  ======  ===========  ==============  ==================  ===============  ==========
run         mode        N   band  code  locked  flags        lock time (µs)  error at lock (ps)  crossover (MHz)  margin (°)
==========  ==========  ==  ====  ====  ======  ===========  ==============  ==================  ===============  ==========
tt, -40 °C  calibrated  10  0     34    1       none         2.4910          10.68               10.2529          64.420
tt, -40 °C  calibrated  12  3     33    1       none         2.4910          10.14               9.9114           64.644
tt, -40 °C  calibrated  14  4     36    1       none         2.4910          9.85                9.9762           64.603
tt, -40 °C  calibrated  16  6     36    1       none         2.4910          9.19                10.1944          64.459
tt, -40 °C  fallback    10  0     26    1       none         2.4430          10.58               7.9617           65.437
tt, -40 °C  fallback    12  3     26    1       none         2.4430          10.46               7.9297           65.441
tt, -40 °C  fallback    14  4     26    1       none         2.4430          10.62               7.2915           65.443
tt, -40 °C  fallback    16  6     26    1       none         2.4430          10.69               7.4611           65.458
tt, 125 °C  calibrated  10  3     50    1       none         2.4910          9.59                11.0845          63.796
tt, 125 °C  calibrated  12  5     52    1       none         2.4910          4.78                10.9414          63.910
tt, 125 °C  calibrated  14  6     58    1       none         2.4910          9.64                11.0053          63.860
tt, 125 °C  calibrated  16  7     62    1       none         2.3470          9.98                10.6704          64.119
tt, 125 °C  fallback    10  3     26    1       none         2.4430          12.80               6.0048           64.837
tt, 125 °C  fallback    12  5     26    1       none         2.4430          12.71               5.7158           64.549
tt, 125 °C  fallback    14  6     26    1       none         2.4430          13.36               5.1646           63.790
tt, 125 °C  fallback    16  7     26    1       none         2.2990          15.57               4.7446           62.982
ss, -40 °C  calibrated  10  5     29    1       none         2.4910          14.28               8.6169           65.353
ss, -40 °C  calibrated  12  6     31    1       none         2.4910          14.40               8.5626           65.411
ss, -40 °C  calibrated  14  7     32    1       none         2.4910          14.36               8.4561           65.521
ss, -40 °C  calibrated  16  7     37    1       none         2.3470          19.02               8.4415           65.536
ss, -40 °C  fallback    10  5     26    1       none         2.4430          14.41               7.7879           66.157
ss, -40 °C  fallback    12  6     26    1       none         2.4430          16.46               7.2484           66.586
ss, -40 °C  fallback    14  7     26    1       none         2.4430          15.53               6.9035           66.812
ss, -40 °C  fallback    16  7     26    1       none         2.2990          18.30               5.9738           67.178
ss, 125 °C  calibrated  10  6     47    1       none         2.4910          14.32               10.6373          62.905
ss, 125 °C  calibrated  12  7     49    1       none         2.4910          15.71               10.3134          63.332
ss, 125 °C  calibrated  14  7     0     0       search_fail  -               -                   -                -
ss, 125 °C  calibrated  16  7     0     0       search_fail  -               -                   -                -
ss, 125 °C  fallback    10  6     26    1       none         2.4430          17.30               6.0792           67.158
ss, 125 °C  fallback    12  7     26    1       none         2.4430          17.82               5.7017           67.200
ss, 125 °C  fallback    14  7     0     0       search_fail  -               -                   -                -
ss, 125 °C  fallback    16  7     0     0       search_fail  -               -                   -                -
ff, -40 °C  calibrated  10  0     0     0       search_fail  -               -                   -                -
ff, -40 °C  calibrated  12  0     0     0       search_fail  -               -                   -                -
ff, -40 °C  calibrated  14  0     38    1       none         2.4910          3.60                10.9193          62.552
ff, -40 °C  calibrated  16  1     42    1       none         2.4910          2.84                10.4527          62.569
ff, -40 °C  fallback    10  0     0     0       search_fail  -               -                   -                -
ff, -40 °C  fallback    12  0     0     0       search_fail  -               -                   -                -
ff, -40 °C  fallback    14  0     26    1       none         2.4430          5.92                7.7185           61.385
ff, -40 °C  fallback    16  1     26    1       none         2.4430          3.01                6.7214           60.115
ff, 125 °C  calibrated  10  0     0     0       search_fail  -               -                   -                -
ff, 125 °C  calibrated  12  0     57    1       none         2.4910          6.75                11.7055          62.426
ff, 125 °C  calibrated  14  3     59    1       none         2.4910          6.75                11.2878          62.507
ff, 125 °C  calibrated  16  5     63    1       clamp        2.4910          6.75                11.2059          62.519
ff, 125 °C  fallback    10  0     0     0       search_fail  -               -                   -                -
ff, 125 °C  fallback    12  0     26    1       none         2.4430          7.55                5.7687           58.205
ff, 125 °C  fallback    14  3     26    1       none         2.4430          7.49                5.4387           57.333
ff, 125 °C  fallback    16  5     26    1       none         2.4430          7.48                5.1263           56.384
==========  ==========  ==  ====  ====  ======  ===========  ==============  ==================  ===============  ==========

Every case that the logic calibrated locked within 2.491 µs with a margin of
at least 62.4° in calibrated mode and 56.4° in fallback mode, and the
calibrated crossovers of those cases span 8.44 MHz (ss, -40 °C, N = 16) to
11.71 MHz (ff, 125 °C). The logic ended in search_fail at 3.5 and 4.0 GHz at ss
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

The static error at the smallest pump current of the budget (10.9 µA) is
21.6 ps at ss and 125 °C, against the 18 ps (49 nA) that the architecture
allots to pump offset and leakage. The worst pump seed there gives -11.9 ps and
the leakage onto both filter nodes 26.2 nA.

CPU time of each kind of run, in seconds, children included, one simulation at
a time while other jobs shared the machine:

=================  ==========  ==========  ==========  ==========  ==========  ==========
figure             tt, -40 °C  tt, 125 °C  ss, -40 °C  ss, 125 °C  ff, -40 °C  ff, 125 °C
=================  ==========  ==========  ==========  ==========  ==========  ==========
cpu_calibration_s  207.7       202.9       198.7       122.7       138.8       141.1
cpu_divider_s      17.4        17.1        19.4        11.6        18.8        16.7
cpu_edge_s         7.3         6.5         6.6         6.9         5.8         5.3
cpu_preset_s       18.3        19.1        18.9        17.0        16.2        15.3
cpu_pump_s         3.8         3.8         2.8         2.7         2.5         3.0
cpu_regulator_s    43.9        42.1        43.8        40.5        39.0        47.9
cpu_ring_s         157.2       157.7       139.5       145.1       152.3       189.7
cpu_seeds_s        215.8       210.5       254.3       235.2       150.8       175.1
cpu_step_s         73.9        76.9        77.1        36.2        37.0        53.7
cpu_s              766.9       757.2       782.1       632.9       576.1       665.1
=================  ==========  ==========  ==========  ==========  ==========  ==========


The bench costs 576 to 782 s of CPU a run against the architecture's 8
minutes. The ring runs (140 to 190 s, every band at five window points at both
temperature ends), the offset decks of the 30 seeds at both ends (150 to
254 s) and the eight calibration runs with the logic (123 to 208 s) take
most of it. A run at tt and 125 °C with the ring tables at three points cost
632 s, and its fitted crossover at N = 16 moved by 4% between two runs, so
the five points are kept (``doc/notes/model-ring-table-points.rst``).

The loop bench calls the same code through ``calibrate``, with the ring and
the blocks measured at the corner's own temperature alone and without the
mismatch seeds, because the transistor deck that it starts has neither a
temperature blend nor mismatch.
