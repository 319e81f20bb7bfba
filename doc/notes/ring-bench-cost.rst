Ring bench CPU time
===================

The ring bench runs one transient for each temperature it needs, each with the reference, regulator, ring and twelve phase buffers with their loads (schematic). The run at the corner's temperature holds all eight bands at the five window points. The runs at the other temperature ends (-40 and 125 °C, one or both) hold the bands that the logic's rule chooses for 2.5, 3.0, 3.5 and 4.0 GHz at the five points and the other bands at Vmid alone. The runs go side by side, one ngspice thread each (``SISLOK_RING_JOBS``, 4 by default).

Where the time goes
-------------------

At the 3 ps maximum step the solver takes nearly every step at that size (7787 points for the 22.6 ns of the full sweep), and each step costs about 12 ms, nearly all of it in loading the device models. One simulated nanosecond therefore costs about 4 s at tt and 25 °C, and the operating point about 3 s more. The CPU time of a run follows its simulated length.

A longer step and a looser tolerance were tried on the sweep at ff and -40 °C. At 4 ps the transient stopped after 86 time points with "simulation aborted", and so did 4 ps together with reltol 3e-3 and the KLU solver. The step stays at 3 ps. With reltol 3e-3 alone, the sweep at ff and -40 °C ran to its end and moved no frequency by more than 0.03% against the default 1e-3, and the bench takes reltol 3e-3. One pair of whole runs at ff and 25 °C took 218.5 s with it against 241.7 s without, but the CPU time of one deck varies by about a tenth with the load on the other cores, and the final run with it took 242.3 s.

Schedule
--------

The earlier bench held each band for 1 to 1.7 ns, waited 0.25 ns after a band switch and 1.5 ns after a vctrl step, and cost 300 to 490 s a run. The bench now takes each period from the merged edges of all eight clocks (one line through the rising and one through the falling edges, with an offset each). In settled runs the eight clocks sit within 0.05 ps of their ideal places, so three edges of each direction are enough. The bands are held for 0.25 ns, and bands 0 to 3 for 0.35 ns, because they fall to 1.20 GHz at ss and 25 °C. The waits after band switches and vctrl steps are those of the ring settling note (Ring bench settling after vctrl steps and band switches).

.. list-table::
   :header-rows: 1

   * - transient
     - segments
     - simulated time
   * - all bands at the five points
     - 40
     - 22.6 ns
   * - four bands in use at the five points, the rest at Vmid
     - 24
     - 16.1 to 16.2 ns

A run at 25 °C makes three transients, and a run at -40 or 125 °C two.

Result
------

The nine runs of the ring bench (``signoff sim signoff/sislok.toml ring --corner tt,ss,ff --at temp=-40,25,125 -j 2`` with ``SISLOK_RING_JOBS=1``, schematic) took 865 s of wall time. Their CPU times below were taken while the other six cores of the machine were busy as well.

=======  =========  =========  =========
corner   -40 °C     25 °C      125 °C
=======  =========  =========  =========
tt       151.1 s    201.1 s    154.0 s
ss       138.4 s    190.4 s    124.1 s
ff       170.5 s    242.3 s    181.7 s
=======  =========  =========  =========

The nine runs take 1554 s in all, against 9 × 180 s. The runs at 25 °C and the run at ff and 125 °C are over the 180 s of a run, because a run at 25 °C needs both temperature ends for the drift and ff costs more for each simulated nanosecond.
