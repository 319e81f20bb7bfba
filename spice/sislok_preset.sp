.subckt sislok_preset vdd vss vctrl vc1 pre_en sel1 sel0

* select decode
Nenablep pre_enb pre_en vdd vdd pmos_lvt nfin=1 l=20n  $ slow onto the 1536-fin switch gate, well inside a 64 ns preset
Nenablen pre_enb pre_en vss vss nmos_lvt nfin=1 l=20n  $ slow onto the 1536-fin switch gate, well inside a 64 ns preset
Nenabledrivep pre_on pre_enb vdd vdd pmos_lvt nfin=8 l=20n  $ about 1 ns onto the 3072-fin switch gate
Nenabledriven pre_on pre_enb vss vss nmos_lvt nfin=8 l=20n  $ about 1 ns onto the 3072-fin switch gate
Nsel1invp sel1b sel1 vdd vdd pmos_lvt nfin=1 l=20n  $ logic only
Nsel1invn sel1b sel1 vss vss nmos_lvt nfin=1 l=20n  $ logic only
Nsel0invp sel0b sel0 vdd vdd pmos_lvt nfin=1 l=20n  $ logic only
Nsel0invn sel0b sel0 vss vss nmos_lvt nfin=1 l=20n  $ logic only
Nlowselp0 lowb pre_en vdd vdd pmos_lvt nfin=1 l=20n  $ logic only
Nlowselp1 lowb sel0 vdd vdd pmos_lvt nfin=1 l=20n  $ logic only
Nlowselp2 lowb sel1b vdd vdd pmos_lvt nfin=1 l=20n  $ logic only
Nlowseln0 lowb pre_en lowsels0 vss nmos_lvt nfin=1 l=20n  $ logic only
Nlowseln1 lowsels0 sel0 lowsels1 vss nmos_lvt nfin=1 l=20n  $ logic only
Nlowseln2 lowsels1 sel1b vss vss nmos_lvt nfin=1 l=20n  $ logic only
Nhighselp0 highb pre_en vdd vdd pmos_lvt nfin=1 l=20n  $ logic only
Nhighselp1 highb sel1 vdd vdd pmos_lvt nfin=1 l=20n  $ logic only
Nhighselp2 highb sel0b vdd vdd pmos_lvt nfin=1 l=20n  $ logic only
Nhighseln0 highb pre_en highsels0 vss nmos_lvt nfin=1 l=20n  $ logic only
Nhighseln1 highsels0 sel1 highsels1 vss nmos_lvt nfin=1 l=20n  $ logic only
Nhighseln2 highsels1 sel0b vss vss nmos_lvt nfin=1 l=20n  $ logic only
Nmidselp0 midb pre_en vdd vdd pmos_lvt nfin=1 l=20n  $ logic only
Nmidselp1 midb lowb vdd vdd pmos_lvt nfin=1 l=20n  $ logic only
Nmidselp2 midb highb vdd vdd pmos_lvt nfin=1 l=20n  $ logic only
Nmidseln0 midb pre_en midsels0 vss nmos_lvt nfin=1 l=20n  $ logic only
Nmidseln1 midsels0 lowb midsels1 vss nmos_lvt nfin=1 l=20n  $ logic only
Nmidseln2 midsels1 highb vss vss nmos_lvt nfin=1 l=20n  $ logic only
Nlowdrivep low lowb vdd vdd pmos_lvt nfin=4 l=20n  $ drives two gate banks
Nlowdriven low lowb vss vss nmos_lvt nfin=4 l=20n  $ drives two gate banks
Nhighdrivep high highb vdd vdd pmos_lvt nfin=4 l=20n  $ drives two gate banks
Nhighdriven high highb vss vss nmos_lvt nfin=4 l=20n  $ drives two gate banks
Nmiddrivep mid midb vdd vdd pmos_lvt nfin=4 l=20n  $ drives two gate banks
Nmiddriven mid midb vss vss nmos_lvt nfin=4 l=20n  $ drives two gate banks

* ladder, switched at both ends
* The switches are about 1% of the 580 ohm ladder, so the tap span holds its
* fraction of VDD when the resistors and the devices spread apart. Their
* resistance at typical is taken out of the end resistors.
Nladderon ladtop pre_enb vdd vdd pmos_lvt nfin=1536 l=20n  $ 4.7 ohm, 0.8% of the ladder
rtop ladtop tap2 {210.5*res_scale}
rupper tap2 tapmid {33.64*res_scale}
rlower tapmid tap1 {49.30*res_scale}
rbottom tap1 ladbot {280.2*res_scale}
Nladderoff ladbot pre_on vss vss nmos_lvt nfin=3072 l=20n  $ 1.7 ohm, twice the pmos fins to match its leakage when idle

* idle hold
* The cut-off ladder would float toward a rail, and one half of every
* tap gate would then leak at full strength onto vctrl and vc1. This
* divider holds the taps near the mid tap, where both halves stay
* well below threshold. Its ratio is the mid tap's, so it loads the
* running ladder with no current.
rholdtop vdd tapmid {17.5k*res_scale}
rholdbot tapmid vss {23.3k*res_scale}
* 17 uA, 10 kohm against the difference of the end switches' leakage at 125 c

* tap gates onto vctrl and vc1
Nlowvctrln tap1 low vctrl vss nmos_lvt nfin=72 l=20n  $ 200 ohm with its pmos at ss and -40 c, the worst end
Nlowvctrlp tap1 lowb vctrl vdd pmos_lvt nfin=72 l=20n  $ 200 ohm with its nmos at ss and -40 c, the worst end
Nlowvc1n tap1 low vc1 vss nmos_lvt nfin=72 l=20n  $ 200 ohm with its pmos at ss and -40 c, the worst end
Nlowvc1p tap1 lowb vc1 vdd pmos_lvt nfin=72 l=20n  $ 200 ohm with its nmos at ss and -40 c, the worst end
Nmidvctrln tapmid mid vctrl vss nmos_lvt nfin=72 l=20n  $ 200 ohm with its pmos at ss and -40 c, the worst end
Nmidvctrlp tapmid midb vctrl vdd pmos_lvt nfin=72 l=20n  $ 200 ohm with its nmos at ss and -40 c, the worst end
Nmidvc1n tapmid mid vc1 vss nmos_lvt nfin=72 l=20n  $ 200 ohm with its pmos at ss and -40 c, the worst end
Nmidvc1p tapmid midb vc1 vdd pmos_lvt nfin=72 l=20n  $ 200 ohm with its nmos at ss and -40 c, the worst end
Nhighvctrln tap2 high vctrl vss nmos_lvt nfin=72 l=20n  $ 200 ohm with its pmos at ss and -40 c, the worst end
Nhighvctrlp tap2 highb vctrl vdd pmos_lvt nfin=72 l=20n  $ 200 ohm with its nmos at ss and -40 c, the worst end
Nhighvc1n tap2 high vc1 vss nmos_lvt nfin=72 l=20n  $ 200 ohm with its pmos at ss and -40 c, the worst end
Nhighvc1p tap2 highb vc1 vdd pmos_lvt nfin=72 l=20n  $ 200 ohm with its nmos at ss and -40 c, the worst end

* wire loads
chigh high vss {wire_cap}
chighb highb vss {wire_cap}
chighsels0 highsels0 vss {wire_cap}
chighsels1 highsels1 vss {wire_cap}
cladbot ladbot vss {wire_cap}
cladtop ladtop vss {wire_cap}
clow low vss {wire_cap}
clowb lowb vss {wire_cap}
clowsels0 lowsels0 vss {wire_cap}
clowsels1 lowsels1 vss {wire_cap}
cmid mid vss {wire_cap}
cmidb midb vss {wire_cap}
cmidsels0 midsels0 vss {wire_cap}
cmidsels1 midsels1 vss {wire_cap}
cpre_enb pre_enb vss {wire_cap}
cpre_on pre_on vss {wire_cap}
csel0b sel0b vss {wire_cap}
csel1b sel1b vss {wire_cap}
ctap1 tap1 vss {wire_cap}
ctap2 tap2 vss {wire_cap}
ctapmid tapmid vss {wire_cap}
.ends
