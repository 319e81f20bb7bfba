Ring and supply redesign attempts
=================================

The first ring misses the band rows at two corners (design review, finding R1). Its fastest band stops at 3.43 GHz at ss and 125 °C, and its slowest band starts at 2.83 GHz at ff and -40 °C. At a fixed vctrl it slows by 14 to 22% from -40 to 125 °C (R2). A redesign of the ring, its band bank and the regulator's mapping was made and run, but it is not taken into the design, because it lost more than it gained. Its sizes and figures are kept below.

Causes in the first ring
------------------------

Runs of the ring alone on an ideal supply showed that at a fixed ring supply the first ring runs only 1.2 times faster at ff than at ss. Most of its 2.4 times spread comes from the regulator, whose bias of 0.93·VDD passes the supply's ±5% to vring, and from the band capacitors, which follow the ±20% passive spread. The ring also runs above its zero-temperature-coefficient supply (about 0.45 V), so it slows when hot.

Attempts
--------

Each attempt was run with the ring bench (schematic) at the corners given.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - result
   * - 1
     - Ring at about ten times the first ring's current (64-fin stages at 40 nm, 32-fin latches). Regulator bias from a one-fin diode at its zero-temperature-coefficient current, which tracks threshold and not VDD, and a weak-inversion diode in the feedback divider that raises vring with temperature by the same amount at every vctrl.
     - Drift of band 7 at tt fell to +4.5% at the centre tap but stayed +19.8% at the window bottom and -3.3% at the top. The spread between ff at -40 °C and ss at 125 °C at the centre tap was 2.09. At ss and 125 °C band 7 tuned only 23% over the window.
   * - 2
     - Every band unit and the fixed load made of MOS gate capacitance, so that the bands follow the devices and not the passive spread.
     - The spread fell to 1.40, but the slowest band at ss and 125 °C tuned only 15% and each run cost three times the CPU.
   * - 3
     - Fixed load of idle inverter gates, seven unequal capacitor units decoded from the band code, regulator gain from vctrl of 0.85 (0.70 also run).
     - The band rows and the least room were met on the six runs that gave figures (slowest band at most 2.29 GHz, fastest at least 4.84 GHz, overlap at least 33%, room at least 16% except 8.3% at ff and 125 °C). Drift was 44 to 56% over the window, Kvco at the lock points up to 21 GHz/V, the worst step 25.6%, and the regulator's phase margin 34° at tt with the heaviest band. One simulation at tt and -40 °C and one at tt and 125 °C found no operating point, and a run cost 460 to 600 s of CPU against 180 s. A gain of 0.70 kept Kvco inside 10 GHz/V at ss but cut the room to 8.6% and lifted the slowest band to 2.72 GHz at tt.
   
Every change that improved drift or Kvco cost room or coverage, or the reverse. A bias that only rises with temperature shifts vring by the same amount over the window, while the shift needed to hold the frequency grows with vring (0 mV at 0.45 V, 36 mV at 0.50 V, 69 mV at 0.55 V and 104 mV at 0.60 V from -40 to 125 °C for the 48-fin stage on an ideal supply). An offset alone therefore leaves at least ±8% of drift over a window that tunes 40%, and the regulator's gain from vctrl must also rise by about 1.3 times from -40 to 125 °C. That has not been built.
