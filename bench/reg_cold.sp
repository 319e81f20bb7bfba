sislok_reg cold start: ring supply and oscillation with the filter discharged, then at the mid tap
.include spice/sislok_ref.sp
.include spice/sislok_ring.sp

vsup vdd 0 {vdd}
ven en 0 {vdd}
* the operating point is found with the kick off, then en is held low to 1 ns
vkick ring_en 0 pwl(0 {vdd} 20p {vdd} 40p 0 1n 0 1.02n {vdd})
vband band 0 {vdd}

.param tap=0 vcold={tap*vdd}
vctl vctrl 0 {vcold}

xref vdd 0 en ibias_cp ibias_amp sislok_ref
Npump ibias_cp ibias_cp vdd vdd pmos_lvt nfin=8 l=40n
xreg vdd 0 vctrl ibias_amp en vring sislok_reg
xring vdd 0 vring ring_en band band band ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sislok_ring

* A 4 ps step ceiling gives 50 steps a cycle at 5 GHz and 40 at the 6.2 GHz of ff.
.option method=trap rshunt=1e9
.tran 2p 9n 0 4p

.control
foreach tapvalue 0 0.571
  alterparam tap = $tapvalue
  reset
  run

  * ring from 3 ns after the kick, with its rate from the first and last rising edge
  meas tran vring_v avg v(vring) from=4n to=9n
  meas tran swing_v pp v(ph0) from=4n to=9n
  let above = (v(ph0) - vring_v/2) gt 0
  let n = length(above)
  let late = time[1,n-1] gt 4n
  let edge = ((above[1,n-1] - above[0,n-2]) gt 0) * late
  let rises = mean(edge)*length(edge)
  let t_first = vecmin(edge*time[1,n-1] + (1 - edge))
  let t_last = vecmax(edge*time[1,n-1])
  let f_ghz = 0
  if rises gt 1
    let f_ghz = 1e-9*(rises - 1)/(t_last - t_first)
  end
  let oscillates = (rises ge 3) and (f_ghz ge 0.5) and (swing_v gt 0.5*vring_v)
  echo tap_of_vdd = $tapvalue
  print vring_v swing_v f_ghz oscillates
end
.endc
.end
