.subckt sislok_reg vdd vss vctrl ibias_amp en vring

* bias and its turn to a pmos reference
Nbias ibias_amp ibias_amp vss vss nmos_lvt nfin=4 l=40n  $ diode for the reference current, 2x length for matching
Nturn pref ibias_amp vss vss nmos_lvt nfin=4 l=40n  $ 10 uA, 1:1 with the diode
Npref pref pref vdd vdd pmos_lvt nfin=8 l=80n  $ long for matching with the mirrors below

* The mapping gives va = vpivot + g(T)*(vctrl - vbottom), with g rising about as absolute
* temperature, because the ring needs that much more vring hot above its zero-temperature-
* coefficient supply. The pivot is a ring-length diode near that point, so it moves little
* with process, temperature or vdd. The stage runs at tens of microamperes and its resistors
* are a few kilohms, because its noise reaches vring at the gain of the loop.
Npivsrc vpivot pref vdd vdd pmos_lvt nfin=400 l=80n  $ 500 uA, so the load's current moves the pivot by about 3 mV at most
Npivot vpivot vpivot vss vss nmos_lvt nfin=40 l=40n  $ 12 uA a fin is near its zero-temperature-coefficient point
rbot1 vpivot vbottom {160k*res_scale}
rbot2 vbottom vss {300k*res_scale}

* transconductor, vctrl sees only a gate
Nrepsrc nrep pref vdd vdd pmos_lvt nfin=30 l=80n  $ 37 uA for each tail
Nrep nrep vbottom srep vss nmos_lvt nfin=1920 l=40n  $ replica of Nbot, so the tails sit at the pair's own source voltage
Nreptail srep nrep vss vss nmos_lvt nfin=960 l=200n  $ long for matching with the tails
Nctl dctl vctrl sctl vss nmos_lvt nfin=1920 l=40n  $ wide for a low vgs at the window bottom
Nbot dbot vbottom sbot vss nmos_lvt nfin=1920 l=40n  $ matches Nctl
rdegen sctl sbot {8.33k*res_scale}
Ntailctl sctl nrep vss vss nmos_lvt nfin=960 l=200n  $ 1:1 with the replica tail
Ntailbot sbot nrep vss vss nmos_lvt nfin=960 l=200n  $ 1:1 with the replica tail
Nmirctl dctl dctl vdd vdd pmos_lvt nfin=480 l=200n  $ weak inversion, keeps Nctl out of triode at the ss window top
Ncopyctl gctl dctl vdd vdd pmos_lvt nfin=480 l=200n  $ 1:1 with its diode
Nmirbot dbot dbot vdd vdd pmos_lvt nfin=480 l=200n  $ matches Nmirctl
Ncopybot gbot dbot vdd vdd pmos_lvt nfin=480 l=200n  $ 1:1 with its diode

* Translinear gain cell in weak inversion. The output pair steers a ptat tail by the
* ratio of the input currents, so the difference current is i*(I_ptat/I_in), which
* makes the gain track absolute temperature while the resistors' spread cancels.
Nlogctl gctl gctl slog vss nmos_lvt nfin=1920 l=100n  $ weak inversion at 60 to 120 uA
Nlogbot gbot gbot slog vss nmos_lvt nfin=1920 l=100n  $ matches Nlogctl
rlog slog vss {2k*res_scale}
Nexpctl oset gctl stail vss nmos_lvt nfin=1920 l=200n  $ long for matching in the translinear loop
Nexpbot va gbot stail vss nmos_lvt nfin=1920 l=200n  $ matches Nexpctl
Nptattail stail ptatg vss vss nmos_lvt nfin=3840 l=100n  $ 8x the ptat diode
* the tail less a constant share rises faster than absolute temperature, which makes up
* for the input pair's loss of gain hot
Nconst stail pref vdd vdd pmos_lvt nfin=28 l=150n  $ constant share of about 28 uA, sets how fast the gain rises hot

* ptat cell, a current-density ratio of 8 across rptat
Nptatd ptatg ptatg vss vss nmos_lvt nfin=480 l=100n  $ weak inversion
Nptatr ptatm ptatg sptat vss nmos_lvt nfin=3840 l=100n  $ 8x the density of Nptatd
rptat sptat vss {5.67k*res_scale}
Nptatm ptatm ptatm vdd vdd pmos_lvt nfin=120 l=100n  $ 1:1 mirror closes the loop
Nptatc ptatg ptatm vdd vdd pmos_lvt nfin=120 l=100n  $ 1:1 with its diode
* The cell also rests with no current. While ptatg is low, Nsense is off, Nstart's gate
* is pulled high and Nstart draws current through Nptatm until the loop holds itself.
Npull kick pref vdd vdd pmos_lvt nfin=1 l=400n  $ weak pull-up, about 0.25 uA
Nsense kick ptatg vss vss nmos_lvt nfin=960 l=100n  $ 2x the ptat diode, overpowers Npull once the cell runs
Nstart ptatm kick ptatg vss nmos_lvt nfin=1 l=100n  $ off in operation, kick near vss

* output into the load to the pivot
Noutd oset oset vdd vdd pmos_lvt nfin=480 l=200n  $ long for matching, Nout keeps about 0.13 V at the ss window top hot
Nout va oset vdd vdd pmos_lvt nfin=480 l=200n  $ 1:1 with its diode
rload va vpivot {3.27k*res_scale}

* tail bias
Ntail tail ibias_amp sw vss nmos_lvt nfin=256 l=40n  $ 0.5 mA at tt, puts the wide pass gate's pole above crossover
Nsw sw en vss vss nmos_lvt nfin=256 l=20n  $ series switch, small drop

* error amplifier
Nfb da fb tail vss nmos_lvt nfin=64 l=40n  $ 2x length against offset, width to carry the tail at its old density
Nin gate va tail vss nmos_lvt nfin=64 l=40n  $ matches Nfb
Nlda da da vdd vdd pmos_lvt nfin=192 l=20n  $ keeps its density ratio to the pass device, so the gate rests near da
Nldb gate da vdd vdd pmos_lvt nfin=192 l=20n  $ matches Nlda

* feedback about the pivot, vring = vpivot + (va - vpivot)/0.75, so that the mapping's
* output devices keep 0.13 V of headroom at the ss window top when hot
rfbtop vring fb {5k*res_scale}
rfbbot fb vpivot {15k*res_scale}

* pass device and decoupling
Npass vring gate vdd vdd pmos_lvt nfin=960 l=20n  $ near weak inversion, so 80 mV at the ss window top hot leaves it gain
Noff gate en vdd vdd pmos_lvt nfin=2 l=20n  $ holds the pass device off
* Weak pull toward the pass device's on state, under 5 nA. Without it the operating point
* of the ring bench at ff, -40 C did not converge.
rgate gate vss {100meg*res_scale}
Nbleed vring ibias_amp vss vss nmos_lvt nfin=80 l=40n  $ 200 uA, holds the pass gm at light ring load
* The output pole is the dominant one, so the decoupling sets the crossover. It is a gate,
* whose capacitance rises with the devices' speed (23 pF at ss, 125 C, 43 pF at ff, -40 C),
* which holds the crossover against process. As one device its contact resistance showed
* 7.9 mS of loss at 32 GHz, which the reg_loop bench reads as load, so it is split in 100.
Ndec vss vring vss vss nmos_lvt nfin=1400 l=100n m=100  $ 23 pF at ss, 125 C

* bias decoupling against noise. A capacitor on pref as well doubled the start-up time at
* ss, -40 C, so pref is left bare.
cbottom vbottom vss {2p*cap_scale}
cptat ptatg vss {2p*cap_scale}

* wire
cw1 va vss {wire_cap}
cw2 tail vss {wire_cap}
cw3 sw vss {wire_cap}
cw4 da vss {wire_cap}
cw5 gate vss {wire_cap}
cw24 fb vss {wire_cap}
cw6 pref vss {wire_cap}
cw7 vpivot vss {wire_cap}
cw8 vbottom vss {wire_cap}
cw9 nrep vss {wire_cap}
cw10 srep vss {wire_cap}
cw11 dctl vss {wire_cap}
cw12 dbot vss {wire_cap}
cw13 sctl vss {wire_cap}
cw14 sbot vss {wire_cap}
cw15 gctl vss {wire_cap}
cw16 gbot vss {wire_cap}
cw17 slog vss {wire_cap}
cw18 stail vss {wire_cap}
cw19 oset vss {wire_cap}
cw20 ptatg vss {wire_cap}
cw21 ptatm vss {wire_cap}
cw22 sptat vss {wire_cap}
cw23 kick vss {wire_cap}
.ends
