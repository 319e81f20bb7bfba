# Sislok

Sislok is an eight-phase ring PLL, the shared receive clock of a four-lane serial receiver. It multiplies a 250 MHz reference by N = 10, 12, 14 or 16 to 2.5, 3.0, 3.5 or 4.0 GHz and delivers eight phases, 45° apart, to the samplers of the four lanes. It is designed in ASAP7 low-threshold FinFETs (nmos_lvt, pmos_lvt) at 0.7 V ± 5% from -40 to 125 °C, pre-layout.

The loop bandwidth is held constant by calibration. A band search picks one of eight capacitor bands, the divided edges are counted at two preset control voltages to measure the band's gain, and the pump code is set in proportion to N and inversely to that gain. The pump's master current is a fraction of VDD forced across a resistor of the filter's kind, so VDD, the resistor spread and the oscillator gain drop out of the crossover. The method is adapted from "A constant loop bandwidth fractional-N frequency synthesizer for GNSS receivers" (Journal of Semiconductors, 2012), section 2.1.

```
            +-----+ up/upb  +--------+         +--------------------+ vring +--------------------+ 8x +-----+
 ref_in --->| PFD |-------->|   CP   |--vctrl--| quiet mapping,     |------>| ring, 4 stages,    |--->| buf |--> clk[7:0]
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

Every analog block is transistors, pre-layout, and the control logic is synthesisable SystemVerilog (`rtl/`) that Icarus, Verilator and Yosys read. The behavioural loop model runs that logic through d_cosim, with its blocks measured at each corner and temperature of test, and at -40, 25 and 125 °C, quadratic in temperature between them, where the ramp moves the temperature (`doc/notes/model-quadratic-temperature.rst`).

The ring is the second design (`doc/notes/ring-second-design.rst`) and its regulator the third (`doc/notes/reg-quiet-mapping.rst`, with its bias chains and law amplifier sized against mismatch in `doc/notes/reg-mismatch.rst`). Every capacitor on a ring node is a gate, so the bands follow the devices rather than the passive spread. The regulator maps vctrl onto vring about a pivot near the ring's zero-temperature-coefficient supply with a gain that rises with temperature. Its fast path is a converter that forces vctrl, less a window bottom, across 300 Ω and draws that current from the error amplifier's summing node, whose load to vring is a resistor and a long triode pmos. The pivot, the window bottom and the triode's gate come from slow loops and filters that only gates see, shorted for 300 ns after en; the pivot's filter starts settled, but the shifter's gate, which sets the window bottom, is driven by its own slow loop and is still settling through the band search and the gain counts. The mirrors that set the pivot's current and the law amplifier are long, so the threshold offsets of the 30 mismatch seeds move f at a fixed vctrl by under 2%. Its loop crosses over at 220 MHz or more with a phase margin of at least 46.1° with the running ring as its load. The reference's amplifier drives a buffer stage and has no systematic offset, so the pump's current per code is within 2.3% of VDD·k/R at every corner (`doc/notes/ref-amplifier-offset.rst`). Each phase buffer's input inverters, a 6-fin nmos at 20 nm and a 3-fin pmos at 40 nm, are sized against threshold offsets, which the phases bench draws for each buffer on its own. The worst spacing error over the 30 seeds is then 1.75 ps against 2.5 ps (`doc/notes/buf-mismatch.rst`). The control logic goes through the kit's stock OpenROAD flow with no violation and no negative slack at the slow and fast corners with a 5% derate (`doc/notes/flow-control-logic.rst`). In the CI run of commit 4eec412 every row of the specification and every row of the project's own is met, the jitter with 2.55 ps against 5 ps, and the sign-off ends SIGNOFF PASS. Still open are the detector's reset pulse with every wire load doubled (101.8 ps against 100 ps at ss and 125 °C, `make wires-2x` on commit 4eec412), the crossings with passives against transistors, which the sign-off command refuses, the frequency plan's in-band tuning and the block benches' CPU figures. The list of open items, each with its reason, is `signoff/pending`.

Each figure below is the worst of its bench's runs at the estimated wire loads, in the CI run of commit 4eec412 (a fresh clone, SIGNOFF PASS) unless the run column names another. The run with every wire load doubled is in the datasheet's margin table (`doc/margins.rst`), and its misses are in `signoff/pending`.

| figure | value | run | source |
|---|---|---|---|
| slowest band at the window bottom; fastest at the window top, nine runs | at most 2.080 GHz (ff, 125 °C); at least 4.969 GHz (ss, 25 °C) | ring bench | schematic |
| least overlap of adjacent bands; largest band step | 24.2%; 15.7% | ring bench | schematic |
| least room of a lock point to the window edges | 11.73% at ss, 25 °C | ring bench | schematic |
| vring at the ss window top, 125 °C, ring at band 7 | 0.596 V | regulator bench | schematic |
| regulator loop with the ring at every band: least phase margin; least unity-gain frequency | 46.1° (ss, -40 °C); 221 MHz (ff, 125 °C) | reg_loop bench | schematic |
| pump current per code at code 43 over nominal; the same 48 reference cycles after cp_en rises; disabled pump's pull on a held tap | 0.9775 to 1.0035; 0.978 to 1.004; 69.2 µV at most (ff, 125 °C) | pump, pump_start and pump_pull benches | schematic |
| preset tap span over its fraction; worst source impedance; divider delay from its launching edge | 0.997 to 1.001; 366 ohm; 11.5 ps | preset and div benches | schematic |
| detector gain through zero; reset pulse | 1.000 to 1.014; 74.1 ps at most (ss, 125 °C) | pfd bench | schematic |
| start-up time, supply ramp or latched ring, six runs | 58.7 ns (ss, -40 °C) | startup bench | schematic |
| calibrated crossover at N = 10 to 16, six runs | 9.85 to 11.18 MHz | model bench | model, blocks from schematic |
| least calibrated margin; least fallback margin | 62.5°; 59.0° | model bench | model |
| lock from reset, calibration included | 2.49 µs | model bench | model |
| ramp -40 to 125 °C and back: peak phase error | 16.5 ps at ss (static 12.9, tracking 3.7) | ramp bench | model |
| ramp calibrated at 125 °C, down to -40 °C and back: peak phase error | 12.6 ps at ss | `make ramp-reverse` at tt, ss and ff on the model and circuits of commit 659a29a, outside CI | model |
| model's d ln f/dT at -40 °C over the ring's at the lock points of 2.5 to 4.0 GHz | 0.979 to 1.058 | ramp bench | model against schematic |
| drift at the lock points; largest slope; gain ratio 125 over -40 °C | +2.67 to +4.58%; 0.0431 %/°C; 0.77 to 0.81 | ramp bench | schematic |
| pump offset and leakage at 125 °C at the budget's smallest pump current | 45.7 nA at ss, 48.9 nA at ff | ramp bench | model, blocks from schematic |
| reference spur at ss | -65.8 dBc | spur bench | schematic |
| phase spacing, duty error over 30 seeds at 4.0 GHz, each buffer with offsets of its own | 1.75 ps (ff), 2.19% (ss) | phases bench | schematic |
| spread of f at the fixed 4.0 GHz vctrl over 30 seeds | -1.24 to +1.13% (tt), -0.96 to +0.78% (ss), -1.56 to +1.92% (ff) | phases bench | schematic |
| integrated jitter at ss, 125 °C, 4.00 GHz; figure of merit | 2.55 ps: ring 1.74, filter resistor 1.46, regulator 0.94, pump 0.59, reference 0.28 ps; -227.4 dB at 2.80 mW | noise bench | model estimate |
| lock on transistors after a 50 ps step, from the model's calibration | tt, ss and ff | loop bench | schematic, settling run with a behavioural oscillator |
| settled detector phase error; step agreement | 3.50 ps (tt); 2.13% (ff) | loop bench | schematic against model |
| supply power at 4.0 GHz, tt | 2.99 mW | loop bench | schematic |
| whole loop on transistors for 300 ns at tt: lock; settled phase error; crossover and margin | locked; 6.07 ps; 10.83 MHz, 64.0° | `make loop-full` on commit 15e5767, outside CI | schematic |
| whole loop on transistors released from the centre tap with the pump enabled at that edge, tt: lock; time to stay within 30 ps; phase error 600 ns after release | locked; 361 ns; 11.8 ps, still settling | `make loop-release` on commit 4a26d79, whose circuits are those of the CI runs above, outside CI | schematic |
| logic bench: failed checks, cases, false locks | 0, 19, 0 | logic bench | model and RTL |
| logic through the stock flow: setup and hold slack; router violations | 7.6 ps (slow), 16.1 ps (fast); 0 | flow bench | routed block, flow's extraction |

The benches are those of `signoff/sislok.toml`, run as `signoff sim signoff/sislok.toml BENCH --corner C` with `--at temp=...` where a row asks for temperatures. The ring bench's figures come from its nine runs, the model bench's from its six runs with the decoder constant 382, and the loop bench's from its runs at tt, ss and ff. The whole loop on transistors takes longer than 30 minutes a corner, so a settling run with a behavioural oscillator and divider, and ten reference cycles of the whole loop on transistors started in lock, stand in for it, as the specification allows. The whole loop's own run (`make loop-full`) is recorded in the table and the datasheet. The plots `doc/plots/tuning_curves_tt.png` and `doc/plots/lock_transient_tt.png` (loop and model responses to the step) were made by `python3 -m model.plots` from the ring run at tt and 25 °C and the loop run at tt of the CI run of commit 4eec412, `doc/plots/release_tt.png` by the same command with `--release` from the run of `make loop-release` at tt on commit 4a26d79 (schematic), and `doc/plots/phase_noise_ss.png` by `python3 -m model.noise` from that CI run's noise bench at ss (model estimate).

## Use

Two commands do all the work, from a clone with the tools below on the path. Both first install the Python packages of `requirements.txt` with pip, so a new machine needs nothing else.

| command | what it does |
|---|---|
| `make` | runs the closed loop at the typical corner (`signoff sim signoff/sislok.toml loop --corner tt`) and prints its figures |
| `make check` | the test command: the measurement tests, the logic's lint and sequence checks, the open items of `signoff/pending`, then `signoff run signoff/sislok.toml` |

`make bench-NAME CORNER=ss` runs one bench at one corner: a block bench (pfd, pump, pump_start, pump_pull, preset, ref, reg, reg_cold, buf, div, pump_mismatch, startup), or the ring, reg_loop, model, ramp, noise, spur, phases or logic bench. `make loop-full` runs the whole loop on transistors for 300 ns (about an hour of CPU). `make loop-release` runs the whole loop on transistors from the preset's centre tap with the pump disabled, releases the preset and enables the pump at one reference edge as the sequencer does, and runs 600 ns on. `make ramp-reverse CORNER=ss` runs the ramp calibrated at 125 °C, down to -40 °C and back. `make wires-2x` runs the whole sign-off with every wire load doubled (`spice/sislok_wire_2x.inc`) into `build/signoff/wires-2x`. `make rtl` reads the control logic with Icarus, Verilator and Yosys and runs its sequence and lock-detector checks in Icarus. `make flow` takes the control logic through the kit's stock OpenROAD flow and times it (`signoff sim signoff/sislok.toml flow`, about 11 minutes on one thread).

## Sign-off

The project needs `signoff`, the sign-off command of this design environment (`signoff help`). It runs the benches at the typical, slow and fast corners and holds each figure to the specification's limits, which are copied unchanged into `signoff/sislok.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

`signoff/sislok.toml` adds rows of the project's own from the frequency plan and the block budgets: band_room (the least room of a lock point to the window edges, at least 11%), regulator_top (vring of at least 0.58 V at the ss window top at 125 °C under the ring's full current), regulator_phase_margin and regulator_bandwidth (at least 45° and 200 MHz with the running ring as the load, reg_loop bench), pump_current_up and pump_current_down (the pump's current per code within 3% of VDD·k/R at every corner and temperature end), pump_start_up and pump_start_down (the same 48 reference cycles after cp_en rises, with the reference running from 1 µs before), pump_disabled_pull (the disabled pump's pull on a held preset tap, at most 100 µV), preset_tap_ratio and preset_source_impedance (the tap span within 2% of its fraction of VDD, at most 400 ohm), divider_delay (at most 0.3 ns), detector_gain and detector_reset_pulse (the detector's gain through zero within 0.9 to 1.1, its reset pulse at most 100 ps), reference_started (both bias currents of the reference within 20% of VDD·2/7/Rref), regulator_jitter and reference_jitter on the noise bench (the regulator's own jitter term at most 1.2 ps, the reference's at most 0.5 ps), mismatch_spread_low and _high on the phases bench (f at the fixed 4.0 GHz vctrl within ±3% over the 30 seeds), crossover_n16 on the model bench at tt and 125 °C (the calibrated crossover at N = 16 within 7.5 to 12.5 MHz), and on the ramp bench's ring runs at -40, 25 and 125 °C ring_drift (at most 6% either way at the lock points chosen at -40 °C), ring_drift_slope (at most 0.05 %/°C), ring_gain_ratio_low and _high (0.7 to 1.4) and kvco_per_f_low and _high (1.25 to 4 per volt). Its three planted faults are patches in `tests/faults/` that `signoff run` applies to a copy: the band register left out of reset, which the reset test catches (reset_clean), the reference's mirror to the pump at half width, which moves the model's calibrated crossover at N = 16 out of its row (crossover_n16, 5.354 against 10.298 MHz without the patch at tt and 125 °C in the CI run of commit 4eec412, model), and the reference's supply divider with its two resistors swapped, which the reference bench catches (reference_started). The specification also asks for a fault in the layout where there is one. No analog block of Sislok is drawn, every figure is pre-layout, and the control logic's routed block from the flow bench is timed but is not part of a layout of the PLL, so no layout fault applies.

Other tools on the path: ngspice 45 with OSDI and d_cosim, OpenVAF, Icarus Verilog 13, Verilator, Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, and Python 3.11 with pip.

## CI time

`.ci/run` on a fresh clone of commit 717adf2, with an empty HOME and a read-only copy of the shared documents beside it, on this 8-core machine with one whole-loop simulation (`make loop-release`, one thread) running beside it, took 25 minutes 27 seconds of wall time and 133.2 CPU-minutes (7531 s user and 459 s system, from `/usr/bin/time` around the whole script). It ended SIGNOFF PASS with 57 of 57 rows met and all three planted faults caught, with every row's figure equal to that of the CI run of commit 4eec412 (146.4 CPU-minutes and 26 minutes 47 seconds, with the same simulation beside it). That is inside the budget of 180 CPU-minutes. The benches' own CPU figures in the run of commit 717adf2 were: ring 54 to 79 s a run, model 179 to 198 s a run, ramp 402 to 447 s a corner, loop 546 s at tt, 596 s at ss and 871 s at ff, phases 130 to 154 s a corner, reg_loop 81 to 113 s a run, flow 444 s, noise 134 s, spur 82 s, logic 67 s. Each is inside its allocation in the Sislok architecture (benches and CPU budget) but the loop bench at ff, over its 14 minutes because its ten-cycle run fell back to the 2 ps step (`loop-cpu-ff` in `signoff/pending`). The deck benches print no CPU. On a 2-core machine 133.2 CPU-minutes would need at least 67 minutes, inside the 120-minute limit; that was not run. A last fresh-clone run of commit 5d8a160, which adds only documents and two rows of `signoff/pending` to commit 717adf2, on the idle 8-core machine, took 131.1 CPU-minutes (7420 s user and 446 s system) and 23 minutes 0 seconds, exit 0, SIGNOFF PASS, with every row's figure equal; on a 2-core machine that needs at least 66 minutes.

## Layout of the project

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and the wire-load includes |
| `bench/` | ngspice decks of the block and startup benches, and the ring, model, ramp, loop, logic, noise, spur, phases and mismatch command benches |
| `model/` | the behavioural loop (deck writer, Verilog-A oscillator and pump), the ramp's phase oscillator, the settling run's oscillator, measurement code, the loop fit, the noise budget, plots and the datasheet's margin table |
| `rtl/` | the control logic, SystemVerilog, and its cosimulation top |
| `flow/` | the control logic's script, configuration and constraints for the kit's stock OpenROAD flow |
| `tb/` | the Icarus reset test, sequence check and lock-detector check of the logic |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | datasheet, design review, design notes and plots |
| `tests/` | pytest cases, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
