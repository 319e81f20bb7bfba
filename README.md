# Sislok

Sislok is an eight-phase ring PLL, the shared receive clock of a four-lane serial receiver. It multiplies a 250 MHz reference by N = 10, 12, 14 or 16 to 2.5, 3.0, 3.5 or 4.0 GHz and delivers eight phases, 45° apart, to the samplers of the four lanes. It is designed in ASAP7 low-threshold FinFETs (nmos_lvt, pmos_lvt) at 0.7 V ± 5% from -40 to 125 °C, pre-layout.

The loop bandwidth is held constant by calibration. A band search picks one of eight capacitor bands, the divided edges are counted at two preset control voltages to measure the band's gain, and the pump code is set in proportion to N and inversely to that gain. The pump's master current is a fraction of VDD forced across a resistor of the filter's kind, so VDD, the resistor spread and the oscillator gain drop out of the crossover. The method is adapted from "A constant loop bandwidth fractional-N frequency synthesizer for GNSS receivers" (Journal of Semiconductors, 2012), section 2.1.

```
            +-----+ up/upb  +--------+         +--------------------+ vring +--------------------+ 8x +-----+
 ref_in --->| PFD |-------->|   CP   |--vctrl--| attenuator, error  |------>| ring, 4 stages,    |--->| buf |--> clk[7:0]
       +--->|     | dn/dnb  | 6-bit  |    |    | amp, PMOS pass dev.|       | latches, 3-bit band|    +-----+
       |    +-----+         +--------+    |    +--------------------+       +--------------------+
       |                        ^ ibias  LF (R, C1, C2) and preset ladder             | divider buffer, 3 dummies
       |                   +---------+                                                v
       |                   | current |     +-----------------------+  div2  +---------------+
       |                   |  ref.   |     | counter /5..8, retimed|<-------| TSPC /2       |
       |                   +---------+     +-----------------------+        +---------------+
       +------------------------------ div_out ---+
```

## Results

RESULTS_TABLE

## Use

Two commands do all the work, from a clone with the tools below on the path.

| command | what it does |
|---|---|
| `make` | runs the closed loop on transistors at the typical corner and prints its figures |
| `make check` | the test command: the measurement tests, the open items of `signoff/pending`, then `signoff run signoff/sislok.toml` |

`make bench-NAME CORNER=ss` runs one block bench (pfd, pump, preset, ref, reg, buf, div) or the ring bench at one corner. The Python packages are listed in `requirements.txt`.

## Sign-off

The project needs `signoff`, the sign-off command of this design environment (`signoff help`). It runs every bench at the typical, slow and fast corners and holds each figure to the specification's limits, which are copied unchanged into `signoff/sislok.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, each with its reason.

Other tools on the path: ngspice 45 with OSDI, OpenVAF, Python 3.11.

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and the wire-load includes |
| `bench/` | ngspice decks of the block benches, and the ring and loop command benches |
| `model/` | measurement code, the loop fit and the behavioural loop |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | datasheet, design review and design notes |
| `tests/` | pytest cases, with their inputs in `tests/cases/` |
