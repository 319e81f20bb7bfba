sislok_ref bench: bias currents into pump and amplifier diode loads, start from a supply ramp

vsup vdd 0 pwl(0 0 20n {vdd})
ven en 0 pwl(0 0 20n {vdd})
xref vdd 0 en ibias_cp ibias_amp sislok_ref

* pump master diode
vcp pdiode ibias_cp 0
Npump pdiode pdiode vdd vdd pmos_lvt nfin=8 l=40n

* amplifier bias diode
vamp ibias_amp ndiode 0
Namp ndiode ndiode 0 0 nmos_lvt nfin=8 l=40n

* ideal master current, 2*vdd/7 over rref, as a voltage
vnom inom 0 {2*vdd/7/(20k*res_scale)}

.option method=trap
.tran 20p 300n 0 200p

.control
run
let v_rref = v(vdd) - v(xref.vr)
meas tran i_cp_a avg i(vcp) from=250n to=300n
meas tran i_amp_a avg i(vamp) from=250n to=300n
meas tran v_rref_v avg v_rref from=250n to=300n
meas tran i_sup_a avg i(vsup) from=250n to=300n
meas tran i_nom_a avg v(inom) from=250n to=300n
* start is 90% of the settled current, so a mirror off its ratio still has a start time
let i_start = 0.9*i_cp_a
meas tran t_start_s when i(vcp)=$&i_start rise=1
let i_cp_ua = 1e6*i_cp_a
let i_amp_ua = 1e6*i_amp_a
let i_nom_ua = 1e6*i_nom_a
let i_cp_err_pct = 100*(i_cp_a/i_nom_a - 1)
let i_amp_err_pct = 100*(i_amp_a/i_nom_a - 1)
let v_rref_mv = 1e3*v_rref_v
let i_supply_ua = -1e6*i_sup_a
let start_ns = 1e9*t_start_s
let started = (abs(i_cp_err_pct) lt 20) and (abs(i_amp_err_pct) lt 20)
print i_cp_ua i_amp_ua i_nom_ua i_cp_err_pct i_amp_err_pct v_rref_mv i_supply_ua start_ns started
.endc
.end
