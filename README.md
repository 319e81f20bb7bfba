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

Every analog block is transistors, pre-layout, and the control logic is synthesisable SystemVerilog (`rtl/`) that Icarus, Verilator and Yosys read. The behavioural loop model runs that logic through d_cosim, with its blocks measured at each corner and temperature of test, and at both temperature ends where the ramp moves the temperature. The first ring does not cover 2.5 to 4.0 GHz at ss and ff, so the model's calibration ends in search_fail for some N there, the loop bench has no start point at ss, and the rows that rest on those runs stay open. A redesign of the ring and its supply was run three times and not taken (`doc/notes/ring-redesign-attempts.rst`, branch `wip/ring-model`). The ramp rows fail at every corner, because the first ring slows 20 to 23% from -40 to 125 °C at a fixed vctrl, and the logic's stock flow is not built yet. The list of open items, each with its reason, is `signoff/pending`. Each figure below is the worst of its bench's runs in the CI run of commit d2fb4a9 (1x) and in `make wires-2x` on the same commit (2x), taken from the datasheet's table of rows and margins, which has every row with its margin in both modes (`doc/datasheet.rst`).

| figure | 1x wire loads | 2x wire loads | run | source |
|---|---|---|---|---|
| highest band edge at ss, 125 °C; lowest at ff, -40 °C (rows unmet) | 3.48 GHz; 2.83 GHz | 3.29 GHz; 2.83 GHz | ring bench | schematic |
| least overlap of adjacent bands, nine runs | 15.3% | 16.7% | ring bench | schematic |
| start-up time, supply ramp or latched ring, six runs | 33.4 ns | 34.1 ns | startup bench, ss -40 °C | schematic |
| calibrated crossover at N = 10 to 16, where every N locked | 8.45 to 11.06 MHz (tt and ss -40 °C, tt 125 °C) | 8.47 to 10.17 MHz (tt and ss -40 °C) | model bench | model, blocks from schematic |
| least calibrated margin; fallback margin with code 26 | 63.8°; 63.0° | 64.5°; 65.4° | model bench | model |
| lock from reset, calibration included | 2.49 µs | 2.49 µs | model bench | model |
| runs where calibration ends in search_fail for some N | ss 125 °C, ff -40 and 125 °C | the same and tt 125 °C | model bench | model |
| ramp -40 to 125 °C and back: peak phase error at ss, N = 10 (row unmet) | 34.3 ps (static 20.0, tracking 14.2) | 41.7 ps | ramp bench | model |
| reference spur at ss | -67.7 dBc | -63.8 dBc | spur bench | schematic |
| phase spacing, duty error over 30 seeds at 4.0 GHz (tt, ff) | 0.87 ps, 1.46% | 0.82 ps, 1.78% | phases bench | schematic |
| integrated jitter at ss, 125 °C, at 3.47 GHz (4.0 GHz out of reach) | 3.90 ps | 4.00 ps | noise bench | model estimate |
| lock on transistors after a 50 ps step, from the model's calibration | tt and ff | tt and ff | loop bench | schematic, settling run with a behavioural oscillator |
| settled detector phase error; step agreement, worst of tt and ff | 4.20 ps; 2.85% | 6.59 ps; 4.79% | loop bench | schematic against model |
| supply power at 4.0 GHz, tt | 0.61 mW | 0.73 mW | loop bench | schematic |
| logic bench: failed checks, cases, false locks | 0, 19, 0 | 0, 19, 0 | logic bench | model and RTL |

The benches are those of `signoff/sislok.toml`, run as `signoff sim signoff/sislok.toml BENCH --corner C` with `--at temp=...` where a row asks for temperatures. The ring bench's figures come from its nine runs, the model bench's from its six runs with the decoder constant 382, and the loop bench's from its runs at tt, ff and ss. The whole loop on transistors takes longer than 30 minutes a corner, so a settling run with a behavioural oscillator and divider, and ten reference cycles of the whole loop on transistors started in lock, stand in for it, as the specification allows. The plots are `doc/plots/tuning_curves_tt.png`, `doc/plots/lock_transient_tt.png` (loop and model responses to the step) and `doc/plots/phase_noise_tt.png`, made by `make plots` from those benches' run folders at tt.

## Use

Two commands do all the work, from a clone with the tools below on the path. Both first install the Python packages of `requirements.txt` with pip, so a new machine needs nothing else.

| command | what it does |
|---|---|
| `make` | runs the closed loop at the typical corner (`signoff sim signoff/sislok.toml loop --corner tt`) and prints its figures |
| `make check` | the test command: the measurement tests, the logic's lint and sequence checks, the open items of `signoff/pending`, then `signoff run signoff/sislok.toml` |

`make bench-NAME CORNER=ss` runs one bench at one corner: a block bench (pfd, pump, preset, ref, reg, reg_cold, buf, div, pump_mismatch, startup), or the ring, model, ramp, noise, spur, phases or logic bench. `make loop-full` runs the whole loop on transistors for 300 ns (about an hour of CPU). `make ramp-reverse CORNER=ss` runs the ramp calibrated at 125 °C, down to -40 °C and back. `make wires-2x` runs the whole sign-off with every wire load doubled (`spice/sislok_wire_2x.inc`) into `build/signoff/wires-2x`. `make rtl` reads the control logic with Icarus, Verilator and Yosys and runs its sequence and lock-detector checks in Icarus.

## Sign-off

The project needs `signoff`, the sign-off command of this design environment (`signoff help`). It runs the benches at the typical, slow and fast corners and holds each figure to the specification's limits, which are copied unchanged into `signoff/sislok.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

`signoff/sislok.toml` adds two rows of the project's own: band_room (the least room of a lock point to the window edges, at least 11%, from the frequency plan) and reference_started (both bias currents of the reference within 20% of VDD·2/7/Rref). Its three planted faults are patches in `tests/faults/` that `signoff run` applies to a copy: the band register left out of reset, which the reset test catches (reset_clean), the reference's mirror to the pump at half width, which the reference bench catches (reference_started), and the reference's supply divider with its two resistors swapped, which the reference bench also catches (reference_started). On a patched copy the second one moved the model's calibrated crossover at tt and 125 °C from 10.67 to 6.15 MHz (model bench, run by hand), but it is judged on the reference bench, because the model bench costs about 800 s a run and a fault reruns its row at every corner.

Other tools on the path: ngspice 45 with OSDI and d_cosim, OpenVAF, Icarus Verilog 13, Verilator, Yosys with read_slang, and Python 3.11 with pip.

## CI time

`.ci/run` on a fresh clone of commit 8b82c49, with an empty HOME, on this 8-core machine took 31 minutes 40 seconds of wall time and 172.5 CPU-minutes (9801 s user and 550 s system, from `/usr/bin/time` around the whole script). The run of d2fb4a9, whose benches are the same, took 31 minutes 55 seconds and 168.2 CPU-minutes. Each ended SIGNOFF OPEN, with band_overlap, startup_time, reference_spur, lock_typical, power, the five logic rows and reference_started met, and all three planted faults caught. The benches' own CPU figures in the run of d2fb4a9 were: ring 71 to 108 s a run (809 s over nine runs), model 254 to 345 s a run (1878 s over six runs), ramp 492 to 526 s a corner, loop 1437 s at tt, 1821 s at ff and 117 s at ss, phases 268 to 282 s a corner, noise 235 s, spur 155 s, logic 131 s. The loop benches start last and set the wall time. On a 2-core machine 172.5 CPU-minutes would need at least 87 minutes; that was not run.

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
