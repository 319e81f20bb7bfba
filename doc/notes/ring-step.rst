Ring bench time step
====================

The first ring bench runs at tt, with the regulator, reference, twelve phase buffers and their sampler loads, stopped with "timestep too small" a few hundred picoseconds after the ring started, at 5 ps maximum step. The node named in the log moved from run to run and was no guide. The same deck ran with an ideal ring supply only by chance, and failed again when the kick release was moved by 50 ps. The failures follow the fast buffer edges, where a 5 ps step leaves the BSIM-CMG devices without a converging Newton start. The bench now runs at a 2 ps maximum step, which completed every case that had failed.
