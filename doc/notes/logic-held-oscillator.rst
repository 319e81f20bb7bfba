Held oscillator stalls the logic bench's run
============================================

The logic bench holds the model's oscillator off its target once the pump is released, for the cases of design review finding O4. The first version of these cases held vring with a behavioural voltage source, which followed vctrl until the pump was enabled and then the held level of the selected band. Both cases (N = 16, 0.3% low, and N = 10, 1% high) stalled. A shortened run of the first case took 240 s for 0.6 µs, with 11.2 million iterations over 433 000 time points, 104 000 of them rejected, while the same deck without the source takes about 2 s for the same span. A run with the source reduced to ``v = v(vctrl)`` stalled the same way at 532 ns, during the band search, so the selection of the held level was not the cause.

Cause
-----

The source forced vring in parallel with the model's regulator, a conductance from vctrl and a capacitor to ground. Why the time step then collapsed during the search was not found.

Fix
---

The held cases now add a current into vring, zero until the pump is enabled and then equal to the regulator's conductance times the held level less vctrl. It cancels the regulator's pull toward vctrl and pulls toward the held level through the same pole, so the regulator's dynamics stay as they are. The shortened run then takes 60 800 iterations over 17 600 time points for 0.6 µs. In the logic bench (model, nominal blocks, 25 °C) the 0.3% case at N = 16 and the 1% case at N = 10 both end in lock_fail 688 cycles after the release of rst_n with lock never set.

The bench checks that the model's regulator is still a conductance from vctrl to vring before it adds the current, and stops with an error otherwise.
