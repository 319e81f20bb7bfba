sislok phase buffer at 4 GHz
.option method=trap

.param vring=0.55
.param period=250p

vsup vdd 0 {vdd}
vring ring 0 {vring}
vdrv drv 0 {vring}

* ring-level drivers from vring
vpa pa 0 pulse(0 {vring} 100p 20p 20p {period/2-20p} {period})
vpb pb 0 pulse({vring} 0 100p 20p 20p {period/2-20p} {period})
Nan ina pa 0 0 nmos_lvt nfin=4 l=20n
Nap ina pa drv drv pmos_lvt nfin=4 l=20n
Nbn inb pb 0 0 nmos_lvt nfin=4 l=20n
Nbp inb pb ring ring pmos_lvt nfin=4 l=20n
vsense ina in 0

xbuf vdd 0 in inb out sislok_buf
xload out vdd 0 sislok_sampler_load

.tran 1p 3n

.control
run
let swing = v(ring)[0]
let half = swing/2
let mid = v(vdd)[0]/2
meas tran tin_rise when v(in)=half rise=1 from=1.5n
meas tran tout_rise when v(out)=mid rise=1 from=tin_rise
meas tran tin_fall when v(in)=half fall=1 from=tin_rise
meas tran tout_fall when v(out)=mid fall=1 from=tin_fall
meas tran tout_next when v(out)=mid rise=1 from=tout_fall
meas tran t20 when v(out)=0.2*mid*2 rise=1 from=1.5n
meas tran t80 when v(out)=0.8*mid*2 rise=1 from=t20
meas tran t80f when v(out)=0.8*mid*2 fall=1 from=1.5n
meas tran t20f when v(out)=0.2*mid*2 fall=1 from=t80f
meas tran i_avg avg i(vsup) from=1.5n to=2.5n
let q_from = tin_rise - 50p
let q_to = tin_fall - 50p
meas tran q_in integ i(vsense) from=q_from to=q_to
let delay_rise_ps = (tout_rise - tin_rise)*1e12
let delay_fall_ps = (tout_fall - tin_fall)*1e12
let duty_in_pct = 100*(tin_fall - tin_rise)/(tout_next - tout_rise)
let duty_pct = 100*(tout_fall - tout_rise)/(tout_next - tout_rise)
let slew_ps = (t80 - t20)*1e12
let slew_fall_ps = (t20f - t80f)*1e12
let i_vdd_ua = -i_avg*1e6
let c_in_ff = q_in/swing*1e15
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "duty_pct = $&duty_pct"
echo "duty_in_pct = $&duty_in_pct"
echo "slew_ps = $&slew_ps"
echo "slew_fall_ps = $&slew_fall_ps"
echo "i_vdd_ua = $&i_vdd_ua"
echo "c_in_ff = $&c_in_ff"
.endc
.end
