Ramp deck with edges taken from the oscillator phase
====================================================

The calibration deck of the model bench costs about 7 s of CPU per simulated
microsecond at its 20 ps maximum step. The ramp needs calibration from reset
and then 100 µs at each of two N, so that deck would cost about 700 s a run.

Cause
-----

Every oscillator edge passes through an analog-to-digital bridge and the
dividers, so the step must resolve each half cycle of the ring at 2.5 to
4.0 GHz. d_cosim hands control to Icarus at every accepted step, and every
bridge event costs further solver iterations. A run of the phase deck below
with the logic's outputs held and the bridges left out took 2.0 iterations a
time point. With the two bridges of div2 and the reference it took 4.3, and the
logic through d_cosim added about 40 µs a time point.

Fix
---

The ramp runs on a deck of its own (``phase_deck`` in ``model/loop_model.py``)
with the oscillator ``sislok_vcophase.va``. It keeps the tables, the
temperature blend and the excess phase of ``sislok_vco.va``, and drives from
that phase

* div2, which rises where the phase passes an even cycle, into the logic,
* the reference, a square wave of the reference period, into the logic,
* the detector's mean up and down levels of each reference cycle, each with the
  reset pulse, into the unchanged pump model,
* the detector error in picoseconds.

No ring edge and no divider is simulated. The detector error is the divided
phase behind the reference phase, less the whole cycles that the detector has
slipped. A slip node follows the error beyond one cycle and is held at a whole
cycle otherwise, so the error in lock is the edge error itself and the pump
still acts as a frequency detector before lock. The pump receives each cycle's
charge as a mean current, so the ripple within a reference cycle is not in the
deck; it is part of the ripple and measurement share of the architecture's
ramp split.

The oscillator bounds the time step to 0.9 of its own cycle
(``$bound_step``), so every half cycle of div2 holds a time point and the
bridge counts every edge, whatever band calibration visits. The bench checks
this on every run: the number of div2 rising crossings at the time points must
equal half the oscillator phase integrated over the same span, or the bench
fails.

Checks
------

At tt with the blocks of an earlier model bench run at both ends (model), the
phase deck calibrated from reset at -40 °C chose the same band and code as the
model bench at N = 16 (band 6, code 36) and locked 2.4891 µs after release.
At N = 10 it chose code 33 where the model bench chose 34, because each count
window opens and closes on bridge events that fall up to one step late, so a
count can differ by one. In the ramp bench at ff, N = 16, calibration chose
band 2 and code 40 where the model bench's calibration at ff and -40 °C chose
band 1 and code 42. The tables put band 2 at 2.6% above and band 1 at 3.0%
below 4.0 GHz at the mid tap, so the two are nearly equally far from the target
and a count of one can decide between them.

The same blocks were run through calibration at N = 16 and then a ramp ten
times faster than the specification's (-40 to 125 °C in 2.5 µs and back), once
in the model bench's deck with the ring edges, dividers and digital detector at
a 5 ps maximum step (227 s of CPU for 8 µs), and once in the phase deck
(11 s). The peak detector error over the ramp was 309.3 ps in the first and
311.3 ps in the second. Over the 1250 reference edges of the ramp the phase
deck's error was 2.55 ps larger on average, 2.80 ps rms and at most 5.65 ps,
which is about the half step by which the digital detector sees each divided
edge late at 5 ps, and the ripple within a cycle.

With those blocks the full ramp at N = 16 gave the same figures to 0.001 ps
at a step bound of 0.3 cycle with a 50 ps ceiling (290 s of CPU) as at 0.9
cycle with a 1 ns ceiling (96 s): peak error 30.171 ps, tracking part 16.710 ps, static part at
125 °C 13.460 ps, band 6, code 36.

Cost
----

A ramp run at the 0.9-cycle bound costs 67 to 93 s of CPU at N = 10 and 96 to
150 s at N = 16, most of it in the solver iterations that each div2 event
brings. The whole bench ran at each corner once with three simulations side by
side while the other cores of the machine were busy (seconds of CPU, children
included):

==================  ==========  ==========  ==========
figure              tt          ss          ff
==================  ==========  ==========  ==========
cpu_ring_s          143.7       177.6       217.6
cpu_seeds_s         180.0       219.9       171.3
cpu_regulator_s     31.7        35.7        47.5
cpu_preset_s        15.0        13.5        17.1
cpu_divider_s       15.5        15.2        16.4
cpu_edge_s          5.3         4.8         6.4
cpu_pump_s          3.3         1.9         2.6
cpu_ramp_n10_s      83.1        73.7        3.8
cpu_ramp_n16_s      133.1       107.9       149.5
cpu_s               619.2       658.0       639.9
==================  ==========  ==========  ==========

The run at ff stopped at N = 10 on search_fail after calibration. The same
bench at tt took 502.9 s in an earlier run on a less loaded machine, with
110.3 s for the ring and 103.6 s for the ramp at N = 16. No block deck was cut:
the ring tables of every band at both ends, the 30 seeds at both ends, the
regulator, preset, pump, edge and divider decks are those of the model bench.

A cut of the ring at the hot end to the bands that calibration chose (bands 0
and 6 at tt, measured in a transient of their own after a calibration run with
the cold tables) was tried at tt. The ring still took 152.1 s of CPU against
143.7 s, because each transient carries its operating point and settling, and
the hot tables of those bands differed from the full sweep's by up to 0.31% at
the window top. Above the window that moved the peak error at N = 16 from
30.55 to 31.60 ps, so the cut was not kept.
