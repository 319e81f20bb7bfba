sislok_cp disabled pull: a switching detector against a held tap

.include bench/sislok_driver.sp
.include spice/sislok_ref.sp
.include spice/sislok_pfd.sp
.include spice/sislok_lf.sp

vsup vdd 0 {vdd}
ven en 0 {vdd}

* detector inputs
* One input lags the other by 3.5 ns of each 4 ns cycle, so an output is high for most
* of every cycle, as while the logic counts edges with the pump disabled and the ring
* away from its target.
vlead lead 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
vlag lag 0 pulse(0 {vdd} 4.5n 20p 20p 1.98n 4n)
xdrvlead lead leadin vdd 0 bench_driver
xdrvlag lag lagin vdd 0 bench_driver

* disabled pumps at code 43, up held by one detector and dn by the other
xref vdd 0 en ibias amp sislok_ref
vamp amp 0 0.3
xpfdup vdd 0 leadin lagin upup upbup dnup dnbup sislok_pfd
xpfddn vdd 0 lagin leadin updn upbdn dndn dnbdn sislok_pfd
xcpup vdd 0 upup upbup dnup dnbup vdd 0 vdd 0 vdd vdd ibias 0 pumpup sislok_cp
xcpdn vdd 0 updn upbdn dndn dnbdn vdd 0 vdd 0 vdd vdd ibias 0 pumpdn sislok_cp
vsenseup pumpup vctrlup 0
vsensedn pumpdn vctrldn 0

* filters held at the mid tap through the preset's largest source impedance
xlfup vdd 0 vctrlup vc1up sislok_lf
xlfdn vdd 0 vctrldn vc1dn sislok_lf
rtapup vctrlup tap 400
rtapdn vctrldn tap 400
vtap tap 0 {0.571*vdd}

* Several detectors in one deck need the pfd bench's shunt at -40 C. Through the pump's
* output it adds about 1 nA, 0.4 uV on the tap.
.options rshunt=1e9
.option method=trap chgtol=1e-18 trtol=1
.tran 1p 8.5n 0 20p

.control
run

* shift of the held tap over the last cycle, from the disabled pump's mean current
meas tran iup avg i(vsenseup) from=4.5n to=8.5n
meas tran idn avg i(vsensedn) from=4.5n to=8.5n
meas tran dutyup avg v(upup) from=4.5n to=8.5n
meas tran dutydn avg v(dndn) from=4.5n to=8.5n
let supply = @vsup[dc]
let up_duty = dutyup/supply
let dn_duty = dutydn/supply
let pull_up_uv = 1e6*400*iup
let pull_dn_uv = 1e6*400*idn
let pull_uv = max(abs(pull_up_uv), abs(pull_dn_uv))
echo up_duty = $&up_duty
echo dn_duty = $&dn_duty
echo pull_up_uv = $&pull_up_uv
echo pull_dn_uv = $&pull_dn_uv
echo pull_uv = $&pull_uv
.endc
.end
