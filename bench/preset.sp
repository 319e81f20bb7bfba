sislok_preset bench: tap voltages, settling onto the filter, source impedance and leakage

.include spice/sislok_lf.sp
.include bench/sislok_driver.sp

* Supply and every held source ramp from zero together, with no operating point.
* The DC solution of the idle cells diverges at the cold ends, and a source that
* starts at its full value against unpowered cells stops the run at the ramp.
vsup vdd 0 pwl(0 0 1n {vdd})

* selects and enable through the benches' driver
* mid tap from 2 ns, low tap from 50 ns, high tap from 114 ns, each held for the
* 16 reference cycles that calibration allows a tap to settle
vendrive endrive 0 pwl(0 0 2n 0 2.02n {vdd})
vsel1drive sel1drive 0 pwl(0 0 114n 0 114.02n {vdd})
vsel0drive sel0drive 0 pwl(0 0 50n 0 50.02n {vdd} 114n {vdd} 114.02n 0)
xenable endrive pre_en vdd 0 bench_driver
xsel1 sel1drive sel1 vdd 0 bench_driver
xsel0 sel0drive sel0 vdd 0 bench_driver
cpre_en pre_en 0 {wire_cap}
csel1 sel1 0 {wire_cap}
csel0 sel0 0 {wire_cap}

xpreset vdd 0 vctrl vc1 pre_en sel1 sel0 sislok_preset
xlf vdd 0 vctrl vc1 sislok_lf
.ic v(vctrl)=0.34 v(vc1)=0.34

* source impedance at each tap, vctrl stepped by 10 mv across the tap at 20 ns and vc1 left open
xpresetlow vdd 0 vforcelow vopenlow vdd 0 vdd sislok_preset
vforcelow vforcelow 0 pwl(0 0 1n {0.486*vdd-5m} 20n {0.486*vdd-5m} 20.1n {0.486*vdd+5m})
copenlow vopenlow 0 {wire_cap}
xpresetmid vdd 0 vforcemid vopenmid vdd 0 0 sislok_preset
vforcemid vforcemid 0 pwl(0 0 1n {0.571*vdd-5m} 20n {0.571*vdd-5m} 20.1n {0.571*vdd+5m})
copenmid vopenmid 0 {wire_cap}
xpresethigh vdd 0 vforcehigh vopenhigh vdd vdd 0 sislok_preset
vforcehigh vforcehigh 0 pwl(0 0 1n {0.629*vdd-5m} 20n {0.629*vdd-5m} 20.1n {0.629*vdd+5m})
copenhigh vopenhigh 0 {wire_cap}

* leakage with the preset idle, outputs held at the mid tap and at both window ends
xidlemid vdd 0 vleakmid vleakmidc1 0 0 0 sislok_preset
vleakmid vleakmid 0 pwl(0 0 1n {0.571*vdd})
vleakmidc1 vleakmidc1 0 pwl(0 0 1n {0.571*vdd})
xidlelow vdd 0 vleaklow vleaklowc1 0 0 0 sislok_preset
vleaklow vleaklow 0 pwl(0 0 1n 0.30)
vleaklowc1 vleaklowc1 0 pwl(0 0 1n 0.30)
xidlehigh vdd 0 vleakhigh vleakhighc1 0 0 0 sislok_preset
vleakhigh vleakhigh 0 pwl(0 0 1n {vdd-0.20})
vleakhighc1 vleakhighc1 0 pwl(0 0 1n {vdd-0.20})

* Gear follows the slow settling with steps of up to 100 ps. At the default reltol
* three of the ten corner and crossing runs stopped with "timestep too small", and
* 1e-4 runs all ten.
.option method=gear reltol=1e-4
.tran 10p 178n 0 100p uic

.control
run
meas tran vmid_v avg v(vctrl) from=45n to=50n
meas tran v1_v avg v(vctrl) from=109n to=114n
meas tran v2_v avg v(vctrl) from=173n to=178n
meas tran vc1_end avg v(vc1) from=45n to=50n

* settling of both nodes to 1 mv of the mid tap
let lo = vmid_v - 1m
let hi = vmid_v + 1m
meas tran vctrl_lo when v(vctrl)=lo cross=last from=2n to=50n
meas tran vc1_lo when v(vc1)=lo cross=last from=2n to=50n
let settle_ns = 1e9*(vctrl_lo - 2n)
if vc1_lo gt vctrl_lo
  let settle_ns = 1e9*(vc1_lo - 2n)
end
let vc1_error_mv = 1e3*(vc1_end - vmid_v)

meas tran ilow_a avg i(vforcelow) from=15n to=19n
meas tran ilow_b avg i(vforcelow) from=35n to=39n
meas tran imid_a avg i(vforcemid) from=15n to=19n
meas tran imid_b avg i(vforcemid) from=35n to=39n
meas tran ihigh_a avg i(vforcehigh) from=15n to=19n
meas tran ihigh_b avg i(vforcehigh) from=35n to=39n
let r_low_ohm = 10m/(ilow_a - ilow_b)
let r_mid_ohm = 10m/(imid_a - imid_b)
let r_high_ohm = 10m/(ihigh_a - ihigh_b)

* r_source_ohm is the worst of the three taps
let r_source_ohm = r_low_ohm
if r_mid_ohm gt r_source_ohm
  let r_source_ohm = r_mid_ohm
end
if r_high_ohm gt r_source_ohm
  let r_source_ohm = r_high_ohm
end

meas tran ileakmid avg i(vleakmid) from=150n to=178n
meas tran ileaklow avg i(vleaklow) from=150n to=178n
meas tran ileakhigh avg i(vleakhigh) from=150n to=178n
meas tran ileakmidc1 avg i(vleakmidc1) from=150n to=178n
meas tran ileaklowc1 avg i(vleaklowc1) from=150n to=178n
meas tran ileakhighc1 avg i(vleakhighc1) from=150n to=178n

* worst of the three held voltages on each output
let leak_vctrl_na = 1e9*abs(ileakmid)
if 1e9*abs(ileaklow) gt leak_vctrl_na
  let leak_vctrl_na = 1e9*abs(ileaklow)
end
if 1e9*abs(ileakhigh) gt leak_vctrl_na
  let leak_vctrl_na = 1e9*abs(ileakhigh)
end
let leak_vc1_na = 1e9*abs(ileakmidc1)
if 1e9*abs(ileaklowc1) gt leak_vc1_na
  let leak_vc1_na = 1e9*abs(ileaklowc1)
end
if 1e9*abs(ileakhighc1) gt leak_vc1_na
  let leak_vc1_na = 1e9*abs(ileakhighc1)
end

* leak_na is the larger of the two outputs
let leak_na = leak_vctrl_na
if leak_vc1_na gt leak_na
  let leak_na = leak_vc1_na
end

* span of the gain taps over vdd, against the plan's 0.629 - 0.486
let supply = v(vdd)[length(v(vdd)) - 1]
let tap_span_ratio = (v2_v - v1_v)/supply/0.143
echo v1_v = $&v1_v
echo vmid_v = $&vmid_v
echo v2_v = $&v2_v
echo tap_span_ratio = $&tap_span_ratio
echo settle_ns = $&settle_ns
echo vc1_error_mv = $&vc1_error_mv
echo r_low_ohm = $&r_low_ohm
echo r_mid_ohm = $&r_mid_ohm
echo r_high_ohm = $&r_high_ohm
echo r_source_ohm = $&r_source_ohm
echo leak_vctrl_na = $&leak_vctrl_na
echo leak_na = $&leak_na
echo leak_vc1_na = $&leak_vc1_na
.endc
.end
