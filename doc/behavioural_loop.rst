Behavioural loop at N = 16
==========================

The behavioural loop is a plain ngspice deck (``model/behavioural/loop_n16.cir``)
run by ``model/behavioural_loop.py``. It starts at the lock point, 4.0 GHz at
vctrl = 0.39 V, with the reference moved 50 ps early, and runs 300 ns. The
detector phase error of each reference cycle is fitted with the loop fit of
``model/loopfit.py``, which returns the crossover and the phase margin.

Blocks
------

============  ==================================================================
block         model
============  ==================================================================
oscillator    Verilog-A, compiled by OpenVAF into the run folder at every run
divider       XSPICE d_fdiv, divide by 16, 10 ps delay
detector      two XSPICE d_dff with an AND reset of 50 ps
pump          two B-source currents of 0.7 µA times the code, driven by dac_bridge
filter        R = 5 kΩ, C1 = 19 pF, C2 = 0.5 pF
============  ==================================================================

The oscillator integrates its excess phase on an internal node, in picoseconds,
with f = 4.0 GHz + 7 GHz/V · (vctrl − 0.39 V). Its output is a smooth square
made with tanh of the sine of the total phase, so the model stays in continuous
time. The nominal part of the phase is taken from ``$abstime``, which keeps the
integrated state small and its truncation tolerance far below 1 ps.

The pump code is round(2π · fc · N / (Kvco · R · 0.7 µA)) for fc = 10 MHz, which
is 41.

Measurement
-----------

The detector error is the time of the oscillator edge that clocked each divided
edge, plus the divider delay, minus the reference edge, both from interpolated
analog crossings. It is positive when the feedback lags. The digital divided
edge only identifies which oscillator edge to use, because adc_bridge moves
every digital edge by up to one time step. The maximum step is 0.5 ps for the
same reason.

The fit models the sampled loop with each cycle's charge as an impulse, with
the loop gain K = Icp · R · Kvco / N and a static offset as unknowns. The phase
margin is read from the continuous open-loop gain with a pure delay of Tref/2
for the sampling. The model has no regulator pole.

Result
------

=========================  ===========  ================
figure                     fitted       from the deck
=========================  ===========  ================
code                       41           41
loop gain K (1/s)          6.298e7      6.278e7
crossover (MHz)            9.80         9.77
phase margin (degrees)     64.7         64.7
rms fit residual (ps)      0.08
locked at 300 ns           yes
ngspice CPU time (s)       13.3
=========================  ===========  ================

With code 20 the fitted crossover is 5.00 MHz against 4.99 MHz from the deck,
and the loop has not met the lock definition by 300 ns.
