.subckt sislok_ref vdd vss en ibias_cp ibias_amp

* enable
Nenp enb en vdd vdd pmos_lvt nfin=2 l=20n  $ logic inverter, no load
Nenn enb en vss vss nmos_lvt nfin=1 l=20n  $ logic inverter, no load

* supply divider, tap at 5*vdd/7
Ndiv top enb vdd vdd pmos_lvt nfin=32 l=20n  $ about 250 ohm on, 0.05% of the string
rtop top vset {200k*res_scale}
rbot vset vss {500k*res_scale}
cset vset vss {50f*cap_scale}

* rref from vdd, 2*vdd/7 across it
rref vdd vr {20k*res_scale}

* error amplifier
Ntail tail nd vss vss nmos_lvt nfin=16 l=320n  $ 1:1 with the master, so the loads' current per fin tracks the buffer's
Ninset da vset tail vss nmos_lvt nfin=8 l=80n  $ long and wide against offset
Ninref amp vr tail vss nmos_lvt nfin=8 l=80n  $ long and wide against offset
Nloaddiode da da vdd vdd pmos_lvt nfin=16 l=40n  $ half the tail current
Nloadmirror amp da vdd vdd pmos_lvt nfin=16 l=40n  $ 1:1 with its diode
camp amp vss {200f*cap_scale}
rout amp da {1g*res_scale}  $ sets the output while the amplifier has no current, under 10 pa in operation

* buffer to the pass gate
* The buffer runs at the loads' current per fin, so the amplifier's output sits at its
* diode side at every corner and temperature and the amplifier has no systematic offset.
* Driving the pass gate directly left the output 0.15 V above the diode side at -40 C and
* 0.13 V below it at 125 C, and the current through rref ran from 0.972 to 1.035 of VDD*2/7/Rref.
Nbufferon bufsource enb vdd vdd pmos_lvt nfin=8 l=20n  $ enable switch, a few millivolts
Nbuffer gate amp bufsource vdd pmos_lvt nfin=8 l=40n  $ quarter of the master current, same current per fin as the loads
Nreppass gate gate rep vss nmos_lvt nfin=16 l=20n  $ quarter of the pass device
Nrepmaster rep rep vss vss nmos_lvt nfin=4 l=320n  $ quarter of the master, same length

* pass device and start-up
Npass vr gate nd vss nmos_lvt nfin=64 l=20n  $ low vgs, so the buffer keeps room below vdd at ss and -40 c
Nstart vr vset nd vss nmos_lvt nfin=2 l=80n  $ long, so its current in operation leaves the pass device and the replica matched

* master and mirrors
* The regulator's pivot rests on ibias_amp, so its chain is long: at 160 and 80 nm one sigma
* on Namp, Npdiode, Nturn or Nmaster moved vring by 1.2 to 1.8 mV. At 640 nm the master's
* gate rose so far that the buffer ran out of room at ss and -40 C.
Nmaster nd nd vss vss nmos_lvt nfin=16 l=320n  $ long for matching, its gate near 0.35 V at tt
Ncp ibias_cp nd vss vss nmos_lvt nfin=16 l=320n  $ 1:1 with the master
Nturn pd nd vss vss nmos_lvt nfin=16 l=320n  $ 1:1 with the master
Npdiode pd pd vdd vdd pmos_lvt nfin=16 l=640n  $ long for matching
Namp ibias_amp pd vdd vdd pmos_lvt nfin=16 l=640n  $ 1:1 with its diode

* off state
Noffn nd enb vss vss nmos_lvt nfin=1 l=20n  $ switch, no current when on
Noffg gate enb vss vss nmos_lvt nfin=1 l=20n  $ switch, no current when on
Noffa amp enb vss vss nmos_lvt nfin=1 l=20n  $ holds the output low, so the buffer starts the loop as en rises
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
cw11 amp vss {wire_cap}
cw12 rep vss {wire_cap}
cw13 bufsource vss {wire_cap}
.ends
