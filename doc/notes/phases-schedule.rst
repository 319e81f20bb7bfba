Phases bench schedule and CPU time
==================================

The phases bench measures the phase spacing and duty errors of the eight buffered clocks at 4.0 GHz over the 30 mismatch seeds of the specification's binding rows (schematic, reference, regulator, ring, eight phase buffers with their sampler loads, the divider path buffer and three dummies with their clock loads, as in the top cell). Every transistor of the ring, regulator, reference and buffers carries a threshold offset of 10 mV / sqrt(nfin · L / 20 nm) sigma, drawn as in the pump mismatch bench. The pump's diode and the loads carry none.

Steps
-----

.. list-table::
   :header-rows: 1

   * - step
     - runs
   * - lock point
     - all eight bands at the centre tap in one transient of the ring bench, then the band nearest 4.0 GHz there at the window bottom, the centre tap and the window top in a second; vctrl for 4.0 GHz from the quadratic through the three points
   * - start state
     - one run without mismatch, 5 ns from its operating point at the window bottom with a 0.1 ns kick, every node saved over its last 1.5 ns; the time point of its last cycle at which the ring draws its mean current
   * - seeds
     - one run a seed from the start state, its ring and buffer nodes held there in the operating point, side by side (``SISLOK_PHASES_JOBS``, 2 by default)

Where 4.0 GHz lies above the chosen band, the lock point is the window top, the fastest point the ring reaches, and its figures are printed under other names (``spacing_error_fastest_ps``, ``duty_error_fastest_pct``, ``f_fastest_mean_ghz``), so the rows get no figure there.

A seed's run ends 0.5 ns plus three periods of the start state times 1.06 after its start, and the figures come from the last two whole cycles of clk0, which must begin after 0.5 ns (note "Phases bench seed runs and CPU time"). The period is the local slope of a quadratic through the three clk0 edges, so that what is left of the regulator's settling does not enter the errors. The duty of each clock is taken from its high pulse that ends within the cycle, so that no edge after the last clk0 edge is needed.

What failed
-----------

A fixed measuring window from 1.0 to 2.05 ns, after a 0.2 ns kick and the vctrl step in every seed, held only one whole cycle at ss and 125 °C, where the ring ran at 3.0 to 3.3 GHz while the regulator settled, and that bench stopped with an error. The same schedule took 365.4 s of CPU at ff and -40 °C, over the 6 minutes a corner of the architecture's budget. How the seeds now start instead is in the note "Phases bench start of the mismatch runs".

Each seed's run takes nearly every step at the 3 ps maximum. A 5 ps maximum stopped with "timestep too small" 0.24 ns into a seed's run at ff and -40 °C, and so did gear integration with a 10 ps maximum. Gear at 3 ps moved the seed's spacing error by 0.06 ps and its frequency by 0.25% against trap, at the same CPU. The KLU solver was no faster (10.1 s against 9.8 s), and reltol 6e-3 saved 6% while it moved the spacing error by 0.002 ps, so the bench keeps trap, 3 ps and the ring bench's reltol of 3e-3.

Result
------

From ``signoff sim signoff/sislok.toml phases --corner tt,ss,ff -j 2`` with ``SISLOK_PHASES_JOBS=1``, two corners at a time, with other workers' simulations on the remaining cores (schematic).

=======  ======  =========  =========  ==============  ==========
corner   temp    lock, s    seeds, s   seed run end    CPU, s
=======  ======  =========  =========  ==============  ==========
tt       25 °C   62.6       195.4      1.696 ns        258.0
ss       125 °C  56.2       197.1      1.822 ns        253.3
ff       -40 °C  87.8       221.6      1.696 ns        309.4
=======  ======  =========  =========  ==============  ==========

The lock column holds the two ring runs and the start-state run. The period moved by at most 0.06% (tt), 0.17% (ss) and 0.08% (ff) between the two measured cycles of any seed.

A repeat at tt with two seeds at a time (``SISLOK_PHASES_JOBS=2``, ``--corner tt``) printed the same figures and took 311.5 s, so the CPU time of one deck moves by about a fifth with the load on the other cores, and ff at -40 °C has the least room under the budget.
