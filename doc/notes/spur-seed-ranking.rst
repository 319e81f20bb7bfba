Spur bench seed ranking
=======================

The spur bench needs the pump's worst mismatch seed at the corner, and the whole bench has 3 minutes of CPU.

First attempt
-------------

The first seed deck held one detector, pump and reference for each seed, with offsets from the pump mismatch bench's ``with_offsets``, each pump held at the lock point's vctrl and code, and integrated the net charge of one whole reference cycle around an aligned edge pair (truncation-error steps under a 20 ps ceiling). At ss and 125 °C, code 63 and 0.465 V (schematic) one seed cost 5.2 s of CPU and five seeds in one deck 31.7 s, so the 30 seeds would have taken about 180 s, the whole budget.

Cause
-----

The pump pulses need steps of well under a picosecond, and a deck of many copies costs each copy's devices at every step. Splitting the seeds over several decks moves none of that cost.

Fix
---

The seeds are ranked by their static up and down currents at the lock point's code and vctrl, with every seed's pump and reference in one deck and two operating points (up switches on, then down switches on). The 30 seeds take 7.2 to 8.0 s at ss and 125 °C. The mismatch (up - down) over the mean of the two is the figure that the pump mismatch bench ranks its seeds by.

The static currents leave out the detector's share of the offset and the switch charge, and which sign of mismatch gives the larger ripple depends on the pump's systematic offset. The bench therefore runs both the seed of the largest and the seed of the smallest mismatch in lock, and the larger ripple stands. At ss and 125 °C with band 7 at the window top every seed's up current is short (mismatch -13.2 to -5.7%), and the seed of -13.2% gave the larger ripple.
