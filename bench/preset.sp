sislok_preset bench: tap voltages, settling onto the filter, source impedance and leakage

.include spice/sislok_lf.sp

vsup vdd 0 {vdd}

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

* leakage with the preset idle, both outputs held at the mid tap
xpresetoff vdd 0 vleak vleakc1 0 0 0 sislok_preset
vleak vleak 0 0.39
vleakc1 vleakc1 0 0.39

.option method=trap
.tran 10p 130n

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

meas tran ileak avg i(vleak) from=100n to=130n
meas tran ileakc1 avg i(vleakc1) from=100n to=130n
let leak_na = 1e9*abs(ileak)
let leak_vc1_na = 1e9*abs(ileakc1)

echo v1_v = $&v1_v
echo vmid_v = $&vmid_v
echo v2_v = $&v2_v
echo settle_ns = $&settle_ns
echo vc1_error_mv = $&vc1_error_mv
echo r_source_ohm = $&r_source_ohm
echo leak_na = $&leak_na
echo leak_vc1_na = $&leak_vc1_na
.endc
.end
