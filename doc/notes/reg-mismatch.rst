Mismatch of the regulator's pivot and law
=========================================

Failure
-------

The rows mismatch_spread_low and mismatch_spread_high ask that f at the fixed 4.0 GHz vctrl stay within ±3% over the phases bench's 30 threshold-offset seeds at every corner. With the third regulator as first built the CI run of commit d2f0fd8 gave -3.602 to +4.913% at tt, -2.501 to +4.315% at ss and -4.907 to +6.321% at ff (schematic).

Cause
-----

The phases bench was run at ff and -40 °C with the offsets of each seed kept on the devices of one cell and taken off all others (a scratch driver around the bench's own code, not part of the project): the ring alone gave -0.692 to +0.620%, the buffers -0.074 to +0.086%, the reference -1.599 to +4.467% and the regulator -4.660 to +7.314%, against -4.907 to +6.321% with every cell. The spread is the regulator's and the reference's, and it reaches f through vring.

One sigma of threshold offset on one device at a time (.op of the reference and regulator with 2.6 kΩ in place of the ring, vctrl at 0.40 V) gave a root sum of squares of 5.98 mV of vring at tt and 25 °C, 6.16 mV at ss and 125 °C and 6.90 mV at ff and -40 °C. Two groups of devices gave nearly all of it:

- The chain that sets the pivot's current. At ff and -40 °C Nturn gave 4.56 mV, Nbias 3.11 mV and Npref 1.89 mV (4 and 8 fins at 40 and 80 nm), and the reference's Namp, Npdiode, Nturn and Nmaster 1.79, 1.60, 1.28 and 1.19 mV. The pivot is a diode at about 10 µA a fin, whose voltage moves by about 0.1 V for each doubling of its current.
- The law amplifier. At tt and 25 °C its loads Nlawldb and Nlawlda gave 3.46 and 3.40 mV (8 fins at 40 nm in weak inversion, so their offset refers to the input nearly one to one), Nlawsrc 1.56 mV and the ptat mirror Nptatm 1.46 mV; at ss and 125 °C the same devices gave 3.15, 2.94, 1.25 and 1.02 mV. rlaw's drop was about 43 mV, so a millivolt at the law amplifier's input moved the replica's resistance by about 2%. At ff and -40 °C the law loop rested at its rail, so these offsets did not show there. The same amplifier's low gain left the replica up to 7.7 mV short of rlaw's drop at 125 °C (listed in ``signoff/pending`` as reg-law-range until this change).

Steps
-----

Each step was judged by the same one-device-at-a-time scan, first at ff and -40 °C and then at all three corner temperatures:

1. The regulator's pivot chain long (Nbias, Nturn and Npref at 16 fins and 320 nm, Npivsrc, Nshtail and Nlawsrc at the same length): the regulator's share at ff and -40 °C fell from 6.13 to 2.02 mV, the reference's stayed at 3.17 mV. The 40 nm tails then drew about 0.5 mA more from the longer diode's gate, so they got a diode of their own (Ntaild at the old Nbias's size), fed from the pmos reference by Ntailsrc.
2. The reference's chain long. Npdiode and Namp at 640 nm brought its share to 1.91 mV; the master, its copies and the replica at 640 nm brought it to 1.15 mV, but the master's gate rose to 0.40 V and the buffer to the pass gate ran out of room at ss and -40 °C (the amplifier's output 56 mV below its diode side, against 8 mV before). At 320 nm the master's gate is near 0.35 V at tt, the output is 12 mV below its diode side at ss and -40 °C, the voltage across rref is within 0.3 mV of its set point at the nine runs, and the reference's share is at most 0.56 mV.
3. The law amplifier long and larger (inputs 128 fins at 200 nm, loads 32 fins at 160 nm, the second stage at the loads' length, its tail 4 fins), and the constant Nlawsub on the long bias: the law loop then holds its replica within 0.6 mV of rlaw's drop at all nine runs, and with the ptat mirror and the shifter's loads long the scan gave 2.07, 2.07 and 1.77 mV at tt, ss and ff. With the law amplifier alone changed, the law now in range at both temperature ends raised the transfer by up to 54 mV at 125 °C, and that transfer composed with the ring's tuning curves on an ideal supply gave drifts of 9.3 to 13.5% against ±6% (model estimate).
4. A new fit of the transfer. The long mirrors hold their ratio over temperature, so the pivot's current no longer rose by about 7% from -40 to 125 °C as it did with the short ones (from -40 to 125 °C at tt the reference's output was 10.2 to 10.8 µA, and is 9.47 to 9.55 µA). A ptat share of the pivot's current (Npivptat) gives a rise on purpose, and Npivsrc, Npivptat, Nlawptat, rlaw, rlawser and rbot1 were fitted by composing block-level transfers at the nine runs with the ring's tuning curves on an ideal supply, for the least margin of the ring rows. The fit gave a least room of 11.84% (ss), drift within 4.15%, slope at most 0.0413 %/°C, gain ratios 0.757 to 0.797 and Kvco/f 1.62 to 2.68 per volt, against 11.62%, 5.13%, 0.0421 %/°C, 0.797 to 0.836 and 1.46 to 2.43 with the regulator as first built (model estimates from the same tables).

Kept
----

The kept regulator and reference are those of step 4. The scan gives 1.83 mV at tt and 25 °C, 1.80 mV at ss and 125 °C and 1.94 mV at ff and -40 °C; the largest single term is the pivot diode Npivot itself (0.66 to 0.71 mV).

On the benches, each run at one corner on these sources (schematic):

- phases: -1.319 to +1.189% at tt, -1.010 to +0.819% at ss and -1.618 to +1.927% at ff.
- ring: band_room 12.38% at tt, 11.74% at ss and 12.31% at ff (least over -40, 25 and 125 °C).
- ramp: drift 2.69, 2.39 and 4.27%, slope 0.0371, 0.0427 and 0.0381 %/°C, gain ratios 0.770 to 0.809, Kvco/f 1.625 to 2.660 per volt (tt, ss, ff).
- noise at ss: jitter 2.548 ps, the regulator's own term 0.929 ps and the reference's 0.268 ps.
- startup at most 59.3 ns (ss, -40 °C); regulator_top 0.596 V; pump_current_up and _down at least 0.9775 and 0.9785 (ss, -40 °C), where Ncp no longer gives the 2.2% more than the master that its shorter length gave at the pump's drain voltage.

The regulator loop's margin at ss and -40 °C fell from 48.46° to 43.84° with the decoupling at 100 devices, where the loop's gain at the window top rose from 318 to 367 and its crossover from 801 to 872 MHz (reg_loop bench at ss). With 10% more decoupling (85 pF at ss and 125 °C) the reg_loop bench gives at least 46.11° (ss, -40 °C) and a crossover of at least 220.8 MHz (ff, 125 °C). As 110 or 112 devices of 4620 fins the loop bench's settling deck found no operating point at tt or at ss (the first 0.2 ns of the deck with only this change), and as 100 devices of 5082 fins it converges at tt, ss and ff, so that is the kept decoupling. The cause of the higher loop gain was not found; the amplifier's tail current at that point is 4% lower than before and its input's common mode 13 mV lower, with the lower pivot of the fit.

In the CI run of commit 90e79c4 the spread is -1.299 to +1.171% at tt, -1.004 to +0.816% at ss and -1.628 to +1.922% at ff, the regulator's margin and crossover are 46.11° and 220.8 MHz, and every row of the specification and of the project is met. The other figures of that run are in the datasheet and the README.
