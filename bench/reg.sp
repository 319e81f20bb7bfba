sislok_reg bench: control window to ring supply, fed by the reference, loaded by the ring at band 7
.include spice/sislok_ref.sp
.include spice/sislok_ring.sp

vsup vdd 0 {vdd}
ven en 0 {vdd}
vkick ring_en 0 pwl(0 0 3n 0 3.02n {vdd})
vband band 0 {vdd}

* window ends and preset taps
.param vlo=0.30 vhi={vdd-0.2} v1={0.486*vdd} vmid={0.571*vdd} v2={0.629*vdd} vstep={0.571*vdd+0.01}
vctl vctrl 0 pwl(0 {vlo} 15n {vlo} 15.02n {v1} 25n {v1} 25.02n {vmid} 35n {vmid} 35.02n {v2} 45n {v2}
+ 45.02n {vhi} 55n {vhi} 55.02n {vmid} 70n {vmid} 70.02n {vstep} 85n {vstep})

xref vdd 0 en ibias_cp ibias_amp sislok_ref
Npump ibias_cp ibias_cp vdd vdd pmos_lvt nfin=8 l=40n
xreg vdd 0 vctrl ibias_amp en vring sislok_reg
vload vring vring_load 0
xring vdd 0 vring_load ring_en band band band ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sislok_ring

.option method=trap
.tran 2p 85n

.control
run

* levels
meas tran vring_lo_v avg v(vring) from=12n to=15n
meas tran vring_v1_v avg v(vring) from=22n to=25n
meas tran vring_mid_v avg v(vring) from=32n to=35n
meas tran vring_v2_v avg v(vring) from=42n to=45n
meas tran vring_hi_v avg v(vring) from=52n to=55n
meas tran vctrl_lo avg v(vctrl) from=12n to=15n
meas tran vctrl_hi avg v(vctrl) from=52n to=55n
let beta = (vring_hi_v - vring_lo_v)/(vctrl_hi - vctrl_lo)

* current drawn from vctrl, worst of the window ends
meas tran i_lo avg i(vctl) from=12n to=15n
meas tran i_hi avg i(vctl) from=52n to=55n
let i_vctrl_na = 1e9*max(abs(i_lo), abs(i_hi))

* supply and ring current at the mid tap
meas tran i_sup avg i(vsup) from=32n to=35n
meas tran i_ring avg i(vload) from=32n to=35n
let i_supply_ua = -1e6*i_sup
let i_ring_ua = 1e6*i_ring
meas tran t_a when v(ph0)=0.25 rise=2 from=30n
meas tran t_b when v(ph0)=0.25 rise=12 from=30n
let f_mid_ghz = 10/(t_b - t_a)/1e9

* small step at 70 ns, settling to 5% of the step
* vring falls only as fast as the load discharges the decoupling, so the step waits 15 ns after the window top
meas tran v_before avg v(vring) from=67n to=70n
meas tran v_after avg v(vring) from=82n to=85n
meas tran v_peak max v(vring) from=70n to=85n
let step_mv = 1e3*(v_after - v_before)
let overshoot_pct = 100*(v_peak - v_after)/(v_after - v_before)
let late = (time gt 70.02n) * (abs(v(vring) - v_after) gt 0.05*abs(v_after - v_before))
let settle_ns = 1e9*(vecmax(late*time) - 70.02n)

print vring_lo_v vring_v1_v vring_mid_v vring_v2_v vring_hi_v beta i_vctrl_na i_supply_ua i_ring_ua f_mid_ghz step_mv overshoot_pct settle_ns
.endc
.end
