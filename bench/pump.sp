sislok_cp bench: currents over the window, leakage, and a locked-like run into the filter

.include bench/sislok_driver.sp
.include spice/sislok_ref.sp
.include spice/sislok_pfd.sp

vsup vdd 0 {vdd}
ven en 0 {vdd}

* static pump, biased from its own reference
* Each fresh operating point of this deck needs gmin stepping, about a second of CPU, so
* the static cases are one dc sweep of vcase. Every input moves linearly from one case to
* the next, and each point is solved from the one before it.
*   case  0     1     2     3     4     5     6     7     8     9     10    11    12
*   pump  off   up    up    up    up    dn    dn    dn    dn    up    up    dn    off
*   vhold 0.39  0.39  vlo   vmid  vhi   vhi   vmid  vlo   0.39  0.39  0.39  0.39  0.39
*   code  43    43    43    43    43    43    43    43    18    18    60    60    43
* with the pump disabled in case 12. The sweep covers the enabled cases alone and case 12
* gets an operating point of its own, because at ss and -40 C the sweep found none
* through a partly enabled pump.
xrefdc vdd 0 en ibiasdc ampdc sislok_ref
vampdc ampdc 0 0.3
vcase case 0 0
bhold vhold 0 v = pwl(v(case), 0, 0.39, 1, 0.39, 2, 0.30, 3, {0.571*vdd}, 4, {vdd-0.2}, 5, {vdd-0.2}, 6, {0.571*vdd}, 7, 0.30, 8, 0.39, 9, 0.39, 10, 0.39, 11, 0.39, 12, 0.39)
bup up 0 v = pwl(v(case), 0, 0, 1, {vdd}, 2, {vdd}, 3, {vdd}, 4, {vdd}, 5, 0, 6, 0, 7, 0, 8, 0, 9, {vdd}, 10, {vdd}, 11, 0, 12, 0)
bupb upb 0 v = {vdd} - v(up)
bdn dn 0 v = pwl(v(case), 0, 0, 1, 0, 2, 0, 3, 0, 4, 0, 5, {vdd}, 6, {vdd}, 7, {vdd}, 8, {vdd}, 9, 0, 10, 0, 11, {vdd}, 12, 0)
bdnb dnb 0 v = {vdd} - v(dn)
bpumpen pumpen 0 v = pwl(v(case), 0, {vdd}, 1, {vdd}, 2, {vdd}, 3, {vdd}, 4, {vdd}, 5, {vdd}, 6, {vdd}, 7, {vdd}, 8, {vdd}, 9, {vdd}, 10, {vdd}, 11, {vdd}, 12, 0)
bcode5 code5 0 v = pwl(v(case), 0, {vdd}, 1, {vdd}, 2, {vdd}, 3, {vdd}, 4, {vdd}, 5, {vdd}, 6, {vdd}, 7, {vdd}, 8, 0, 9, 0, 10, {vdd}, 11, {vdd}, 12, {vdd})
bcode4 code4 0 v = pwl(v(case), 0, 0, 1, 0, 2, 0, 3, 0, 4, 0, 5, 0, 6, 0, 7, 0, 8, {vdd}, 9, {vdd}, 10, {vdd}, 11, {vdd}, 12, 0)
bcode3 code3 0 v = pwl(v(case), 0, {vdd}, 1, {vdd}, 2, {vdd}, 3, {vdd}, 4, {vdd}, 5, {vdd}, 6, {vdd}, 7, {vdd}, 8, 0, 9, 0, 10, {vdd}, 11, {vdd}, 12, {vdd})
bcode2 code2 0 v = pwl(v(case), 0, 0, 1, 0, 2, 0, 3, 0, 4, 0, 5, 0, 6, 0, 7, 0, 8, 0, 9, 0, 10, {vdd}, 11, {vdd}, 12, 0)
bcode1 code1 0 v = pwl(v(case), 0, {vdd}, 1, {vdd}, 2, {vdd}, 3, {vdd}, 4, {vdd}, 5, {vdd}, 6, {vdd}, 7, {vdd}, 8, {vdd}, 9, {vdd}, 10, 0, 11, 0, 12, {vdd})
bcode0 code0 0 v = pwl(v(case), 0, {vdd}, 1, {vdd}, 2, {vdd}, 3, {vdd}, 4, {vdd}, 5, {vdd}, 6, {vdd}, 7, {vdd}, 8, 0, 9, 0, 10, 0, 11, 0, 12, {vdd})
xcpdc vdd 0 up upb dn dnb code5 code4 code3 code2 code1 code0 ibiasdc pumpen vhold sislok_cp

* current per code that the constant-bandwidth scheme relies on, 0.7 ua scaled by vdd/0.7 v and 1/res_scale
vlsb lsb 0 {1u*vdd/res_scale}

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

* The sweep needs more than the default 50 iterations a point at ss and -40 C.
.options itl2=500

* The step follows the truncation error of every charge down to 1e-18 C, so the narrow
* pump pulses get fine steps and the quiet part of each cycle coarse ones.
.option method=trap chgtol=1e-18 trtol=1
.tran 1p 12.5n 0 20p

.control
* point 10k of the sweep is case k
dc vcase 0 11 0.1
let ihold = i(bhold)
let lsb_ua = 1e6*v(lsb)[0]

* leakage at 0.39 v, both switches off
let leak = 1e9*abs(ihold[0])
echo leak_off_na = $&leak

* currents at code 43 over the window
let iup = 1e6*ihold[20]
let idn = -1e6*ihold[70]
let mismatch = 200*(iup - idn)/(iup + idn)
echo i_up_ua_vlo = $&iup
echo i_dn_ua_vlo = $&idn
echo mismatch_pct_vlo = $&mismatch
let iup = 1e6*ihold[30]
let idn = -1e6*ihold[60]
let mismatch = 200*(iup - idn)/(iup + idn)
echo i_up_ua_vmid = $&iup
echo i_dn_ua_vmid = $&idn
echo mismatch_pct_vmid = $&mismatch

* current per code at the centre tap over its design value
let lsb_ratio_up = iup/43/lsb_ua
let lsb_ratio_dn = idn/43/lsb_ua
let lsb_ratio = (lsb_ratio_up + lsb_ratio_dn)/2
echo lsb_ratio_up = $&lsb_ratio_up
echo lsb_ratio_dn = $&lsb_ratio_dn
echo lsb_ratio = $&lsb_ratio

let iup = 1e6*ihold[40]
let idn = -1e6*ihold[50]
let mismatch = 200*(iup - idn)/(iup + idn)
echo i_up_ua_vhi = $&iup
echo i_dn_ua_vhi = $&idn
echo mismatch_pct_vhi = $&mismatch

* codes 18 and 60 at 0.39 v
let iup = 1e6*ihold[90]
let idn = -1e6*ihold[80]
let mismatch = 200*(iup - idn)/(iup + idn)
echo i_up_ua_code18 = $&iup
echo i_dn_ua_code18 = $&idn
echo mismatch_pct_code18 = $&mismatch
let iup = 1e6*ihold[100]
let idn = -1e6*ihold[110]
let mismatch = 200*(iup - idn)/(iup + idn)
echo i_up_ua_code60 = $&iup
echo i_dn_ua_code60 = $&idn
echo mismatch_pct_code60 = $&mismatch

* code 43 current for the offset figure
let icp = ihold[10]
set icpval = $&icp
destroy all

* leakage at 0.39 v, pump disabled
alter vcase dc = 12
op
let leak = 1e9*abs(i(bhold))
echo leak_en_low_na = $&leak
destroy all

* locked-like run, static pump enabled again
alter vcase dc = 0
alter rfilterhold = 1e15
tran 1p 12.5n 0 20p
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
