sislok_reg bench: control window to ring supply, fed by the reference, loaded by the ring at band 7
.include spice/sislok_ref.sp
.include spice/sislok_ring.sp

vsup vdd 0 {vdd}
ven en 0 {vdd}
* the operating point is found with the ring enabled, then en is held low to 0.5 ns
vkick ring_en 0 pwl(0 {vdd} 20p {vdd} 40p 0 0.5n 0 0.52n {vdd})
vband band 0 {vdd}

* one run from the operating point at each level, the mid tap with a 10 mv step at 5 ns
* At ss the ring supply settles to 5% in about 2 ns, so a level reached from the one
* before it needs several nanoseconds; from its own operating point it needs 3 ns.
.param level=0.30 step=0
vctl vctrl 0 pwl(0 {level} 5n {level} 5.02n {level+step})

xref vdd 0 en ibias_cp ibias_amp sislok_ref
Npump ibias_cp ibias_cp vdd vdd pmos_lvt nfin=8 l=40n
xreg vdd 0 vctrl ibias_amp en vring sislok_reg
vload vring vring_load 0
xring vdd 0 vring_load ring_en band band band ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sislok_ring

* A 4 ps step ceiling gives 50 steps a cycle at 5 GHz and 40 at the 6.2 GHz of ff.
* The gate-capacitor bank left the operating point singular at tt, -40 C with a 1 GOhm shunt.
.option method=trap rshunt=5e8
.tran 2p 4.5n 0 4p

.control
let supply = @vsup[dc]
let v1 = 0.486*supply
let v2 = 0.629*supply
let vhi = supply - 0.2
set levels = ( 0.30 $&v1 $&v2 $&vhi )
set names = ( vring_lo_v vring_v1_v vring_v2_v vring_hi_v )

* window ends and preset taps
foreach index 1 2 3 4
  set name = $names[$index]
  alterparam level = $levels[$index]
  reset
  tran 2p 4.5n 0 4p
  meas tran vring_level avg v(vring) from=3.5n to=4.5n
  meas tran vctrl_level avg v(vctrl) from=3.5n to=4.5n
  meas tran i_level avg i(vctl) from=3.5n to=4.5n
  echo $name = $&vring_level
  if $index = 1
    set vring_lo = $&vring_level
    set vctrl_lo = $&vctrl_level
    set i_lo = $&i_level
  end
  if $index = 4
    set vring_hi = $&vring_level
    set vctrl_hi = $&vctrl_level
    set i_hi = $&i_level
  end
  destroy all
end
let beta = ($vring_hi - $vring_lo)/($vctrl_hi - $vctrl_lo)

* current drawn from vctrl, worst of the window ends
let i_vctrl_na = 1e9*max(abs($i_lo), abs($i_hi))
echo vctrl_lo = $vctrl_lo
echo vctrl_hi = $vctrl_hi
echo i_lo = $i_lo
echo i_hi = $i_hi
echo beta = $&beta
echo i_vctrl_na = $&i_vctrl_na

* mid tap, then a small step at 5 ns, settling to 5% of the step
let vmid = 0.571*supply
alterparam level = $&vmid
alterparam step = 0.01
reset
tran 2p 13n 0 4p
meas tran vring_mid_v avg v(vring) from=3.5n to=5n
meas tran i_sup avg i(vsup) from=3.5n to=5n
meas tran i_ring avg i(vload) from=3.5n to=5n
let i_supply_ua = -1e6*i_sup
let i_ring_ua = 1e6*i_ring
meas tran t_a when v(ph0)=0.25 rise=2 from=1.5n
meas tran t_b when v(ph0)=0.25 rise=12 from=1.5n
let f_mid_ghz = 10/(t_b - t_a)/1e9
meas tran v_after avg v(vring) from=11n to=13n
meas tran v_peak max v(vring) from=5n to=13n
let v_before = vring_mid_v
let step_mv = 1e3*(v_after - v_before)
let overshoot_pct = 100*(v_peak - v_after)/(v_after - v_before)
let late = (time gt 5.02n) * (abs(v(vring) - v_after) gt 0.05*abs(v_after - v_before))
let settle_ns = 1e9*(vecmax(late*time) - 5.02n)

print vring_mid_v v_before i_supply_ua i_ring_ua f_mid_ghz step_mv overshoot_pct settle_ns
.endc
.end
