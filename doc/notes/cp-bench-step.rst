Pump bench step and static cases
================================

The pump bench cost 90 s of CPU at tt and 25 °C. Its locked-like transient took 87 s with a 1 ps step ceiling, and its thirteen operating points took 14 s, each one through dynamic gmin stepping of about 500 iterations.

Coarse fixed step
-----------------

With a 4 ps ceiling the offset of the locked-like run changed sign, from -4.22 ps to +2.76 ps, and the peak-to-peak ripple fell from 0.79 to 0.64 mV. The circuit solution was not the cause. The charge that the filter holds, read from its two capacitor voltages, gave 4.19 ps of offset at 1 ps and 3.98 ps at 4 ps. The integral of the sampled pump current missed the narrow pulses, and the step never followed the truncation error, because the default charge tolerance of 1e-14 C is above every charge in the pump.

The transient now follows the truncation error of every charge down to 1e-18 C (``chgtol=1e-18``, ``trtol=1``) under a 20 ps ceiling. Steps are fine on the pump pulses and coarse in the quiet part of each cycle. A copy of the pump bench holding only the locked-like run, run with ngspice at tt and 25 °C (schematic), gave these figures.

.. list-table::
   :header-rows: 1

   * - step control
     - offset_ps
     - ripple_pp_mv
     - ripple_mv
     - time points
   * - 1 ps fixed (before)
     - -4.22
     - 0.792
     - 0.0739
     - 12544
   * - 4 ps fixed
     - 2.76
     - 0.642
     - 0.0703
     - 3171
   * - truncation error, 5 ps ceiling
     - -4.19
     - 0.803
     - 0.0738
     - 4505
   * - truncation error, 20 ps ceiling
     - -4.18
     - 0.803
     - 0.0738
     - 2751

The peak-to-peak ripple is 1.4% higher than on the 1 ps grid, which missed part of the spike that each pulse leaves on vctrl.

At ff and -40 °C the 1 ps grid was itself off. Against a 0.5 ps grid, the same copy with 1 ps read a charge 19% larger and a peak-to-peak ripple 4% smaller, while the truncation-error steps under a 20 ps ceiling matched the charge within 0.01%, the ripple at 250 MHz within 0.03% and the peak-to-peak ripple within 1.9%. The pump bench at ff and -40 °C accordingly reads offset_ps -2.05 where it read -2.44 before.

Operating points
----------------

The static cases are now one dc sweep of a case number, and every input of the static pump is a piecewise-linear function of it, so each point starts from the one before it. With whole-case steps the sweep still fell back to gmin stepping at each code change. With every input moving linearly between cases and a step of 0.1 case it does so at its first point and at most once more, and the sweep takes about 1600 iterations against 6900.

In ``signoff sim`` at tt and 25 °C (schematic) the currents agree with the separate operating points within 0.06% (i_up_ua_vhi 29.170 against 29.153 µA at tt and 25 °C), which is the solver's relative tolerance of 1e-3. The leakage figures of about 50 pA moved by up to 0.4 pA, below its absolute current tolerance of 1 pA.

Code 60
-------

The old deck printed its code 60 figures at code 62, because code1 stayed high from the code 18 case. The sweep sets code 60, and i_up_ua_code60 reads 40.66 µA at tt and 25 °C against 41.97 µA before.

Cost
----

With both changes ``signoff sim`` runs the pump bench in 28 to 35 s of CPU at tt, ss and ff, against 86 to 100 s for the old deck in runs beside it on the same loaded machine.

Current per code
----------------

The bench also prints lsb_ratio_up, lsb_ratio_dn and their mean lsb_ratio, the up and down current per code at code 43 and the centre tap divided by 0.7 µA · (VDD / 0.7 V) / res_scale. That product is what the constant-bandwidth scheme holds, so lsb_ratio is the pump's share of the loop budget's ±3% for mirrors and reference.

``signoff sim signoff/sislok.toml pump --corner C --at temp=-40,125`` gave these figures at each corner (schematic). The reference's error, from the ref bench at the same points, is the reference's share. It is measured into the ref bench's own diode, which is smaller and shorter than the pump's master.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature
     - lsb_ratio_up
     - lsb_ratio_dn
     - lsb_ratio
     - ref bench i_cp_err_pct
   * - tt
     - -40 °C
     - 0.959
     - 0.961
     - 0.960
     - +0.25%
   * - tt
     - 25 °C
     - 0.978
     - 0.982
     - 0.980
     - +2.20%
   * - tt
     - 125 °C
     - 1.027
     - 1.039
     - 1.033
     - +7.29%
   * - ss
     - -40 °C
     - 0.815
     - 0.816
     - 0.816
     - -2.03%
   * - ss
     - 125 °C
     - 0.969
     - 0.983
     - 0.976
     - +4.90%
   * - ff
     - -40 °C
     - 0.996
     - 0.998
     - 0.997
     - +1.85%
   * - ff
     - 125 °C
     - 1.070
     - 1.081
     - 1.075
     - +9.43%

The pump's gain stays within ±3% of its design only at tt and 25 °C, ss and 125 °C and ff and -40 °C. At ss and -40 °C it is 18% low, with the reference 2% low, so most of that loss lies in the pump's own mirrors. With the pump's master (10 fins, 200 nm) in place of the ref bench's diode (8 fins, 40 nm), the reference alone reads -4.1% at ss and -40 °C, 0.0% at tt and 25 °C, +4.6% at tt and 125 °C and +6.9% at ff and 125 °C. These runs used ngspice directly on the ref deck with the load changed, and that bench still loads the reference with its own diode.
