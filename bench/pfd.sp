sislok_pfd bench: pulse widths and linearity through zero, loaded by the pump switches

.include bench/sislok_driver.sp
.include spice/sislok_cp.sp
.include spice/sislok_ref.sp

vsup vdd 0 {vdd}
ven en 0 {vdd}
vhold vctrl 0 0.39

* code 43
vcode5 code5 0 {vdd}
vcode4 code4 0 0
vcode3 code3 0 {vdd}
vcode2 code2 0 0
vcode1 code1 0 {vdd}
vcode0 code0 0 {vdd}

* reference edge at 0.1 ns and 0.8 ns; feedback aligned, 20 ps late, 20 ps early
vref refsrc 0 pulse(0 {vdd} 0.1n 20p 20p 0.33n 0.7n)
vfb0 fbsrc0 0 pulse(0 {vdd} 0.1n 20p 20p 0.33n 0.7n)
vfblate fbsrclate 0 pulse(0 {vdd} 0.12n 20p 20p 0.33n 0.7n)
vfbearly fbsrcearly 0 pulse(0 {vdd} 0.08n 20p 20p 0.33n 0.7n)
xdrvref refsrc ref vdd 0 bench_driver
xdrvfb0 fbsrc0 fb0 vdd 0 bench_driver
xdrvfblate fbsrclate fblate vdd 0 bench_driver
xdrvfbearly fbsrcearly fbearly vdd 0 bench_driver

* aligned
xpfd0 vdd 0 ref fb0 up0 upb0 dn0 dnb0 sislok_pfd
xref0 vdd 0 en ibias0 amp0 sislok_ref
vamp0 amp0 0 0.3
xcp0 vdd 0 up0 upb0 dn0 dnb0 code5 code4 code3 code2 code1 code0 ibias0 en vctrl sislok_cp

* feedback late
xpfdlate vdd 0 ref fblate uplate upblate dnlate dnblate sislok_pfd
xreflate vdd 0 en ibiaslate amplate sislok_ref
vamplate amplate 0 0.3
xcplate vdd 0 uplate upblate dnlate dnblate code5 code4 code3 code2 code1 code0 ibiaslate en vctrl sislok_cp

* feedback early
xpfdearly vdd 0 ref fbearly upearly upbearly dnearly dnbearly sislok_pfd
xrefearly vdd 0 en ibiasearly ampearly sislok_ref
vampearly ampearly 0 0.3
xcpearly vdd 0 upearly upbearly dnearly dnbearly code5 code4 code3 code2 code1 code0 ibiasearly en vctrl sislok_cp

.option method=trap

* At -40 C the operating point of the three detectors' latches fails without
* the loop bench's 1 Gohm shunt on every node, which moves no figure here.
.options rshunt=1e9
* A 2 ps step ceiling moves no figure by more than 0.4 ps against 1 ps, at
* half the CPU.
.tran 1p 1.05n 0 2p

.control
run
let half = {vdd}/2

* second reference edge, after the first cycle has cleared the latches
meas tran up_rise when v(up0)=half rise=2
meas tran up_fall when v(up0)=half fall=2
meas tran dn_rise when v(dn0)=half rise=2
meas tran dn_fall when v(dn0)=half fall=2
meas tran ref_rise when v(ref)=half rise=2
meas tran upb_fall when v(upb0)=half fall=2
let up_width_ps = 1e12*(up_fall - up_rise)
let dn_width_ps = 1e12*(dn_fall - dn_rise)
* the longer of the two pulses, in one expression so that a failed measure leaves it unset
let reset_pulse_ps = (up_width_ps + dn_width_ps)/2 + abs(up_width_ps - dn_width_ps)/2
let delay_ps = 1e12*(up_rise - ref_rise)
let up_skew_ps = 1e12*(upb_fall - up_rise)

meas tran late_up_rise when v(uplate)=half rise=2
meas tran late_up_fall when v(uplate)=half fall=2
meas tran late_dn_rise when v(dnlate)=half rise=2
meas tran late_dn_fall when v(dnlate)=half fall=2
let late_diff_ps = 1e12*((late_up_fall - late_up_rise) - (late_dn_fall - late_dn_rise))

meas tran early_up_rise when v(upearly)=half rise=2
meas tran early_up_fall when v(upearly)=half fall=2
meas tran early_dn_rise when v(dnearly)=half rise=2
meas tran early_dn_fall when v(dnearly)=half fall=2
let early_diff_ps = 1e12*((early_up_fall - early_up_rise) - (early_dn_fall - early_dn_rise))

* gain through zero, over the 40 ps between the two errors
let gain_through_zero = (late_diff_ps - early_diff_ps)/40

* analysis CPU seconds of this run
rusage time

echo up_width_ps = $&up_width_ps
echo dn_width_ps = $&dn_width_ps
echo reset_pulse_ps = $&reset_pulse_ps
echo delay_ps = $&delay_ps
echo up_skew_ps = $&up_skew_ps
echo diff_fb_late_20ps_ps = $&late_diff_ps
echo diff_fb_early_20ps_ps = $&early_diff_ps
echo gain_through_zero = $&gain_through_zero
.endc
.end
