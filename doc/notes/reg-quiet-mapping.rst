Quiet mapping of the regulator
==============================

The second regulator's translinear mapping stage gave 78.6 nV/√Hz referred to vctrl and a jitter term of 11.75 ps at ss, 125 °C and 4.0 GHz, and its floor is computed in the note on the noise of that stage. The third regulator replaces it with a mapping whose fast path is a voltage-to-current converter, a load and the error amplifier, and whose pivot, window bottom and temperature law come from filtered controls that only gates see.

The sizes of the bias chain, the pivot's current, the law amplifier and the decoupling were changed later against mismatch, and the law was fitted again (design note on the mismatch of the regulator's pivot and law). The figures below are those of the stage as first built, in commits 10a2a6f and cebfb65.

Structure
---------

The summing node fb is the error amplifier's inverting input, held at the filtered pivot vpf by the amplifier's loop, so it is the fast low-impedance copy of the pivot that the load returns to. A converter draws (vctrl − vb)/rmap from fb: its amplifier (Nmapin*, 1 mA) forces the source of a pmos follower, whose gate is node vsn, to vctrl, so vsn sits one source-gate voltage vb below vctrl and rmap (300 Ω) carries (vctrl − vb)/rmap through Nmapout. The load from vring to fb is rfbser in series with a long pmos in triode (Nfbload), so vring = vpf + (vctrl − vb)·R(T)/rmap, with R(T) the load's resistance.

Three slow loops set the law, and each drives only gates:

.. list-table::
   :header-rows: 1

   * - quantity
     - set by
     - filter
   * - pivot vpf, about 0.44 V
     - an nmos diode at 10 µA a fin (0.436 V at -40 °C and 0.447 V at 125 °C, tt)
     - 20 kΩ and 32 pF
   * - window bottom vb, about 0.25 V
     - a replica of the follower at an eighth of its size, whose source-gate voltage a pmos-input amplifier holds at a fraction of the pivot (rbot1 to rbot3); the amplifier sets both followers' bias gate shg
     - 100 kΩ and 20 pF on shg
   * - gain R(T)/rmap
     - a replica of the load at 24 of its 546 fins, with its share of rfbser, carrying 10 µA, against rlaw carrying the ptat current less a constant; a two-stage amplifier sets both triode gates
     - 20 pF on the replica's gate, then 100 kΩ and 10 pF

A 300 ns one-shot from en closes a pmos switch across each filter resistor, so the filtered nodes start with their sources after the supply ramp and release within the sequencer's preset cycles.

Design
------

The second regulator's vctrl-to-vring transfer was first taken as the target. Its slope at ss and 125 °C falls from 0.92 at the window bottom to 0.52 at the top, and a structure that is linear by design could not follow it: a fit of ten sizes left ±24 mV common to the three temperatures and 7 to 8 mV between them, against ±5 mV and ±0.8 mV. The rows were therefore used as the judge, as the plan allows. The ring and its buffers were run on an ideal supply from 0.40 to 0.68 V at the nine corner and temperature runs, and the ring bench's band, room and drift figures were computed for any transfer by putting the ring's curves behind it (scripts for this work, not kept). A transfer linear in vctrl about a pivot near (0.30 V, 0.46 V), with a gain of 0.47 to 0.52 at -40 °C rising to 0.88 to 0.95 at 125 °C, gives room of at least 18%, drift within ±0.3% and a slope under 0.01 %/°C at every corner. The sizes were then fitted to the rows, each candidate run with .dc of the reference and regulator at the nine runs, and the fitted stage was run in the ring, ramp, reg, reg_loop, startup and noise benches one corner at a time, then in the whole sign-off (runs named below).

The transfer that the rows accepted differs from the second regulator's by -22.7 to +16.2 mV common to the three temperatures and by -7.5 to +8.2 mV between them (.dc at the nine runs with a 2.6 kΩ load). The regulator draws 3.76 mA at tt and 25 °C with that load, against 1.83 mA, so it spends 1.35 mW more, inside the 2.5 mW allowed.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - attempt
     - what was built
     - noise and jitter (ss, 125 °C)
     - transfer and current
   * - 1
     - Converter, pmos follower on a fixed 300 µA, triode load whose gate a replica loop set directly (1 pF), law from the ptat current over the reference's constant.
     - 33.1 nV/√Hz at 10 MHz referred to vctrl (.noise at block level, gain 0.48). 86% of the power came from the ptat cell and the replica loop through the triode's gate, because the loop turns the ptat current's own relative noise into the load's relative resistance. Without them 8.9 nV/√Hz.
     - The follower's source-gate voltage was 0.33 V at -40 °C, so the converter carried no current below vctrl 0.33 V to 0.37 V and the transfer was flat there. 3.0 mA at ss and 125 °C.
   * - 2
     - As 1, with the loop's output on 20 pF and then 100 kΩ and 10 pF to the triode's gate, the law amplifier at 2.5 µA, and 100 pF on the follower's bias.
     - 6.19 nV/√Hz at 10 MHz and 6.08 at 30 MHz at block level (gain 0.56), the load and rmap the largest terms.
     - Fitted to the second regulator's transfer: ±24 mV common, 7 to 8 mV between temperatures, and the window bottom still clipped. Not kept.
   * - 3
     - The window-bottom replica loop, the law's replica returned to the pivot, a second stage on the law amplifier, rfbser in series with the triode, sizes fitted to the ring's rows.
     - Noise bench with a 16 pF pivot filter: jitter 2.76 ps, regulator 1.008 ps, reference 0.572 ps. With the kept sizes (a 32 pF pivot filter, the pump's master slowed and the decoupling below): jitter 2.53 ps, regulator 0.931 ps (amplifier 0.530, feedback 0.468, mapping 0.571, biases 0.203), reference 0.312 ps, 11.1 nV/√Hz largest referred density from 1 to 125 MHz, figure of merit -227.3 dB at 2.90 mW (noise bench at ss in the CI run of commit d2f0fd8, model estimate from schematic sensitivities).
     - Every row of the specification met in the CI run of commit d2f0fd8, with the project's rows on the ring and regulator: least room 11.44% (ff, 125 °C), drift 5.31% at ff, least gain ratio 0.805, slope at most 0.0432 %/°C, regulator_top 0.599 V, regulator margin at least 48.46° and crossover at least 214.4 MHz, start-up at most 46.6 ns. The mismatch spread rows are not met. The regulator draws 3.76 mA at tt and 25 °C with a 2.6 kΩ load in place of the ring, against 1.83 mA. Kept.

Failures on the way
-------------------

The law amplifier first drove the triode's gate from its own output. Its tail sat about 0.25 V above vss, so the gate could not go lower, the replica never reached its resistance, and vring rose to the pass device's limit at every corner. A second stage (a pmos on the first stage's output with a 10 µA pull-down) lets the gate reach vss.

With that second stage the ring bench found no operating point at ff and -40 °C (gmin and source stepping failed, the transient operating point stopped at the reference's ibias_cp). Runs on copies of the deck with one change each showed that holding the triode's gate with an ideal source, or holding the converter's amplifier output, let it converge, and so did a 1 MΩ path from the gate to vss, which draws under 0.1 µA there. rgtdc is that resistor.

The amplifier at 1 mA and the converter's current on vring doubled the regulator loop's crossover. The reg_loop bench gave 1.09 GHz and a phase margin of 36.5° at ss and 125 °C against 45°. The decoupling gate went from 100 to 250 devices of 1400 fins (58 pF at ss and 125 °C), which gave 335 MHz and 57.7° there and 553 MHz and 52.7° at ff and -40 °C, but a fresh clone's CI run of commit 10a2a6f then found 41.88° at ss and -40 °C, at the window top, where the loop crosses over at 977 MHz, and the loop bench's settling deck at tt found no operating point (a singular matrix at the decoupling's internal drain node). With 350 devices the reg_loop bench gave 49.8° at ss and -40 °C and 204.7 MHz at ff and 125 °C against 200 MHz, so the decoupling holds 462,000 fins, about 77 pF at ss and 125 °C. As 330 devices of 1400 fins, in one instance or two, the settling deck found no operating point at ff or at tt, and as 100 devices of 4620 fins it converges at tt, ss and ff (the settling decks of those runs with only this change, first 0.2 ns). The reg_loop bench then gives 48.46° at ss and -40 °C and 214.4 MHz at ff and 125 °C.

The pivot filter at 16 pF left the reference's term at 0.572 ps against 0.5. At 100 pF the reference reaches vring through the regulator with under 1.9 nV/√Hz at 1 MHz and under 0.9 nV/√Hz from 3 to 30 MHz referred to vctrl (.noise at block level), and the term was 0.504 ps, most of it through the pump. The pump's reference noise peaked at 6.0 pA/√Hz near 10 MHz, where its regulated master's loop rings, against 1.1 pA/√Hz at 1 MHz. With 10 pF instead of 1 pF on the master's gate it is 2.4 pA/√Hz at 10 MHz and 0.6 pA/√Hz at 30 MHz (.noise of the noise bench's block deck), and the term is 0.250 ps (noise bench at ss), with the pump's current per code unchanged at ss (pump bench at -40 and 125 °C).

With 100 pF on the pivot the startup bench took 113.7 ns at ss and -40 °C against the 120 ns row (113.95 ns in the CI run of commit 10a2a6f), because the pivot's 500 µA charges the filter capacitor while the bypass holds it to the diode, and 0.44 V on 120 pF takes over 100 ns. With the pump's master slowed the reference's term no longer needs that much filtering, and 32 pF (a corner of 173 kHz at ss) gives 46.6 ns there and a reference term of 0.312 ps (startup and noise benches at ss, schematic and model estimate).

Limits of the kept stage
------------------------

The law loop holds its replica only between about 0 and 100 °C. At -40 °C the triode's gate rests within 17 mV of vss (0.000 V at ff, 0.004 V at tt, 0.017 V at ss), and at 125 °C the second stage's output stops near 0.15 V with the replica 6 to 11 mV short of rlaw's drop. At both ends the gain is therefore the triode's own at those gate voltages, and the rows above were met with that. A wider replica with a stronger second stage would keep the loop in range at both ends, but it changes the transfer and needs the rows fitted and run again. This was listed in ``signoff/pending`` as ``reg-law-range``. The law amplifier was later rebuilt with long stages against its offset, and it then holds the replica within 0.6 mV of rlaw's drop at the nine runs (design note on the mismatch of the regulator's pivot and law).

Mismatch
--------

The phases bench at ff gives a spread of -4.908 to +6.328% over its 30 seeds at the fixed 4.0 GHz vctrl, against about -3.8 to +4.5% with the second regulator. A threshold offset of one sigma on one device at a time, at ff and -40 °C with vctrl at 0.40 V (.op of the reference and regulator, schematic), moves vring by 4.56 mV for Nturn, 3.11 mV for Nbias and 1.89 mV for Npref, and by under 0.9 mV for every other device of the regulator (6.13 mV in root sum of squares). Those three set the pivot's 500 µA, and the pivot diode at 10 µA a fin moves by about 0.1 V for each doubling of its current. Four times the fins on the three and on every mirror of them moved the figures only to 4.06, 3.76 and 1.68 mV, because the mirrors went from moderate into weak inversion, where each millivolt of offset moves more of the current. At tt and 25 °C and at ss and 125 °C, where the law loop is in range, the law amplifier's loads gave more than the pivot's chain. Both were later made long, and the design note on the mismatch of the regulator's pivot and law records the steps and the spread that the phases bench then gives.
