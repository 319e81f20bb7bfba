.subckt sislok_reg vdd vss vctrl ibias_amp en vring

* attenuator, beta 0.5 toward 0.93*vdd
ratt vctrl va {40meg*res_scale}
rup vdd va {43meg*res_scale}
rdown va vss {571meg*res_scale}
catt vctrl va {200f*cap_scale}
cup vdd va {186f*cap_scale}
cdown va vss {14f*cap_scale}

* tail bias
Nbias ibias_amp ibias_amp vss vss nmos_lvt nfin=4 l=40n  $ diode for the reference current, 2x length for matching
Ntail tail ibias_amp sw vss nmos_lvt nfin=64 l=40n  $ 160 uA, sets the gate pole above crossover
Nsw sw en vss vss nmos_lvt nfin=64 l=20n  $ series switch, small drop

* error amplifier
Nfb da vring tail vss nmos_lvt nfin=16 l=40n  $ 2x length against offset
Nin gate va tail vss nmos_lvt nfin=16 l=40n  $ 2x length against offset
Nlda da da vdd vdd pmos_lvt nfin=16 l=20n  $ short, keeps the gate pole above crossover
Nldb gate da vdd vdd pmos_lvt nfin=16 l=20n  $ short, keeps the gate pole above crossover

* pass device and decoupling
Npass vring gate vdd vdd pmos_lvt nfin=240 l=20n  $ 1 mA at 0.12 v drop, ss cold
Noff gate en vdd vdd pmos_lvt nfin=2 l=20n  $ holds the pass device off
Nbleed vring ibias_amp vss vss nmos_lvt nfin=80 l=40n  $ 200 uA, holds the pass gm at light ring load
* output pole is the dominant one, so the decoupling sets the crossover
cdec vring vss {25p*cap_scale}

* wire
cw1 va vss {wire_cap}
cw2 tail vss {wire_cap}
cw3 sw vss {wire_cap}
cw4 da vss {wire_cap}
cw5 gate vss {wire_cap}
.ends
