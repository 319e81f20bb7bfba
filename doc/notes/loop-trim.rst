Trims of vctrl on the whole deck
================================

The loop bench trims vctrl on the whole transistor deck, with the pump enabled at code 0 and no reference, until clk0 runs within 0.1% of 4.0 GHz. The ten transistor cycles then start from the trimmed vctrl, with the reference placed on the feedback edges of the last trim.

At tt, 25 °C the first loop bench needed three trims of 16 ns each (669 s of CPU in a bench of 2321 s). The ring bench's lock point of band 7 (0.3840 V) gave 3.8913 GHz on the whole deck, 2.7% low. The second trim, corrected with the ring bench's gain of 7.22 GHz/V, gave 3.9958 GHz and missed the tolerance by 0.005%, because the deck's own gain between the two trims was 6.94 GHz/V.

The trims now start from the model's lock point, and every trim after the second takes the gain from the last two (secant). In the loop bench at tt with the model's calibration, the model's lock point of band 6 (0.4219 V, from the model's ring tables blended to 25 °C) gave 3.7678 GHz on the whole deck, 5.8% low. The ring bench gave 3.8665 GHz at the same vctrl, so about 3.3% of the difference lies between the model's blended tables and the ring bench at 25 °C, and 2.6% between the ring bench and the whole deck. The second trim gave 3.9763 GHz and the third 3.9997 GHz, at 0.4587 V. A fourth trim is allowed before the bench fails.

The frequency of the whole deck is steady from 2 ns on (3.8910 GHz from 2 to 4 ns, 3.8914 GHz from 14 to 16 ns in the first trim of the first bench at tt), so a trim now runs 6 ns and is measured from 3 to 6 ns. In the last trim of that run the window gave 3.99961 GHz against 3.99970 GHz from 3 to 8 ns. The divided output of a 6 ns trim rises twice, at 0.19 and 2.44 ns, and the second edge is already one reference period from the next, so the ten cycles take their reference from these two edges and step on the third.
