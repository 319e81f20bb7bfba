.subckt sislok_cp vdd vss up upb dn dnb code5 code4 code3 code2 code1 code0 ibias en vctrl

* enable
Nenbp enb en vdd vdd pmos_lvt nfin=2 l=20n  $ logic only
Nenbn enb en vss vss nmos_lvt nfin=2 l=20n  $ logic only
cenb enb vss {wire_cap}

* master and sink bias
* The master is not a diode. Its amplifier holds ibias at nbias, so the master and its
* mirror into the sink diode see the same drain voltage. A diode master left the mirror
* in triode at ss and -40 C, where the pump lost 15% of its current.
Nmaster ibias pmaster vdd vdd pmos_lvt nfin=10 l=200n  $ 10 fins for 1 ua per fin, 10x min length for matching
Nmirror nbias pmaster vdd vdd pmos_lvt nfin=7 l=200n  $ 7 ua into the sink diode
Nsinkdiode nbias nbias vss vss nmos_lvt nfin=10 l=200n  $ 0.7 ua per fin, same length as the sinks
Nsinkoff nbias enb vss vss nmos_lvt nfin=1 l=20n  $ pulls the sinks off
Nmasteroff pmaster en vdd vdd pmos_lvt nfin=1 l=20n  $ pulls the master off
csink nbias vss {0.5p*cap_scale}
rmaster ibias pmaster {10meg*res_scale}  $ a diode while the amplifier has no current, 0.02% of the master's
* The master's loop peaked near 10 MHz and carried the reference's noise into the pump's
* current there, so its gate is slowed.
cpmaster pmaster vss {10p*cap_scale}

* master amplifier
Nmastertail mastertail en vss vss nmos_lvt nfin=1 l=200n  $ biased from en, so the loop needs no current of its own to start
Ninmaster masterload ibias mastertail vss nmos_lvt nfin=2 l=40n  $ 2x min length for offset
Ninnbias pmaster nbias mastertail vss nmos_lvt nfin=2 l=40n  $ 2x min length for offset
Nmasterloaddiode masterload masterload vdd vdd pmos_lvt nfin=2 l=40n  $ 2x min length for offset
Nmasterloadmirror pmaster masterload vdd vdd pmos_lvt nfin=2 l=40n  $ 2x min length for offset
Nmastertailoff mastertail enb vss vss nmos_lvt nfin=1 l=20n  $ holds the tail while the inputs are off
Nmasterloadoff masterload en vdd vdd pmos_lvt nfin=1 l=20n  $ holds the load while the inputs are off
cmastertail mastertail vss {wire_cap}
cmasterload masterload vss {wire_cap}

* source bias by replica feedback
* The amplifier holds the replica's middle node at vctrl, so the sources match the
* sinks over the whole window despite their poor output resistance.
Nrepsource repsource pbias vdd vdd pmos_lvt nfin=10 l=200n  $ 10 units, 7 ua
Nrepupselect repsource vss repupnode vdd pmos_lvt nfin=5 l=20n  $ always on, same drop as the code switches at 1.4 ua per fin
Nrepupswitch repupnode vss replica vdd pmos_lvt nfin=2 l=20n  $ always on, same drop as the up switch at code 40
Nrepdnswitch replica vdd repdnnode vss nmos_lvt nfin=2 l=20n  $ always on, same drop as the dn switch at code 40
Nrepdnselect repdnnode vdd repsink vss nmos_lvt nfin=5 l=20n  $ always on, same drop as the code switches at 1.4 ua per fin
Nrepsink repsink nbias vss vss nmos_lvt nfin=10 l=200n  $ 10 units, 7 ua
Ntail tail nbias vss vss nmos_lvt nfin=2 l=200n  $ 1.4 ua tail
Ninreplica load replica tail vss nmos_lvt nfin=2 l=40n  $ 2x min length for offset
Ninvctrl pbias vctrl tail vss nmos_lvt nfin=2 l=40n  $ 2x min length for offset
Nloaddiode load load vdd vdd pmos_lvt nfin=2 l=40n  $ 2x min length for offset
Nloadmirror pbias load vdd vdd pmos_lvt nfin=2 l=40n  $ 2x min length for offset
Nsourceoff pbias en vdd vdd pmos_lvt nfin=1 l=20n  $ pulls the sources off
csource pbias vss {2p*cap_scale}
crepsource repsource vss {wire_cap}
creplica replica vss {wire_cap}
crepsink repsink vss {wire_cap}
crepupnode repupnode vss {wire_cap}
crepdnnode repdnnode vss {wire_cap}
ctail tail vss {wire_cap}
cload load vss {wire_cap}

* code complements
Ncode0p code0b code0 vdd vdd pmos_lvt nfin=1 l=20n  $ logic only
Ncode0n code0b code0 vss vss nmos_lvt nfin=1 l=20n  $ logic only
Ncode1p code1b code1 vdd vdd pmos_lvt nfin=1 l=20n  $ logic only
Ncode1n code1b code1 vss vss nmos_lvt nfin=1 l=20n  $ logic only
Ncode2p code2b code2 vdd vdd pmos_lvt nfin=1 l=20n  $ logic only
Ncode2n code2b code2 vss vss nmos_lvt nfin=1 l=20n  $ logic only
Ncode3p code3b code3 vdd vdd pmos_lvt nfin=1 l=20n  $ logic only
Ncode3n code3b code3 vss vss nmos_lvt nfin=1 l=20n  $ logic only
Ncode4p code4b code4 vdd vdd pmos_lvt nfin=1 l=20n  $ logic only
Ncode4n code4b code4 vss vss nmos_lvt nfin=1 l=20n  $ logic only
Ncode5p code5b code5 vdd vdd pmos_lvt nfin=1 l=20n  $ logic only
Ncode5n code5b code5 vss vss nmos_lvt nfin=1 l=20n  $ logic only
ccode0b code0b vss {wire_cap}
ccode1b code1b vss {wire_cap}
ccode2b code2b vss {wire_cap}
ccode3b code3b vss {wire_cap}
ccode4b code4b vss {wire_cap}
ccode5b code5b vss {wire_cap}

* binary sources
Nsource0 source0 pbias vdd vdd pmos_lvt nfin=1 l=200n  $ unit, 0.7 ua
Nsource1 source1 pbias vdd vdd pmos_lvt nfin=2 l=200n  $ 2 units
Nsource2 source2 pbias vdd vdd pmos_lvt nfin=4 l=200n  $ 4 units
Nsource3 source3 pbias vdd vdd pmos_lvt nfin=8 l=200n  $ 8 units
Nsource4 source4 pbias vdd vdd pmos_lvt nfin=16 l=200n  $ 16 units
Nsource5 source5 pbias vdd vdd pmos_lvt nfin=32 l=200n  $ 32 units
Nsourcesel0 source0 code0b upnode vdd pmos_lvt nfin=1 l=20n  $ half the source fins, drop under 10 mv
Nsourcesel1 source1 code1b upnode vdd pmos_lvt nfin=1 l=20n  $ half the source fins, drop under 10 mv
Nsourcesel2 source2 code2b upnode vdd pmos_lvt nfin=2 l=20n  $ half the source fins, drop under 10 mv
Nsourcesel3 source3 code3b upnode vdd pmos_lvt nfin=4 l=20n  $ half the source fins, drop under 10 mv
Nsourcesel4 source4 code4b upnode vdd pmos_lvt nfin=8 l=20n  $ half the source fins, drop under 10 mv
Nsourcesel5 source5 code5b upnode vdd pmos_lvt nfin=16 l=20n  $ half the source fins, drop under 10 mv
csource0 source0 vss {wire_cap}
csource1 source1 vss {wire_cap}
csource2 source2 vss {wire_cap}
csource3 source3 vss {wire_cap}
csource4 source4 vss {wire_cap}
csource5 source5 vss {wire_cap}
cupnode upnode vss {wire_cap}
* Between pulses upnode rests at vdd and dnnode at ground, and each shares its charge
* with vctrl when its switch closes. dnnode swings further, so the pump gave net down
* charge on every edge, -6.6 ps at ss and 125 C. The trim on upnode halves that at ss and
* leaves ff at 125 C, where the swings are nearest equal, at +3.4 ps.
cuptrim upnode vss {0.4f*cap_scale}

* binary sinks
Nsink0 sink0 nbias vss vss nmos_lvt nfin=1 l=200n  $ unit, 0.7 ua
Nsink1 sink1 nbias vss vss nmos_lvt nfin=2 l=200n  $ 2 units
Nsink2 sink2 nbias vss vss nmos_lvt nfin=4 l=200n  $ 4 units
Nsink3 sink3 nbias vss vss nmos_lvt nfin=8 l=200n  $ 8 units
Nsink4 sink4 nbias vss vss nmos_lvt nfin=16 l=200n  $ 16 units
Nsink5 sink5 nbias vss vss nmos_lvt nfin=32 l=200n  $ 32 units
Nsinksel0 dnnode code0 sink0 vss nmos_lvt nfin=1 l=20n  $ half the source fins, drop under 10 mv
Nsinksel1 dnnode code1 sink1 vss nmos_lvt nfin=1 l=20n  $ half the source fins, drop under 10 mv
Nsinksel2 dnnode code2 sink2 vss nmos_lvt nfin=2 l=20n  $ half the source fins, drop under 10 mv
Nsinksel3 dnnode code3 sink3 vss nmos_lvt nfin=4 l=20n  $ half the source fins, drop under 10 mv
Nsinksel4 dnnode code4 sink4 vss nmos_lvt nfin=8 l=20n  $ half the source fins, drop under 10 mv
Nsinksel5 dnnode code5 sink5 vss nmos_lvt nfin=16 l=20n  $ half the source fins, drop under 10 mv
csink0 sink0 vss {wire_cap}
csink1 sink1 vss {wire_cap}
csink2 sink2 vss {wire_cap}
csink3 sink3 vss {wire_cap}
csink4 sink4 vss {wire_cap}
csink5 sink5 vss {wire_cap}
cdnnode dnnode vss {wire_cap}

* levels while disabled
* With en low the sources and sinks are cut off, and the output nodes and the
* replica branch would reach the rails only through off devices. At -40 C the
* operating point then fails, so each of them is tied to a rail here. The
* detector keeps switching while the pump is disabled, so each output tie is
* released while its own switch conducts and never pulls vctrl through it.
Ntieupp0 tieupb enb vdd vdd pmos_lvt nfin=1 l=20n  $ logic only
Ntieupp1 tieupb upb vdd vdd pmos_lvt nfin=1 l=20n  $ logic only
Ntieupn0 tieupb upb tieups vss nmos_lvt nfin=1 l=20n  $ logic only
Ntieupn1 tieups enb vss vss nmos_lvt nfin=1 l=20n  $ logic only
Ntiednp0 tiednp dn vdd vdd pmos_lvt nfin=1 l=20n  $ logic only
Ntiednp1 tiedn en tiednp vdd pmos_lvt nfin=1 l=20n  $ logic only
Ntiednn0 tiedn en vss vss nmos_lvt nfin=1 l=20n  $ logic only
Ntiednn1 tiedn dn vss vss nmos_lvt nfin=1 l=20n  $ logic only
ctieupb tieupb vss {wire_cap}
ctieups tieups vss {wire_cap}
ctiedn tiedn vss {wire_cap}
ctiednp tiednp vss {wire_cap}
Nupnodeoff upnode tieupb vdd vdd pmos_lvt nfin=1 l=200n  $ on only while disabled with the up switch open
Ndnnodeoff dnnode tiedn vss vss nmos_lvt nfin=1 l=200n  $ on only while disabled with the dn switch open
Nreplicaoff replica enb vss vss nmos_lvt nfin=1 l=20n  $ 1 fin, its leakage is under 0.1% of the replica's 7 ua
Nrepsourceoff repsource enb vss vss nmos_lvt nfin=1 l=20n  $ 1 fin, the replica up switch alone would leave it open
Nrepupnodeoff repupnode enb vss vss nmos_lvt nfin=1 l=20n  $ 1 fin, between two off switches

* output switches and half-size dummies
* A dummy with drain and source on one node leaves the kit model's internal
* nodes singular at -40 C, so each dummy's source reaches vctrl by its own strap.
Nupswitch upnode upb vctrl vdd pmos_lvt nfin=8 l=20n  $ drop under 40 mv at code 63, sets the top of the window
Nupdummy vctrl up updummy vdd pmos_lvt nfin=4 l=20n  $ half size, opposite phase
rupdummy updummy vctrl {1*res_scale}
Ndnswitch vctrl dn dnnode vss nmos_lvt nfin=8 l=20n  $ matches the up switch, weak gate drive at the top
Ndndummy vctrl dnb dndummy vss nmos_lvt nfin=4 l=20n  $ half size, opposite phase
rdndummy dndummy vctrl {1*res_scale}
cupdummy updummy vss {wire_cap}
cdndummy dndummy vss {wire_cap}
.ends
