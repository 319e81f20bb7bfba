Ramp lock points beyond the window and tracking error
=====================================================

The ramp bench (``signoff sim signoff/sislok.toml ramp --corner tt``, model with
blocks on schematic) calibrated at -40 °C and held the lock flag through the
ramp at both N, and its peak detector error at N = 16 was 30.55 ps against the
specification's 30 ps, with a tracking part of 16.78 ps against the 7 ps of the
architecture's split. At ss the peak was 34.09 ps at N = 10 and 50.66 ps at
N = 16.

Cause
-----

The ring slows from -40 to 125 °C at a fixed vctrl, so the loop raises vctrl
as the ramp heats it. In the band that calibration chose cold, the lock point
at 125 °C lies beyond the top of the window in every run that calibrated at 4.0
GHz and at tt at 2.5 GHz (lock points from the model's tables, window top
VDD − 0.2 V, and 0.465 V at ss):

======  ==  ====  ==================  ==================  ==================
corner  N   band  drift at Vmid       lock point −40 °C   lock point 125 °C
======  ==  ====  ==================  ==================  ==================
tt      10  0     14.7%               0.402 V             0.512 V
tt      16  6     18.1%               0.384 V             0.527 V
ss      10  5     12.1%               0.360 V             0.424 V
ss      16  7     14.6%               0.428 V             beyond 0.565 V
ff      16  2     19.9%               0.408 V             0.597 V
======  ==  ====  ==================  ==================  ==================

In the runs vctrl passed the window top at 114 °C (tt, N = 10), 105 °C (tt,
N = 16) and 88 °C (ff, N = 16) on the way up. Above the window top the deck runs on the straight lines that continue the
ring's table and the pump's currents, which no bench measured, so the model
cannot show that the flag holds there. The bench therefore prints
lock_held_nN = 0 for a run whose vctrl leaves the window after lock, with
lock_flag_held_nN for the flag itself and window_left_nN, and prints no summary
phase error.

The oscillator gain at the hot lock point is about half the gain at the cold
one (5.8 to 3.3 GHz/V at tt, N = 10, and 8.7 to 4.8 GHz/V at tt, N = 16), so
the loop's bandwidth halves as the ramp heats it, and the tracking error grows
from about 6 ps at the start of the ramp to 16.8 ps at the hot end at tt,
N = 16. At ss, N = 10, where the lock point stays inside the window, the peak of
34.09 ps holds a static part of 19.87 ps at 125 °C (offset and leakage at the
calibrated code, against 18 ps) and a tracking part of 14.23 ps (against 7 ps).

Fix
---

None in this bench. The drift has to come down to the design review's 12%
(R2) with room above the cold lock point of at least the drift plus 5% (R8),
which would also keep the gain from falling by half, and the static part at ss
has to come under 18 ps. It did so once the reference's amplifier got its buffer stage and the pump its upnode trim (``doc/notes/cp-static-error.rst``).
