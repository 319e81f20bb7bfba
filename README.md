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

Every analog block is transistors, pre-layout, and the control logic is synthesisable SystemVerilog (`rtl/`) that Icarus, Verilator and Yosys read. The behavioural loop model runs that logic through d_cosim, with its blocks measured at each corner and both temperature ends. The first ring does not cover 2.5 to 4.0 GHz at ss and ff, so the model's calibration ends in search_fail for some N there, the loop bench has no start point at ss, and the rows that rest on those runs stay open. A redesign of the ring and its supply was run three times and not taken (`doc/notes/ring-redesign-attempts.rst`, branch `wip/ring-model`). The ramp rows fail at every corner, because the first ring drifts 12 to 20% from -40 to 125 °C, and the logic's stock flow is not built yet. The list of open items, each with its reason, is `signoff/pending`. Each figure below names the run that made it and whether it comes from the model or the schematic; the datasheet (`doc/datasheet.rst`) has the rest.

| figure | value | run | source |
|---|---|---|---|
| lock from the model's calibration after a 50 ps reference step, 4.0 GHz | locked at tt and ff; no start point at ss | loop bench, tt, ff and ss (settling run and ten transistor cycles) | schematic, the settling run with a behavioural oscillator and divider |
| settled detector phase error | 0.23 ps (tt), 4.20 ps (ff) | loop bench, tt and ff (settling run) | transistors with a behavioural oscillator and divider |
| fitted crossover and phase margin after the step | 10.28 MHz, 61.2° (tt); 10.13 MHz, 62.0° (ff) | loop bench (settling run) | transistors with a behavioural oscillator and divider |
| step agreement of loop and model | 2.34% (tt), 2.80% (ff) | loop bench | schematic against model |
| supply power at 4.0 GHz, buffers and regulator included | 0.61 mW | loop bench, tt (ten transistor cycles) | schematic |
| calibrated crossover at N = 10 to 16, decoder constant 382 | 9.91 to 10.25 MHz (tt, -40 °C), 10.67 to 11.08 MHz (tt, 125 °C), 8.44 to 8.62 MHz (ss, -40 °C) | model bench | model, blocks from schematic |
| calibrated phase margin, lock time from reset | at least 63.8°, 2.49 µs, where every N locked | model bench | model |
| fallback mode with the default code 26 | locked, at least 62.9°, where every N locked | model bench | model |
| runs where calibration ends in search_fail for some N | ss 125 °C (N = 14, 16), ff -40 °C (N = 10, 12), ff 125 °C (N = 10) | model bench | model |
| logic bench: failed checks, cases run, out-of-band flagged, false locks | 0, 19, 1, 0 | logic bench, 19 closed-loop cases around the model with the real logic | model, nominal blocks, 25 °C |
| unknown outputs after reset, from an all-X start and six seeded random starts | 0 | logic bench (Icarus reset test) | RTL |
| lowest and highest band edge | 1.80 GHz, 4.80 GHz | ring bench, tt 25 °C | schematic |
| highest band edge at ss, 125 °C; lowest at ff, -40 °C | 3.48 GHz, 2.83 GHz (rows unmet) | ring bench | schematic |
| least overlap of adjacent bands over nine runs | 15.3% (ss, 125 °C) | ring bench | schematic |
| drift at a fixed vctrl, -40 to 125 °C, over the window and bands in use | -19.5 to -23.8% | ring bench, nine runs | schematic |
| integrated jitter 1 to 125 MHz | 3.25 ps (tt, 4.0 GHz); 3.90 ps at ss, 125 °C at 3.47 GHz, the fastest reachable point | noise bench | model estimate from the ring's impulse sensitivity and .noise |
| pump current per code over its design value | 0.816 (ss, -40 °C) to 1.075 (ff, 125 °C) | pump bench | schematic |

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

`.ci/run` on a fresh clone of commit ba89514, with an empty HOME, on this 8-core machine took 27 minutes 28 seconds of wall time and 151.1 CPU-minutes (8653 s user and 413 s system, from `/usr/bin/time` around the whole script). Its `signoff run` ended SIGNOFF OPEN, with band_overlap, lock_typical, power, the five logic rows, reset_clean and reference_started met, and both planted faults caught. The benches' own CPU figures in that run were: ring 151 to 233 s a run (1658 s over nine runs), model 650 to 739 s a run (4163 s over six runs), loop 1148 s at tt, 1360 s at ff and 116 s at ss, noise 242 s, logic 135 s. The CPU time of one bench varies by up to a fifth with the load beside it: the run of 88a6334, whose benches differ only in where the CPU time is summed, took 163.3 CPU-minutes and 30 minutes 48 seconds. On a 2-core machine 151 CPU-minutes would need at least 76 minutes; that was not run.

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
