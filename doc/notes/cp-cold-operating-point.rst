Operating points of the detector and pump at -40 °C
===================================================

The pfd and pump benches found no operating point at ss and -40 °C, and the pump bench found none with en low at ff and -40 °C. The solver reported a singular matrix at the internal nodes of the pump's half-size dummies, then gmin stepping, source stepping and the transient operating point failed, every node turned to nan, and the benches printed no currents. The pump bench at tt and -40 °C failed in some of its operating points as well. A failed ``op`` left the previous currents in place, so that run printed stale figures such as a mismatch of -79.7% at code 18.

Causes
------

Three causes were found, each by removing parts of the failing deck at ss and -40 °C.

.. list-table::
   :header-rows: 1

   * - cause
     - run that shows it
   * - dummies with drain and source on one node
     - The pump bench's operating point with dn on at tt and -40 °C fails with the dummies in place, and converges with them removed or with each dummy's source on its own node one ohm from vctrl.
   * - nodes of the disabled pump held only by off devices
     - The pump alone with en low fails at ss and at ff, -40 °C, and converges once upnode, dnnode and the replica branch are tied to a rail.
   * - three detectors in one deck
     - The pfd bench fails with its three pumps removed, and three detectors alone with their inputs low fail too, while one detector converges.

The kit model gives each device internal drain and source nodes. Why they become singular when drain and source share a net was not traced further, and the runs above show that separate nets remove the failure. With en low, the sources and sinks are cut off, and upnode, dnnode and the replica branch reach the rails only through off devices, whose conductance at -40 °C is too small for the solver.

The ring's capacitor devices also have drain and source on one net, and the reg and reg_cold benches find no operating point at ss and -40 °C, with the solver pointing at those devices. They are outside this change.

Fixes
-----

Each dummy now reaches vctrl through its own strap of one ohm, so its drain and source are separate nodes. The dummy keeps its size, gate and place. The changed pump in the changed bench at tt and 125 °C gives an offset of -0.38 ps and a ripple of 0.748 mV peak to peak, against -0.41 ps and 0.748 mV before.

Four 1-fin switches, off while en is high, tie upnode to VDD, dnnode to ground and both ends of the replica's switches to ground while the pump is disabled. upnode and dnnode sit at those rails between pulses anyway.

The first version of these ties used minimum length. The loop bench trims vctrl with no reference edges, so the detector holds dn high, and with the pump disabled the tie on dnnode pulled vctrl through the conducting dn switch from 0.395 V to 0.249 V in 6 ns (loop bench at tt, preset missed 4.0 GHz after three trims). Four other forms were run:

.. list-table::
   :header-rows: 1

   * - output ties
     - result
   * - none, output nodes left floating
     - the pump bench finds no operating point with en low at -40 °C at tt, ss and ff
   * - transmission gates from upnode and dnnode to vctrl
     - no operating point with en low at ss and -40 °C
   * - rail ties in series with a switch that opens while the node's own switch conducts
     - no operating point with dn on at ss and -40 °C, because the node between the two devices is then held only by off devices
   * - rail ties ten times the minimum length
     - every operating point of the pump bench at tt, ss and ff, at -40 and 125 °C, but the loop bench's trims at tt still needed vctrl = 0.456 V where the ring bench gave 0.384 V, and its ten transistor cycles lost the right sign

The pump keeps the long rail ties. The loop bench now trims vctrl with the pump enabled at code 0, so its ties stay open and no current source is selected. During calibration the detector also switches while the pump is disabled and the preset drives vctrl through about 400 ohm, so the ties pull a preset tap. That error is not measured yet and stays open.

Neither circuit change helps the detectors. A detector's latches have several DC solutions, and at -40 °C the solver does not reach one within its iteration limit when three detectors share the deck. The pfd bench therefore uses the loop bench's aid, a 1 GΩ shunt on every node (``.options rshunt=1e9``). In that bench vctrl is held by a source and no current is measured. At tt the bench gives widths and delays within 0.4 ps of those it gave without the shunt and with a 1 ps step.

The pump bench needs no shunt, because it prints leakage. Its locked-like stage had a filter with no DC path, so every ``op`` of the static stage also had to solve a floating vctrl. A bench resistor now holds that filter at 0.39 V for the operating points and is raised to 1e15 Ω before the transient, which starts from ``.ic`` as before. The offset is now the charge through a sensing source at the pump's output over two cycles, divided by the code-43 current, which needs a 12.5 ns transient in place of 40 ns.

Results
-------

Every operating point of the pfd and pump benches now converges at tt, ss and ff and at both temperature ends, and each bench prints all its figures there. The preset, ref, buf and div benches print all theirs at the same points.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature
     - up / dn at the mid tap (µA)
     - leakage onto vctrl, switches off (nA)
     - leakage onto vctrl, en low (nA)
     - offset (ps)
     - ripple, peak to peak (mV)
     - reset pulse, pfd bench (ps)
   * - tt
     - -40 °C
     - 28.87 / 28.92
     - 0.016
     - 0.016
     - -5.03
     - 0.86
     - 48.5
   * - tt
     - 125 °C
     - 30.91 / 31.28
     - 22.9
     - 21.3
     - -0.38
     - 0.75
     - 58.6
   * - ss
     - -40 °C
     - 19.43 / 19.45
     - 0.0086
     - 0.0085
     - -9.27
     - 0.63
     - 60.4
   * - ss
     - 125 °C
     - 23.09 / 23.43
     - 20.4
     - 19.0
     - -4.98
     - 0.66
     - 72.8
   * - ff
     - -40 °C
     - 39.34 / 39.41
     - 0.029
     - 0.029
     - -2.44
     - 1.15
     - 40.4
   * - ff
     - 125 °C
     - 42.26 / 42.69
     - 26.1
     - 24.5
     - +2.53
     - 1.07
     - 48.8

The currents are at code 43 and the mid tap (0.571 of VDD), the leakage at 0.39 V. The pump leaks over 700 times more at 125 °C than at -40 °C, so the model must take its leakage at each temperature end.

The runs were ``signoff sim signoff/sislok.toml pfd pump --corner tt,ss,ff --at temp=-40,125`` and the same for preset, ref, buf and div, on the schematic.
