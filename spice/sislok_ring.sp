* four-stage pseudo-differential ring with a gate-capacitor band bank
.subckt sislok_ring vdd vss vring en band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

* stage 1
Nn0 ph5 ph0 vss vss nmos_lvt nfin=16 l=40n  $ 2x min length for flicker; 16 fins draw about 240 uA at 0.5 V for the jitter term
Np0 ph5 ph0 vring vring pmos_lvt nfin=16 l=40n  $ pmos_lvt drives about as nmos_lvt
Nn4 ph1 ph4 vss vss nmos_lvt nfin=16 l=40n  $ same as stage 1
Np4 ph1 ph4 vring vring pmos_lvt nfin=16 l=40n  $ same as stage 1

* stage 2
Nn5 ph2 ph5 vss vss nmos_lvt nfin=16 l=40n  $ same as stage 1
Np5 ph2 ph5 vring vring pmos_lvt nfin=16 l=40n  $ same as stage 1
Nn1 ph6 ph1 vss vss nmos_lvt nfin=16 l=40n  $ same as stage 1
Np1 ph6 ph1 vring vring pmos_lvt nfin=16 l=40n  $ same as stage 1

* stage 3
Nn2 ph7 ph2 vss vss nmos_lvt nfin=16 l=40n  $ same as stage 1
Np2 ph7 ph2 vring vring pmos_lvt nfin=16 l=40n  $ same as stage 1
Nn6 ph3 ph6 vss vss nmos_lvt nfin=16 l=40n  $ same as stage 1
Np6 ph3 ph6 vring vring pmos_lvt nfin=16 l=40n  $ same as stage 1

* stage 4, crossed back to stage 1
Nn3 ph0 ph3 vss vss nmos_lvt nfin=16 l=40n  $ same as stage 1
Np3 ph0 ph3 vring vring pmos_lvt nfin=16 l=40n  $ same as stage 1
Nn7 ph4 ph7 vss vss nmos_lvt nfin=16 l=40n  $ same as stage 1
Np7 ph4 ph7 vring vring pmos_lvt nfin=16 l=40n  $ same as stage 1

* cross-coupled latches
Nl0a ph4 ph0 vss vss nmos_lvt nfin=8 l=40n  $ half the stage so the stage flips it
Npl0a ph4 ph0 vring vring pmos_lvt nfin=8 l=40n  $ half the stage so the stage flips it
Nl0b ph0 ph4 vss vss nmos_lvt nfin=8 l=40n  $ same as the first latch
Npl0b ph0 ph4 vring vring pmos_lvt nfin=8 l=40n  $ same as the first latch
Nl1a ph5 ph1 vss vss nmos_lvt nfin=8 l=40n  $ same as the first latch
Npl1a ph5 ph1 vring vring pmos_lvt nfin=8 l=40n  $ same as the first latch
Nl1b ph1 ph5 vss vss nmos_lvt nfin=8 l=40n  $ same as the first latch
Npl1b ph1 ph5 vring vring pmos_lvt nfin=8 l=40n  $ same as the first latch
Nl2a ph6 ph2 vss vss nmos_lvt nfin=8 l=40n  $ same as the first latch
Npl2a ph6 ph2 vring vring pmos_lvt nfin=8 l=40n  $ same as the first latch
Nl2b ph2 ph6 vss vss nmos_lvt nfin=8 l=40n  $ same as the first latch
Npl2b ph2 ph6 vring vring pmos_lvt nfin=8 l=40n  $ same as the first latch
Nl3a ph7 ph3 vss vss nmos_lvt nfin=8 l=40n  $ same as the first latch
Npl3a ph7 ph3 vring vring pmos_lvt nfin=8 l=40n  $ same as the first latch
Nl3b ph3 ph7 vss vss nmos_lvt nfin=8 l=40n  $ same as the first latch
Npl3b ph3 ph7 vring vring pmos_lvt nfin=8 l=40n  $ same as the first latch

* band bits buffered; a unit is on while its bit is low
Nbi0 bandn0 band0 vss vss nmos_lvt nfin=4 l=20n  $ static, but carries the channel charge of eight units
Nbip0 bandn0 band0 vdd vdd pmos_lvt nfin=4 l=20n  $ static, but carries the channel charge of eight units
Nbb0 bandb0 bandn0 vss vss nmos_lvt nfin=4 l=20n  $ static, but carries the channel charge of eight units
Nbbp0 bandb0 bandn0 vdd vdd pmos_lvt nfin=4 l=20n  $ static, but carries the channel charge of eight units
Nbi1 bandn1 band1 vss vss nmos_lvt nfin=4 l=20n  $ same as bit 0
Nbip1 bandn1 band1 vdd vdd pmos_lvt nfin=4 l=20n  $ same as bit 0
Nbb1 bandb1 bandn1 vss vss nmos_lvt nfin=4 l=20n  $ same as bit 0
Nbbp1 bandb1 bandn1 vdd vdd pmos_lvt nfin=4 l=20n  $ same as bit 0
Nbi2 bandn2 band2 vss vss nmos_lvt nfin=4 l=20n  $ same as bit 0
Nbip2 bandn2 band2 vdd vdd pmos_lvt nfin=4 l=20n  $ same as bit 0
Nbb2 bandb2 bandn2 vss vss nmos_lvt nfin=4 l=20n  $ same as bit 0
Nbbp2 bandb2 bandn2 vdd vdd pmos_lvt nfin=4 l=20n  $ same as bit 0

* Every capacitor is a gate on the ring node, so the bank follows the devices and not the
* passive spread. An on unit pairs an nmos whose channel sits at vss, inverted over the
* upper part of the swing, with a pmos whose channel sits at vdd, inverted over the lower
* part; off, both channels are held at the other rail and only the overlap remains.
* A capacitor with drain and source on one net leaves the kit model's internal nodes
* singular, so each source reaches its line by a strap of its own, as in the pump.
rstrapvss vss vsss {1*res_scale}
rstrapvdd vdd vdds {1*res_scale}
rstrapb0 bandb0 bandb0s {1*res_scale}
rstrapb1 bandb1 bandb1s {1*res_scale}
rstrapb2 bandb2 bandb2s {1*res_scale}
rstrapn0 bandn0 bandn0s {1*res_scale}
rstrapn1 bandn1 bandn1s {1*res_scale}
rstrapn2 bandn2 bandn2s {1*res_scale}

* fixed load, sets the fastest band
Nfn0 vss ph0 vsss vss nmos_lvt nfin=9 l=100n  $ with the bank's off overlap and the buffers' inputs, places band 7 at 4.4 GHz near vring 0.54 V at ss, 125 C
Nfp0 vdd ph0 vdds vdd pmos_lvt nfin=10 l=100n  $ with the nmos and the buffers' inputs, holds f at the 4.0 GHz lock within 1% at tt, ss and ff
Nfn1 vss ph1 vsss vss nmos_lvt nfin=9 l=100n  $ same as ph0
Nfp1 vdd ph1 vdds vdd pmos_lvt nfin=10 l=100n  $ same as ph0
Nfn2 vss ph2 vsss vss nmos_lvt nfin=9 l=100n  $ same as ph0
Nfp2 vdd ph2 vdds vdd pmos_lvt nfin=10 l=100n  $ same as ph0
Nfn3 vss ph3 vsss vss nmos_lvt nfin=9 l=100n  $ same as ph0
Nfp3 vdd ph3 vdds vdd pmos_lvt nfin=10 l=100n  $ same as ph0
Nfn4 vss ph4 vsss vss nmos_lvt nfin=9 l=100n  $ same as ph0
Nfp4 vdd ph4 vdds vdd pmos_lvt nfin=10 l=100n  $ same as ph0
Nfn5 vss ph5 vsss vss nmos_lvt nfin=9 l=100n  $ same as ph0
Nfp5 vdd ph5 vdds vdd pmos_lvt nfin=10 l=100n  $ same as ph0
Nfn6 vss ph6 vsss vss nmos_lvt nfin=9 l=100n  $ same as ph0
Nfp6 vdd ph6 vdds vdd pmos_lvt nfin=10 l=100n  $ same as ph0
Nfn7 vss ph7 vsss vss nmos_lvt nfin=9 l=100n  $ same as ph0
Nfp7 vdd ph7 vdds vdd pmos_lvt nfin=10 l=100n  $ same as ph0

* band bank, binary weighted
Ncn00 bandb0 ph0 bandb0s vss nmos_lvt nfin=6 l=100n  $ unit, about 7% of the fast-end load; steps of 12 to 16% over the corners
Ncp00 bandn0 ph0 bandn0s vdd pmos_lvt nfin=6 l=100n  $ unit, about 7% of the fast-end load; steps of 12 to 16% over the corners
Ncn01 bandb1 ph0 bandb1s vss nmos_lvt nfin=12 l=100n  $ twice the unit
Ncp01 bandn1 ph0 bandn1s vdd pmos_lvt nfin=12 l=100n  $ twice the unit
Ncn02 bandb2 ph0 bandb2s vss nmos_lvt nfin=24 l=100n  $ four units, span of about 1.9 over the bank
Ncp02 bandn2 ph0 bandn2s vdd pmos_lvt nfin=24 l=100n  $ four units, span of about 1.9 over the bank

Ncn10 bandb0 ph1 bandb0s vss nmos_lvt nfin=6 l=100n  $ same as ph0
Ncp10 bandn0 ph1 bandn0s vdd pmos_lvt nfin=6 l=100n  $ same as ph0
Ncn11 bandb1 ph1 bandb1s vss nmos_lvt nfin=12 l=100n  $ same as ph0
Ncp11 bandn1 ph1 bandn1s vdd pmos_lvt nfin=12 l=100n  $ same as ph0
Ncn12 bandb2 ph1 bandb2s vss nmos_lvt nfin=24 l=100n  $ same as ph0
Ncp12 bandn2 ph1 bandn2s vdd pmos_lvt nfin=24 l=100n  $ same as ph0

Ncn20 bandb0 ph2 bandb0s vss nmos_lvt nfin=6 l=100n  $ same as ph0
Ncp20 bandn0 ph2 bandn0s vdd pmos_lvt nfin=6 l=100n  $ same as ph0
Ncn21 bandb1 ph2 bandb1s vss nmos_lvt nfin=12 l=100n  $ same as ph0
Ncp21 bandn1 ph2 bandn1s vdd pmos_lvt nfin=12 l=100n  $ same as ph0
Ncn22 bandb2 ph2 bandb2s vss nmos_lvt nfin=24 l=100n  $ same as ph0
Ncp22 bandn2 ph2 bandn2s vdd pmos_lvt nfin=24 l=100n  $ same as ph0

Ncn30 bandb0 ph3 bandb0s vss nmos_lvt nfin=6 l=100n  $ same as ph0
Ncp30 bandn0 ph3 bandn0s vdd pmos_lvt nfin=6 l=100n  $ same as ph0
Ncn31 bandb1 ph3 bandb1s vss nmos_lvt nfin=12 l=100n  $ same as ph0
Ncp31 bandn1 ph3 bandn1s vdd pmos_lvt nfin=12 l=100n  $ same as ph0
Ncn32 bandb2 ph3 bandb2s vss nmos_lvt nfin=24 l=100n  $ same as ph0
Ncp32 bandn2 ph3 bandn2s vdd pmos_lvt nfin=24 l=100n  $ same as ph0

Ncn40 bandb0 ph4 bandb0s vss nmos_lvt nfin=6 l=100n  $ same as ph0
Ncp40 bandn0 ph4 bandn0s vdd pmos_lvt nfin=6 l=100n  $ same as ph0
Ncn41 bandb1 ph4 bandb1s vss nmos_lvt nfin=12 l=100n  $ same as ph0
Ncp41 bandn1 ph4 bandn1s vdd pmos_lvt nfin=12 l=100n  $ same as ph0
Ncn42 bandb2 ph4 bandb2s vss nmos_lvt nfin=24 l=100n  $ same as ph0
Ncp42 bandn2 ph4 bandn2s vdd pmos_lvt nfin=24 l=100n  $ same as ph0

Ncn50 bandb0 ph5 bandb0s vss nmos_lvt nfin=6 l=100n  $ same as ph0
Ncp50 bandn0 ph5 bandn0s vdd pmos_lvt nfin=6 l=100n  $ same as ph0
Ncn51 bandb1 ph5 bandb1s vss nmos_lvt nfin=12 l=100n  $ same as ph0
Ncp51 bandn1 ph5 bandn1s vdd pmos_lvt nfin=12 l=100n  $ same as ph0
Ncn52 bandb2 ph5 bandb2s vss nmos_lvt nfin=24 l=100n  $ same as ph0
Ncp52 bandn2 ph5 bandn2s vdd pmos_lvt nfin=24 l=100n  $ same as ph0

Ncn60 bandb0 ph6 bandb0s vss nmos_lvt nfin=6 l=100n  $ same as ph0
Ncp60 bandn0 ph6 bandn0s vdd pmos_lvt nfin=6 l=100n  $ same as ph0
Ncn61 bandb1 ph6 bandb1s vss nmos_lvt nfin=12 l=100n  $ same as ph0
Ncp61 bandn1 ph6 bandn1s vdd pmos_lvt nfin=12 l=100n  $ same as ph0
Ncn62 bandb2 ph6 bandb2s vss nmos_lvt nfin=24 l=100n  $ same as ph0
Ncp62 bandn2 ph6 bandn2s vdd pmos_lvt nfin=24 l=100n  $ same as ph0

Ncn70 bandb0 ph7 bandb0s vss nmos_lvt nfin=6 l=100n  $ same as ph0
Ncp70 bandn0 ph7 bandn0s vdd pmos_lvt nfin=6 l=100n  $ same as ph0
Ncn71 bandb1 ph7 bandb1s vss nmos_lvt nfin=12 l=100n  $ same as ph0
Ncp71 bandn1 ph7 bandn1s vdd pmos_lvt nfin=12 l=100n  $ same as ph0
Ncn72 bandb2 ph7 bandb2s vss nmos_lvt nfin=24 l=100n  $ same as ph0
Ncp72 bandn2 ph7 bandn2s vdd pmos_lvt nfin=24 l=100n  $ same as ph0

* start-up kick
Nen enn en vss vss nmos_lvt nfin=2 l=20n  $ small, drives one gate
Nenp enn en vdd vdd pmos_lvt nfin=2 l=20n  $ small, drives one gate
Nk0 ph0 enn vss vss nmos_lvt nfin=24 l=20n  $ pulls ph0 below the trip point against stage 4; 12 fins left the operating point unsolved at tt, -40 C
* off copies of the kick device keep every node equally loaded
Nk1 ph1 vss vss vss nmos_lvt nfin=24 l=20n  $ matches the kick device on ph0
Nk2 ph2 vss vss vss nmos_lvt nfin=24 l=20n  $ matches the kick device on ph0
Nk3 ph3 vss vss vss nmos_lvt nfin=24 l=20n  $ matches the kick device on ph0
Nk4 ph4 vss vss vss nmos_lvt nfin=24 l=20n  $ matches the kick device on ph0
Nk5 ph5 vss vss vss nmos_lvt nfin=24 l=20n  $ matches the kick device on ph0
Nk6 ph6 vss vss vss nmos_lvt nfin=24 l=20n  $ matches the kick device on ph0
Nk7 ph7 vss vss vss nmos_lvt nfin=24 l=20n  $ matches the kick device on ph0

* wire
cwb0 bandn0 vss {wire_cap}
cwb1 bandn1 vss {wire_cap}
cwb2 bandn2 vss {wire_cap}
cwbb0 bandb0 vss {wire_cap}
cwbb1 bandb1 vss {wire_cap}
cwbb2 bandb2 vss {wire_cap}
cwen enn vss {wire_cap}
cwss vsss vss {wire_cap}
cwds vdds vss {wire_cap}
cwbs0 bandb0s vss {wire_cap}
cwbs1 bandb1s vss {wire_cap}
cwbs2 bandb2s vss {wire_cap}
cwns0 bandn0s vss {wire_cap}
cwns1 bandn1s vss {wire_cap}
cwns2 bandn2s vss {wire_cap}
.ends
