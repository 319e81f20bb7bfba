Disabled pump's pull on a preset tap
====================================

During calibration the pump is disabled and the preset holds vctrl at a tap through at most 400 Ω, while the detector keeps comparing the reference with a divider output that is off target. The disabled pump ties upnode to VDD and dnnode to ground, so that its operating point exists at -40 °C (see the note on operating points of the detector and pump at -40 °C). Whenever a detector output is high, its output switch closes onto the tied node and pulls vctrl.

Measurement
-----------

The pump_pull bench (``bench/pump_pull.sp``) drives two detectors with a reference edge train at 250 MHz and a second train that lags, or leads, it by 3.5 ns of each 4 ns cycle, so up or dn is high 89% of the time. Each detector drives a disabled pump at code 43 whose output holds the real filter at the mid tap (0.571·VDD) through 400 Ω, the preset's largest allowed source impedance. The figure pull_uv is the larger of the two mean currents out of the pumps over the last of two cycles, times 400 Ω. The deck carries the pfd bench's 1 GΩ shunt on every node, because several detectors in one deck found no operating point at -40 °C there. Through the pump's output it adds about 1 nA, 0.4 µV on the tap.

The limit of 100 µV is 5% of the preset's tap tolerance, which is 2% of VDD·(0.629 - 0.486), 1.9 mV at ss.

Fix
---

Each output tie is now driven by a gate of its own. The upnode tie turns on only while the pump is disabled and up is low (a NAND of enb and upb), and the dnnode tie only while the pump is disabled and dn is low (a NOR of en and dn). Whenever an output switch conducts, its node is held by vctrl alone, and in every static state each node has a defined level, so the operating points at -40 °C still converge. In each gate the series device on en or enb is placed so that, while the pump is enabled, the node inside the gate has no path to follow the detector's outputs.

Results
-------

``signoff sim signoff/sislok.toml pump_pull --corner C --at temp=-40,125`` (schematic):

.. list-table::
   :header-rows: 1

   * - run
     - pull_up_uv, rail ties
     - pull_dn_uv, rail ties
     - pull_up_uv, gated ties
     - pull_dn_uv, gated ties
   * - tt, -40 °C
     -
     -
     - -31.6
     - -33.7
   * - tt, 125 °C
     -
     -
     - -28.4
     - -22.2
   * - ss, -40 °C
     - +1660
     - -3162
     - -27.9
     - -28.6
   * - ss, 125 °C
     - +1110
     - -2510
     - -27.4
     - -19.1
   * - ff, -40 °C
     -
     -
     - -36.6
     - -40.4
   * - ff, 125 °C
     -
     -
     - -31.5
     - -25.9

The rail ties were run at ss alone, in a first version of the deck that averaged over two cycles. They moved the tap by up to 3.2 mV, more than the preset's whole tolerance. With the gated ties the tap moves by 19 to 40 µV, in both copies downward. What is left is charge sharing. Each time a switch closes, its node meets vctrl from the rail it was tied to, and in the up copy dn still closes for the reset pulse of each cycle.
