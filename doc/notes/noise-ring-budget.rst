Ring noise over its budget at the slow corner
=============================================

The ring's share of the jitter is 2.66 ps at ss and 125 °C against the architecture's 2.5 ps, and 2.26 ps at tt and 25 °C. Both figures are model estimates of the noise bench (the ring's impulse sensitivity from charge kicks on the schematic, .noise of its devices at 16 bias points of one cycle, through the loop's high-pass). At ss the figure is taken at the fastest reachable lock point (band 7 at the window top, 3.469 GHz), because 4.0 GHz lies above the fastest band there, so the jitter row itself has no figure at that corner.

.. list-table::
   :header-rows: 1

   * - run
     - ring current, vring
     - L(1 MHz), free-running ring
     - figure of merit
     - ring jitter, 1 to 125 MHz
   * - tt, 25 °C, 4.00 GHz
     - 118 µA, 0.512 V
     - -81.0 dBc/Hz
     - -165.2 dB
     - 2.26 ps
   * - ss, 125 °C, 3.47 GHz
     - 105 µA, 0.541 V
     - -81.1 dBc/Hz
     - -164.3 dB
     - 2.66 ps

The devices' flicker noise adds less than 0.01 ps in either run, because the flicker corner of the drain noise stays under 0.5 MHz at every bias point with the stage devices at 80 nm, and the cycle average of the sensitivity is about 7% of its rms value. The term is therefore set by white noise and by the ring's power of 57 to 60 µW. Phase noise falls with the inverse of that power, so the ring's current has to rise by about 14% at ss to meet 2.5 ps at that lock point. The ring is kept as it is in this design round, and its current is an open item.
