sislok_cp start: the pump enabled after the reference has run with it disabled

* As in the top: the reference runs from en high, its ibias_cp feeds the pump's ibias,
* and cp_en stays low for 1 us, as through the sequencer's start-up, band search and
* gain counts. cp_en then rises from 0 V through 1 kohm with a 50 ps edge. One copy
* holds its up switch on and the other its dn switch, both at code 43 into vctrl held
* at the centre tap. The currents are read 48 reference cycles (192 ns) after the edge,
* when the sequencer releases the loop, and 24 cycles after it.

.include spice/sislok_ref.sp

vsup vdd 0 {vdd}
ven en 0 {vdd}

* cp_en, low from the operating point to 1 us
vcpensrc cpensrc 0 pwl(0 0 1u 0 1.00005u {vdd})
rcpen cpensrc cpen 1k

* the source current, held on
xrefup vdd 0 en ibiasup ampup sislok_ref
vampup ampup 0 0.3
xcpup vdd 0 vdd 0 0 vdd vdd 0 vdd 0 vdd vdd ibiasup cpen outup sislok_cp
vsenseup outup tap 0

* the sink current, held on
xrefdn vdd 0 en ibiasdn ampdn sislok_ref
vampdn ampdn 0 0.3
xcpdn vdd 0 0 vdd vdd 0 vdd 0 vdd 0 vdd vdd ibiasdn cpen outdn sislok_cp
vsensedn outdn tap 0

vtap tap 0 {0.571*vdd}

* current per code that the constant-bandwidth scheme relies on, 0.7 ua scaled by vdd/0.7 v and 1/res_scale
vlsb lsb 0 {1u*vdd/res_scale}

* At -40 C the operating point with the pump disabled needs the pfd bench's 1 Gohm shunt
* on every node; through the two outputs it adds about 12 nA, 0.04% of the currents read.
.options rshunt=1e9
* The pump bench's step control: with the default tolerances the solver stops at the
* cp_en edge with a step too small.
.option method=trap chgtol=1e-18 trtol=1
.tran 0.1n 1.25u 0 1n

.control
run
let lsb_ua = 1e6*v(lsb)[0]
let nominal = 43*lsb_ua
let vhalf = v(en)[0]/2
meas tran tedge when v(cpen)=$&vhalf rise=1
let t24 = tedge + 96n
let t48 = tedge + 192n
meas tran iup24 find i(vsenseup) at=$&t24
meas tran idn24 find i(vsensedn) at=$&t24
meas tran iup48 find i(vsenseup) at=$&t48
meas tran idn48 find i(vsensedn) at=$&t48
meas tran iupend find i(vsenseup) at=1.25u
meas tran idnend find i(vsensedn) at=1.25u
* the up current flows from the pump into the sense source, the dn current out of it
let start24_up = 1e6*iup24/nominal
let start24_dn = -1e6*idn24/nominal
let start_ratio_up = 1e6*iup48/nominal
let start_ratio_dn = -1e6*idn48/nominal
let end_ratio_up = 1e6*iupend/nominal
let end_ratio_dn = -1e6*idnend/nominal
echo start24_up = $&start24_up
echo start24_dn = $&start24_dn
echo start_ratio_up = $&start_ratio_up
echo start_ratio_dn = $&start_ratio_dn
echo end_ratio_up = $&end_ratio_up
echo end_ratio_dn = $&end_ratio_dn
.endc
.end
