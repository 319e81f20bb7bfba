Ripple case for the spur bench: 0.3 mV at 250 MHz on a 50 mV step, a 2 mV drift and a 500 MHz harmonic
vsine a 0 sin(0 0.3m 250meg 0 0 30)
vharmonic b a sin(0 0.2m 500meg)
vstep c b pwl(0 0.4 1n 0.4 1.02n 0.45)
vdrift d c pwl(0 0 20n 2m)
rload d 0 1k
.tran 1p 20n 0 20p
.control
run
write spur_ripple.raw v(d)
.endc
.end
