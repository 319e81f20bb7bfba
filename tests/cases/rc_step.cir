RC step for the raw file reader
v1 in 0 pulse(0 0.7 1n 10p 10p 5n 10n)
r1 in out 1k
c1 out 0 1p
.tran 10p 10n
.control
run
write rc_step.raw v(in) v(out)
.endc
.end
