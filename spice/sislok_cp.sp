.subckt sislok_cp vdd vss up upb dn dnb code5 code4 code3 code2 code1 code0 ibias en vctrl

* enable
Nenbp enb en vdd vdd pmos_lvt nfin=2 l=20n  $ logic only
Nenbn enb en vss vss nmos_lvt nfin=2 l=20n  $ logic only
cenb enb vss {wire_cap}

* master and sink bias
* Enabled, the master is not a diode. Its amplifier holds ibias at nbias, so the master and its
* mirror into the sink diode see the same drain voltage. A diode master left the mirror
* in triode at ss and -40 C, where the pump lost 15% of its current.
Nmaster ibias pmaster vdd vdd pmos_lvt nfin=10 l=200n  $ 10 fins for 1 ua per fin, 10x min length for matching
Nmirror nbias pmaster vdd vdd pmos_lvt nfin=7 l=200n  $ 7 ua into the sink diode
Nsinkdiode nbias nbias vss vss nmos_lvt nfin=10 l=200n  $ 0.7 ua per fin, same length as the sinks
Nmasterdiode pmaster enb ibias vss nmos_lvt nfin=2 l=20n  $ a diode while disabled, so the master carries the reference's current and its gate waits near its level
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
Nmasterloadoff masterload en vdd vdd pmos_lvt nfin=1 l=20n  $ holds the load while the tail is off
Nmastertailhold mastertail enb pmaster vss nmos_lvt nfin=1 l=20n  $ holds the tail at the diode's level while disabled, where neither input conducts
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
csource pbias vss {2p*cap_scale}
crepsource repsource vss {wire_cap}
creplica replica vss {wire_cap}
crepsink repsink vss {wire_cap}
crepupnode repupnode vss {wire_cap}
crepdnnode repdnnode vss {wire_cap}
ctail tail vss {wire_cap}
cload load vss {wire_cap}

* code gated by en
* The pump is disabled at its selects alone, so the master, sinks, sources and replica
* stay biased while the reference runs, and the pump has its current as soon as en
* rises. Pass gates rather than nand gates, because a nand's inner node floats while
* disabled and the dc points fail at -40 C.
Ncode0p code0b code0 vdd vdd pmos_lvt nfin=1 l=20n  $ logic only
Ncode0n code0b code0 vss vss nmos_lvt nfin=1 l=20n  $ logic only
Nsourcecode0n code0b en sourcecode0 vss nmos_lvt nfin=1 l=20n  $ logic only
Nsourcecode0p code0b enb sourcecode0 vdd pmos_lvt nfin=1 l=20n  $ logic only
Nsourcecode0off sourcecode0 en vdd vdd pmos_lvt nfin=1 l=20n  $ opens the select while disabled
Nsinkcode0n code0 en sinkcode0 vss nmos_lvt nfin=1 l=20n  $ logic only
Nsinkcode0p code0 enb sinkcode0 vdd pmos_lvt nfin=1 l=20n  $ logic only
Nsinkcode0off sinkcode0 enb vss vss nmos_lvt nfin=1 l=20n  $ opens the select while disabled
Ncode1p code1b code1 vdd vdd pmos_lvt nfin=1 l=20n  $ logic only
Ncode1n code1b code1 vss vss nmos_lvt nfin=1 l=20n  $ logic only
Nsourcecode1n code1b en sourcecode1 vss nmos_lvt nfin=1 l=20n  $ logic only
Nsourcecode1p code1b enb sourcecode1 vdd pmos_lvt nfin=1 l=20n  $ logic only
Nsourcecode1off sourcecode1 en vdd vdd pmos_lvt nfin=1 l=20n  $ opens the select while disabled
Nsinkcode1n code1 en sinkcode1 vss nmos_lvt nfin=1 l=20n  $ logic only
Nsinkcode1p code1 enb sinkcode1 vdd pmos_lvt nfin=1 l=20n  $ logic only
Nsinkcode1off sinkcode1 enb vss vss nmos_lvt nfin=1 l=20n  $ opens the select while disabled
Ncode2p code2b code2 vdd vdd pmos_lvt nfin=1 l=20n  $ logic only
Ncode2n code2b code2 vss vss nmos_lvt nfin=1 l=20n  $ logic only
Nsourcecode2n code2b en sourcecode2 vss nmos_lvt nfin=1 l=20n  $ logic only
Nsourcecode2p code2b enb sourcecode2 vdd pmos_lvt nfin=1 l=20n  $ logic only
Nsourcecode2off sourcecode2 en vdd vdd pmos_lvt nfin=1 l=20n  $ opens the select while disabled
Nsinkcode2n code2 en sinkcode2 vss nmos_lvt nfin=1 l=20n  $ logic only
Nsinkcode2p code2 enb sinkcode2 vdd pmos_lvt nfin=1 l=20n  $ logic only
Nsinkcode2off sinkcode2 enb vss vss nmos_lvt nfin=1 l=20n  $ opens the select while disabled
Ncode3p code3b code3 vdd vdd pmos_lvt nfin=1 l=20n  $ logic only
Ncode3n code3b code3 vss vss nmos_lvt nfin=1 l=20n  $ logic only
Nsourcecode3n code3b en sourcecode3 vss nmos_lvt nfin=1 l=20n  $ logic only
Nsourcecode3p code3b enb sourcecode3 vdd pmos_lvt nfin=1 l=20n  $ logic only
Nsourcecode3off sourcecode3 en vdd vdd pmos_lvt nfin=1 l=20n  $ opens the select while disabled
Nsinkcode3n code3 en sinkcode3 vss nmos_lvt nfin=1 l=20n  $ logic only
Nsinkcode3p code3 enb sinkcode3 vdd pmos_lvt nfin=1 l=20n  $ logic only
Nsinkcode3off sinkcode3 enb vss vss nmos_lvt nfin=1 l=20n  $ opens the select while disabled
Ncode4p code4b code4 vdd vdd pmos_lvt nfin=1 l=20n  $ logic only
Ncode4n code4b code4 vss vss nmos_lvt nfin=1 l=20n  $ logic only
Nsourcecode4n code4b en sourcecode4 vss nmos_lvt nfin=1 l=20n  $ logic only
Nsourcecode4p code4b enb sourcecode4 vdd pmos_lvt nfin=1 l=20n  $ logic only
Nsourcecode4off sourcecode4 en vdd vdd pmos_lvt nfin=1 l=20n  $ opens the select while disabled
Nsinkcode4n code4 en sinkcode4 vss nmos_lvt nfin=1 l=20n  $ logic only
Nsinkcode4p code4 enb sinkcode4 vdd pmos_lvt nfin=1 l=20n  $ logic only
Nsinkcode4off sinkcode4 enb vss vss nmos_lvt nfin=1 l=20n  $ opens the select while disabled
Ncode5p code5b code5 vdd vdd pmos_lvt nfin=1 l=20n  $ logic only
Ncode5n code5b code5 vss vss nmos_lvt nfin=1 l=20n  $ logic only
Nsourcecode5n code5b en sourcecode5 vss nmos_lvt nfin=1 l=20n  $ logic only
Nsourcecode5p code5b enb sourcecode5 vdd pmos_lvt nfin=1 l=20n  $ logic only
Nsourcecode5off sourcecode5 en vdd vdd pmos_lvt nfin=1 l=20n  $ opens the select while disabled
Nsinkcode5n code5 en sinkcode5 vss nmos_lvt nfin=1 l=20n  $ logic only
Nsinkcode5p code5 enb sinkcode5 vdd pmos_lvt nfin=1 l=20n  $ logic only
Nsinkcode5off sinkcode5 enb vss vss nmos_lvt nfin=1 l=20n  $ opens the select while disabled
ccode0b code0b vss {wire_cap}
csourcecode0 sourcecode0 vss {wire_cap}
csinkcode0 sinkcode0 vss {wire_cap}
ccode1b code1b vss {wire_cap}
csourcecode1 sourcecode1 vss {wire_cap}
csinkcode1 sinkcode1 vss {wire_cap}
ccode2b code2b vss {wire_cap}
csourcecode2 sourcecode2 vss {wire_cap}
csinkcode2 sinkcode2 vss {wire_cap}
ccode3b code3b vss {wire_cap}
csourcecode3 sourcecode3 vss {wire_cap}
csinkcode3 sinkcode3 vss {wire_cap}
ccode4b code4b vss {wire_cap}
csourcecode4 sourcecode4 vss {wire_cap}
csinkcode4 sinkcode4 vss {wire_cap}
ccode5b code5b vss {wire_cap}
csourcecode5 sourcecode5 vss {wire_cap}
csinkcode5 sinkcode5 vss {wire_cap}

* binary sources
Nsource0 source0 pbias vdd vdd pmos_lvt nfin=1 l=200n  $ unit, 0.7 ua
Nsource1 source1 pbias vdd vdd pmos_lvt nfin=2 l=200n  $ 2 units
Nsource2 source2 pbias vdd vdd pmos_lvt nfin=4 l=200n  $ 4 units
Nsource3 source3 pbias vdd vdd pmos_lvt nfin=8 l=200n  $ 8 units
Nsource4 source4 pbias vdd vdd pmos_lvt nfin=16 l=200n  $ 16 units
Nsource5 source5 pbias vdd vdd pmos_lvt nfin=32 l=200n  $ 32 units
Nsourcesel0 source0 sourcecode0 upnode vdd pmos_lvt nfin=1 l=20n  $ half the source fins, drop under 10 mv
Nsourcesel1 source1 sourcecode1 upnode vdd pmos_lvt nfin=1 l=20n  $ half the source fins, drop under 10 mv
Nsourcesel2 source2 sourcecode2 upnode vdd pmos_lvt nfin=2 l=20n  $ half the source fins, drop under 10 mv
Nsourcesel3 source3 sourcecode3 upnode vdd pmos_lvt nfin=4 l=20n  $ half the source fins, drop under 10 mv
Nsourcesel4 source4 sourcecode4 upnode vdd pmos_lvt nfin=8 l=20n  $ half the source fins, drop under 10 mv
Nsourcesel5 source5 sourcecode5 upnode vdd pmos_lvt nfin=16 l=20n  $ half the source fins, drop under 10 mv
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
Nsinksel0 dnnode sinkcode0 sink0 vss nmos_lvt nfin=1 l=20n  $ half the source fins, drop under 10 mv
Nsinksel1 dnnode sinkcode1 sink1 vss nmos_lvt nfin=1 l=20n  $ half the source fins, drop under 10 mv
Nsinksel2 dnnode sinkcode2 sink2 vss nmos_lvt nfin=2 l=20n  $ half the source fins, drop under 10 mv
Nsinksel3 dnnode sinkcode3 sink3 vss nmos_lvt nfin=4 l=20n  $ half the source fins, drop under 10 mv
Nsinksel4 dnnode sinkcode4 sink4 vss nmos_lvt nfin=8 l=20n  $ half the source fins, drop under 10 mv
Nsinksel5 dnnode sinkcode5 sink5 vss nmos_lvt nfin=16 l=20n  $ half the source fins, drop under 10 mv
csink0 sink0 vss {wire_cap}
csink1 sink1 vss {wire_cap}
csink2 sink2 vss {wire_cap}
csink3 sink3 vss {wire_cap}
csink4 sink4 vss {wire_cap}
csink5 sink5 vss {wire_cap}
cdnnode dnnode vss {wire_cap}

* levels while disabled
* With en low the selects are open, and the output nodes would reach the rails
* only through off devices. At -40 C the operating point then fails, so each is
* tied to a rail here. The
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
