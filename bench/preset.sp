sislok_preset bench: tap voltages, settling onto the filter, source impedance and leakage

.include spice/sislok_lf.sp

* supply ramped from zero with no operating point, because at ff and -40 c
* the DC solution of the idle cells diverges
vsup vdd 0 pwl(0 0 1n {vdd})

* mid tap from 2 ns, low tap from 50 ns, high tap from 90 ns
ven pre_en 0 pwl(0 0 2n 0 2.02n {vdd})
vsel1 sel1 0 pwl(0 0 90n 0 90.02n {vdd})
vsel0 sel0 0 pwl(0 0 50n 0 50.02n {vdd} 90n {vdd} 90.02n 0)
xpreset vdd 0 vctrl vc1 pre_en sel1 sel0 sislok_preset
xlf vdd 0 vctrl vc1 sislok_lf
.ic v(vctrl)=0.34 v(vc1)=0.34

* source impedance, mid tap, vctrl stepped by 10 mv at 20 ns and vc1 left open
xpresetr vdd 0 vforce vopen vdd 0 0 sislok_preset
vforce vforce 0 pwl(0 0.38 20n 0.38 20.1n 0.39)
copen vopen 0 {wire_cap}

* leakage with the preset idle, outputs held at the mid tap and at both window ends
xidlemid vdd 0 vleakmid vleakmidc1 0 0 0 sislok_preset
vleakmid vleakmid 0 {0.571*vdd}
vleakmidc1 vleakmidc1 0 {0.571*vdd}
xidlelow vdd 0 vleaklow vleaklowc1 0 0 0 sislok_preset
vleaklow vleaklow 0 0.30
vleaklowc1 vleaklowc1 0 0.30
xidlehigh vdd 0 vleakhigh vleakhighc1 0 0 0 sislok_preset
vleakhigh vleakhigh 0 {vdd-0.20}
vleakhighc1 vleakhighc1 0 {vdd-0.20}

* Gear follows the slow settling with steps of up to 100 ps; trap at 20 ps fails at
* the sel edges at ff, -40 C and passives +20%.
.option method=gear
.tran 10p 130n 0 100p uic

.control
run
meas tran vmid_v avg v(vctrl) from=45n to=50n
meas tran v1_v avg v(vctrl) from=85n to=90n
meas tran v2_v avg v(vctrl) from=125n to=130n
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

meas tran iforce_a avg i(vforce) from=15n to=19n
meas tran iforce_b avg i(vforce) from=35n to=39n
let r_source_ohm = 10m/(iforce_a - iforce_b)

meas tran ileakmid avg i(vleakmid) from=100n to=130n
meas tran ileaklow avg i(vleaklow) from=100n to=130n
meas tran ileakhigh avg i(vleakhigh) from=100n to=130n
meas tran ileakmidc1 avg i(vleakmidc1) from=100n to=130n
meas tran ileaklowc1 avg i(vleaklowc1) from=100n to=130n
meas tran ileakhighc1 avg i(vleakhighc1) from=100n to=130n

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
echo r_source_ohm = $&r_source_ohm
echo leak_vctrl_na = $&leak_vctrl_na
echo leak_na = $&leak_na
echo leak_vc1_na = $&leak_vc1_na
.endc
.end
