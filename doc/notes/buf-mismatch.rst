Phase buffer mismatch
=====================

Failure
-------

The phase_spacing row asks for an untrimmed spacing error within 2.5 ps at 4.0 GHz, worst over the phases bench's 30 threshold-offset seeds. The bench wrote each seed's offsets into the cell netlist, where the eight phase buffers, the divider's buffer and the three dummies share one ``sislok_buf`` subcircuit, so every buffer carried the same offsets and their delays stayed equal. With a copy of the buffer for each instance, each copy with a draw of its own, the bench on the circuits of commit c0ecaf3 gave 3.327 ps at tt, 3.330 ps at ss and 3.424 ps at ff (seed 18 at each), against 0.868, 0.786 and 1.037 ps with the shared cell (schematic). The duty error was 1.465, 1.267 and 1.748%, inside its 3%.

Cause
-----

The buffer's input inverters were one-fin pmos and two-fin nmos devices at 20 nm, whose offset sigma is 10 and 7.1 mV. A scan gave one sigma of offset to one device of one buffer at a time, with the ring, regulator, reference and the other buffers free of offsets, and read the shift of that buffer's rising edge against clk0 over the last two cycles of a seed's run at the bench's 4.0 GHz lock point. Seven devices went into the seven buffers buf1 to buf7 of one run. At tt and 25 °C the root sum of squares was 0.613 ps a sigma, 0.653 ps at ss and 125 °C and 0.624 ps at ff and -40 °C. The largest terms at tt were:

=======  ===================  =========  ==========
Device   Size                 Sigma      Edge shift
=======  ===================  =========  ==========
Nin1     2 fins, 20 nm        7.07 mV    -0.391 ps
Nip2     1 fin, 20 nm         10.0 mV    -0.330 ps
Nln2     1 fin, 20 nm         10.0 mV    +0.230 ps
Nd1n     2 fins, 20 nm        7.07 mV    -0.177 ps
Nlp1     1 fin, 20 nm         10.0 mV    +0.125 ps
=======  ===================  =========  ==========

The rising clock edge follows xb, which rises as inb falls through Nip2 and as xa falls through Nin1 and turns on the latch's Nlp2. The latch fights each flip, so its devices share the timing. The scan is a scratch driver around the bench's own deck and measurement code, not part of the project.

Each input fin adds load to the ring node. At the bench's lock vctrl at tt, with the ring unchanged, each fin added to both input nmos of the buffers lowered f by about 1.0% and each fin added to both input pmos by about 1.4%.

Attempts
--------

Each attempt was scanned at tt and 25 °C at the lock point of the ring with its earlier fixed load (band 5, vctrl 0.4235 V). The table gives the scan's spread a sigma, f at that vctrl, which shows the load on the ring, and the duty error without mismatch. The first driver is Nd1 with its dummy Ndn1 and Ndp1, given as nmos and pmos fins. The original buffer gave 0.613 ps, 4.003 GHz and 0.35%.

=======================================================  ===========  =========  =========  ==========================================
Input nmos / pmos, latch, first driver                   Spread       f          Duty       Outcome
=======================================================  ===========  =========  =========  ==========================================
4 / 2 at 20 nm, latch 1 fin 20 nm, driver 2 / 3          0.368 ps     3.853 GHz             input devices doubled
4 / 2, latch 2 fins, driver 4 / 6                        0.430 ps     3.866 GHz             a stronger latch takes the edge
6 / 3, latch 3 fins, driver 6 / 9                        0.341 ps     3.738 GHz             all three times
4 / 2, latch 1 fin at 40 nm, driver 2 / 3                0.373 ps     3.853 GHz             a weak latch, little gain
4 / 2, latch 2 fins, driver 2 / 3                        0.434 ps     3.862 GHz
4 / 2, latch 40 nm, driver 4 / 6                         0.354 ps     3.858 GHz  1.48%
4 / 3, latch 40 nm, driver 4 / 6                         0.310 ps     3.802 GHz  2.69%      duty error too large, ring bench stopped at ff
6 / 2, latch 40 nm, driver 4 / 6                         0.325 ps     3.773 GHz             phases deck stopped at ff
6 / 4, latch 40 nm, driver 4 / 6                         0.276 ps     3.666 GHz  2.75%
8 / 4, latch 40 nm, driver 4 / 6                         0.249 ps     3.589 GHz  2.25%
4 / 4, latch 40 nm, driver 4 / 6                         0.270 ps     3.747 GHz  3.48%      phases deck stopped at ff
pmos 2 at 40 nm, nmos 4, latch 40 nm, driver 4 / 6       0.321 ps     3.814 GHz  0.24%      phases deck stopped at ff
pmos 2 at 40 nm, nmos 6, latch 40 nm, driver 4 / 6       0.283 ps     3.731 GHz  0.44%
pmos 3 at 40 nm, nmos 6, latch 40 nm, driver 4 / 6       0.246 ps     3.656 GHz  0.81%      phases deck stopped at ff
pmos 3 at 40 nm, nmos 6, latch 20 nm, driver 4 / 6       0.235 ps     3.656 GHz  0.72%      phases deck stopped at ff
same, xd loaded like x1                                  0.254 ps     3.655 GHz  0.70%      kept, with Nd2n retuned
pmos 2 at 40 nm, nmos 4, shared pmos tail of 4 fins      0.341 ps     3.816 GHz  0.68%      tail gives no differential gain
nmos inputs only, pmos latch 1 fin (no pmos inputs)      0.817 ps     3.980 GHz  5.20%      ratioed flip, far worse
same, nmos 6                                             0.632 ps     3.892 GHz  5.05%
=======================================================  ===========  =========  =========  ==========================================

More fins on the input pmos bought little, 0.285 ps at 2 fins and 0.233 ps at 4 fins for Nip2 alone, while its shift per millivolt rose from 0.040 to 0.047 ps. The pmos from vdd likely begins to conduct while inb is still near the top of its swing, where the ring node moves slowly. The waveforms were not read to confirm it. At 40 nm it has the sigma of twice the fins at a lower current, and its spread per unit of ring load is the least of the sizes tried. A stronger latch moves the timing onto its own one-fin devices. A shared tail under the input pmos did not make the pair compare in against inb (0.341 against 0.321 ps without it). With nmos inputs alone and a pmos latch, each flip is an nmos against a fully on pmos, and that was the worst of all.

Several attempts stopped ngspice with "timestep too small" at ff and -40 °C, in the phases bench's settling run or in the ring bench's sweep, at a node of the regulator or the reference that does not move, and any small change of size moved the failure. All but one of them had the dummy first driver at 4 and 6 fins driving xd, which carries only 0.15 fF of wire and then switches in well under a picosecond, the hazard that the design note "Ring bench time step" found on the dummy outputs. The one with a dummy of 2 and 3 fins stopped at tt and ran at ff. With gates on xd equal to those on x1, three attempts that had stopped at ff ran at tt and ff.

Fix
---

The kept buffer has input nmos of 6 fins at 20 nm and input pmos of 3 fins at 40 nm, the latch of 1-fin devices at 20 nm as before, a first driver and dummy of 4 and 6 fins, gates of 11 and 14 fins on xd as on x1, and a second driver of 11 nmos and 14 pmos fins. The second driver's nmos sets the duty without mismatch: at 8 fins it was +0.70% at tt and +1.49% at ff, at 12 fins -0.38% at tt and +0.65% at ff, and -1.66% at ss with the ring's fixed load at 9 and 9 fins, so 11 fins sit between. The input stage's duty moves with the corner more than before, by about 2.2 points from ss and 125 °C to ff and -40 °C against 0.4 points.

The three dummy buffers' outputs in the top carried 0.15 fF of wire alone. With the kept buffer the loop bench's whole deck at ff stopped with "timestep too small" in its first trim at 3 and 2 ps, while the earlier buffer ran, and so did the kept one with 1 fF on those outputs. The top now hangs 7 nmos and 7 pmos fins of gate on each dummy output, as the benches hang the dividers' clock gates there, and the same deck runs at 2 ps. The startup bench's supply-ramp run at ff and -40 °C also stopped at its 20 ps coarse step, and the coarse step is now 10 ps (design note "Start-up bench step outside the switching windows").

The wider inputs lowered f by 8.7% at the lock vctrl. The ring's fixed load gives it back. Its nmos and pmos, each 14 fins at 100 nm before, are 9 and 10 fins, which hold f at the three corners' lock points within 1% of the ring with the earlier buffers (-0.5% at tt, -0.9% at ss and 0.0% at ff, against +0.8, +0.4 and +1.6% with 9 and 9 fins). The bands and the ring's current move little: the least room is 11.73% against 11.74%, the least overlap 24.2% against 23.1%, the largest band step 15.7% against 15.5%, and the ring current at the noise bench's lock point 246 µA against 241 µA (against the CI run of commit 2c0d169).

The scan of the kept buffer, at the lock points of its own phases runs, gives 0.240 ps a sigma at tt, 0.269 ps at ss and 0.228 ps at ff, against 0.613, 0.653 and 0.624 ps. The largest terms at tt are Nip2 (0.137 ps), Nin1 (0.132 ps), Nln2 (0.098 ps) and Nd1n (0.089 ps). Without mismatch the high time is 1.38% short at ss, 0.27% short at tt and 0.80% long at ff.

Figures
-------

On the circuits of commit 34ea48d (schematic):

=========================================  ===================  ===================  ===================
Phases bench, 30 seeds                     tt, 25 °C            ss, 125 °C           ff, -40 °C
=========================================  ===================  ===================  ===================
spacing error, before                      3.327 ps (seed 18)   3.330 ps (seed 18)   3.424 ps (seed 18)
spacing error                              1.664 ps (seed 18)   1.533 ps (seed 18)   1.747 ps (seed 18)
duty error, before                         1.465% (seed 5)      1.267% (seed 5)      1.748% (seed 5)
duty error                                 0.992% (seed 16)     2.191% (seed 3)      1.502% (seed 13)
duty error without mismatch                0.262%               1.399%               0.851%
spread of f                                -1.242 to +1.131%    -0.957 to +0.776%    -1.563 to +1.918%
=========================================  ===================  ===================  ===================

The ring bench's nine runs give band_low_edge 2.0795 GHz (ff, 125 °C), band_high_edge 4.9687 GHz (ss, 25 °C), band_overlap 24.196% (ss, 125 °C) and band_room 11.725% (ss, 25 °C), all met. The other benches that see the buffers or the ring are in the datasheet, each naming its run.

Commands
--------

The bench runs, from the project's root::

    SISLOK_PHASES_JOBS=5 signoff sim signoff/sislok.toml phases --corner tt --out RUN -j 5
    signoff sim signoff/sislok.toml ring --corner tt,ss,ff --at temp=-40,25,125 --out RUN -j 5

and likewise phases at ss and ff. The "before" figures are those of the same command on commit b8a8f81.
