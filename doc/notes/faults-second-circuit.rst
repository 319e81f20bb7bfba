Second circuit fault
====================

A planted fault reruns its row at every run of that row, so it must aim at a
short bench, and it counts as caught only when the row goes from met to
missed with a figure.

What failed
-----------

Three slips were tried on patched copies before the one that is kept.

* The ring's kick device gated from en instead of its inverse (startup bench,
  tt, 125 °C). The ring stayed stopped and the bench printed 125 ns against
  120 ns, so the slip is caught, but a ring that never starts is simulated to
  125 ns after en at a 3 ps step, 297 s of CPU a run and about 30 minutes over
  the row's six runs.
* The filter's ripple capacitor tied to vc1 instead of vctrl (spur bench, ss).
  The ripple rose from 0.039 to 0.175 mV and the spur from -67.7 to -54.6 dBc,
  still inside -35 dBc, because the preset's switches, the pump's drains and
  the regulator's input keep a few hundred femtofarads on vctrl and the pump's
  up and down charge nearly cancel within each cycle.
* The pump's replica amplifier with its inputs swapped (spur bench, ss). pbias
  ran to the supply and the up current fell to -1.3 nA, so the spur bench
  stopped with no lock. The sign-off run at 2x wire loads judged that fault
  not caught, because the row then has no figure rather than a missed one.

Fix
---

The fault kept in the sign-off configuration swaps the two resistors of the
reference's supply divider (``tests/faults/ref_divider_swap.patch``). On a
patched copy the reference bench printed both bias currents 112 to 119% above
their design value at ff and 125 °C and started = 0 at all six runs of tt,
ss and ff at -40 and 125 °C, so reference_started is missed with a figure.
It was kept on the reference bench because that is the shortest bench with a
met row that a circuit slip can move. The reference mirror fault was judged
on the same row until the project row crossover_n16 gave it a model row at
one run (tt, 125 °C).
