Start-up bench time step
========================

The first startup bench held both cases in one transient, the ramped and the latched copy side by side, each with all twelve phase buffers and their loads. At a 3 ps ceiling its first 10 ns cost 132 s of CPU at tt and -40 °C. With the eight clock buffers merged into gate loads and a 10 ps ceiling, the run at tt and 125 °C stopped with "timestep too small" at 0.55 ns, as the latched ring left its common-mode state, and the log named the inner node of the en driver, which was static.

The ramped copy alone, with en at 44 ns, stopped in the same way at 50.5 ns, as its ring started, under trap with 20 ps and 100 ps ceilings, under Gear with 100 ps, and with 100 ps without the 1 GOhm node shunt. The log named the inner node of one bench driver or another each time. At 5 ps the same run ended, and it cost 92 s of CPU for 60 ns, nearly every step at the ceiling. In the first sweep at 5 ps, with en at 24 ns, the run at tt and -40 °C stopped at 42.6 ns, before the ring's eighth div2 edge.

The ring bench met the same failure on its wire-only buffer nodes and runs at 3 ps (Ring bench time step). The startup bench now runs at 3 ps too, with reltol 3e-3 and the node shunt as in the ring bench. Every step of a run sits at the ceiling, quiet or not, so the CPU time follows the simulated length: the 24 ns from the start of the ramp to en in the ramped run and the 16 ns of kick in the latched run, each followed by the start itself. Each run therefore goes in slices of 1 ns from 5 ns after en and stops at the first slice that holds the eighth div2 edge.

A ring that never starts must still be simulated to 125 ns after en, so that its printed time fails the row. A second pass at a 50 ps ceiling for such a run was tried on a copy with the ring's kick device driven from en (the circuit fault of the startup row), at tt and 125 °C. It stopped with "timestep too small" at 24.03 ns, on the en edge itself, with the ring standing still, so the bench keeps the 3 ps ceiling to the end and skips the latched run once the ramped run has failed.

The bench keeps its two cases in one deck and runs them one after the other, with ``alterparam`` and ``reset``, so each step simulates one copy of the circuit. The eight phase buffers and their sampler loads are merged into one input inverter of twice the width on each ring node, loaded by the gates of the buffers' latch and first driver. The divider buffer, its three dummies and the divide-by-2 are the cells of the top.

The six runs of ``signoff sim signoff/sislok.toml startup --corner tt,ss,ff --at temp=-40,125 -j 1`` (schematic) took 804 s of CPU, 113 to 149 s a run, against the architecture's 1 minute a run. The run at tt and 125 °C on the copy with the kick fault took 297 s, because its ramped run goes the full 149 ns.
