# Sislok

Sislok is an eight-phase ring PLL, the shared receive clock of a four-lane serial receiver. It multiplies a 250 MHz reference by N = 10, 12, 14 or 16 to 2.5, 3.0, 3.5 or 4.0 GHz and delivers eight phases, 45° apart, to the samplers of the four lanes. It is designed in ASAP7 low-threshold FinFETs (nmos_lvt, pmos_lvt) at 0.7 V ± 5% from -40 to 125 °C, pre-layout.

The loop bandwidth is held constant by calibration. A band search picks one of eight capacitor bands, the divided edges are counted at two preset control voltages to measure the band's gain, and the pump code is set in proportion to N and inversely to that gain. The pump's master current is a fraction of VDD forced across a resistor of the filter's kind, so VDD, the resistor spread and the oscillator gain drop out of the crossover. The method is adapted from "A constant loop bandwidth fractional-N frequency synthesizer for GNSS receivers" (Journal of Semiconductors, 2012), section 2.1.

```
            +-----+ up/upb  +--------+         +--------------------+ vring +--------------------+ 8x +-----+
 ref_in --->| PFD |-------->|   CP   |--vctrl--| PTAT-gain mapping, |------>| ring, 4 stages,    |--->| buf |--> clk[7:0]
       +--->|     | dn/dnb  | 6-bit  |    |    | amp, PMOS pass dev.|       | latches, gate bank |    +-----+
       |    +-----+         +--------+    |    +--------------------+       +--------------------+
       |                        ^ ibias  LF (R, C1, C2) and preset ladder             | divider buffer, 3 dummies
       |                   +---------+                                                v
       |                   | current |     +-----------------------+  div2  +---------------+
       |                   |  ref.   |     | counter /5..8, retimed|<-------| TSPC /2       |
       |                   +---------+     +-----------------------+        +---------------+
       +------------------------------ div_out ---+
```

## Results

Every analog block is transistors, pre-layout, and the control logic is synthesisable SystemVerilog (`rtl/`) that Icarus, Verilator and Yosys read. The behavioural loop model runs that logic through d_cosim, with its blocks measured at each corner and temperature of test, and at both temperature ends where the ramp moves the temperature.

The ring and its regulator are the second design (`doc/notes/ring-second-design.rst`). Every capacitor on a ring node is a gate, so the bands follow the devices rather than the passive spread, and the regulator maps vctrl onto vring about a pivot near the ring's zero-temperature-coefficient supply, with a gain that a translinear cell on a PTAT tail raises with temperature. The bands now cover 2.5 to 4.0 GHz at every corner and temperature, the model calibrates and locks at every N in all six of its runs, and the temperature ramp holds lock and band at every corner. Still open are the room of 11% and the gain ratio at ss and 125 °C, where the regulator's gain rises 1.30 times against the ring's need of about 1.6, the jitter (61 ps), which the mapping stage's sub-microampere branches dominate, the pump's current per code (0.82 of nominal at ss and -40 °C), most of the block benches' rows, the logic's stock flow and the fault on a model row. The list of open items, each with its reason, is `signoff/pending`.

Each figure below is the worst of its bench's runs in the CI run of commit 5428214 (the run of 533040d gave the same figures), at the estimated wire loads. The run with every wire load doubled was made on the first ring (commit d2fb4a9, `doc/margins.rst`) and not yet on the second (pending wire-loads-doubled).

| figure | value | run | source |
|---|---|---|---|
| slowest band at the window bottom; fastest at the window top, nine runs | at most 2.095 GHz (ff, 125 °C); at least 4.805 GHz (ss, 125 °C) | ring bench | schematic |
| least overlap of adjacent bands; largest band step | 25.4%; 15.5% | ring bench | schematic |
| least room of a lock point to the window edges (row unmet at one run) | 7.6% at ss, 125 °C; at least 12.6% at the other eight runs | ring bench | schematic |
| vring at the ss window top, 125 °C, ring at band 7 | 0.584 V | regulator bench | schematic |
| start-up time, supply ramp or latched ring, six runs | 64.2 ns (ss, -40 °C) | startup bench | schematic |
| calibrated crossover at N = 10 to 16, six runs | 8.46 to 11.86 MHz | model bench | model, blocks from schematic |
| least calibrated margin; least fallback margin | 62.4°; 60.6° | model bench | model |
| lock from reset, calibration included | 2.49 µs | model bench | model |
| ramp -40 to 125 °C and back: peak phase error | 20.8 ps at ss (static 18.3, tracking 2.5) | ramp bench | model |
| drift at the lock points; largest slope; gain ratio 125 over -40 °C (unmet at ss) | -2.9 to +3.7%; 0.042 %/°C; 0.66 to 0.90 | ramp bench | schematic |
| reference spur at ss | -64.7 dBc | spur bench | schematic |
| phase spacing, duty error over 30 seeds at 4.0 GHz | 1.04 ps, 1.72% (ff) | phases bench | schematic |
| integrated jitter at ss, 125 °C, 4.06 GHz (row unmet) | 61.4 ps, regulator 61.2 ps | noise bench | model estimate |
| lock on transistors after a 50 ps step, from the model's calibration | tt, ss and ff | loop bench | schematic, settling run with a behavioural oscillator |
| settled detector phase error; step agreement | 5.68 ps (ss); 7.07% (ss) | loop bench | schematic against model |
| supply power at 4.0 GHz, tt | 0.78 mW | loop bench | schematic |
| logic bench: failed checks, cases, false locks | 0, 19, 0 | logic bench | model and RTL |

The benches are those of `signoff/sislok.toml`, run as `signoff sim signoff/sislok.toml BENCH --corner C` with `--at temp=...` where a row asks for temperatures. The ring bench's figures come from its nine runs, the model bench's from its six runs with the decoder constant 382, and the loop bench's from its runs at tt, ss and ff. The whole loop on transistors takes longer than 30 minutes a corner, so a settling run with a behavioural oscillator and divider, and ten reference cycles of the whole loop on transistors started in lock, stand in for it, as the specification allows. The plots `doc/plots/tuning_curves_tt.png` and `doc/plots/lock_transient_tt.png` (loop and model responses to the step) were made by `python3 -m model.plots` from this revision's ring run at tt and 25 °C and loop run at tt. `doc/plots/phase_noise_tt.png` is the first ring's, from the noise bench at tt in the CI run of commit d2fb4a9, and has not been made for the second ring.

## Use

Two commands do all the work, from a clone with the tools below on the path. Both first install the Python packages of `requirements.txt` with pip, so a new machine needs nothing else.

| command | what it does |
|---|---|
| `make` | runs the closed loop at the typical corner (`signoff sim signoff/sislok.toml loop --corner tt`) and prints its figures |
| `make check` | the test command: the measurement tests, the logic's lint and sequence checks, the open items of `signoff/pending`, then `signoff run signoff/sislok.toml` |

`make bench-NAME CORNER=ss` runs one bench at one corner: a block bench (pfd, pump, preset, ref, reg, reg_cold, buf, div, pump_mismatch, startup), or the ring, model, ramp, noise, spur, phases or logic bench. `make loop-full` runs the whole loop on transistors for 300 ns (about an hour of CPU). `make ramp-reverse CORNER=ss` runs the ramp calibrated at 125 °C, down to -40 °C and back. `make wires-2x` runs the whole sign-off with every wire load doubled (`spice/sislok_wire_2x.inc`) into `build/signoff/wires-2x`. `make rtl` reads the control logic with Icarus, Verilator and Yosys and runs its sequence and lock-detector checks in Icarus.

## Sign-off

The project needs `signoff`, the sign-off command of this design environment (`signoff help`). It runs the benches at the typical, slow and fast corners and holds each figure to the specification's limits, which are copied unchanged into `signoff/sislok.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

`signoff/sislok.toml` adds rows of the project's own from the frequency plan: band_room (the least room of a lock point to the window edges, at least 11%), regulator_top (vring of at least 0.58 V at the ss window top at 125 °C under the ring's full current), pump_current_up and pump_current_down (the pump's current per code within 3% of VDD·k/R at every corner and temperature end), reference_started (both bias currents of the reference within 20% of VDD·2/7/Rref), and on the ramp bench's ring runs at -40, 25 and 125 °C ring_drift (at most 6% either way at the lock points chosen at -40 °C), ring_drift_slope (at most 0.05 %/°C), ring_gain_ratio_low and _high (0.7 to 1.4) and kvco_per_f_low and _high (1.25 to 4 per volt). Its three planted faults are patches in `tests/faults/` that `signoff run` applies to a copy: the band register left out of reset, which the reset test catches (reset_clean), the reference's mirror to the pump at half width, which the reference bench catches (reference_started), and the reference's supply divider with its two resistors swapped, which the reference bench also catches (reference_started). On a patched copy the second one moved the model's calibrated crossover at tt and 125 °C from 10.67 to 6.15 MHz (model bench, run by hand), but it is judged on the reference bench, because a fault reruns its row at every corner, and no project row on a model figure at one corner is built yet for a fault to aim at (pending fault-model-row).

Other tools on the path: ngspice 45 with OSDI and d_cosim, OpenVAF, Icarus Verilog 13, Verilator, Yosys with read_slang, and Python 3.11 with pip.

## CI time

`.ci/run` on a fresh clone of commit 5428214, with an empty HOME and a read-only copy of the shared documents beside it, on this 8-core machine took 25 minutes 30 seconds of wall time and 152.8 CPU-minutes (8667 s user and 500 s system, from `/usr/bin/time` around the whole script). It ended SIGNOFF OPEN with 33 of 42 rows met, every unmet row listed in `signoff/pending`, and all three planted faults caught. The benches' own CPU figures in that run were: ring 85 to 117 s a run (905 s over nine runs), model 222 to 285 s a run (1516 s over six runs), ramp 501 to 549 s a corner, loop 704 s at tt, 783 s at ss and 909 s at ff, phases 349 to 432 s a corner, noise 203 s, spur 117 s, logic 82 s. The run of 533040d, which had no pump rows, took 23 minutes 44 seconds and 137.5 CPU-minutes, with the same benches 10 to 25% cheaper, so the CPU of one bench varies that much with the load on the others. On a 2-core machine 152.8 CPU-minutes would need at least 77 minutes; that was not run.

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and the wire-load includes |
| `bench/` | ngspice decks of the block and startup benches, and the ring, model, ramp, loop, logic, noise, spur, phases and mismatch command benches |
| `model/` | the behavioural loop (deck writer, Verilog-A oscillator and pump), the ramp's phase oscillator, the settling run's oscillator, measurement code, the loop fit, the noise budget, plots and the datasheet's margin table |
| `rtl/` | the control logic, SystemVerilog, and its cosimulation top |
| `tb/` | the Icarus reset test, sequence check and lock-detector check of the logic |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | datasheet, design review, design notes and plots |
| `tests/` | pytest cases, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
