Room left by the nearer band at the plan's limits
=================================================

Design review finding R8 asks for a logic bench case where the band nearer the target at the tap lacks room. The case ``nearer_band_room`` runs a ring at the frequency plan's limits, 16% between bands and 38% of tuning over the control window, at N = 14 with the target 7.5% above band 4 at the centre tap. Band 4 is then nearer by count at the centre tap (0.571 of VDD), and band 5 at the former mid tap (0.557 of VDD). The logic keeps band 4, as the architecture's neighbour compare asks, and locks at vctrl = 0.439 V (model, nominal blocks, 25 °C).

Finding
-------

Band 4 reaches only 10.8% above the target at the window top, while band 5 would leave 12.5% below it. The frequency plan asks for at least the drift plus 5% of the target, 11% with the 6% drift budget. The plan's tuning budget, 38% = 2·(6% + 5% + 8%), counts the half step and the room as fractions of the band's centre frequency, but the room is a fraction of the target, and the neighbour compare splits the bands at the mean of their counts, 8% above the slower band. At that split a band of 38% tuning keeps 1.19 / 1.08 − 1 = 10.2% of the target. It needs 40% of tuning to keep 11%. A compare of the distances relative to each band's count would move the split to 7.4% and leave 10.8%, which alone is not enough.

The logic was not changed, because its rule is the architecture's. The case expects band 4 and lock, and the bench prints the room of every lock in its case table. The tuning budget or the compare is a change to the plan.
