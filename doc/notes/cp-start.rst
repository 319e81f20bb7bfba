Pump off after cp_en rises
==========================

The sequencer holds cp_en low through start-up, the band search and both gain counts while the reference runs, and raises it at the release, when the preset lets go of the filter. The pump must give its current from that edge.

Cause
-----

While cp_en was low, a pull-up held the master's gate (pmaster) at VDD, so the master was off and the reference's mirror pulled ibias to ground, and a pull-down held nbias at ground. When cp_en rose, both inputs of the master amplifier (ibias and nbias) were at ground and its input pair carried no current. The only path left to start the master was rmaster (10 MΩ) into cpmaster (10 pF), a time constant of about 100 µs. The replica loop that sets pbias starts from VDD with 1.4 µA of tail current into 2 pF, so it alone would take about half a microsecond.

No bench had raised cp_en after the reference had run with the pump disabled. The pump, loop and model benches all find the pump enabled in their operating point, where the 10 MΩ resistor lets the solver reach the biased state.

Bench
-----

``bench/pump_start.sp`` (signoff bench ``pump_start``) connects the reference and the pump as in the top, holds cp_en low for 1 µs from an operating point with en high, and raises cp_en through 1 kΩ with a 50 ps edge. One copy holds its up switch on and the other its dn switch, at code 43 into vctrl held at the centre tap. The rows pump_start_up and pump_start_down read the current 48 reference cycles (192 ns) after the edge against 43·0.7 µA·VDD/0.7 V/res_scale, within 3% as the pump's current per code. The deck needs the pump bench's step control, and at -40 °C its disabled operating point needs the pfd bench's 1 GΩ shunt, which adds about 12 nA through the two outputs.

On commit c0ecaf3 (schematic) the current 48 cycles after the edge was under 0.07% of nominal at tt, ss and ff, -40 and 125 °C.

Fix
---

cp_en now opens the source and sink selects and leaves every bias running. Each select's gate takes its code bit through a pass gate while enabled and is pulled to its off level while disabled. nbias, pbias and the replica loop are biased whenever the reference runs. The master is a diode on the reference's current while disabled (Nmasterdiode), so its gate waits near its operating level, and the amplifier's tail is held at that level (Nmastertailhold), where neither input conducts. The ties on upnode and dnnode are unchanged.

.. list-table::
   :header-rows: 1

   * - attempt
     - result
   * - nand gates on the selects, master a diode while disabled, amplifier tail held at ground
     - Ninnbias, with nbias now biased, drew current from the diode's gate into the grounded tail, which held the gate 43 mV low (0.250 against 0.293 V at ss and 125 °C). The current 24 cycles after the edge was 1.151 of nominal there, and 0.9957 at 48 cycles against 0.9825 settled.
   * - tail held at the diode's level
     - settled within 24 cycles at all six runs, but the pump bench's static sweep and its disabled operating point failed at tt and ss, -40 °C. A nand's inner node floats between two off devices while the pump is disabled.
   * - pass gates on the selects
     - every run converges, and every pump row is met

Figures
-------

From ``signoff sim signoff/sislok.toml pump pump_pull pump_start --corner tt,ss,ff --at temp=-40,125`` on commit 8d1717f (schematic), against the same benches on commit c0ecaf3.

.. list-table::
   :header-rows: 1

   * - figure
     - c0ecaf3
     - 8d1717f
   * - current 48 cycles after cp_en over nominal, up and dn
     - under 0.0007
     - 0.978 to 1.004
   * - current per code at code 43, up and dn
     - 0.9775 to 1.0030
     - 0.9775 to 1.0035
   * - locked-like offset (ps)
     - -3.63 to +5.50
     - -4.02 to +4.68
   * - disabled pump's pull on a held tap, 125 °C (µV)
     - 18.9 to 22.6
     - 49.5 to 69.2
   * - disabled pump's pull on a held tap, -40 °C (µV)
     - 15.8 to 31.0
     - 0.2 to 4.0

At every run the current 48 cycles after the edge is within 0.2% of its value at 24 cycles and 250 ns after it. The pull at 125 °C rose because the sources are now biased while disabled and leak through the open selects whenever an output switch closes. It stays under the project's 100 µV. The locked-like offset moved by -0.4 to -0.8 ps. The noise bench at ss gives the pump's jitter term as 0.595 ps and the reference's as 0.273 ps, against 0.60 and 0.269 ps in the CI run of commit 2c0d169.

The mismatch benches draw one offset per device in netlist order, so the added devices give every seed different offsets. With each device's offset of commit c0ecaf3 kept by name and the new devices given offsets of their own (a scratch driver around ``bench.pump_mismatch``, not committed), the pump_mismatch figures at ss and ff are equal to those of c0ecaf3 within 0.1%, so the change does not alter the pump's matching. With the new draws the sigma of the code-43 current mismatch at ff is 3.75% against 2.46%.

While disabled the pump now keeps its master, sink diode, replica and amplifier tails running. In the pump_start deck at tt and 25 °C the supply current 0.5 µs into the disabled state, two references and two pumps, is 134.9 µA against 85.0 µA on commit c0ecaf3, so each pump draws 25 µA (17 µW) more through calibration.

The whole loop on transistors, released from the centre tap with the pump enabled at that edge (``make loop-release`` at tt on commit 4a26d79, schematic), locked: from 361 ns after the release the detector phase error stays under 30 ps.
