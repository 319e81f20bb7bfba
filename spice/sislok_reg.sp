.subckt sislok_reg vdd vss vctrl ibias_amp en vring

* bias and its turn to a pmos reference
* The pivot's current and the law's come from copies of this bias, so the chain is long:
* with 4 fins at 40 nm and 8 at 80 nm, one sigma of offset on Nturn, Nbias or Npref moved
* vring by up to 4.6 mV. The tails keep 40 nm devices and have a diode of their own.
Nbias ibias_amp ibias_amp vss vss nmos_lvt nfin=16 l=320n  $ diode for the reference current, long so its copies match
Nturn pref ibias_amp vss vss nmos_lvt nfin=16 l=320n  $ 9.4 uA at tt, 25 C, 1:1 with the diode
Npref pref pref vdd vdd pmos_lvt nfin=16 l=320n  $ as long as the copies it sets
Ntailsrc nbt pref vdd vdd pmos_lvt nfin=18 l=320n  $ 10.5 uA at tt, 25 C into the tails' diode
Ntaild nbt nbt vss vss nmos_lvt nfin=4 l=40n  $ tails' diode, at the 40 nm tails' current per fin

* The filters below start empty after the supply ramp, so their resistors are shorted
* for about 300 ns after en rises, which covers the sequencer's start-up and preset cycles.
ros en tdel {300k*res_scale}
cos tdel vss {1p*cap_scale}
Nbyinvp bynb tdel vdd vdd pmos_lvt nfin=1 l=20n  $ logic inverter
Nbyinvn bynb tdel vss vss nmos_lvt nfin=1 l=20n  $ logic inverter
Nbybufp byp bynb vdd vdd pmos_lvt nfin=2 l=20n  $ drives the three bypass gates
Nbybufn byp bynb vss vss nmos_lvt nfin=2 l=20n  $ drives the three bypass gates

* pivot, and two taps of it whose difference is the window bottom
* The long mirrors hold their ratio over temperature, where the short ones let the pivot's
* current rise by about 7% from -40 to 125 C; a ptat share gives a rise on purpose.
Npivsrc vpivot pref vdd vdd pmos_lvt nfin=694 l=320n  $ 394 uA at tt, 25 C, the pivot's constant part
Npivptat vpivot ptatm vdd vdd pmos_lvt nfin=353 l=400n  $ 23 to 41 uA from -40 to 125 C at tt, the pivot's ptat part
Npivot vpivot vpivot vss vss nmos_lvt nfin=50 l=40n  $ 8.5 uA a fin at tt, 25 C, sets the pivot near 0.43 V
rpivf vpivot vpf {20k*res_scale}
cpivf vpf vss {32p*cap_scale}  $ the reference's path to vring below 0.5 MHz, and charged by the pivot within the bypass
Nbypiv vpivot byp vpf vdd pmos_lvt nfin=64 l=20n  $ bypass switch, settles cpivf in about 15 ns
rbot1 vpivot vbot {19.316k*res_scale}
rbot2 vbot shgr {296.8k*res_scale}
rbot3 shgr vss {217.5k*res_scale}
cbot vbot vss {2p*cap_scale}

* shifter bias, a replica's source-gate voltage held at vbot - shgr, about 0.24 V
Nshtail shtail pref vdd vdd pmos_lvt nfin=64 l=320n  $ drain 7 to 92 mV below vdd, so it runs in triode: 3 to 33 uA over the nine runs
Nshinr shlda shrep shtail vdd pmos_lvt nfin=32 l=80n  $ large against offset, which moves the window bottom
Nshinb sho vbot shtail vdd pmos_lvt nfin=32 l=80n  $ matches Nshinr
Nshlda shlda shlda vss vss nmos_lvt nfin=16 l=320n  $ mirror load, long against offset, which moves the window bottom
Nshldb sho shlda vss vss nmos_lvt nfin=16 l=320n  $ matches Nshlda
rshf sho shg {100k*res_scale}
cshf shg vss {20p*cap_scale}
Nbysh sho byp shg vdd pmos_lvt nfin=16 l=20n  $ bypass switch
Nshrepsrc shrep shg vdd vdd pmos_lvt nfin=30 l=80n  $ an eighth of Nmapsrc
Nshrep shrep shgr vss vdd pmos_lvt nfin=250 l=40n  $ an eighth of Nmapshift, source near mid-window like it

* mapping, vctrl - vsg(Nmapshift) forced across rmap, its current drawn from the summing node
Nmapsrc sup shg vdd vdd pmos_lvt nfin=240 l=80n  $ about 300 uA into the shifter
Nmapshift sup vsn vss vdd pmos_lvt nfin=2000 l=40n  $ weak inversion, sets the window bottom near 0.24 V
rmap vsn vss {300*res_scale}  $ its noise is the mapping's largest term
Nmapout fb vgm vsn vss nmos_lvt nfin=256 l=40n  $ carries the window's current alone
Nmaptail mtail nbt swm vss nmos_lvt nfin=400 l=40n  $ 0.73 mA at tt, 25 C, sets the converter's noise
Nmapsw swm en vss vss nmos_lvt nfin=400 l=20n  $ series switch, small drop
Nmapinp mda vctrl mtail vss nmos_lvt nfin=256 l=40n  $ wide for a low vgs at the window bottom
Nmapinn vgm sup mtail vss nmos_lvt nfin=256 l=40n  $ matches Nmapinp
Nmaplda mda mda vdd vdd pmos_lvt nfin=192 l=40n  $ mirror load
Nmapldb vgm mda vdd vdd pmos_lvt nfin=192 l=40n  $ matches Nmaplda

* summing node's load, a resistor and a triode whose gate follows the temperature law
rfbser vring fbmid {84.9*res_scale}  $ linear share of the load
Nfbload fbmid vgtf fb vdd pmos_lvt nfin=546 l=100n  $ long, so its resistance follows mobility

* error amplifier, the summing node against the pivot
Namptail tail nbt sw vss nmos_lvt nfin=400 l=40n  $ 0.71 mA at tt, 25 C, sets the amplifier's noise
Nampsw sw en vss vss nmos_lvt nfin=400 l=20n  $ series switch, small drop
Nampfb da fb tail vss nmos_lvt nfin=128 l=40n  $ 2x length against offset
Nampin gate vpf tail vss nmos_lvt nfin=128 l=40n  $ matches Nampfb
Namplda da da vdd vdd pmos_lvt nfin=384 l=20n  $ keeps its density ratio to the pass device
Nampldb gate da vdd vdd pmos_lvt nfin=384 l=20n  $ matches Namplda

* pass device and decoupling
Nampass vring gate vdd vdd pmos_lvt nfin=960 l=20n  $ near weak inversion at the ss window top hot
Noff gate en vdd vdd pmos_lvt nfin=2 l=20n  $ holds the pass device off
* Weak pull toward the pass device's on state, under 5 nA. Without it the operating point
* of the ring bench at ff, -40 C did not converge.
rgate gate vss {100meg*res_scale}
Nbleed vring nbt vss vss nmos_lvt nfin=80 l=40n  $ 220 uA at tt, 25 C, holds the pass gm at light ring load
* The output pole is the dominant one. The decoupling is a gate, whose capacitance rises
* with the devices' speed, split in 100 against its contact resistance. As 250 or 330
* devices of 1400 fins, or 110 or 112 of 4620, the loop bench's settling deck found no
* operating point at one of tt, ss and ff.
Ndec vss vring vss vss nmos_lvt nfin=5082 l=100n m=100  $ 85 pF at ss, 125 C

* temperature law, a replica of the load against rlaw, both returned to the pivot
* rlaw's drop is about 47 mV at tt, 25 C, so a millivolt of offset at the law amplifier's
* input moves the replica's resistance by about 2%. With 8-fin 40 nm loads one sigma on a
* load moved vring by 3.5 mV, and the stage's low gain left the replica up to 11 mV short
* of rlaw's drop at 125 C; the long stages below hold it within 0.6 mV at the nine runs.
Nlawsrc lawt pref vdd vdd pmos_lvt nfin=32 l=320n  $ 18 uA, twice the reference
rlawser lawt lawm {442.9*res_scale}  $ series share of the replica, fitted with rlaw to the ring rows
Nlawrep lawm vgt vpivot vdd pmos_lvt nfin=24 l=100n  $ scaled copy of Nfbload
Nlawptat lawr ptatm vdd vdd pmos_lvt nfin=274 l=400n  $ ptat share of the law, as long as its diode
Nlawsub lawr ibias_amp vss vss nmos_lvt nfin=4 l=320n  $ 2.4 uA constant taken off, so the law rises faster than ptat
rlaw lawr vpivot {2.3325k*res_scale}
Nlawtail ltail nbt vss vss nmos_lvt nfin=4 l=40n  $ 10 uA at tt, 25 C
Nlawinp lda lawt ltail vss nmos_lvt nfin=128 l=200n  $ large against offset, which moves the gain
Nlawinn lawo lawr ltail vss nmos_lvt nfin=128 l=200n  $ matches Nlawinp
Nlawlda lda lda vdd vdd pmos_lvt nfin=32 l=160n  $ long mirror load, its offset refers to the input at under half
Nlawldb lawo lda vdd vdd pmos_lvt nfin=32 l=160n  $ matches Nlawlda
Nlawcs vgt lawo vdd vdd pmos_lvt nfin=64 l=160n  $ second stage at the loads' length, so vgt reaches near vss
Nlawcsl vgt nbt vss vss nmos_lvt nfin=4 l=40n  $ up to 10 uA pull-down
claw vgt vss {20p*cap_scale}  $ dominant pole of the law loop
* A defined path on vgt, under 0.1 uA. Without it the operating point of the ring bench
* at ff, -40 C did not converge.
rgtdc vgt vss {1meg*res_scale}
rgtf vgt vgtf {100k*res_scale}
cgtf vgtf vss {10p*cap_scale}
Nbygt vgt byp vgtf vdd pmos_lvt nfin=16 l=20n  $ bypass switch

* ptat cell, a current-density ratio of 8 across rptat
Nptatd ptatg ptatg vss vss nmos_lvt nfin=480 l=100n  $ weak inversion
Nptatr ptatm ptatg sptat vss nmos_lvt nfin=3840 l=100n  $ 8x the density of Nptatd
rptat sptat vss {5.67k*res_scale}
Nptatm ptatm ptatm vdd vdd pmos_lvt nfin=120 l=400n  $ 1:1 mirror closes the loop, long so the law's and pivot's ptat copies match it
Nptatc ptatg ptatm vdd vdd pmos_lvt nfin=120 l=400n  $ 1:1 with its diode
* The cell also rests with no current. While ptatg is low, Nsense is off, Nstart's gate
* is pulled high and Nstart draws current through Nptatm until the loop holds itself.
Npull kick pref vdd vdd pmos_lvt nfin=1 l=400n  $ weak pull-up, about 0.25 uA
Nsense kick ptatg vss vss nmos_lvt nfin=960 l=100n  $ 2x the ptat diode, overpowers Npull once the cell runs
Nstart ptatm kick ptatg vss nmos_lvt nfin=1 l=100n  $ off in operation, kick near vss
cptat ptatg vss {2p*cap_scale}

* wire
cw1 pref vss {wire_cap}
cw2 tdel vss {wire_cap}
cw3 bynb vss {wire_cap}
cw4 byp vss {wire_cap}
cw5 vpivot vss {wire_cap}
cw6 vpf vss {wire_cap}
cw7 vbot vss {wire_cap}
cw8 shgr vss {wire_cap}
cw9 shtail vss {wire_cap}
cw10 shlda vss {wire_cap}
cw11 shrep vss {wire_cap}
cw12 sho vss {wire_cap}
cw13 shg vss {wire_cap}
cw14 sup vss {wire_cap}
cw15 vsn vss {wire_cap}
cw16 fb vss {wire_cap}
cw17 vgm vss {wire_cap}
cw18 mtail vss {wire_cap}
cw19 swm vss {wire_cap}
cw20 mda vss {wire_cap}
cw21 fbmid vss {wire_cap}
cw22 tail vss {wire_cap}
cw23 sw vss {wire_cap}
cw24 da vss {wire_cap}
cw25 gate vss {wire_cap}
cw26 lawt vss {wire_cap}
cw27 lawm vss {wire_cap}
cw28 lawr vss {wire_cap}
cw29 ltail vss {wire_cap}
cw30 lda vss {wire_cap}
cw31 lawo vss {wire_cap}
cw32 vgt vss {wire_cap}
cw33 vgtf vss {wire_cap}
cw34 ptatg vss {wire_cap}
cw35 ptatm vss {wire_cap}
cw36 sptat vss {wire_cap}
cw37 kick vss {wire_cap}
cw38 nbt vss {wire_cap}
.ends
