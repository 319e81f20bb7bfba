sislok_reg cold start: ring supply and oscillation with the filter discharged, then at the mid tap
.include spice/sislok_ref.sp
.include spice/sislok_ring.sp

vsup vdd 0 {vdd}
ven en 0 {vdd}
* the operating point is found with the kick off, then en is held low to 3 ns
vkick ring_en 0 pwl(0 {vdd} 20p {vdd} 40p 0 3n 0 3.02n {vdd})
vband band 0 {vdd}

.param tap=0 vcold={tap*vdd}
vctl vctrl 0 {vcold}

xref vdd 0 en ibias_cp ibias_amp sislok_ref
Npump ibias_cp ibias_cp vdd vdd pmos_lvt nfin=8 l=40n
xreg vdd 0 vctrl ibias_amp en vring sislok_reg
xring vdd 0 vring ring_en band band band ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sislok_ring

.option method=trap
.tran 2p 30n

.control
foreach tapvalue 0 0.571
  alterparam tap = $tapvalue
  reset
  run
  meas tran vring_v avg v(vring) from=20n to=30n
  meas tran swing_v pp v(ph0) from=20n to=30n
  let above = (v(ph0) - v(vring)/2) gt 0
  let n = length(above)
  let win = (time gt 20n)
  let edge = ((above[1,n-1] - above[0,n-2]) gt 0) * win[1,n-1]
  let rises_late = mean(edge)*length(edge)
  let f_ghz = rises_late/10
  let oscillates = (rises_late ge 5) and (swing_v gt 0.5*vring_v)
  echo tap_of_vdd = $tapvalue
  print vring_v swing_v f_ghz oscillates
end
.endc
.end
