* four-stage pseudo-differential ring with band bank
.subckt sislok_ring vdd vss vring en band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

* stage 1
* 4x min length for flicker, sets the top band
Nn0 ph5 ph0 vss vss nmos_lvt nfin=12 l=80n
* pmos_lvt drives about as nmos_lvt
Np0 ph5 ph0 vring vring pmos_lvt nfin=12 l=80n
* mirror of the ph0 side
Nn4 ph1 ph4 vss vss nmos_lvt nfin=12 l=80n
* mirror of the ph0 side
Np4 ph1 ph4 vring vring pmos_lvt nfin=12 l=80n

* stage 2
* same as stage 1
Nn5 ph2 ph5 vss vss nmos_lvt nfin=12 l=80n
* same as stage 1
Np5 ph2 ph5 vring vring pmos_lvt nfin=12 l=80n
* same as stage 1
Nn1 ph6 ph1 vss vss nmos_lvt nfin=12 l=80n
* same as stage 1
Np1 ph6 ph1 vring vring pmos_lvt nfin=12 l=80n

* stage 3
* same as stage 1
Nn2 ph7 ph2 vss vss nmos_lvt nfin=12 l=80n
* same as stage 1
Np2 ph7 ph2 vring vring pmos_lvt nfin=12 l=80n
* same as stage 1
Nn6 ph3 ph6 vss vss nmos_lvt nfin=12 l=80n
* same as stage 1
Np6 ph3 ph6 vring vring pmos_lvt nfin=12 l=80n

* stage 4, crossed back to stage 1
* same as stage 1
Nn3 ph0 ph3 vss vss nmos_lvt nfin=12 l=80n
* same as stage 1
Np3 ph0 ph3 vring vring pmos_lvt nfin=12 l=80n
* same as stage 1
Nn7 ph4 ph7 vss vss nmos_lvt nfin=12 l=80n
* same as stage 1
Np7 ph4 ph7 vring vring pmos_lvt nfin=12 l=80n

* cross-coupled latches
* half the stage so the stage flips it
Nl0a ph4 ph0 vss vss nmos_lvt nfin=6 l=80n
* half the stage so the stage flips it
Npl0a ph4 ph0 vring vring pmos_lvt nfin=6 l=80n
* same as the first latch
Nl0b ph0 ph4 vss vss nmos_lvt nfin=6 l=80n
* same as the first latch
Npl0b ph0 ph4 vring vring pmos_lvt nfin=6 l=80n
* same as the first latch
Nl1a ph5 ph1 vss vss nmos_lvt nfin=6 l=80n
* same as the first latch
Npl1a ph5 ph1 vring vring pmos_lvt nfin=6 l=80n
* same as the first latch
Nl1b ph1 ph5 vss vss nmos_lvt nfin=6 l=80n
* same as the first latch
Npl1b ph1 ph5 vring vring pmos_lvt nfin=6 l=80n
* same as the first latch
Nl2a ph6 ph2 vss vss nmos_lvt nfin=6 l=80n
* same as the first latch
Npl2a ph6 ph2 vring vring pmos_lvt nfin=6 l=80n
* same as the first latch
Nl2b ph2 ph6 vss vss nmos_lvt nfin=6 l=80n
* same as the first latch
Npl2b ph2 ph6 vring vring pmos_lvt nfin=6 l=80n
* same as the first latch
Nl3a ph7 ph3 vss vss nmos_lvt nfin=6 l=80n
* same as the first latch
Npl3a ph7 ph3 vring vring pmos_lvt nfin=6 l=80n
* same as the first latch
Nl3b ph3 ph7 vss vss nmos_lvt nfin=6 l=80n
* same as the first latch
Npl3b ph3 ph7 vring vring pmos_lvt nfin=6 l=80n

* band bits inverted, a switch is on while its bit is low
* small, drives only switch gates
Nbi0 bandn0 band0 vss vss nmos_lvt nfin=2 l=20n
* small, drives only switch gates
Nbip0 bandn0 band0 vdd vdd pmos_lvt nfin=2 l=20n
* small, drives only switch gates
Nbi1 bandn1 band1 vss vss nmos_lvt nfin=2 l=20n
* small, drives only switch gates
Nbip1 bandn1 band1 vdd vdd pmos_lvt nfin=2 l=20n
* small, drives only switch gates
Nbi2 bandn2 band2 vss vss nmos_lvt nfin=2 l=20n
* small, drives only switch gates
Nbip2 bandn2 band2 vdd vdd pmos_lvt nfin=2 l=20n

* band bank, binary weighted
Cb00 ph0 s00 {0.8f*cap_scale}
* 4 fins per unit cap, ron well under the cap's impedance
Ns00 s00 bandn0 vss vss nmos_lvt nfin=4 l=20n
Cb01 ph0 s01 {1.6f*cap_scale}
* scaled with its cap
Ns01 s01 bandn1 vss vss nmos_lvt nfin=8 l=20n
Cb02 ph0 s02 {3.2f*cap_scale}
* scaled with its cap
Ns02 s02 bandn2 vss vss nmos_lvt nfin=16 l=20n

Cb10 ph1 s10 {0.8f*cap_scale}
* same as ph0
Ns10 s10 bandn0 vss vss nmos_lvt nfin=4 l=20n
Cb11 ph1 s11 {1.6f*cap_scale}
* same as ph0
Ns11 s11 bandn1 vss vss nmos_lvt nfin=8 l=20n
Cb12 ph1 s12 {3.2f*cap_scale}
* same as ph0
Ns12 s12 bandn2 vss vss nmos_lvt nfin=16 l=20n

Cb20 ph2 s20 {0.8f*cap_scale}
* same as ph0
Ns20 s20 bandn0 vss vss nmos_lvt nfin=4 l=20n
Cb21 ph2 s21 {1.6f*cap_scale}
* same as ph0
Ns21 s21 bandn1 vss vss nmos_lvt nfin=8 l=20n
Cb22 ph2 s22 {3.2f*cap_scale}
* same as ph0
Ns22 s22 bandn2 vss vss nmos_lvt nfin=16 l=20n

Cb30 ph3 s30 {0.8f*cap_scale}
* same as ph0
Ns30 s30 bandn0 vss vss nmos_lvt nfin=4 l=20n
Cb31 ph3 s31 {1.6f*cap_scale}
* same as ph0
Ns31 s31 bandn1 vss vss nmos_lvt nfin=8 l=20n
Cb32 ph3 s32 {3.2f*cap_scale}
* same as ph0
Ns32 s32 bandn2 vss vss nmos_lvt nfin=16 l=20n

Cb40 ph4 s40 {0.8f*cap_scale}
* same as ph0
Ns40 s40 bandn0 vss vss nmos_lvt nfin=4 l=20n
Cb41 ph4 s41 {1.6f*cap_scale}
* same as ph0
Ns41 s41 bandn1 vss vss nmos_lvt nfin=8 l=20n
Cb42 ph4 s42 {3.2f*cap_scale}
* same as ph0
Ns42 s42 bandn2 vss vss nmos_lvt nfin=16 l=20n

Cb50 ph5 s50 {0.8f*cap_scale}
* same as ph0
Ns50 s50 bandn0 vss vss nmos_lvt nfin=4 l=20n
Cb51 ph5 s51 {1.6f*cap_scale}
* same as ph0
Ns51 s51 bandn1 vss vss nmos_lvt nfin=8 l=20n
Cb52 ph5 s52 {3.2f*cap_scale}
* same as ph0
Ns52 s52 bandn2 vss vss nmos_lvt nfin=16 l=20n

Cb60 ph6 s60 {0.8f*cap_scale}
* same as ph0
Ns60 s60 bandn0 vss vss nmos_lvt nfin=4 l=20n
Cb61 ph6 s61 {1.6f*cap_scale}
* same as ph0
Ns61 s61 bandn1 vss vss nmos_lvt nfin=8 l=20n
Cb62 ph6 s62 {3.2f*cap_scale}
* same as ph0
Ns62 s62 bandn2 vss vss nmos_lvt nfin=16 l=20n

Cb70 ph7 s70 {0.8f*cap_scale}
* same as ph0
Ns70 s70 bandn0 vss vss nmos_lvt nfin=4 l=20n
Cb71 ph7 s71 {1.6f*cap_scale}
* same as ph0
Ns71 s71 bandn1 vss vss nmos_lvt nfin=8 l=20n
Cb72 ph7 s72 {3.2f*cap_scale}
* same as ph0
Ns72 s72 bandn2 vss vss nmos_lvt nfin=16 l=20n

* start-up kick
* small, drives one gate
Nen enn en vss vss nmos_lvt nfin=2 l=20n
* small, drives one gate
Nenp enn en vdd vdd pmos_lvt nfin=2 l=20n
* strong enough to pull ph0 below the trip point against stage 4
Nk0 ph0 enn vss vss nmos_lvt nfin=8 l=20n
* off copies of the kick device keep every node equally loaded
* matches the kick device on ph0
Nk1 ph1 vss vss vss nmos_lvt nfin=8 l=20n
* matches the kick device on ph0
Nk2 ph2 vss vss vss nmos_lvt nfin=8 l=20n
* matches the kick device on ph0
Nk3 ph3 vss vss vss nmos_lvt nfin=8 l=20n
* matches the kick device on ph0
Nk4 ph4 vss vss vss nmos_lvt nfin=8 l=20n
* matches the kick device on ph0
Nk5 ph5 vss vss vss nmos_lvt nfin=8 l=20n
* matches the kick device on ph0
Nk6 ph6 vss vss vss nmos_lvt nfin=8 l=20n
* matches the kick device on ph0
Nk7 ph7 vss vss vss nmos_lvt nfin=8 l=20n

* wire
cwb0 bandn0 vss {wire_cap}
cwb1 bandn1 vss {wire_cap}
cwb2 bandn2 vss {wire_cap}
cwen enn vss {wire_cap}
cws00 s00 vss {wire_cap}
cws01 s01 vss {wire_cap}
cws02 s02 vss {wire_cap}
cws10 s10 vss {wire_cap}
cws11 s11 vss {wire_cap}
cws12 s12 vss {wire_cap}
cws20 s20 vss {wire_cap}
cws21 s21 vss {wire_cap}
cws22 s22 vss {wire_cap}
cws30 s30 vss {wire_cap}
cws31 s31 vss {wire_cap}
cws32 s32 vss {wire_cap}
cws40 s40 vss {wire_cap}
cws41 s41 vss {wire_cap}
cws42 s42 vss {wire_cap}
cws50 s50 vss {wire_cap}
cws51 s51 vss {wire_cap}
cws52 s52 vss {wire_cap}
cws60 s60 vss {wire_cap}
cws61 s61 vss {wire_cap}
cws62 s62 vss {wire_cap}
cws70 s70 vss {wire_cap}
cws71 s71 vss {wire_cap}
cws72 s72 vss {wire_cap}
.ends
