.subckt sislok_ref vdd vss en ibias_cp ibias_amp

* enable
Nenp enb en vdd vdd pmos_lvt nfin=2 l=20n  $ logic inverter, no load
Nenn enb en vss vss nmos_lvt nfin=1 l=20n  $ logic inverter, no load

* supply divider, tap at 5*vdd/7
Ndiv top enb vdd vdd pmos_lvt nfin=8 l=20n  $ about 1k on, 0.2% of the string
rtop top vset {200k*res_scale}
rbot vset vss {500k*res_scale}
cset vset vss {50f*cap_scale}

* rref from vdd, 2*vdd/7 across it
rref vdd vr {20k*res_scale}

* error amplifier
Ntail tail nd vss vss nmos_lvt nfin=16 l=80n  $ 10 uA, matches the master
Ninp da vr tail vss nmos_lvt nfin=8 l=80n  $ long and wide against offset
Ninm gate vset tail vss nmos_lvt nfin=8 l=80n  $ long and wide against offset
Nlda da da vdd vdd pmos_lvt nfin=16 l=40n  $ long and wide against offset
Nldb gate da vdd vdd pmos_lvt nfin=16 l=40n  $ long and wide against offset
ccomp gate vss {50f*cap_scale}

* pass device and start-up
Npass vr gate nd vss nmos_lvt nfin=16 l=20n  $ low vgs for headroom at vr
Nstart vr vset nd vss nmos_lvt nfin=2 l=20n  $ weak once nd is up; its current also flows in rref

* master and mirrors
Nmaster nd nd vss vss nmos_lvt nfin=16 l=80n  $ wide for low vgs, 2x length for matching
Ncp ibias_cp nd vss vss nmos_lvt nfin=16 l=80n  $ 1:1 with the master
Nturn pd nd vss vss nmos_lvt nfin=16 l=80n  $ 1:1 with the master
Npdiode pd pd vdd vdd pmos_lvt nfin=16 l=80n  $ 2x length for matching
Namp ibias_amp pd vdd vdd pmos_lvt nfin=16 l=80n  $ 1:1 with its diode

* off state
Noffn nd enb vss vss nmos_lvt nfin=1 l=20n  $ switch, no current when on
Noffg gate enb vss vss nmos_lvt nfin=1 l=20n  $ switch, no current when on
Noffp pd en vdd vdd pmos_lvt nfin=1 l=20n  $ switch, no current when on

* wire
cw1 enb vss {wire_cap}
cw2 top vss {wire_cap}
cw3 vset vss {wire_cap}
cw5 vr vss {wire_cap}
cw6 tail vss {wire_cap}
cw7 da vss {wire_cap}
cw8 gate vss {wire_cap}
cw9 nd vss {wire_cap}
cw10 pd vss {wire_cap}
.ends
