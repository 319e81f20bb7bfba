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

Every analog block is transistors, pre-layout, and the control logic is synthesisable SystemVerilog (`rtl/`) that Icarus, Verilator and Yosys read. The behavioural loop model with the logic, the noise budget and the startup, phases, spur and ramp benches are not in the design yet, so most rows of the specification are still open. A redesign of the ring and its supply for coverage over corners, and the behavioural model with the logic through d_cosim, were built and run but not taken, for the reasons in `signoff/pending` and `doc/notes/ring-redesign-attempts.rst`; they are kept on the branch `wip/ring-model`. The list of open items, each with its reason, is `signoff/pending`. The figures below come from the runs named beside them, all at tt (0.70 V, nominal passives) unless stated.

| figure | value | run | source |
|---|---|---|---|
| lock from preset codes after a 50 ps reference step, 4.0 GHz | locked | loop bench, tt (settling run and ten transistor cycles) | model and schematic |
| lock, whole loop on transistors for 300 ns | locked | `make loop-full`, tt | schematic |
| settled detector phase error | 0.21 ps | loop bench, tt (settling run) | transistors with a behavioural oscillator and divider |
| settled detector phase error, whole loop | 3.8 ps | `make loop-full`, tt | schematic |
| fitted crossover and phase margin after the step | 9.65 MHz, 63.0° | loop bench, tt (settling run) | transistors with a behavioural oscillator and divider |
| fitted crossover and phase margin, whole loop | 10.05 MHz, 62.6° | `make loop-full`, tt | schematic |
| supply power at 4.0 GHz, buffers and regulator included | 0.61 mW | loop bench, tt (ten transistor cycles) | schematic |
| CPU time of the whole loop on transistors, 300 ns | 3220 s | `make loop-full`, tt | |
| CPU time of the loop bench (band choice, trims, both runs side by side) | 1799 s | loop bench, tt | |
| lowest and highest band edge | 1.80 GHz, 4.80 GHz | ring bench, tt 25 °C | schematic |
| highest band edge at ss, 125 °C | 3.43 GHz (row unmet) | ring bench, ss 125 °C | schematic |
| lowest band edge at ff, -40 °C | 2.83 GHz (row unmet) | ring bench, ff -40 °C | schematic |
| least overlap of adjacent bands, over all nine corner and temperature runs | 14.7% | ring bench, ss 125 °C | schematic |
| unknown outputs after reset, from an all-X start and six seeded random starts | 0 | logic bench (Icarus reset test) | RTL |
| lock after the release of rst_n, in the sequence check with a behavioural ring and an ideal loop | 623 reference cycles (2.49 µs) | `make logic-check` | RTL, not the model |

The loop bench and the ring bench are the `loop` and `ring` benches of `signoff/sislok.toml`, run as `signoff sim signoff/sislok.toml BENCH --corner tt` (the ring bench with `--at temp=25` and the other temperatures). The whole loop on transistors takes longer than 30 minutes a corner, so in sign-off a settling run with a behavioural oscillator and divider fitted to the ring bench, and ten reference cycles of the whole loop on transistors started in lock, stand in for it, as the specification allows. The lock transient of both is `doc/plots/lock_transient_tt.png`, and the tuning curves are `doc/plots/tuning_curves_tt.png`, made by `python3 -m model.plots` from those runs' folders.

Kvco per band at tt and 25 °C, between the V1 and V2 taps, from the ring bench (schematic), in GHz/V: 4.62, 4.85, 5.16, 5.45, 5.89, 6.25, 6.73 and 7.17 for bands 0 to 7. The full figures, the block benches and the corners are in `doc/datasheet.rst`.

## Use

Two commands do all the work, from a clone with the tools below on the path. Both first install the Python packages of `requirements.txt` with pip, so a new machine needs nothing else.

| command | what it does |
|---|---|
| `make` | runs the closed loop at the typical corner (`signoff sim signoff/sislok.toml loop --corner tt`) and prints its figures |
| `make check` | the test command: the measurement tests, the logic's lint and sequence checks, the open items of `signoff/pending`, then `signoff run signoff/sislok.toml` |

`make bench-NAME CORNER=ss` runs one block bench (pfd, pump, preset, ref, reg, reg_cold, buf, div, pump_mismatch) or the ring bench at one corner. `make loop-full` runs the whole loop on transistors for 300 ns (about an hour of CPU). `make rtl` reads the control logic with Icarus, Verilator and Yosys and runs its sequence and lock-detector checks in Icarus.

## Sign-off

The project needs `signoff`, the sign-off command of this design environment (`signoff help`). It runs the benches at the typical, slow and fast corners and holds each figure to the specification's limits, which are copied unchanged into `signoff/sislok.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Other tools on the path: ngspice 45 with OSDI and d_cosim, OpenVAF, Icarus Verilog 13, Verilator, Yosys with read_slang, and Python 3.11 with pip.

## CI time

`.ci/run` on a fresh clone of commit c8614bc, with an empty HOME, on this 8-core machine took 31 minutes 18 seconds of wall time and 131.8 CPU-minutes (7878 s user and 32 s system, from `/usr/bin/time` around the whole script). Its `signoff run` ended SIGNOFF OPEN, with lock_typical, power, band_overlap and reset_clean met, the loop also locked at ff, and the logic fault caught. The ring bench's nine runs and the loop bench's three corners take most of it. On a 2-core machine the same CPU time would need at least 66 minutes; that was not run.

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and the wire-load includes |
| `bench/` | ngspice decks of the block benches, and the ring, loop and mismatch command benches |
| `model/` | measurement code, the loop fit, the settling run's oscillator, plots |
| `rtl/` | the control logic, SystemVerilog, and its cosimulation top |
| `tb/` | the Icarus reset test, sequence check and lock-detector check of the logic |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | datasheet, design review, design notes and plots |
| `tests/` | pytest cases, with their inputs in `tests/cases/` |
