Model tables at three temperatures
==================================

The ring's frequency at a fixed vctrl is curved in temperature, so the model
holds every table that moves with temperature at -40, 25 and 125 °C where the
bench measured all three, and takes the quadratic through them (Lagrange
interpolation) on the deck's temperature input. A table measured at two
temperatures stays straight between them, and one measured at a single
temperature is held constant, as before.

Model
-----

The oscillator (``sislok_vco.va``), the ramp's phase oscillator
(``sislok_vcophase.va``) and the pump (``sislok_pump.va``) take a room table
beside the cold and hot ones, with ``troom`` and ``points = 3``. With
``points = 2``, the default, the room tables are unused and every table is the
straight line between ``tcold`` and ``thot``. The deck writer sets
``points = 3`` on a module as soon as one of its tables has a room point, and
writes the line's value at ``troom`` for any table of that module that has none,
so that table stays straight.

==========================  ============================================  ===========================
table                       parameters (cold, room, hot)                  module
==========================  ============================================  ===========================
band b at window point k    ``fbkc/r/h``                                  both oscillators
up and down current         ``upkc/r/h``, ``downkc/r/h``                  pump
offset                      ``offsetc``, ``offsetr``, ``offseth``         pump
leakage onto vctrl and vc1  ``leakc/r/h``, ``leak1c/r/h``                 pump
preset taps                 ``tap1c/r/h``, ``tapmc/r/h``, ``tap2c/r/h``   pump
regulator time constant     quadratic in v(temp) in the deck's B source   deck
==========================  ============================================  ===========================

The Python side (``loop_model.Blocks``) has the same room fields, each None
where the run has no room point, and ``Blocks.at(name, temp)`` and
``Blocks.band_curve`` blend through them. ``fit_blocks`` takes one, two or
three rising temperatures. The detector's delay and reset pulse and the preset
source resistance, which the deck holds at the temperature of test, go through
the same polynomial.

The ramp bench measures the regulator, offset, pump and preset decks at 25 °C
as well, and follows the worst pump seed of the turning end through 25 °C and
back to the calibration end. The model bench and the loop bench measure at the
temperature of test alone, so their decks are unchanged.

Tests
-----

``tests/test_loop_model.py`` runs three points on a drift that bows 1.3% above
the straight line at 25 °C through the Python blend and through both Verilog-A
oscillators compiled by OpenVAF in a 1 ns ngspice deck (frequency from the
excess phase) at -40, 0 and 90 °C. The model lies within 0.1% of the quadratic,
and a straight line through the ends misses it by more than 0.5%. Three
collinear points stay straight, two-point tables give the line, and the pump's
up current and leakage follow the same polynomial.

Ramp bench on the quadratic model
---------------------------------

The ramp bench prints, for every target with a lock point, the ring's
d ln f/dT at -40 °C (ring_slope_cold_pct_per_c_TAG, from the quadratic in ln f
through the ring's three temperatures at the -40 °C lock vctrl), the model's at
the same vctrl (model_slope_cold_pct_per_c_TAG), their ratio
(model_slope_ratio_TAG, with model_slope_ratio_min and _max), and the slope of
the straight line between -40 and 125 °C that the earlier model had
(line_slope_pct_per_c_TAG). It prints the static part of the phase error
(static_error_nN_ps and static_error_ps, the peak over the ramp of the model's
static phase at vctrl and temperature) beside the tracking part.

Runs of ``signoff sim signoff/sislok.toml ramp --corner C`` and ``ramp_reverse``
on the model and circuits of commit 659a29a (model, blocks on schematic), slopes in %/°C:

======  ======  ===========  ============  =====  ======
corner  target  ring -40 °C  model -40 °C  ratio  line
======  ======  ===========  ============  =====  ======
tt      2.5     -0.0050      -0.0051       1.027  0.0160
tt      3.0     -0.0110      -0.0111       1.005  0.0105
tt      3.5     -0.0087      -0.0088       1.010  0.0127
tt      4.0     -0.0148      -0.0148       1.001  0.0073
ss      2.5     -0.0139      -0.0140       1.008  0.0143
ss      3.0     -0.0176      -0.0177       1.002  0.0102
ss      3.5     -0.0134      -0.0135       1.007  0.0137
ss      4.0     -0.0173      -0.0173       1.002  0.0099
ff      2.5     0.0127       0.0125        0.986  0.0254
ff      3.0     0.0061       0.0059        0.975  0.0203
ff      3.5     0.0112       0.0111        0.986  0.0234
ff      4.0     0.0047       0.0046        0.974  0.0181
======  ======  ===========  ============  =====  ======

The model's slope at -40 °C is within 2.7% of the ring's at every target and
corner. It passes through the ring's three frequencies, so what is left is the
difference between a quadratic in f and one in ln f. The ring bows 0.5 to
1.1% below the straight line at 25 °C, so its slope at -40 °C is small, and
negative at tt and ss, where the straight line gave +0.007 to +0.016. At
125 °C the ring's slope is 0.029 to 0.0425, 1.5 to 4 times the line's, and
the model's is within 1.5% of it (from the runs' parameters, not printed by
the bench). The ramp reverse prints the same slopes, because they read the
-40 °C lock points.

Phase error of the same runs, against the straight tables on commit 15e5767
(ramp bench only), in ps:

==================  =====  =====  =====  ======  ======  ======  ========  ========  ========
figure              tt     ss     ff     rev tt  rev ss  rev ff  line tt   line ss   line ff
==================  =====  =====  =====  ======  ======  ======  ========  ========  ========
phase_error_ps      10.99  15.93  12.17  7.41    12.62   4.11    9.82      13.84     11.76
tracking_error_ps   2.36   3.68   1.58   1.86    2.71    1.28    1.20      1.46      1.18
static_error_ps     8.63   12.47  10.60  5.63    10.33   2.86    -         -         -
static at the turn  8.63   12.47  10.60  5.12    7.23    2.71    8.63      12.47     10.60
==================  =====  =====  =====  ======  ======  ======  ========  ========  ========

Every run held the lock flag and the band with vctrl inside the window. The
tracking part grows by 0.4 to 2.2 ps with the curvature, most at ss, where the
ring's hot slope is steepest, and stays under the 7 ps of the ramp's split. The
static part at the turn is unchanged, because the tables at the ends are the
same.

The ramp bench took 392.8, 409.0 and 430.7 s of CPU at tt, ss and ff, and
376.6, 466.1 and 454.6 s on commit 15e5767 in runs on the same machine, so the
decks at 25 °C (about 25 s: regulator 17, preset 3, offset 2, pump 1 and one
seed deck) are inside the spread that the machine's load gives. The ramp
reverse took 530.0, 559.5 and 530.6 s, of which 110 to 163 s are the 30 seeds
at -40 °C.

The model bench (``signoff sim signoff/sislok.toml model --corner tt``, at -40
and 125 °C) gave the same figures on the model of commit 659a29a as on commit 15e5767 to
their last digit, because it measures at the temperature of test alone:
calibrated crossovers of 10.09 to 10.67 MHz, the least margin 64.1°, lock in
2.491 µs, the least fallback margin 64.8° and crossover_n16 of 10.09 MHz at
125 °C, every row met. It took 209.4 and 197.2 s of CPU against 232.6 and
216.5 s.

Limits
------

A leakage that rises steeply with temperature is not a quadratic. At tt the
leakage onto both filter nodes is 1.17, 1.27 and 30.7 nA at -40, 25 and
125 °C, and the quadratic through them dips to -0.66 nA between -40 and 25 °C,
the wrong sign, and gives 16.4 nA at 90 °C, against about 10 nA on an
exponential through the two upper points. The sign error is at most 0.67 nA
over the three corners (0.25 ps at the budget's smallest pump current of
10.9 µA), and the excess above
room adds to the static error, so the ramp's figures are not flattered by it.
The straight line gave 12.8 nA at 25 °C against the 1.27 nA measured there.
