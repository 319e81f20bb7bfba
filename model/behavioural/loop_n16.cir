Sislok behavioural loop at N = 16, reference phase step from the lock point

.param code = 41
.param icp = {0.7u * code}
.param rfilt = 5k
.param c1filt = 19p
.param c2filt = 0.5p
.param kvco = 7.0e9
.param fvco = 4.0e9
.param vlock = 0.39
.param step = 50p
.param tdiv = 10p
.param tbridge = 10p
.param tstop = 300n

* adc_bridge moves each edge to the next time point, which shortens pump pulses,
* so the step is held at 0.5 ps (2 ps read the loop gain 3.5% low)
.param tmax = 0.5p

* the fifth oscillator edge (i_count 12) clocks the first divided edge at 1.0625 ns
.param tfb = {1.0625n + tdiv}
.param tedge = 20p

* reference, displaced early by the step
vref ref 0 pulse(0 0.7 {tfb - step - tedge / 2} {tedge} {tedge} {2n - tedge} 4n)

* oscillator
nvco vctrl osc excess vco_ideal
.model vco_ideal sislok_vco_ideal (f0 = {fvco} kvco = {kvco} v0 = {vlock} phase0 = -0.25 vdd = 0.7)

* bridges and divider
aref [ref] [ref_d] bridge_in
aosc [osc] [osc_d] bridge_in
adiv osc_d fb_d divider
.model bridge_in adc_bridge (in_low = 0.34 in_high = 0.36 rise_delay = {tbridge} fall_delay = {tbridge})
.model divider d_fdiv (div_factor = 16 high_cycles = 8 i_count = 12 rise_delay = {tdiv} fall_delay = {tdiv})

* detector
ahigh high pullup
aup high ref_d NULL reset up NULL flop
adn high fb_d NULL reset dn NULL flop
areset [up dn] reset reset_and
.model pullup d_pullup (load = 1f)
.model flop d_dff (clk_delay = 10p set_delay = 10p reset_delay = 10p rise_delay = 1p fall_delay = 1p)
.model reset_and d_and (rise_delay = 50p fall_delay = 10p)

* pump
adac [up dn fb_d] [up_a dn_a fb_a] bridge_out
.model bridge_out dac_bridge (out_low = 0 out_high = 1 out_undef = 0.5 t_rise = 10p t_fall = 10p)
bup 0 vctrl i = {icp} * v(up_a)
bdn vctrl 0 i = {icp} * v(dn_a)

* filter
rfilt vctrl vc1 {rfilt}
cfilt1 vc1 0 {c1filt}
cfilt2 vctrl 0 {c2filt}

.ic v(vctrl) = {vlock} v(vc1) = {vlock} v(excess) = 0
.options method = trap reltol = 1e-4
.tran 1p {tstop} 0 {tmax} uic

.control
pre_osdi sislok_vco_ideal.osdi
run
write loop_n16.raw v(osc) v(ref) v(fb_a) v(up_a) v(dn_a) v(vctrl) v(excess)
echo loop_done = 1
.endc

.end
