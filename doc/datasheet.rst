Sislok datasheet
================

Sislok is an eight-phase ring PLL that synthesises 2.5, 3.0, 3.5 and 4.0 GHz from a 250 MHz reference (N = 10, 12, 14, 16) for the samplers of a four-lane serial receiver. It is designed in ASAP7 low-threshold FinFETs at 0.7 V ± 5% from -40 to 125 °C and is pre-layout. Every figure below names the run that made it and says whether it comes from the schematic (transistors, pre-layout) or from a behavioural model. A run is named by its bench and corner, as made by ``signoff sim signoff/sislok.toml BENCH --corner C`` (with ``--at temp=T`` where given) on the sources of this revision unless stated otherwise. This revision carries the second ring (``doc/notes/ring-second-design.rst``) with the third regulator, whose quiet mapping meets the jitter row (design note on the quiet mapping of the regulator) and whose bias chains and law amplifier are sized against mismatch (design note on the mismatch of the regulator's pivot and law), a reference whose amplifier has no systematic offset, a pump with a regulated master that is disabled at its selects, the preset's switches cut to about 1% of its ladder, phase buffers whose inputs are sized against their own threshold offsets, and the control logic through the stock OpenROAD flow. The rows table, the coverage over corners, the regulator, the closed loop's table by corner, the behavioural model, the noise budget, the reference spur, the phases, the start-up, the temperature ramp and the control logic's implementation give the figures of the CI run of commit 4eec412 on a fresh clone. The closed loop's whole-loop runs give those of runs outside CI, named in each. The bands at tt (commit 5428214), the block tables (commit 592b49c, with the pump rows from commit 8d1717f and the buf and div rows from commit 34ea48d), the block CPU table (commit 2e78198), the leakage, the pump offset and the crossings give those of earlier commits, named in each, and the blocks that changed since are named there.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - ref_in
     - in
     - 250 MHz reference, full swing
   * - clk0 to clk7
     - out
     - eight phases, 45° apart, each loaded by four sampler inputs and 5 fF of wire
   * - div_out
     - out
     - divided clock, rises once every N ring cycles (detector feedback)
   * - div2
     - out
     - ring clock divided by 2, counted by the control logic
   * - band2 to band0
     - in
     - capacitor band, 0 slowest, 7 fastest
   * - code5 to code0
     - in
     - pump code, Icp = 0.7 uA · code at 0.7 V
   * - nsel1, nsel0
     - in
     - divider, N = 2 · (5 + nsel)
   * - pre_en
     - in
     - connects the selected preset tap onto vctrl and vc1
   * - sel1, sel0
     - in
     - preset tap: 00 and 11 Vmid, 01 V1, 10 V2
   * - cp_en
     - in
     - pump enable
   * - en
     - in
     - reference, regulator and ring enable; the ring receives its start-up kick while en is low
   * - vdd, vss
     - supply
     - 0.7 V ± 5%

Registers
---------

The control logic has a synchronous register port on ref_clk (reg_write, reg_address[2:0], reg_write_data[15:0] and reg_read_data[15:0] of ``sislok_ctrl``). A write takes effect at the next rising edge of ref_clk, and read data appears one cycle after the address. The sequencer takes mode, N and the fallback code during start-up, so a later write takes effect at the next restart. Unlisted bits and addresses 5 to 7 read 0.

.. list-table::
   :header-rows: 1

   * - address
     - register
     - bits
     - field
     - reset value
     - access
     - function
   * - 0
     - control
     - 0
     - mode
     - 1
     - read, write
     - 1 calibrated, 0 fallback
   * - 0
     - control
     - 2:1
     - nsel
     - 0
     - read, write
     - N = 10 + 2·nsel
   * - 0
     - control
     - 8:3
     - fallback_code
     - 26
     - read, write
     - pump code in fallback mode
   * - 1
     - command
     - 0
     - restart
     - 0
     - write
     - writing 1 restarts the whole sequence from the start-up step; reads 0
   * - 2
     - status
     - 0
     - lock
     - 0
     - read
     - loop locked
   * - 2
     - status
     - 1
     - search_fail
     - 0
     - read
     - predicted lock point outside the window
   * - 2
     - status
     - 2
     - cal_fail
     - 0
     - read
     - dcount below its floor
   * - 2
     - status
     - 3
     - lock_fail
     - 0
     - read
     - no lock within 256 cycles of release, or lock lost
   * - 2
     - status
     - 4
     - osc_fail
     - 0
     - read
     - no div2 activity after three start-up tries
   * - 2
     - status
     - 5
     - clamp
     - 0
     - read
     - decoded code clamped to 1 or 63
   * - 2
     - status
     - 6
     - done
     - 0
     - read
     - calibration finished and pump released
   * - 2
     - status
     - 10:8
     - band
     - 4
     - read
     - band in use
   * - 3
     - code
     - 5:0
     - code
     - 0
     - read
     - pump code in use
   * - 4
     - dcount
     - 13:0
     - dcount
     - 0
     - read
     - count at V2 minus count at V1 over 96 cycles, two's complement

The fallback code resets to 26. With the budget's highest Kvco of 10 GHz/V at N = 10 and VDD = 0.735 V, code 26 gives an asymptotic crossover of 15.2 MHz, the highest fallback crossover of the architecture's loop budget. At 5 GHz/V, N = 16 and 0.665 V it gives 4.3 MHz.

Operating corners
-----------------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDD
     - temperature
     - resistors, capacitors
   * - tt
     - tt
     - 0.700 V
     - 25 °C
     - nominal
   * - ss
     - ss
     - 0.665 V
     - 125 °C
     - +20%
   * - ff
     - ff
     - 0.735 V
     - -40 °C
     - -20%

A row that names temperatures runs at each of them at every corner: the ring bench and the reference bench at -40, 25 and 125 °C, the model bench and the startup bench at -40 and 125 °C. The regulator's top row (regulator_top) runs at ss and 125 °C alone. The ramp bench runs once a corner, measures the ring at -40, 25 and 125 °C and the other blocks at -40 and 125 °C, and moves its own temperature input from -40 to 125 °C and back. The jitter and spur rows run at ss alone.

Rows and margins
----------------

The project's own configuration adds the rows below to the specification's. The regulator's top row holds the headroom that the fastest band needs, the room row the reach of every target's band, six rows of the ramp bench bound the ring over temperature at the lock points that calibration finds at -40 °C, and the block rows hold the pump's current per code, its current 48 reference cycles after cp_en rises and its pull while disabled, the preset's tap span and drive, the divider's delay, the detector's gain and reset pulse and the regulator's loop with the ring as its load. The noise bench's rows hold the regulator's and the reference's jitter terms, the phases bench's rows the spread of the frequency over the mismatch seeds, and one model row at tt and 125 °C gives a circuit fault a short rerun. The figures below come from the CI run of commit 4eec412 (``signoff run signoff/sislok.toml`` on a fresh clone, SIGNOFF PASS, schematic unless the row says model), each the worst of its runs at that corner, with the temperature in parentheses where the row has several.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss
     - ff
     - status
   * - regulator_top, vring at the window top with the ring at band 7
     - at least 0.58 V
     - 
     - 0.596 V
     - 
     - met
   * - ring_drift, worst change of f from -40 to 125 °C at the -40 °C lock points of 2.5 to 4.0 GHz
     - -6 to +6%
     - 2.932%
     - 2.669%
     - 4.581%
     - met
   * - ring_drift_slope, largest \|d ln f / dT\| at -40, 25 and 125 °C at those lock points
     - at most 0.05 %/°C
     - 0.0377 %/°C
     - 0.0431 %/°C
     - 0.0401 %/°C
     - met
   * - ring_gain_ratio_low, least ratio of the local gain at 125 °C to that at -40 °C
     - at least 0.7
     - 0.7716
     - 0.7911
     - 0.7852
     - met
   * - ring_gain_ratio_high, largest ratio of the local gain at 125 °C to that at -40 °C
     - at most 1.4
     - 0.7896
     - 0.8118
     - 0.7956
     - met
   * - kvco_per_f_low, least (df/dvctrl)/f at -40, 25 and 125 °C at those lock points
     - at least 1.25 per volt
     - 1.637 per volt
     - 1.795 per volt
     - 1.661 per volt
     - met
   * - kvco_per_f_high, largest (df/dvctrl)/f at -40, 25 and 125 °C at those lock points
     - at most 4 per volt
     - 2.406 per volt
     - 2.644 per volt
     - 2.281 per volt
     - met
   * - pump_current_up, source current per code at code 43 over 0.7 µA·VDD/0.7 V/res_scale, -40 and 125 °C
     - 0.97 to 1.03
     - 0.9897 to 0.9921
     - 0.9775 to 0.9795
     - 0.9983 to 1.000
     - met
   * - pump_current_down, sink current per code at code 43, -40 and 125 °C
     - 0.97 to 1.03
     - 0.9905 to 0.9960
     - 0.9785 to 0.9845
     - 0.9992 to 1.004
     - met
   * - pump_start_up, source current at code 43 48 reference cycles after cp_en rises, over the same, -40 and 125 °C
     - 0.97 to 1.03
     - 0.9899 to 0.9924
     - 0.9780 to 0.9797
     - 0.9986 to 1.000
     - met
   * - pump_start_down, sink current at code 43 48 reference cycles after cp_en rises, -40 and 125 °C
     - 0.97 to 1.03
     - 0.9904 to 0.9963
     - 0.9794 to 0.9847
     - 0.9995 to 1.004
     - met
   * - pump_disabled_pull, pull of the disabled pump on a held tap while the detector switches, -40 and 125 °C
     - at most 100 µV
     - 58.46 µV (125 °C)
     - 49.47 µV (125 °C)
     - 69.16 µV (125 °C)
     - met
   * - preset_tap_ratio, (V2 - V1)/VDD over its fraction, -40 and 125 °C
     - 0.98 to 1.02
     - 0.9982 to 1.001
     - 0.9968 to 1
     - 0.9985 to 1.001
     - met
   * - preset_source_impedance, worst tap onto vctrl, -40 and 125 °C
     - at most 400 Ω
     - 267.2 Ω (-40 °C)
     - 365.5 Ω (-40 °C)
     - 200.1 Ω (125 °C)
     - met
   * - divider_delay, launching clk edge to div_out at the detector, worst over N, -40 and 125 °C
     - at most 0.3 ns
     - 9.4 ps (125 °C)
     - 11.5 ps (125 °C)
     - 8.0 ps (125 °C)
     - met
   * - detector_gain, (late - early)/40 ps for a 20 ps error either way, -40 and 125 °C
     - 0.9 to 1.1
     - 1 to 1.007
     - 1.009 to 1.011
     - 1.01 to 1.014
     - met
   * - detector_reset_pulse, longer of the up and down pulses with aligned edges, -40 and 125 °C
     - at most 100 ps
     - 59.8 ps (125 °C)
     - 74.11 ps (125 °C)
     - 49.84 ps (125 °C)
     - met
   * - regulator_phase_margin, least over every band at the centre tap and bands 0 and 7 at the window ends, -40 and 125 °C
     - at least 45°
     - 50.96° (-40 °C)
     - 46.10° (-40 °C)
     - 57.78° (-40 °C)
     - met
   * - regulator_bandwidth, least unity-gain frequency over the same points, -40 and 125 °C
     - at least 200 MHz
     - 252.7 MHz (125 °C)
     - 276.9 MHz (125 °C)
     - 220.8 MHz (125 °C)
     - met
   * - band_room, least room of a lock point to the window edges, -40, 25 and 125 °C
     - at least 11%
     - 12.44% (125 °C)
     - 11.73% (25 °C)
     - 13.05% (125 °C)
     - met
   * - regulator_jitter, the regulator's own jitter term at 4.0 GHz (model)
     - at most 1.2 ps
     - 
     - 0.937 ps
     - 
     - met
   * - reference_jitter, the reference's jitter term through the regulator and the pump (model)
     - at most 0.5 ps
     - 
     - 0.2829 ps
     - 
     - met
   * - mismatch_spread_low, lowest f over 30 seeds at the fixed 4.0 GHz vctrl, from the run without mismatch
     - at least -3%
     - -1.242%
     - -0.957%
     - -1.563%
     - met
   * - mismatch_spread_high, highest f over 30 seeds at the fixed 4.0 GHz vctrl, from the run without mismatch
     - at most +3%
     - 1.131%
     - 0.776%
     - 1.918%
     - met
   * - crossover_n16, calibrated crossover at N = 16 (model)
     - 7.5 to 12.5 MHz
     - 10.30 MHz
     - 
     - 
     - met

Every row in the table is met. With the second regulator (CI run of commit 972db1d) the least room was 12.75% at ss and 125 °C, the drift -3.16 to +3.75%, the least gain ratio 0.808 and the regulator's least margin and crossover 52.1° and 248 MHz. The third regulator's room is least at ss and 25 °C, 11.73%, and its drift is largest at ff, 4.58%, because its transfer was fitted to the rows rather than to the second regulator's. As first built (CI run of commit d2f0fd8) the mismatch spread reached -4.91 and +6.32% at ff; the bias chains and the law amplifier were then made long and the law fitted again (design note on the mismatch of the regulator's pivot and law).

The table below holds every row of the specification and of the project's own configuration with its limit, its worst figure and the margin to the limit, in calibrated and in fallback mode, at the estimated wire loads (1x, each local net 0.15 fF and each sampler wire 5 fF) and with every wire load doubled (2x, 0.30 fF and 10 fF, ``spice/sislok_wire_2x.inc``), and how each margin moves. Its 1x figures come from the CI run of commit 4eec412 (``signoff run signoff/sislok.toml``, SIGNOFF PASS) and its 2x figures from ``make wires-2x`` on the same commit. The run at 2x ended SIGNOFF FAIL with 56 of 57 rows met and all three planted faults caught: the detector's reset pulse at ss and 125 °C is 101.8 ps against the project's 100 ps (74.1 ps at 1x), so the doubled wires on the reset path's gates add 27.7 ps there (``wire-loads-doubled`` in ``signoff/pending``). On ASAP7 no analog block is drawn, so the run at 2x stands in for layout parasitics. A figure names its bench, corner and temperature and says whether it comes from the model or the schematic, and a row that a run could not measure lists the places without a figure. Fallback mode has rows of its own only for lock and phase margin. Rows of benches that no pump code bears on hold for both modes, and the loop, ramp, noise and spur benches run in calibrated mode only.

.. include:: margins.rst

Every other row holds at 2x: the ramp's peak error rises from 16.5 to 21.4 ps at ss, the duty error from 2.19 to 2.53%, the phase spacing from 1.75 to 1.82 ps, the step agreement from 2.13 to 4.69%, the settled phase error from 3.50 to 6.70 ps, the jitter from 2.55 to 2.59 ps and the power from 2.99 to 3.11 mW, the reference spur by 1.9 dB to -64.0 dBc, the start-up time by 0.2 ns, and the band room, the regulator's rows, the pump's rows and the mismatch spread move by under 0.2 point. On the first ring, with every wire load doubled, the ring slowed by about 4 to 6% (the fastest band at ss and 125 °C fell from 3.48 to 3.29 GHz and the least room from -13.2 to -17.7%), so at tt and 125 °C calibration at N = 16 also ended in search_fail and the model rows lost that run. The reference spur rose by 3.9 dB to -63.8 dBc, the duty error by 0.33 points to 1.78%, the settled phase error at tt from 0.23 to 6.59 ps, the step agreement at ff from 2.85 to 4.79% and the power from 0.61 to 0.73 mW at tt. The start-up time grew by 0.7 ns. The first run at 2x, on commit e2c5144, also stopped the model and ramp benches at ss and 125 °C, whose offset deck missed its second edge pair (``doc/notes/model-offset-edge-spacing.rst``), and the loop bench at ff, whose settling run found no operating point (``doc/notes/loop-settling-operating-point.rst``). Both were mended before the runs above.

Ring and regulator
------------------

The ring has four pseudo-differential stages and a cross-coupled latch between the two halves of each stage. Each stage device is 16 fins at 40 nm, twice the minimum length against flicker noise, and each latch device is half of that. The ring draws about 240 µA at vring = 0.5 V at tt. Every capacitor on a ring node is a gate. An nmos whose channel sits at vss is inverted over the upper part of the swing, and a pmos in parallel whose channel sits at vdd is inverted over the lower part. A fixed pair of 9 nmos and 10 pmos fins at 100 nm on each node, with the inputs of the two buffers on the node, sets the fastest band. Binary units of 6, 12 and 24 fins at 100 nm on each node make the band bank, driven by band0, band1 and band2 through buffers inside the ring. A unit is switched off by holding its channel at the opposite rail, which leaves only its overlap capacitance. The bank therefore follows the devices over process and temperature instead of the ±20% spread of passive capacitors. Each band line and each rail reaches its units' sources by a one-ohm strap of its own, so that no device has drain and source on one net. Such a device leaves the kit model's internal nodes singular in ngspice (``doc/notes/ring-gate-bank-operating-point.rst``). The start-up kick device and its seven off copies are 24 fins at 20 nm.

Each phase buffer turns a pair of opposite ring nodes into a full-swing clock. Two input inverters from vdd, each an nmos of 6 fins at 20 nm and a pmos of 3 fins at 40 nm, drive a latch of one-fin devices, and the latch's node that follows the input drives the sampler load through inverters of 4 and 6 fins and of 11 and 14 fins. The other latch node drives a dummy of the first inverter, whose output carries the gates of a dummy of the second, so both latch nodes see equal loads and no node carries wire alone. For the same reason the outputs of the three dummy buffers in the top carry gates of 7 nmos and 7 pmos fins, as the dividers' clock does in the benches. These gates are the only devices that the top holds outside its blocks, a departure from the plan's top, which holds none. Without them the loop bench's whole deck stopped with "timestep too small" in its first trim at ff at 3 and 2 ps steps. The input devices are sized against threshold offsets, which move each phase's edge on its own: one sigma of offset on one device at a time moves the rising edge by 0.24 ps in root sum of squares at tt, mostly through the input pmos and nmos (design note on the phase buffer's mismatch).

The regulator's error amplifier, a five-transistor stage with a 0.71 mA tail (tt, 25 °C) and 128-fin inputs, drives a pmos pass device of 960 fins, which keeps its gain with about 80 mV across it at the ss window top when hot. The decoupling on vring is a gate of 508,200 fins (100 devices of 5082 fins at 100 nm), about 85 pF at ss and 125 °C, so that it grows where the loop is fastest and holds the crossover against process, where a passive capacitor spreads the other way. vctrl sees only the gate of the mapping's converter. The mapping's fast path is the converter, the summing node's load and the amplifier (design note on the quiet mapping of the regulator).

* The amplifier holds its inverting input, the summing node fb, at the filtered pivot vpf, so fb is the low-impedance copy of the pivot that carries the load's signal current. vpf is a diode of fifty 40 nm fins, about 0.43 V, filtered by 20 kΩ and 32 pF. Its current is 394 µA at tt and 25 °C from the reference through mirrors at 320 nm and a ptat share of 23 to 41 µA from -40 to 125 °C.
* The converter's amplifier (1 mA, 256-fin inputs) forces the source of a 2000-fin pmos follower to vctrl, so the follower's gate vsn sits one source-gate voltage vb below vctrl, and rmap (300 Ω) carries (vctrl - vb)/rmap through a 256-fin nmos from fb. A replica of the follower at an eighth of its size, held by a pmos-input amplifier at a source-gate voltage of 0.24 V taken from two taps of the pivot, sets both followers' bias through 100 kΩ and 20 pF.
* The load from vring to fb is 85 Ω in series with a 546-fin pmos at 100 nm in triode. A replica of the load at 24 fins with 443 Ω in series carries 18 µA against rlaw (2.33 kΩ), which carries the ptat current less a constant (20 µA at tt and 25 °C), and a two-stage amplifier of long devices sets both triode gates through 20 pF and then 100 kΩ and 10 pF, so the load's resistance, and with it the gain, rises with temperature.
* So vring = vpf + (vctrl - vb)·R(T)/rmap. The gain from vctrl between the window ends is 0.450 at -40 °C, 0.514 at 25 °C and 0.619 at 125 °C at tt, 0.470 to 0.657 at ss and 0.432 to 0.585 at ff (.dc of the reference and regulator with a 2.6 kΩ load).

The mirrors that set the pivot's current, the reference's chain to ibias_amp, the ptat mirror and the law amplifier are long devices, so that one sigma of threshold offset on any one device moves vring by at most 0.71 mV and all of them together by 1.8 to 1.9 mV in root sum of squares at the three corner temperatures (.op of the reference and regulator at vctrl 0.40 V), against 6.0 to 6.9 mV with the short devices of the first build. The amplifier tails keep 40 nm devices on a diode of their own.

A 300 ns one-shot from en closes a switch across each filter resistor, so the pivot's filter starts with its source after the supply ramp. The shifter's gate (shg), which sets the window bottom, is not settled by it: the shifter's own loop charges its 20 pF slowly, so shg, and with it vring at a given vctrl, is still settling through the band search and both gain counts. The law loop holds its replica within 0.6 mV of rlaw's drop at the nine runs (.dc with a 2.6 kΩ load at vctrl 0.40 V). A 100 MΩ resistor pulls the pass device's gate toward its on state with under 5 nA, and 1 MΩ holds the triode's gate, which the ring bench needs to find its operating point at ff and -40 °C. The reg_loop bench gives a unity-gain frequency of at least 220.8 MHz (ff, 125 °C) and a phase margin of at least 46.10° (ss, -40 °C) with the running ring at every band (``signoff sim signoff/sislok.toml reg_loop --corner tt,ss,ff --at temp=-40,125``, in the CI run of commit 4eec412). The regulator bench at ss and 125 °C gives the figures below (``signoff sim signoff/sislok.toml reg --corner ss --at temp=125``, in the CI run of commit 4eec412, schematic, with the ring at band 7).

.. list-table::
   :header-rows: 1

   * - figure
     - ss, 125 °C
   * - vring at vctrl 0.30 V, V1 (0.323 V), V2 (0.418 V) and the window top (0.465 V), ring at band 7
     - 0.488, 0.506, 0.571, 0.596 V
   * - slope beta between the window ends, current drawn from vctrl at the window top
     - 0.655, 0.94 nA
   * - vring, ring current and supply current at the centre tap (0.380 V), ring at band 7
     - 0.546 V, 235 µA, 3776 µA
   * - ring frequency at that point, the ring without its buffers
     - 5.16 GHz
   * - overshoot and settling to 5% after a 10 mV step of vctrl at the centre tap (vring moves 6.7 mV)
     - 12.7%, 1.05 ns

The project row regulator_top asks at least 0.58 V at the ss window top and 125 °C, where the fastest band needs its highest supply, and is met with 0.596 V. The regulator draws 3.59 mA at tt and 25 °C with a 2.6 kΩ load in place of the ring at vctrl 0.40 V, 1.76 mA more than the second regulator (.dc of the reference and regulator), so it spends 1.23 mW more, inside the 2.5 mW that the plan allows. The second regulator's translinear mapping stage, its attempts on noise and the floor of that structure are in ``doc/notes/reg-mapping-noise.rst``.

Frequency bands
---------------

The regulator maps the control window, vctrl from 0.30 V to VDD - 0.20 V, onto the ring supply. The table gives each band over the window at tt and 25 °C, from the ring bench (ring, regulator, reference and twelve buffers with their loads, schematic, commit 5428214, in the nine-run sweep named below). Kvco is taken between the V1 and V2 taps, and the curvature is the local gain at the centre tap (0.571 of VDD) against that. The drift is the frequency change at the centre tap from -40 to 125 °C at tt, from the ramp bench at tt (commit 5428214, schematic), which measures every band at -40, 25 and 125 °C.

.. list-table::
   :header-rows: 1

   * - band
     - f min (GHz)
     - f max (GHz)
     - Kvco (GHz/V)
     - curvature (%)
     - drift -40 to 125 °C (%)
   * - 0
     - 1.938
     - 3.178
     - 6.49
     - 1.64
     - +0.34
   * - 1
     - 2.082
     - 3.408
     - 6.94
     - 1.51
     - +0.35
   * - 2
     - 2.250
     - 3.670
     - 7.44
     - 1.59
     - +0.25
   * - 3
     - 2.448
     - 3.981
     - 8.02
     - 1.48
     - +0.23
   * - 4
     - 2.686
     - 4.356
     - 8.69
     - 1.15
     - +0.21
   * - 5
     - 2.972
     - 4.793
     - 9.51
     - 1.20
     - +0.06
   * - 6
     - 3.330
     - 5.359
     - 10.64
     - 0.21
     - +0.32
   * - 7
     - 3.783
     - 6.077
     - 12.12
     - -0.01
     - +0.49

Coverage over corners, from the ring bench's nine runs in the CI run of commit 4eec412 (``signoff sim signoff/sislok.toml ring --corner tt,ss,ff --at temp=-40,25,125`` within ``signoff run``, schematic). The bench shunts every node with 100 MΩ, which the second regulator needs to find its operating point at every run (``doc/notes/ring-gate-bank-operating-point.rst``). The room is the least, over the four targets 2.5, 3.0, 3.5 and 4.0 GHz, of the chosen band's reach beyond the target to the nearer window edge, as a share of the target, and it is negative by how far a target lies outside its band. The step is the largest between adjacent bands at the centre tap, the tuning the least in-band tuning over the window, Kvco the gain at the lock points of the targets, and the power that of the ring and regulator at the 4.0 GHz lock point. The CPU time is the bench's own cpu_s.

.. list-table::
   :header-rows: 1

   * - run
     - lowest (GHz)
     - highest (GHz)
     - least overlap (%)
     - room (%)
     - step (%)
     - tuning (%)
     - Kvco at lock (GHz/V)
     - ring power (mW)
     - CPU (s)
   * - tt, -40 °C
     - 1.867
     - 5.784
     - 40.8
     - 14.90
     - 13.3
     - 44.8
     - 6.02 to 8.62
     - 2.23
     - 70
   * - tt, 25 °C
     - 1.927
     - 5.680
     - 34.4
     - 12.86
     - 13.2
     - 40.3
     - 5.44 to 7.69
     - 2.62
     - 57
   * - tt, 125 °C
     - 2.050
     - 5.662
     - 26.5
     - 12.44
     - 13.2
     - 34.5
     - 4.87 to 6.82
     - 3.54
     - 61
   * - ss, -40 °C
     - 1.842
     - 5.043
     - 36.4
     - 13.53
     - 11.3
     - 40.7
     - 6.61 to 9.26
     - 1.57
     - 56
   * - ss, 25 °C
     - 1.874
     - 4.969
     - 31.3
     - 11.72
     - 11.4
     - 37.0
     - 6.07 to 8.42
     - 1.87
     - 55
   * - ss, 125 °C
     - 1.979
     - 4.989
     - 24.2
     - 11.97
     - 11.5
     - 31.7
     - 5.50 to 7.58
     - 2.51
     - 52
   * - ff, -40 °C
     - 1.863
     - 6.488
     - 42.7
     - 22.98
     - 15.7
     - 47.5
     - 5.68 to 8.79
     - 3.03
     - 60
   * - ff, 25 °C
     - 1.944
     - 6.361
     - 35.5
     - 20.75
     - 15.5
     - 42.4
     - 5.16 to 7.92
     - 3.54
     - 81
   * - ff, 125 °C
     - 2.079
     - 6.300
     - 27.1
     - 13.05
     - 15.2
     - 36.2
     - 4.68 to 7.14
     - 4.88
     - 68

The slowest band starts at 2.080 GHz or lower and the fastest band reaches 4.969 GHz or higher at every run, so the rows band_low_edge (at most 2.5 GHz) and band_high_edge (at least 4.0 GHz) are met. The least overlap of adjacent bands is 24.2%, at ss and 125 °C, and that row is met. The room row of the project (band_room, at least 11%, the drift budget plus 5%) is met at all nine runs, least 11.73% at ss and 25 °C. With the second regulator and the first pass device and decoupling it was 9.45% at ss and 125 °C, whose loop lost its gain at the hot window top. The in-band tuning at ss and 125 °C is 31.7%, against the plan's 40% (``plan-room`` in ``signoff/pending``), because the regulator's gain from vctrl rises from -40 to 125 °C at ss while the ring's own gain halves. The attempts on the room are recorded in ``doc/notes/ring-second-design.rst`` and ``doc/notes/reg-loop-bandwidth.rst``. Swept on an ideal supply, the ring's frequency at a fixed vring spreads by a factor of about 1.14 between ff and ss at one temperature, against 1.25 for the first ring (``doc/notes/ring-second-design.rst``).

The ring's drift at the lock points that calibration finds at -40 °C, and over the whole window of the bands picked there, is given under the temperature ramp. An earlier redesign of the first ring and its supply was run three times and not taken (``doc/notes/ring-redesign-attempts.rst``). How the bench settles after each vctrl step and band switch is in ``doc/notes/ring-settling.rst``, and where its CPU time goes in ``doc/notes/ring-bench-cost.rst``, both written on the first ring.

Closed loop
-----------

The loop bench (``signoff sim signoff/sislok.toml loop``) starts from the band, pump code and preset (vctrl, vc1) that the model's calibration with the real logic chose at N = 16 and the corner's temperature, with the model's blocks and ring measured at that temperature alone and without mismatch seeds, as in the transistor deck. It trims vctrl on the whole transistor deck with the pump enabled at code 0 (6 ns runs at a 3 ps step, 2 ps where 3 ps stops), and then applies a 50 ps reference step. The whole loop on transistors at a 2 ps step costs more than 30 minutes of CPU a corner, so two runs stand in for it as the specification allows, side by side with the model's own response to the same step:

* the settling run: detector, pump, filter, preset, reference and regulator on transistors, with a Verilog-A oscillator and divider that read vring behind the transistor regulator and follow the ring bench's f(vring) at the corner, 300 ns with the step at 40 ns, at a 2 ps step from 0.1 ns before to 0.2 ns after each rising reference edge and to 0.1 ns after each falling one, and at 20 ps between (transistors and model, ``doc/notes/loop-bench-cpu.rst``);
* the cycle run: the whole loop on transistors, started in lock, with the reference moved 50 ps earlier for ten reference cycles and stopped 0.1 ns after the count window closes (schematic).

The bench reports lock only when the settling run meets the lock definition (the last 20 reference cycles count alike and the detector phase error moves by less than 2 ps) and the cycle run shows ten divided edges for ten reference edges and a correction of the right sign (vc1 rises and the phase error falls). The step agreement is the larger of the relative difference of the crossovers fitted to the settling run's and the model's responses, and their largest difference normalised to the step. Where the model's calibration ends without a band, the loop has no start point and the bench prints locked = 0. The transistor decks shunt every node with 300 MΩ, which adds about 1.4 nA onto vctrl and vc1, and a deck whose operating point fails is run again with 200 and then 400 MΩ, because with the second regulator 1 GΩ left the trims' operating point unsolved at ss, and one trim there failed at 300 MΩ alone. The later whole-deck runs of a corner start from the shunt and the step that the last one took. The shunt a run used is printed.

The table gives the loop bench at each corner from ``signoff sim signoff/sislok.toml loop --corner C`` at tt, ss and ff in the CI run of commit 4eec412 (schematic, the settling run transistors and model).

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 25 °C
     - ss, 125 °C
     - ff, -40 °C
   * - model calibration at N = 16: band, code, vctrl
     - 5, 39, 0.426 V
     - 6, 42, 0.392 V
     - 5, 35, 0.411 V
   * - Kvco at the lock point, trims, trimmed vctrl, frequency
     - 7.69 GHz/V, 2 at 3 ps (300 MΩ), 0.431 V, 3.999 GHz
     - 7.57 GHz/V, 2 at 3 ps (200 MΩ), 0.399 V, 3.999 GHz
     - 8.79 GHz/V, 2 at 3 ps (300 MΩ), 0.415 V, 3.999 GHz
   * - settling run: lock, settled phase error, spread over the last 20 cycles
     - locked, 3.50 ps, 0.62 ps
     - locked, 2.27 ps, 0.72 ps
     - locked, 0.68 ps, 0.65 ps
   * - settling run: fitted crossover and phase margin
     - 9.90 MHz, 64.7°
     - 9.78 MHz, 63.1°
     - 11.31 MHz, 62.2°
   * - model's response: fitted crossover
     - 9.99 MHz
     - 9.90 MHz
     - 11.09 MHz
   * - step agreement (crossover part, peak part)
     - 1.59% (0.94%, 1.59%)
     - 1.19% (1.19%, 1.07%)
     - 2.13% (1.97%, 2.13%)
   * - cycle run: divided and reference edges, first and last error, rise of vc1
     - 10, 10, 45.7 ps, 4.9 ps, +0.134 mV (3 ps step, 300 MΩ)
     - 10, 10, 394.1 ps, 57.4 ps, +1.522 mV (3 ps step, 200 MΩ)
     - 10, 10, 43.1 ps, -6.1 ps, +0.095 mV (2 ps step, 300 MΩ)
   * - supply power at 4.0 GHz (cycle run)
     - 2.99 mW
     - 2.87 mW
     - 3.51 mW
   * - CPU: model calibration, trims, cycle run, settling run, whole bench
     - 119 s, 95 s, 232 s, 149 s, 618 s
     - 118 s, 157 s, 230 s, 149 s, 672 s
     - 138 s, 107 s, 521 s, 141 s, 936 s

Lock is met at every corner (rows lock_typical and lock_every_corner), and so are the settled phase error, the power and the step agreement. At ss the cycle run's first error is 394 ps, far above the 50 ps step, as in earlier runs at ss with a 200 MΩ shunt, and the cause has not been traced. The run still counted ten for ten and corrected with the right sign. At ff the cycle run stopped with "timestep too small" at the 3 ps step and ran again at 2 ps, so the bench took 936 s of CPU there, over the architecture's 14 minutes a corner (``loop-cpu-ff`` in ``signoff/pending``), against 618 and 672 s at tt and ss. The later whole-deck runs of a corner start from the shunt and step that the last one took (``doc/notes/loop-bench-cpu-corners.rst``). The fitted loop delay is not quoted as a figure, because the fit trades it against the third pole.

The whole loop on transistors for 300 ns (``make loop-full``, ``signoff sim signoff/sislok.toml loop_full --corner tt``) was run at tt on commit 15e5767, whose circuits are those of the CI run of commit 2c0d169, outside CI (schematic). From the model's calibration (band 5, code 40) and two trims (vctrl 0.429 V, 3.9999 GHz) it locked, and the table sets it beside the settling run and the model's response of the loop bench at tt in that CI run.

.. list-table::
   :header-rows: 1

   * - figure
     - whole loop on transistors
     - settling run
     - model
   * - settled phase error, spread over the last 20 cycles
     - 6.07 ps, 0.74 ps
     - 1.31 ps, 0.63 ps
     -
   * - fitted crossover, phase margin
     - 10.83 MHz, 64.0°
     - 9.88 MHz, 64.5°
     - 10.04 MHz, 63.2°
   * - supply power at 4.0 GHz
     - 2.92 mW
     - 2.93 mW (cycle run)
     -
   * - CPU
     - 1669 s for the 300 ns run, 1841 s for the bench, on a machine shared with other runs
     - 127 s
     - 4 s

The whole loop's settled phase error is 4.8 ps larger than the settling run's, which has a behavioural oscillator and divider, and its crossover 9.6% higher. Neither difference has been traced, and both runs are inside the rows (30 ps, 20%). On the first ring, with an earlier revision of the bench that set the code from the ring's Kvco, the whole loop locked with 3.8 ps of settled phase error and a fitted 10.05 MHz and 62.6°, at 3220 s of CPU.

The whole loop on transistors was also released as the sequencer releases it (``make loop-release``, ``signoff sim signoff/sislok.toml loop_release --corner tt``), on commit 4a26d79, whose circuits are those of the CI run of commit 4eec412, outside CI (schematic). From the model's calibration (band 5, code 39) the preset holds the filter at the centre tap (0.3997 V) with the pump disabled, and at 20 ns pre_en falls and cp_en rises on one reference edge. The reference is a plain 250 MHz clock. The loop pulled in and locked: from 361 ns after the release the detector phase error stays under 30 ps, the counts agree over the last 20 cycles, and 600 ns after the release the error is 11.8 ps and still settling (2.3 ps over the last 20 cycles), with vctrl at 0.431 V. The deck took 3383 s of CPU beside a CI run.

.. image:: plots/release_tt.png

The plot below is the lock transient at tt: the settling run's vctrl and vc1, and its detector phase error beside the model's response, for the same 50 ps step (``python3 -m model.plots`` on the ring bench's run at tt and 25 °C and the loop bench's run at tt of the CI run of commit 4eec412, schematic against model). The whole loop's run above is not overlaid, because its run folder was not kept.

.. image:: plots/lock_transient_tt.png

Behavioural model
-----------------

The model bench (``signoff sim signoff/sislok.toml model``) measures the blocks and the ring at the corner and the temperature of test, fits the behavioural loop and runs it with the real logic through d_cosim from reset at N = 10, 12, 14 and 16 in both modes, then fits crossover and margin to each lock's response to a 50 ps reference step. Its deck, its blocks and its full results are in ``doc/behavioural_loop.rst``. The table gives both modes side by side over the four N, from its six runs in the CI run of commit 4eec412 (``signoff sim signoff/sislok.toml model --corner tt,ss,ff --at temp=-40,125``, model, blocks from schematic) with the decoder constant 382. Fallback mode uses the default code 26. The band column gives the bands that calibration chose for N = 10, 12, 14 and 16.

.. list-table::
   :header-rows: 1

   * - run
     - bands
     - calibrated: crossover, least margin
     - fallback: crossover, least margin
     - CPU
   * - tt, -40 °C
     - 0, 3, 4, 5
     - 10.33 to 10.69 MHz, 64.1°
     - 7.57 to 8.77 MHz, 65.2°
     - 229 s
   * - tt, 125 °C
     - 0, 2, 4, 5
     - 10.30 to 10.67 MHz, 64.1°
     - 6.12 to 6.98 MHz, 64.9°
     - 217 s
   * - ss, -40 °C
     - 1, 3, 5, 7
     - 10.00 to 10.42 MHz, 63.2°
     - 8.01 to 8.74 MHz, 65.2°
     - 220 s
   * - ss, 125 °C
     - 1, 3, 5, 6
     - 9.85 to 10.51 MHz, 63.1°
     - 6.23 to 7.19 MHz, 66.6°
     - 205 s
   * - ff, -40 °C
     - 0, 2, 4, 5
     - 10.68 to 11.08 MHz, 62.5°
     - 8.40 to 8.69 MHz, 61.9°
     - 219 s
   * - ff, 125 °C
     - 0, 2, 3, 5
     - 10.48 to 11.18 MHz, 62.5°
     - 6.09 to 7.19 MHz, 59.0°
     - 221 s

Calibration and lock succeeded at every N in both modes at all six runs, with no clamped code. Lock from reset, calibration included, took 2.491 µs in calibrated mode and 2.443 µs in fallback mode at every N and run. The calibrated crossovers span 9.85 to 11.18 MHz, inside the row's 7.5 to 12.5 MHz, and the least calibrated margin is 62.5°, so the rows crossover, phase_margin, calibrated_lock, lock_time, fallback_lock and fallback_margin (least 59.0°) are met at every run. The stretch row (8.5 to 11.5 MHz) is met at every run, with 11.18 MHz at ff and 125 °C the highest. The decoder constant that would centre each run's crossovers on 10 MHz is 351 to 375 over the six runs, against the 382 in use. The static error of pump offset and leakage is a figure of the ramp bench, which carries the mismatch seeds (see the temperature ramp). The margins with doubled wire loads have not been run on the second ring.

Control logic around the model
------------------------------

The logic bench (``signoff sim signoff/sislok.toml logic``) runs the Icarus reset test and nineteen closed-loop cases, each a calibration from reset with the real logic through d_cosim in the behavioural loop (model). The bench takes no figures from other benches: its oscillator is a nominal ring of the frequency plan (eight bands, steps of 7.5%, Kvco of 5.6 to 9.4 GHz/V at 0.70 V and 25 °C), and its pump, filter, taps and preset are the nominal values of the architecture. Each case is judged against its expected outcome, within the architecture's cycle counts plus two cycles of the reset synchroniser. A lock flag counts as false when, over the 20 reference cycles before it, the divided count differs from the reference count or the model's detector phase error reaches 30 ps. The table comes from the run with the decoder constant k = 382 (logic bench, 152.8 s of CPU). Cycles are counted from the release of rst_n, or from the restart.

.. list-table::
   :header-rows: 1

   * - case
     - finding
     - expected
     - outcome
     - cycles
     - band
     - code
     - vctrl at lock (V)
   * - middle n10
     - -
     - lock
     - lock
     - 623
     - 0
     - 35
     - 0.400
   * - middle n12
     - -
     - lock
     - lock
     - 623
     - 3
     - 35
     - 0.400
   * - middle n14
     - -
     - lock
     - lock
     - 623
     - 5
     - 35
     - 0.400
   * - middle n16
     - -
     - lock
     - lock
     - 623
     - 7
     - 35
     - 0.400
   * - edge n10
     - -
     - lock
     - lock
     - 623
     - 0
     - 30
     - 0.335
   * - edge n16
     - -
     - lock
     - lock
     - 587
     - 7
     - 41
     - 0.465
   * - edge n12
     - -
     - lock
     - lock
     - 623
     - 3
     - 34
     - 0.384
   * - edge n14
     - -
     - lock
     - lock
     - 623
     - 5
     - 34
     - 0.384
   * - above middle n12
     - L2
     - lock
     - lock
     - 623
     - 3
     - 36
     - 0.408
   * - out of band
     - -
     - search fail
     - search fail
     - 367
     - -
     - -
     - -
   * - fallback out of band
     - L3
     - search fail
     - search fail
     - 367
     - -
     - -
     - -
   * - window 1pct
     - L4
     - search fail
     - search fail
     - 367
     - -
     - -
     - -
   * - held 0p3pct low
     - O4
     - lock fail
     - lock fail
     - 688
     - -
     - -
     - -
   * - held 1pct high
     - O4
     - lock fail
     - lock fail
     - 688
     - -
     - -
     - -
   * - no div2 edges
     - L5
     - osc fail
     - osc fail
     - 98
     - -
     - -
     - -
   * - gain clamp n16
     - R11
     - lock
     - lock
     - 623
     - 7
     - 63 (clamped)
     - 0.400
   * - nearer band room
     - R8
     - lock
     - lock
     - 623
     - 4
     - 45
     - 0.439
   * - fallback n16
     - -
     - lock
     - lock
     - 611
     - 7
     - 26
     - 0.400
   * - restart in gain count
     - -
     - lock
     - lock
     - 625
     - 5
     - 35
     - 0.400

The bench printed failures = 0, cases = 19, out_of_band_flagged = 1, false_locks = 0 and reset_unknowns = 0, so the rows logic_failures, logic_cases, search_failure_reported, no_false_lock and reset_clean are met. The held cases move the oscillator 0.3% low at N = 16 and 1% high at N = 10 once the pump runs, so their final vctrl lies outside the window by design. The case nearer_band_room keeps the band nearer by count at the centre tap, as the architecture asks, and that band keeps 10.8% of room against the 11% of the room budget (``doc/notes/logic-nearer-band-room.rst``). The bench's time step and its check against a ten times finer step are in ``doc/notes/logic-time-step.rst``.

Control logic implementation
----------------------------

The control logic (``sislok_ctrl``, every file of ``rtl/`` but the co-simulation top) goes through the ASAP7 platform of the kit's stock OpenROAD flow scripts by one script, ``flow/run.py``, with ``flow/config.mk`` and the constraints ``flow/sislok_ctrl.sdc``. The flow bench (``signoff sim signoff/sislok.toml flow``) runs it on one thread and times the routed block again in a session of its own at the slow and fast corners with the flow's extraction (``doc/notes/flow-control-logic.rst``).

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - cells
     - low-threshold, synthesis at the slow corner, repair at the slow and fast corners together
   * - ref_clk
     - 4000 ps (250 MHz)
   * - div2
     - 300 ps, from the fastest band at ff and -40 °C (6.55 GHz)
   * - Gray count into ref_clk
     - two-flop synchroniser, its first stage bounded by one div2 period from the div2 clock with no hold check
   * - rst_n
     - bounded by one div2 period, no hold check
   * - register bus and outputs
     - 20% of the ref_clk period outside, 5 fF loads
   * - derate
     - 5% early and late on cell and net delays
   * - floorplan
     - square core at 45% utilisation, signals on M2 to M5

.. list-table::
   :header-rows: 1

   * - figure
     - slow corner
     - fast corner
   * - worst setup slack
     - 7.6 ps
     - 142.4 ps
   * - worst hold slack
     - 38.5 ps
     - 16.1 ps

The flow routed the block with no router or antenna violation, and its timing session found no unconstrained endpoint. The four rows flow_setup_slack, flow_hold_slack, flow_derate and flow_route_violations are met, from the flow bench in the CI run of commit 4eec412 (2424 cells at 47.3% utilisation, routed block with the flow's extraction). The worst setup path is the div2 counter's ripple, timed at the 300 ps period that the fastest band at ff and -40 °C gives div2. The bench took 476 s of CPU and 638 s of wall time on one thread in that run.

Noise budget
------------

The noise bench (``signoff sim signoff/sislok.toml noise``) estimates the jitter from 1 to 125 MHz by source. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an estimate from simulated sensitivities and device noise (model). The ring's impulse sensitivity comes from 25 charge kicks of 100 aC on one ring node in one transient of the ring with its regulator, reference and buffers, each kick fitted on the edges between it and its neighbours (five kicks at 200 aC check that it is linear, five on another node that the nodes are alike). The ring's device noise comes from ``.noise`` at 16 bias points along the cycle, gate-connected devices included, combined in the form of "A General Theory of Phase Noise in Electrical Oscillators" with the noise modulated through the sensitivity. The regulator's noise referred to vctrl, the pump's output noise and the reference's share of both come from ``.noise`` by device at the lock point. The phase buffer's and the detector's edge jitter come from ``.noise`` of the devices that drive each transition, at five points along it. Each source passes through the loop's transfer function (5 kΩ, 19 pF, 0.5 pF, N = 16, 250 MHz). The reference clock itself is an ideal source in every bench and adds nothing. The power is the supply current of every simulated block at the lock point, the divider excepted. The regulator's term is split by part from the same ``.noise`` run, by the names of the regulator's devices: the error amplifier and pass device, the feedback (the summing node's load, which is also the pivot's fast copy), the mapping's signal path (the converter and rmap), and the filtered references and biases. The figures come from the noise bench at ss and 125 °C (``signoff sim signoff/sislok.toml noise --corner ss``, in the CI run of commit 4eec412, model estimate from schematic sensitivities), with the budgets of the Sislok architecture (noise, spur and power budgets, and the regulator's noise).

.. list-table::
   :header-rows: 1

   * - term
     - ss, 125 °C, 4.00 GHz
     - budget
   * - ring
     - 1.74 ps
     - 2.0 ps
   * - regulator, its own devices (largest density referred to vctrl from 1 to 125 MHz)
     - 0.937 ps (11.54 nV/√Hz)
     - 1.2 ps
   * - of which the error amplifier and pass device
     - 0.461 ps (3.52 nV/√Hz)
     - 0.6 ps
   * - of which the feedback and pivot copy
     - 0.478 ps (3.41 nV/√Hz)
     - 0.5 ps
   * - of which the mapping's signal path
     - 0.596 ps (4.36 nV/√Hz)
     - 0.9 ps
   * - of which the filtered references and biases
     - 0.287 ps (9.49 nV/√Hz, most of it below 1 MHz)
     -
   * - reference, through the regulator and the pump
     - 0.283 ps
     - 0.5 ps
   * - pump (reset pulse 72 ps)
     - 0.59 ps
     - 1.0 ps with the detector
   * - detector, edges of the up and down pulses
     - 0.17 ps
     -
   * - phase buffer at ph0 and the divider's buffer
     - 0.09 ps
     - 1.0 ps
   * - filter resistor
     - 1.46 ps
     - 1.7 ps
   * - total
     - 2.55 ps
     - 5 ps (stretch 4 ps)
   * - loop power (ring and regulator 2.51 mW, buffers 0.24 mW, reference, detector and pump 0.04 mW)
     - 2.80 mW
     -
   * - figure of merit, 10·log10((σ/1 s)²·(P/1 mW))
     - -227.4 dB
     - -225 dB aim
   * - carrier, band, vctrl, Kvco, pump code, crossover
     - 4.000 GHz, 6, 0.391 V, 7.63 GHz/V, 41, 9.91 MHz
     -
   * - ring current, checks of the impulse-sensitivity fit (linearity, symmetry)
     - 246 µA, 3.3%, 4.5%
     -
   * - CPU
     - 147 s
     - 4 min

The jitter row and its 4 ps stretch row are met, and so are the project rows regulator_jitter and reference_jitter. Through the regulator the reference gives under 1.9 nV/√Hz at 1 MHz and under 0.9 nV/√Hz from 3 to 30 MHz referred to vctrl, and its path through the pump fell when the pump's master stopped ringing near 10 MHz (``doc/notes/cp-master-noise.rst``). With the second regulator the jitter was 12.67 ps, 11.75 ps of it the regulator's own and 4.05 ps the reference's, and the figure of merit -216.9 dB at 1.27 mW (CI run of commit 972db1d). The third regulator spends 1.5 mW more in the noise bench and lowers the regulator's term twelvefold, so the figure of merit is 10.6 dB lower. The quiet mapping and its attempts are in the design note on the quiet mapping of the regulator. How the ring's impulse sensitivity is fitted is in ``doc/notes/noise-isf-fit.rst``, the buffer, detector and reference terms in ``doc/notes/noise-edge-terms.rst``, the split by part in ``doc/notes/noise-regulator-parts.rst`` and the power and figure of merit in ``doc/notes/noise-figure-of-merit.rst``. The plot below is the phase noise by source at ss, 125 °C and 4.0 GHz, from the noise bench's run in the CI run of commit 2c0d169 (``python3 -m model.noise`` on its folder, model estimate).

.. image:: plots/phase_noise_ss.png

Reference spur
--------------

The spur bench (``signoff sim signoff/sislok.toml spur``) takes the reference spur from the ripple that the detector, pump and filter leave on vctrl in lock at N = 16, as 20·log10(Kvco·A/(2·fref)), with A the amplitude of vctrl at 250 MHz and Kvco the largest gain of the bands in use (schematic). One ring run holds every band at the centre tap, from which the logic's rule picks the bands for 2.5, 3.0, 3.5 and 4.0 GHz, and a second holds those bands at the window's five points. A target inside its band takes the local gain at its lock point. A target outside its band takes the band's largest gain between adjacent window points as a bound, at the window edge nearer the target. The pump code is the one that the decoder sets at N = 16 from the count difference at the V1 and V2 taps of the band with the largest gain.

The detector, pump and reference carry the threshold offsets of the 30 mismatch seeds. The seeds with the largest and the smallest mismatch of the static up and down currents at the lock point are run in lock, and the larger ripple stands. The lock deck drives reference and feedback through the bench drivers into the detector, pump, filter, idle preset and the regulator's input. The feedback phase is moved until the net charge into the filter a cycle is under 0.5 ps of the pump current, and the ripple is read at zero net charge (``doc/notes/spur-static-phase.rst``, ``doc/notes/spur-seed-ranking.rst``). The figures come from the spur bench at ss in the CI run of commit 4eec412 (``signoff sim signoff/sislok.toml spur --corner ss``, schematic), where the row is stated. The bench has not been run at tt and ff on the second ring.

.. list-table::
   :header-rows: 1

   * - figure
     - ss, 125 °C
   * - bands for 2.5, 3.0, 3.5 and 4.0 GHz, and their gain at the lock point
     - 1, 3, 5, 6 at 5.52, 6.08, 7.28, 7.59 GHz/V
   * - band, vctrl, Kvco used
     - 6, 0.391 V, 7.59 GHz/V
   * - dcount, pump code
     - 146, 42
   * - seeds of the largest and smallest static mismatch, and their ripple at 250 MHz
     - 3 (+3.66%), 0.022 mV; 14 (-6.80%), 0.034 mV
   * - worst seed, static phase, pump up and down current
     - 14, 4.5 ps, 21.24 and 22.73 µA
   * - ripple at 250 MHz
     - 0.034 mV
   * - spur
     - -65.8 dBc
   * - CPU
     - 89 s

Every target lies inside its band at ss and 125 °C, so the figure describes a lock at 4.0 GHz, with the decoder's code unclamped. The spur is -65.8 dBc against the row's -35 dBc, and the row is met. The ripple is read on the second cycle of each run.

Phases
------

The phases bench (``signoff sim signoff/sislok.toml phases``) measures the eight buffered clocks at 4.0 GHz over the 30 fixed mismatch seeds (schematic). The reference, regulator, ring, eight phase buffers with their sampler loads, the divider path buffer and three dummies are simulated as in the top cell. Every transistor of the ring, regulator, reference and buffers carries a threshold offset of 10 mV / sqrt(nfin · L / 20 nm) sigma, and each of the twelve buffer instances is a copy of the buffer cell with a draw of its own. The band and vctrl for 4.0 GHz come from two ring runs without mismatch, the first comparing the bands at the centre tap and the second sweeping the chosen band over the window. Each seed finds its own operating point at that vctrl, with the settled state of a run without mismatch as node guesses, is kicked 0.1 ns later, and is measured over two whole cycles after 2.0 ns (``doc/notes/phases-seed-start.rst``). The bench shunts every node with 100 MΩ. The spacing error is the largest \|t(k) − t(0) − k·T/8\| over the rising edges at VDD/2, and the duty error the largest \|high time / T − 50%\|, each the worst over the clocks, the cycles and the seeds. The figures come from ``signoff sim signoff/sislok.toml phases --corner C`` at tt, ss and ff in the CI run of commit 4eec412 (schematic). Each seed starts with the ring and buffers held at a point of the run without mismatch (``doc/notes/phases-seed-cpu.rst``).

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 25 °C
     - ss, 125 °C
     - ff, -40 °C
   * - band, vctrl
     - 5, 0.426 V
     - 6, 0.392 V
     - 5, 0.411 V
   * - frequency without mismatch
     - 4.005 GHz
     - 4.002 GHz
     - 3.999 GHz
   * - frequency over the seeds, least, mean and largest
     - 3.96, 3.99, 4.05 GHz
     - 3.96, 4.00, 4.03 GHz
     - 3.94, 3.98, 4.08 GHz
   * - spread of the frequency over the seeds from the run without mismatch (rows mismatch_spread_low and _high, ±3%)
     - -1.242 to +1.131%
     - -0.957 to +0.776%
     - -1.563 to +1.918%
   * - spacing error, worst seed
     - 1.664 ps (seed 18)
     - 1.533 ps (seed 18)
     - 1.747 ps (seed 18)
   * - duty error, worst seed
     - 0.992% (seed 16)
     - 2.191% (seed 3)
     - 1.502% (seed 13)
   * - without mismatch
     - 0.093 ps, 0.262%
     - 0.043 ps, 1.399%
     - 0.029 ps, 0.851%
   * - period drift within a seed's run
     - 0.088%
     - 0.038%
     - 0.042%
   * - seeds run again at a second shunt
     - 0
     - 0
     - 0
   * - CPU
     - 150 s
     - 143 s
     - 174 s

The specification's rows (2.5 ps, 50 ± 3%) are met at tt, ss and ff. The second ring reaches 4.0 GHz at ss and 125 °C, so the rows have a figure there. The seeds run at the fixed lock vctrl, so their frequencies spread about the frequency without mismatch as the table gives. The spread rows hold the frequency at the fixed lock vctrl within ±3%, because the loop takes such an offset up in vctrl, which spends window room and moves each chip's drift. With the second regulator the spread at ff was -3.8 to +4.5% (CI run of commit 972db1d), and with the third as first built -4.91 to +6.32% (CI run of commit d2f0fd8), nearly all of it from the regulator and the reference: the mirrors that set the pivot's current and the law amplifier were short and in weak inversion. With them long the spread is under 2% at every corner, and the regulator still gives more of it than the ring, whose own offsets gave -0.69 to +0.62% at ff (design note on the mismatch of the regulator's pivot and law). The spacing and duty errors are taken once each seed has settled. The pump, the sampler loads and the divider's clock loads carry no offsets. One sigma of offset on one buffer device at a time, with every other device free of offsets, moves that buffer's rising edge by 0.24 ps at tt, 0.27 ps at ss and 0.23 ps at ff in root sum of squares, mostly through its input inverters (design note on the phase buffer's mismatch). The duty error without mismatch moves with the corner, from a high time 1.40% short at ss to 0.85% long at ff, so the worst seed's duty error is largest at ss, 2.191% against 3%.

Start-up
--------

The startup bench (``signoff sim signoff/sislok.toml startup --corner tt,ss,ff --at temp=-40,125``, schematic) holds the reference, regulator, ring, filter and preset, the divider buffer with its three dummies and the divide-by-2. The eight phase buffers are merged into one input inverter of twice the width on each ring node. The logic's outputs reach the blocks through bench drivers, with pre_en and band2 high and sel and the other band bits low from reset, as the sequencer drives them. In the first case the supply ramps from zero in 20 ns with every node discharged. rst_n is taken as released when the ramp starts, the earliest release, so en rises six reference cycles later at 24 ns while the filter is still charging toward the mid tap. In the second case the ring starts in its common-mode state (0.40 V on ph0, ph2, ph4 and ph6, 0.04 V on the others), set as initial conditions with en high and the mid tap on the filter, and then receives the four kick cycles of a retry. The start-up time runs from en rising to the eighth rising edge of div2. The logic's own load on div2 is not in the bench.

.. list-table::
   :header-rows: 1

   * - corner, temperature
     - from the supply ramp
     - from the latched state
   * - tt, -40 °C
     - 42.32 ns
     - 5.97 ns
   * - tt, 125 °C
     - 26.46 ns
     - 4.85 ns
   * - ss, -40 °C
     - 58.67 ns
     - 6.59 ns
   * - ss, 125 °C
     - 36.85 ns
     - 5.99 ns
   * - ff, -40 °C
     - 29.23 ns
     - 5.50 ns
   * - ff, 125 °C
     - 19.35 ns
     - 4.75 ns

The row startup_time (at most 120 ns) is met at all six runs. The figures come from ``signoff sim signoff/sislok.toml startup --corner tt,ss,ff --at temp=-40,125``, in the CI run of commit 4eec412 (schematic). The worst is 58.67 ns at ss and -40 °C, from the supply ramp. In the CI run of commit 972db1d, with the second regulator, the worst was 5.54 ns at ss and 125 °C, against 64.2 ns with the first reference (commit 5428214). In that run the mended reference was up 14 to 17 ns after the supply started to rise, before en rose at 24 ns, where the first reference took up to 78 ns. The ring started in both cases at every run, and the activity check, which counts div2 edges from 80 ns after en, begins after the longest start. The bench holds a 3 ps step where the ring may switch and lets it grow to 10 ps elsewhere (``doc/notes/startup-pacer.rst``), and ngspice logs each run's analysis time, 50 to 82 s a run for both cases against the architecture's 2 minutes. A planted slip with the ring's kick device gated from en instead of its inverse left the first ring stopped and gave 125 ns at tt and 125 °C on a patched copy (startup bench, run by hand, 297 s of CPU). It is not a sign-off fault, because a ring that never starts must be simulated to 125 ns after en over the row's six runs. The slip has not been run on the second ring.

Temperature ramp
----------------

The ramp bench (``signoff sim signoff/sislok.toml ramp``) measures the ring and the other blocks at -40, 25 and 125 °C of the corner, runs the 30 pump seeds at 125 °C and follows the seed whose offset is worst there through 25 °C back to -40 °C, because one seed is one chip. The model's tables are the quadratic through the three temperatures (design note on the model tables at three temperatures). It then calibrates the behavioural loop from reset at -40 °C with the real logic and ramps its temperature input to 125 °C in 50 µs and back, at N = 10 and 16 (model, blocks from schematic). A deck of 100 µs with every oscillator edge would cost about 700 s a run, so the ramp deck takes div2, the reference and the detector's mean up and down drive of each reference cycle from the oscillator's phase, and no ring edge or divider is simulated (``doc/notes/ramp-phase-oscillator.rst``). The detector error is read from that phase at each reference edge, and ripple within a reference cycle is not included. On a ramp ten times faster, run on both decks with one block set at tt, the peak error differed by 2.0 ps (309.3 against 311.3 ps). A run whose vctrl leaves the measured window after lock counts as not held, because beyond the window the model runs on straight lines that no bench measured, and the logic's own flag is printed beside it. The static part is the peak over the ramp of the model's static phase error of pump offset and leakage at each reference edge's vctrl and temperature, at the code that calibration set, and the tracking part is the peak error with the static part taken out. The ring's runs at the three temperatures also give the drift rows at the lock points that calibration finds at -40 °C (see the rows and margins). The figures come from ``signoff sim signoff/sislok.toml ramp --corner C`` at tt, ss and ff in the CI run of commit 4eec412 (model, blocks from schematic).

.. list-table::
   :header-rows: 1

   * - run
     - band, code
     - flag held
     - vctrl over the ramp, window top
     - peak error
     - tracking part
     - static part, peak over the ramp
   * - tt, N = 10
     - 0, 33
     - 1
     - 0.387 to 0.402 V, 0.500 V
     - 10.86 ps
     - 2.40 ps
     - 8.56 ps
   * - tt, N = 16
     - 5, 36
     - 1
     - 0.415 to 0.426 V, 0.500 V
     - 10.24 ps
     - 1.97 ps
     - 8.35 ps
   * - ss, N = 10
     - 1, 32
     - 1
     - 0.366 to 0.379 V, 0.465 V
     - 16.47 ps
     - 3.74 ps
     - 12.91 ps
   * - ss, N = 16
     - 6, 35
     - 1
     - 0.391 to 0.404 V, 0.465 V
     - 16.09 ps
     - 3.55 ps
     - 12.69 ps
   * - ff, N = 10
     - 0, 34
     - 1
     - 0.385 to 0.409 V, 0.535 V
     - 10.86 ps
     - 1.63 ps
     - 9.25 ps
   * - ff, N = 16
     - 5, 35
     - 1
     - 0.391 to 0.411 V, 0.535 V
     - 10.48 ps
     - 1.40 ps
     - 9.10 ps

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - drift at a fixed vctrl, -40 to 125 °C, worst over the lock points of 2.5 to 4.0 GHz found at -40 °C (ring_drift)
     - +2.93%
     - +2.67%
     - +4.58%
   * - largest \|d ln f / dT\| at the lock points (ring_drift_slope)
     - 0.0377 %/°C
     - 0.0431 %/°C
     - 0.0401 %/°C
   * - gain at 125 °C over -40 °C, least and largest (ring_gain_ratio_low, ring_gain_ratio_high)
     - 0.772, 0.790
     - 0.791, 0.812
     - 0.785, 0.796
   * - Kvco/f, least and largest (kvco_per_f_low, kvco_per_f_high)
     - 1.64, 2.41 /V
     - 1.80, 2.64 /V
     - 1.66, 2.28 /V
   * - model's d ln f / dT at -40 °C over the ring's, least and largest over the lock points
     - 1.004, 1.058
     - 1.004, 1.013
     - 0.979, 0.986
   * - drift at a fixed vctrl, -40 to 125 °C, worst over the window and the bands picked at -40 °C
     - +9.8%
     - +8.1%
     - +11.6%
   * - seed worst at 125 °C
     - 28
     - 28
     - 12
   * - pump offset and leakage at 125 °C at the budget's smallest pump current, as a current and as a phase
     - 39.4 nA, 14.5 ps
     - 45.7 nA, 16.8 ps
     - 48.9 nA, 17.9 ps
   * - CPU
     - 475 s
     - 449 s
     - 498 s

The slopes of ln f at -40 °C at each lock point, in %/°C, are below: the ring's from the quadratic in ln f through its three temperatures at the -40 °C lock vctrl, the model's at the same vctrl, their ratio, and the slope of the straight line between -40 and 125 °C that a model fitted at the two ends would have (ramp bench, CI run of commit 4eec412).

.. list-table::
   :header-rows: 1

   * - target
     - tt: ring, model, ratio, line
     - ss: ring, model, ratio, line
     - ff: ring, model, ratio, line
   * - 2.5 GHz
     - -0.0026, -0.0028, 1.058, +0.0175
     - -0.0116, -0.0117, 1.012, +0.0157
     - +0.0142, +0.0140, 0.986, +0.0271
   * - 3.0 GHz
     - -0.0088, -0.0089, 1.009, +0.0123
     - -0.0152, -0.0152, 1.004, +0.0120
     - +0.0086, +0.0085, 0.981, +0.0223
   * - 3.5 GHz
     - -0.0060, -0.0061, 1.019, +0.0148
     - -0.0104, -0.0105, 1.013, +0.0160
     - +0.0131, +0.0130, 0.986, +0.0255
   * - 4.0 GHz
     - -0.0109, -0.0110, 1.004, +0.0097
     - -0.0146, -0.0147, 1.005, +0.0119
     - +0.0072, +0.0070, 0.979, +0.0208

Every run calibrated at -40 °C and locked. The logic's lock flag held, the band did not change and vctrl stayed inside the window all through the ramp in every run, so the rows ramp_lock_held, ramp_band_held and ramp_phase_error are met at tt, ss and ff, with the largest peak error 16.5 ps at ss against 30 ps. The present ring's frequency at the lock points sags below the straight line at 25 °C and is steepest at 125 °C, so its slope at -40 °C is small, and negative at tt and ss, where the straight line gives 0.010 to 0.018 %/°C. The model's slope at -40 °C is within 5.8% of the ring's at every target and corner, within 1.4% at ss and within 2.1% at ff. On the straight tables the tracking part was 1.20, 1.46 and 1.18 ps at tt, ss and ff (CI run of commit 90e79c4), and on the quadratic ones it is 2.40, 3.74 and 1.63 ps. At ss and 125 °C pump offset and leakage hold 16.76 ps (45.7 nA) at the budget's smallest pump current, against the 18 ps (49 nA) of the ramp's split. At ff and 125 °C they hold 17.93 ps (48.9 nA), and at tt 14.47 ps (39.4 nA). The pump's enable (commit 8d1717f) added devices, so every seed draws other offsets than before. With the earlier draws ff held 19.28 ps (52.5 nA), above the 49 nA of the split, so the ff figure lies within the spread of the draw itself. With the first reference and no trim on the pump's upnode it was 19.96 ps (54.4 nA) in the CI run of commit 592b49c (``doc/notes/cp-static-error.rst``). A quadratic through the leakage at the three temperatures dips below zero between -40 and 25 °C, by at most 0.67 nA over the corners (about 0.25 ps at the smallest pump current), and stands above an exponential between 25 and 125 °C. The bench took 449 to 498 s of CPU a corner in that CI run, inside the architecture's 9 minutes.

The ramp calibrated at 125 °C and run down to -40 °C and back (``make ramp-reverse``, ``signoff sim signoff/sislok.toml ramp_reverse --corner C``) was run at tt, ss and ff on the model and circuits of commit 659a29a, outside CI (model, blocks from schematic). It follows the seed worst at -40 °C (3, 3 and 19) through 25 °C to 125 °C. Every run locked in 2.489 µs and held through the ramp with no band change, and vctrl stayed inside the window. Pump offset and leakage at -40 °C at the budget's smallest pump current hold 5.37 ps (14.6 nA) at tt, 7.36 ps (20.0 nA) at ss and 3.19 ps (8.7 nA) at ff. Each corner took 530 to 560 s of CPU, 110 to 163 s of it the 30 pump seeds.

Blocks
------

Figures of the block benches at tt and 25 °C, from ``signoff sim signoff/sislok.toml pfd pump pump_pull preset ref buf div --corner tt --at temp=25`` on commit 592b49c (schematic), except the pump, pump_start and pump_pull rows, which come from ``signoff sim signoff/sislok.toml pump pump_pull pump_start --corner tt --at temp=25`` on commit 8d1717f. Since commit 592b49c the reference's amplifier drives a buffer stage (``doc/notes/ref-amplifier-offset.rst``), the regulator has its wider pass device, faster amplifier and gate decoupling (``doc/notes/reg-loop-bandwidth.rst``) and the preset an inverter onto its ground switch (``doc/notes/preset-enable-drive.rst``). The block tables below have not been regenerated for those changes, but for their buf rows, which come from ``signoff sim signoff/sislok.toml buf --corner tt --at temp=25`` and ``--corner tt,ss,ff --at temp=-40,125`` on commit 34ea48d, and the divider's delay at both temperature ends, which comes from ``signoff sim signoff/sislok.toml div --corner tt,ss,ff --at temp=-40,125`` on that commit. The rows of those benches, from the CI run of commit 972db1d, are in the table of the project's rows. Each bench loads its block with the next stage and feeds clocks through driver inverters. The regulator's figures are in the section on the ring and regulator.

.. list-table::
   :header-rows: 1

   * - block
     - figure
     - value
     - bench
   * - pfd
     - reset pulse, ref and fb aligned (ps)
     - 53.2
     - pfd
   * - pfd
     - ref to up delay (ps)
     - 37.5
     - pfd
   * - pfd
     - up minus dn width, fb 20 ps late / early (ps)
     - 18.0 / -22.4
     - pfd
   * - pump
     - up / dn current at code 43 and the mid tap (µA)
     - 29.81 / 29.87
     - pump
   * - pump
     - current per code at code 43 over nominal, up / dn
     - 0.990 / 0.992
     - pump
   * - pump
     - up / dn current at code 18, 0.39 V (µA)
     - 12.60 / 12.57
     - pump
   * - pump
     - leakage onto vctrl, switches off / cp_en low (nA)
     - 0.0512 / 0.0509
     - pump
   * - pump
     - offset in a locked-like run (ps)
     - -1.39
     - pump
   * - pump
     - ripple, peak to peak / at 250 MHz (mV)
     - 0.748 / 0.026
     - pump
   * - pump
     - up / dn current 48 reference cycles after cp_en rises, over nominal
     - 0.991 / 0.993
     - pump_start
   * - pump_pull
     - pull of the disabled pump on a held tap, worst of up and dn (µV)
     - 1.44
     - pump_pull
   * - preset
     - taps V1, Vmid, V2 (V)
     - 0.340, 0.400, 0.440
     - preset
   * - preset
     - tap span (V2 - V1)/VDD over its fraction
     - 1.0000
     - preset
   * - preset
     - source impedance, worst tap (ohm), settling to 1 mV (ns)
     - 268, 21.9
     - preset
   * - preset
     - leakage onto vctrl / vc1, idle, worst over the window (nA)
     - 0.41 / 0.41
     - preset
   * - ref
     - master current into the pump (µA), start-up (ns)
     - 10.22, 32.8
     - ref
   * - buf
     - rise / fall delay (ps), duty (%)
     - 19.8 / 18.1, 49.01
     - buf
   * - div
     - launching clk edge to div_out, worst over N = 10 to 16 (ps)
     - 9.2
     - div
   * - div
     - ratio at N = 16
     - 16.001
     - div

The same benches at both temperature ends of each corner, the preset, ref and div benches from the CI run of commit 592b49c, the pfd and buf benches from ``signoff sim signoff/sislok.toml pfd buf --corner tt,ss,ff --at temp=-40,125`` on the same commit, and the pump, pump_start and pump_pull benches from ``signoff sim signoff/sislok.toml pump pump_pull pump_start --corner tt,ss,ff --at temp=-40,125`` on commit 8d1717f (schematic). Each corner keeps its supply and passives (tt 0.70 V, ss 0.665 V with passives +20%, ff 0.735 V with passives -20%). The taps are absolute voltages, and their span holds its fraction of VDD within 0.4% at every run (``doc/notes/preset-switch-share.rst``).

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - tt, -40 °C
     - tt, 125 °C
     - ss, -40 °C
     - ss, 125 °C
     - ff, -40 °C
     - ff, 125 °C
   * - pfd
     - reset pulse, ref and fb aligned (ps)
     - 48.5
     - 58.5
     - 60.3
     - 72.7
     - 40.3
     - 48.8
   * - pfd
     - ref to up delay (ps)
     - 34.6
     - 40.9
     - 42.5
     - 49.8
     - 29.4
     - 34.5
   * - pfd
     - up minus dn width, fb 20 ps late / early (ps)
     - 18.2 / -21.8
     - 17.8 / -22.5
     - 17.9 / -22.5
     - 17.5 / -22.9
     - 18.4 / -22.0
     - 18.2 / -22.4
   * - pump
     - up / dn current at code 43 and the mid tap (µA)
     - 29.79 / 29.82
     - 29.86 / 29.98
     - 23.29 / 23.32
     - 23.34 / 23.46
     - 39.44 / 39.47
     - 39.51 / 39.65
   * - pump
     - current per code at code 43 over nominal, up / dn
     - 0.990 / 0.991
     - 0.992 / 0.996
     - 0.977 / 0.978
     - 0.979 / 0.984
     - 0.998 / 0.999
     - 1.000 / 1.004
   * - pump
     - up / dn current at code 18, 0.39 V (µA)
     - 12.56 / 12.55
     - 12.81 / 12.65
     - 9.86 / 9.85
     - 10.13 / 9.94
     - 16.54 / 16.54
     - 16.80 / 16.66
   * - pump
     - leakage onto vctrl, switches off / cp_en low (nA)
     - 0.0163 / 0.0161
     - 22.9 / 21.5
     - 0.00862 / 0.00851
     - 20.4 / 19.2
     - 0.0291 / 0.0294
     - 26.1 / 24.6
   * - pump
     - offset in a locked-like run (ps)
     - -2.14
     - 2.47
     - -4.02
     - -0.87
     - -0.51
     - 4.68
   * - pump
     - ripple, peak to peak / at 250 MHz (mV)
     - 0.783 / 0.038
     - 0.710 / 0.013
     - 0.530 / 0.047
     - 0.539 / 0.053
     - 1.265 / 0.016
     - 1.129 / 0.055
   * - pump_start
     - up / dn current 48 reference cycles after cp_en rises, over nominal
     - 0.990 / 0.990
     - 0.992 / 0.996
     - 0.978 / 0.979
     - 0.980 / 0.985
     - 0.999 / 1.000
     - 1.000 / 1.004
   * - pump_pull
     - pull of the disabled pump on a held tap, worst of up and dn (µV)
     - 0.21
     - 58.5
     - 3.23
     - 49.5
     - 4.02
     - 69.2
   * - preset
     - taps V1, Vmid, V2 (V)
     - 0.340, 0.400, 0.441
     - 0.340, 0.399, 0.440
     - 0.323, 0.380, 0.418
     - 0.323, 0.379, 0.417
     - 0.358, 0.420, 0.463
     - 0.357, 0.419, 0.462
   * - preset
     - tap span (V2 - V1)/VDD over its fraction
     - 1.0012
     - 0.9982
     - 1.0003
     - 0.9968
     - 1.0012
     - 0.9985
   * - preset
     - source impedance, worst tap (ohm), settling to 1 mV (ns)
     - 267, 21.8
     - 266, 21.7
     - 366, 32.0
     - 354, 30.3
     - 196, 13.9
     - 200, 14.4
   * - preset
     - leakage onto vctrl / vc1, idle, worst over the window (nA)
     - 0.38 / 0.38
     - 3.73 / 3.73
     - 0.21 / 0.21
     - 2.66 / 2.66
     - 0.69 / 0.69
     - 4.99 / 4.99
   * - ref
     - master current into the pump (µA), start-up (ns)
     - 10.03, 43.7
     - 10.73, 24.2
     - 7.76, 78.2
     - 8.30, 32.3
     - 13.37, 28.8
     - 14.36, 19.0
   * - buf
     - rise / fall delay (ps), duty (%)
     - 17.9 / 17.0, 49.23
     - 21.9 / 19.3, 48.74
     - 22.1 / 20.0, 48.78
     - 26.9 / 22.8, 48.17
     - 14.9 / 15.0, 49.57
     - 18.3 / 16.8, 49.18
   * - div
     - launching clk edge to div_out, worst over N = 10 to 16 (ps)
     - 8.4
     - 9.4
     - 10.2
     - 11.5
     - 7.2
     - 8.0
   * - div
     - ratio at N = 16
     - 16.001
     - 16.001
     - 16.001
     - 16.001
     - 16.001
     - 16.001

The table gives the CPU time of each block bench at one corner, the user and system time of ``signoff sim signoff/sislok.toml BENCH --corner C`` from ``/usr/bin/time``, run one bench at a time on commit 2e78198 while other simulations ran beside them (schematic). A bench runs at both temperature ends where its rows ask for them (pump, pump_pull, preset, div) and at -40, 25 and 125 °C for the reference, and once at 25 °C otherwise; reg runs its levels at the corner's own temperature. The regulator, reference and pump have changed since, and the benches were not timed again. The deck benches print no CPU figure of their own, and the startup deck logs only its analysis time (``blocks-cpu`` in ``signoff/pending``).

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss
     - ff
   * - pfd
     - 9 s
     - 9 s
     - 12 s
   * - pump
     - 54 s
     - 64 s
     - 59 s
   * - pump_pull
     - 30 s
     - 31 s
     - 31 s
   * - preset
     - 23 s
     - 22 s
     - 23 s
   * - ref
     - 3 s
     - 3 s
     - 3 s
   * - reg
     - 39 s
     - 39 s
     - 47 s
   * - reg_cold
     - 15 s
     - 15 s
     - 19 s
   * - buf
     - 2 s
     - 2 s
     - 2 s
   * - div
     - 54 s
     - 79 s
     - 61 s
   * - the six with rows in CI (pump, pump_pull, preset, ref, reg, div)
     - 203 s
     - 237 s
     - 223 s
   * - all nine
     - 229 s
     - 264 s
     - 256 s


The pump's current per code at code 43 and the centre tap, over the 0.7 µA · (VDD / 0.7 V) / res_scale on which the constant-bandwidth scheme rests (pump bench figure lsb_ratio, mean of up and down, schematic, ``signoff sim signoff/sislok.toml pump --corner tt,ss,ff --at temp=-40,125`` and ``--corner tt --at temp=25`` on commit 8d1717f):

.. list-table::
   :header-rows: 1

   * - corner
     - -40 °C
     - 25 °C
     - 125 °C
   * - tt
     - 0.990
     - 0.991
     - 0.994
   * - ss
     - 0.978
     -
     - 0.982
   * - ff
     - 0.999
     -
     - 1.002

The loop budget allows 3% for mirrors and reference, and the rows pump_current_up and pump_current_down are met at every run. The pump's master is held at the sink diode's voltage by an amplifier, so its mirrors keep their headroom at ss and -40 °C (``doc/notes/cp-regulated-master.rst``), and the reference's amplifier has no systematic offset (``doc/notes/ref-amplifier-offset.rst``).

cp_en opens the pump's source and sink selects and leaves its biases running. While cp_en is low the master is a diode on the reference's current, and the sink diode, the replica loop and pbias keep their operating levels, so the pump gives its current from the edge on which the sequencer releases the loop. The pump_start bench runs the reference and the pump as in the top with cp_en low for 1 µs and then raises it through 1 kΩ with a 50 ps edge, with vctrl held at the centre tap and code 43. The rows pump_start_up and pump_start_down read the current 48 reference cycles after the edge: 0.978 to 1.004 of nominal at tt, ss and ff, -40 and 125 °C, within 0.2% of the value 24 cycles after the edge at every run (commit 8d1717f, schematic). While disabled the pump draws about 25 µA (17 µW at tt and 25 °C), and its biased sources leak through the open selects whenever the detector closes an output switch, which sets its pull on a held tap at 125 °C (``doc/notes/cp-start.rst``).

Leakage onto the filter at 125 °C
---------------------------------

In lock the pump must cancel every DC current into vctrl and vc1, so the total must stay under 30 ps / 4 ns times the pump current at the smallest calibrated code (code 18): 75 nA at ss and 125 °C, 135 nA at ff and 125 °C. The pump leaks 900 (ff) to 2400 (ss) times more at 125 °C than at -40 °C, so leakage figures taken cold say nothing about the hot corners. The pump and preset benches print their leakage at both temperature ends of every corner for the model.

.. list-table::
   :header-rows: 1

   * - source
     - ff, 125 °C
     - ss, 125 °C
     - ff, -40 °C
     - ss, -40 °C
     - run
   * - pump, switches off
     - 26.1 nA
     - 20.4 nA
     - 0.029 nA
     - 0.0086 nA
     - pump bench at that corner and temperature
   * - pump, cp_en low
     - 24.6 nA
     - 19.2 nA
     - 0.029 nA
     - 0.0085 nA
     - pump bench at that corner and temperature
   * - regulator input, a gate, at the window top
     - not run
     - 0.46 nA
     -
     -
     - regulator bench at ss and 125 °C, commit 5428214
   * - preset, into each of vctrl and vc1, worst over the window
     - 4.99 nA
     - 2.66 nA
     - 0.69 nA
     - 0.21 nA
     - preset bench at that corner and temperature
   * - static phase error at code 18, by arithmetic
     - 8.6 ps without the regulator
     - 10.4 ps
     -
     -
     -

The pump and preset figures come from ``signoff sim signoff/sislok.toml pump preset --corner ss,ff --at temp=-40,125`` on commit 8d1717f (schematic), with the disabled pump's output nodes tied to the rails (see the note on operating points of the detector and pump at -40 °C). The static phase error adds the pump with its switches off, the regulator's input and the preset on both nodes, over the mean of the up and down currents at code 18 and 125 °C (10.03 µA at ss, 16.73 µA at ff), for a 4 ns cycle. The second regulator's mapping stage replaces the first regulator's 40 MΩ attenuator, which drew 2.4 nA at ss and 4.6 nA at ff from vctrl at 0.39 V, so vctrl now sees only a gate. The model bench sums its leakage to 23.5 nA at ss and 32.3 nA at ff at 125 °C (leakage_na, commit 5428214, model, blocks from schematic), and the ramp bench adds the worst pump seed's offset to it (see the temperature ramp). The preset leaked 39 and 77 nA into each node at these corners before its idle ladder was held at the mid tap.

Pump offset over mismatch
-------------------------

``python3 -m bench.pump_mismatch`` (signoff bench ``pump_mismatch``) draws a threshold offset for every device of the detector, pump and reference with a sigma of 10 mV / sqrt(nfin · L / 20 nm), for the fixed seeds 1 to 30, and measures the up and down currents at codes 18, 43 and 60 and the charge of one aligned edge. Its vctrl points are 0.30, 0.39 and 0.50 V at every corner, so the 0.50 V point lies outside the window at ss. The seeds run side by side, one ngspice process and folder each, in a pool of at most as many workers as the machine has cores, and the bench prints the CPU time of all its simulations as cpu_s. The figures below come from ``SISLOK_MISMATCH_JOBS=2 signoff sim signoff/sislok.toml pump_mismatch --corner C`` at each corner's own temperature on commit 8d1717f (schematic). The offsets are drawn device by device in netlist order, so the pass gates that cp_en drives give every seed different offsets than before they were added. With each device's earlier offset kept by name the figures at ss and ff are unchanged within 0.1%, while the new draws give a code-43 mismatch sigma of 3.75% at ff against 2.46% (``doc/notes/cp-start.rst``).

.. list-table::
   :header-rows: 1

   * - corner
     - reset pulse (ps)
     - worst offset, either sign (ps)
     - worst current mismatch, code 18 / 43 / 60 (%)
     - edge offset, mean and sigma (ps)
     - cpu_s
   * - tt, 25 °C
     - 52.8
     - +2.73 / -4.63
     - 8.17 / 7.92 / 8.54
     - -2.11, 1.51
     - 222
   * - ss, 125 °C
     - 72.4
     - +3.72 / -6.17 (inside the window)
     - 5.31 / 6.83 / 8.61
     - -4.29, 1.70
     - 205
   * - ff, -40 °C
     - 39.9
     - +2.56 / -3.92
     - 9.83 / 9.42 / 9.87
     - -1.12, 1.45
     - 240

The wall time of these runs was not recorded.

Crossings
---------

``make crossings`` runs each block's shortest bench once at the crossings that the specification's ranges allow: (a) slow devices at -40 °C and 0.665 V with passives +20%, (b) fast devices at 125 °C and 0.665 V with passives -20%, (c) fast devices at 0.735 V and -40 °C with passives +20%, and (d) slow devices at 0.665 V and 125 °C with passives -20%. It was run with ``JOBS=8``, with the target as it stands in commit b8d8757, on the circuits of commit 556e5dd, which are those of the CI run of commit 2c0d169 (folders ``build/crossings/ss_cold``, ``ff_hot_low_supply``, ``ff_passives_high`` and ``ss_passives_low``, schematic).

.. list-table::
   :header-rows: 1

   * - bench
     - (a) ss, -40 °C
     - (b) ff, 125 °C, 0.665 V
   * - ring
     - 1.870 to 5.114 GHz, overlap 34.9%, room 15.0%
     - 2.126 to 5.884 GHz, overlap 19.6%, room 14.5%
   * - reg, vring at the window top
     - 0.536 V
     - 0.582 V
   * - reg_cold
     - oscillates, 2.82 to 4.50 GHz
     - oscillates, 3.55 to 5.38 GHz
   * - ref, ibias_cp and ibias_amp against VDD·2/7/Rref
     - started, -0.9% and -6.6%
     - started, +2.1% and -3.7%
   * - pump, current per code over nominal (up, down)
     - 0.977, 0.978
     - 0.988, 0.991
   * - preset, tap span over its fraction, source impedance
     - 1.000, 366 ohm
     - 0.998, 221 ohm
   * - div, pfd (delay, gain through zero, reset pulse), buf
     - 10.5 ps, 1.011, 61.4 ps, ok
     - 8.9 ps, 1.005, 54.9 ps, ok

Every bench found its operating point and printed its figures at (a) and (b), and every row held there is met but regulator_top at (a), 0.536 V against 0.58 V. That row asks for the headroom of the fastest band at ss and 125 °C, where the ring is slowest; at -40 °C the ring is faster at every vring and its room and band rows are met, so the figure is outside the row's own corner and no block is changed for it. Crossing (a) is the ss corner at -40 °C of the ring, reg_loop and ramp benches, so it adds no new point to them. ``signoff sim`` refused crossings (c) and (d) for every bench with "the deck of bench reg never uses {cap_scale}" (``crossings-passives`` in ``signoff/pending``), and the target now runs every crossing before it fails, so that message is its exit. The hand runs of (c) and (d) below were made on the first ring's block decks and have not been made on the second ring.

The rest of this section holds the crossings of the first ring and regulator, and its block figures were taken beside the first ring.

Each block's shortest bench was run once at the crossings that the specification's ranges allow: (a) slow devices at -40 °C and 0.665 V with passives +20%, (b) fast devices at 125 °C and 0.665 V with passives -20%, (c) fast devices at 0.735 V and -40 °C with passives +20%, and (d) slow devices at 0.665 V and 125 °C with passives -20%. Crossings (a) and (b) ran through ``signoff sim`` (``make crossings``). ``signoff sim`` refuses ``--at res_scale`` and ``--at cap_scale`` for a deck whose passives are all inside the cells, so (c) and (d) ran with ngspice on the deck that ``signoff sim`` writes for ff and ss, with the process, temperature, supply and passive scales rewritten. The runs used the pump with its output ties at minimum length, before they were lengthened (``doc/notes/cp-cold-operating-point.rst``). All figures are schematic.

.. list-table::
   :header-rows: 1

   * - bench
     - (a)
     - (b)
     - (c)
     - (d)
   * - pfd
     - ok
     - ok
     - ok
     - ok
   * - pump
     - ok
     - ok
     - ok
     - ok
   * - preset
     - ok, source impedance 534 ohm against the plan's 400 ohm
     - ok, 322 ohm
     - failed with trap at a 20 ps step (timestep too small at a select edge), ok after the bench moved to Gear, 328 ohm
     - runs, but the taps are 0.471, 0.548 and 0.600 of VDD (V2 - V1 10% short) and the impedance is 453 ohm, because the switch resistance does not follow res_scale
   * - ref
     - ok
     - ok
     - ok
     - ok
   * - buf
     - ok
     - ok
     - ok
     - ok
   * - div
     - ok
     - ok
     - ok
     - ok

The reg, reg_cold and ring benches ran at (b) on an earlier revision (``signoff sim signoff/sislok.toml ring reg reg_cold pfd pump preset ref buf div --corner ff --at vdd=0.665 --at temp=125``), and every bench found its operating point and printed its figures there. At (a) the reg and reg_cold benches ran at ss and -40 °C (``--corner ss --at temp=-40``) and the ring at that point is one of the ring bench's nine runs.

After the block decks and the ring bench were revised for their CPU time, crossings (a) and (b) ran again for all nine benches (``signoff sim ... pfd pump preset ref reg reg_cold buf div ring --corner ss --at temp=-40`` and ``--corner ff --at vdd=0.665 --at temp=125``, folders ``build/crossings/ss_cold`` and ``build/crossings/ff_hot_low_supply``, schematic). Every bench found its operating point and printed its figures. The ring gave 1.22 to 4.33 GHz with a least overlap of 31.5% at (a) and 2.21 to 4.32 GHz with 20.1% at (b), so the band rows hold at both, while its room was 8.1% at both, under the project's 11%. The pump's current per code over its design value was 0.816 at (a) and 1.013 at (b), the reference started at both, and the preset's source impedance was 322 ohm at (b). Crossings (c) and (d) were not rerun for the revised decks. The preset's impedance and its compressed taps at (d) stay open in ``signoff/pending``.

Cold start
----------

``bench/reg_cold.sp`` holds vctrl at 0 V, as after power-up with the filter discharged, and then at the mid tap, with the reference, regulator and ring at ss and -40 °C (0.665 V, passives +20%, schematic, run from a header written for that corner). The bench finds its operating point with the ring's kick off and then holds en low to 3 ns, and it runs at tt, ss and ff at -40 and 125 °C (``doc/notes/reg-cold-operating-point.rst``). It has not been run on the second ring and regulator. With the first, at vctrl = 0 V the ring supply sat at 0.309 V and the ring ran at about 0.6 GHz with a 0.32 V swing, and at the mid tap (0.571 of VDD) the supply sat at 0.503 V and the ring ran at about 4.1 GHz. The ring supply of the second regulator with vctrl at 0 V has not been simulated. The startup bench, which starts the second ring and regulator from a discharged supply and filter at every corner and temperature end, found the ring running at all six runs (see the start-up). The buffers and div2 were not run at the cold-start swing. The start-up sequence must therefore connect the mid tap from reset, through the oscillator activity check and its retries, and wait for it to settle before the check counts div2 edges.

Calibration sequence
--------------------

The control logic (``rtl/``, SystemVerilog) runs on ref_clk. The only other clock is div2, which drives a six-bit Gray counter. The counter is taken into ref_clk by two flip-flops, decoded and differenced every reference cycle, so every count below is a number of div2 edges. rst_n is asserted asynchronously and released through a two-stage synchroniser. The sequence starts when reset is released and again at every restart. The mid tap (sel = 00) stays connected onto vctrl and vc1 from reset until the pump is released, as the cold-start result requires.

.. list-table::
   :header-rows: 1

   * - step
     - reference cycles
     - pre_en, sel
     - en, cp_en
     - action
   * - reset release
     - 2
     - 1, 00
     - 0, 0
     - synchroniser
   * - start-up, each try
     - 32
     - 1, 00
     - en low for 4 cycles, then high; cp_en 0
     - The ring receives its kick while en is low. The bias and regulator settle for 20 cycles, then at least 8 div2 edges must arrive in 8 cycles. A failed try toggles en again, and the third failed try ends in osc_fail.
   * - band search
     - 108
     - 1, 00
     - 1, 0
     - Three steps of 4 settling and 32 counting cycles, starting at band 4. A band that counts fewer than 16·N edges is too slow, and its bit is kept.
   * - neighbour compare
     - 36
     - 1, 00
     - 1, 0
     - The neighbour of the last searched band on the target's side is counted for 4 + 32 cycles, and the band whose count is nearer 16·N is kept. The step is skipped when band 7 is still too slow.
   * - gain
     - 224
     - 1, 01 then 10
     - 1, 0
     - 16 settling and 96 counting cycles at V1 and again at V2. dcount is the count at V2 minus the count at V1.
   * - range check
     - 1
     - 1, 00
     - 1, 0
     - dcount floor and predicted lock point, in both modes.
   * - decode
     - 12
     - 1, 00
     - 1, 0
     - Calibrated mode only. Start, ten cycles of restoring division, result.
   * - mid tap
     - 16
     - 1, 00
     - 1, 0
     - vctrl and vc1 return to the mid tap with the new band and code in place.
   * - loop settling
     - 48
     - 0, 00
     - 1, 1
     - The pump is released and done is set.
   * - lock qualification
     - 144
     - 0, 00
     - 1, 1
     - lock is set after 144 cycles of cumulative count error within ±1.
   * - total
     - 623 (2.49 µs)
     -
     -
     -

The sequence check (``tb/sislok_ctrl_sequence_tb.sv``, Icarus, RTL through the cosimulation top with a behavioural ring and an ideal loop) sets lock 623 cycles after the release of rst_n in calibrated mode at N = 10, 12, 14 and 16, after 611 cycles in fallback mode, and after 655 cycles when the ring starts only on the second try. Three start-up tries add 64 cycles, which gives 687 cycles (2.75 µs). These counts assume a loop that settles within the 48 cycles after release. A loop that takes longer fails qualification, which then starts again, and the lock time with the real loop dynamics is a figure of the behavioural loop model.

The band search and neighbour compare leave the band whose count at the mid tap is nearest the target. The lock point is then predicted from the two gain counts as a fraction of VDD,

   x = 0.486 + 0.143 · (48·N − count at V1) / dcount,

and must lie between 0.461 and 0.689. The control window, 0.30 V to VDD − 0.20 V, spans 0.451 to 0.699 of VDD at 0.665 V, where it is narrowest, so these fractions hold from 0.665 to 0.735 V. The margin of 0.010 of VDD on each side covers the extrapolation from the taps to the lock point (8% Kvco curvature over at most 0.07 of VDD) and one count of quantisation. The comparison is made by multiplying through by dcount, so no division is needed. Fallback mode runs the same search, gain counts and range check, and only its code differs.

In calibrated mode the pump code is round(k·N/dcount). A 96-cycle count of div2 gives Kvco = dcount / (192 ns · 0.143 · VDD), and with Icp = 1 µA · code · VDD / 1 V and R = 5 kΩ the asymptotic crossover Icp·R·Kvco/(2π·N) is fc = code · dcount · (5 mV/V) / (2π · N · 192 ns · 0.143), so k = 2π · fc · 192 ns · 0.143 / (5 mV/V) = 345 for an asymptotic fc of 10 MHz. k is the parameter GAIN of ``sislok_ctrl`` and ``sislok_ctrl_cosim``, set against the crossover fitted by the model: with 345 the model's crossovers over its six runs on the first ring spanned 7.52 to 10.56 MHz, and 382 puts their ends equally far from 10 MHz, so GAIN is 382. With the second ring the same constant gives 8.46 to 11.86 MHz over the model bench's six runs. The quotient is clamped to 1 to 63, and a clamped code sets the clamp status bit. The loop is released with the clamped code.

After release the lock detector waits 48 cycles and then accumulates, every cycle, the div2 count less N/2. The lock flag is set when this error has stayed within ±1 for 144 consecutive cycles. A miss before lock restarts the comparison. Once lock is set, the comparison is never restarted, so any drift that accumulates to two counts, and every slipped cycle (N/2 counts), clears lock and sets lock_fail. Because a restart falls just after a count step, a loop that is off by r counts a cycle can pass for up to 2/r cycles. With 144 cycles a frequency error of 0.28% at N = 10 (0.18% at N = 16) or more never sets lock.

Every path from reset ends in lock or in a failure flag. The flags hold until reset or restart.

.. list-table::
   :header-rows: 1

   * - condition
     - reference cycles after reset release
     - flag
     - outputs afterwards
   * - fewer than 8 div2 edges in the activity check, three times
     - 98
     - osc_fail
     - en 1, pre_en 1, sel 00, cp_en 0, done 0
   * - dcount below 32 (Kvco under about 1.75 GHz/V at 0.665 V)
     - 403 (367 without the neighbour compare)
     - cal_fail
     - pre_en 1, sel 00, cp_en 0, done 0
   * - predicted lock point outside 0.461 to 0.689 of VDD, which includes every target outside all bands
     - 403 (367 without the neighbour compare)
     - search_fail
     - pre_en 1, sel 00, cp_en 0, done 0
   * - no lock within 256 cycles of release
     - 688 (676 in fallback mode)
     - lock_fail
     - pump stays released, done 1
   * - count error beyond ±1 after lock
     - at the slip
     - lock cleared, lock_fail
     - pump stays released, done 1

The sequence check covers each row of this table, the clamp (Kvco of 4 GHz/V at N = 16 and 0.665 V gives dcount 74 and code 63 with clamp set), fallback mode, a restart during the gain count, a start-up that succeeds on the second try, and loops held 0.3% and 1% off target, which end in lock_fail without ever setting lock. It is a check of the RTL with an ideal loop. The specification's logic bench, with its cases closed around the behavioural loop model, is in the section on the control logic around the model.

Open items
----------

Everything not yet met or not yet built is listed, with its reason, in ``signoff/pending``, which CI prints. Only SIGNOFF PASS from ``signoff run signoff/sislok.toml`` is signed off.
