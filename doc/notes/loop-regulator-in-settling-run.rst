Regulator inside the settling run's loop
========================================

The first settling run drove its behavioural oscillator from vctrl. The transistor regulator was in the deck, loaded by a current source for the ring, but its output vring reached nothing, so its pole and gain stayed outside the loop and the step response could not show them.

The oscillator now reads vring, so the loop runs through the transistor regulator. Its law is a quartic in vring through the five points of the model's ring table of the chosen band at the corner's temperature. Each point of the table is taken against vctrl through the ring bench's regulator, so it is moved to the vring that the settling run's own regulator gives at that vctrl. That map comes from a DC sweep of vctrl, from 0.28 V to 0.02 V above the window top in steps of 1 mV, on the settling run's transistor blocks with the ring's current drawn from vring.

The ring's current is taken once at the model's lock point from a ring bench run of one point, and the oscillator draws it from vring in proportion to its frequency. The divider's delay at N = 16 from the model's divider figure is applied to the divided output to first order in the frequency, because absdelay compiles in OpenVAF but gives wrong answers.

At tt, 25 °C (band 6, the model's lock point at 0.4220 V) the regulator's gain from vctrl to vring was 0.50 over the lower half of the window and rose to 0.53 at its top, and vring was 0.530 V at the lock point.
