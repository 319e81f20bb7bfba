sislok_cp bench: currents over the window, leakage, and a locked-like run into the filter

.include bench/sislok_driver.sp
.include spice/sislok_ref.sp
.include spice/sislok_pfd.sp

vsup vdd 0 {vdd}
ven en 0 {vdd}

* static pump, biased from its own reference
xrefdc vdd 0 en ibiasdc ampdc sislok_ref
vampdc ampdc 0 0.3
vhold vhold 0 0.39
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vpumpen pumpen 0 {vdd}
vcode5 code5 0 {vdd}
vcode4 code4 0 0
vcode3 code3 0 {vdd}
vcode2 code2 0 0
vcode1 code1 0 {vdd}
vcode0 code0 0 {vdd}
xcpdc vdd 0 up upb dn dnb code5 code4 code3 code2 code1 code0 ibiasdc pumpen vhold sislok_cp

* locked-like run, code 43, equal reference and feedback edges
xreflock vdd 0 en ibiaslock amplock sislok_ref
vamplock amplock 0 0.3
vedge edge 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
xdrvref edge reflock vdd 0 bench_driver
xdrvfb edge fblock vdd 0 bench_driver
xpfd vdd 0 reflock fblock uplock upblock dnlock dnblock sislok_pfd
xcplock vdd 0 uplock upblock dnlock dnblock vdd 0 vdd 0 vdd vdd ibiaslock en pumpout sislok_cp
vsense pumpout vctrl 0
xlf vdd 0 vctrl vc1 sislok_lf

* holds the filter for the operating points, opened before the transient
vfilterhold filterhold 0 0.39
rfilterhold vctrl filterhold 1k
.ic v(vctrl)=0.39 v(vc1)=0.39

.option method=trap
.tran 1p 12.5n

.control
let supply = @vsup[dc]
set supply = $&supply

* currents at code 43 over the window
let vmid = 0.571*supply
let vhi = supply - 0.2
set levels = ( 0.30 $&vmid $&vhi )
set tags = ( vlo vmid vhi )
foreach index 1 2 3
  set tag = $tags[$index]
  alter vhold dc = $levels[$index]
  alter vup dc = $supply
  alter vupb dc = 0
  op
  let iup = 1e6*i(vhold)
  set iupval = $&iup
  alter vup dc = 0
  alter vupb dc = $supply
  alter vdn dc = $supply
  alter vdnb dc = 0
  op
  let idn = -1e6*i(vhold)
  set idnval = $&idn
  alter vdn dc = 0
  alter vdnb dc = $supply
  let mismatch = 200*($iupval - $idnval)/($iupval + $idnval)
  echo i_up_ua_$tag = $iupval
  echo i_dn_ua_$tag = $idnval
  echo mismatch_pct_$tag = $&mismatch
  destroy all
end

* leakage at 0.39 v, both switches off, then the pump disabled
alter vhold dc = 0.39
op
let leak = 1e9*abs(i(vhold))
echo leak_off_na = $&leak
alter vpumpen dc = 0
op
let leak = 1e9*abs(i(vhold))
echo leak_en_low_na = $&leak
alter vpumpen dc = $supply
destroy all

* codes 18 and 60 at 0.39 v
alter vcode5 dc = 0
alter vcode3 dc = 0
alter vcode0 dc = 0
alter vcode4 dc = $supply
alter vup dc = $supply
alter vupb dc = 0
op
let iup = 1e6*i(vhold)
  set iupval = $&iup
alter vup dc = 0
alter vupb dc = $supply
alter vdn dc = $supply
alter vdnb dc = 0
op
let idn = -1e6*i(vhold)
  set idnval = $&idn
let mismatch = 200*($iupval - $idnval)/($iupval + $idnval)
echo i_up_ua_code18 = $iupval
echo i_dn_ua_code18 = $idnval
echo mismatch_pct_code18 = $&mismatch
alter vcode5 dc = $supply
alter vcode3 dc = $supply
alter vcode2 dc = $supply
alter vcode0 dc = 0
op
let idn = -1e6*i(vhold)
  set idnval = $&idn
alter vdn dc = 0
alter vdnb dc = $supply
alter vup dc = $supply
alter vupb dc = 0
op
let iup = 1e6*i(vhold)
  set iupval = $&iup
let mismatch = 200*($iupval - $idnval)/($iupval + $idnval)
echo i_up_ua_code60 = $iupval
echo i_dn_ua_code60 = $idnval
echo mismatch_pct_code60 = $&mismatch

* code 43 current for the offset figure
alter vcode4 dc = 0
alter vcode2 dc = 0
alter vcode0 dc = $supply
op
let icp = i(vhold)
set icpval = $&icp
alter vup dc = 0
alter vupb dc = $supply
destroy all

* locked-like run
alter rfilterhold = 1e15
tran 1p 12.5n
* net charge out of the pump over the last two cycles
meas tran charge integ i(vsense) from=4.5n to=12.5n
let offset_ps = 1e12*charge/2/$icpval
meas tran vmax max v(vctrl) from=8.5n to=12.5n
meas tran vmin min v(vctrl) from=8.5n to=12.5n
let ripple_pp_mv = 1e3*(vmax - vmin)
echo offset_ps = $&offset_ps
echo ripple_pp_mv = $&ripple_pp_mv
linearize v(vctrl)
let phase = 2*pi*250e6*time
let vcos = v(vctrl)*cos(phase)
let vsin = v(vctrl)*sin(phase)
meas tran acos integ vcos from=8.5n to=12.5n
meas tran asin integ vsin from=8.5n to=12.5n
let ripple_mv = 1e3*sqrt(acos^2 + asin^2)*2/4n
echo ripple_mv = $&ripple_mv
.endc
.end
