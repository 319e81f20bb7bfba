* four-stage pseudo-differential ring with band bank
.subckt sislok_ring vdd vss vring en band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

* stage 1
Nn0 ph5 ph0 vss vss nmos_lvt nfin=12 l=80n  $ 4x min length for flicker, sets the top band
Np0 ph5 ph0 vring vring pmos_lvt nfin=12 l=80n  $ pmos_lvt drives about as nmos_lvt
Nn4 ph1 ph4 vss vss nmos_lvt nfin=12 l=80n  $ mirror of the ph0 side
Np4 ph1 ph4 vring vring pmos_lvt nfin=12 l=80n  $ mirror of the ph0 side

* stage 2
Nn5 ph2 ph5 vss vss nmos_lvt nfin=12 l=80n  $ same as stage 1
Np5 ph2 ph5 vring vring pmos_lvt nfin=12 l=80n  $ same as stage 1
Nn1 ph6 ph1 vss vss nmos_lvt nfin=12 l=80n  $ same as stage 1
Np1 ph6 ph1 vring vring pmos_lvt nfin=12 l=80n  $ same as stage 1

* stage 3
Nn2 ph7 ph2 vss vss nmos_lvt nfin=12 l=80n  $ same as stage 1
Np2 ph7 ph2 vring vring pmos_lvt nfin=12 l=80n  $ same as stage 1
Nn6 ph3 ph6 vss vss nmos_lvt nfin=12 l=80n  $ same as stage 1
Np6 ph3 ph6 vring vring pmos_lvt nfin=12 l=80n  $ same as stage 1

* stage 4, crossed back to stage 1
Nn3 ph0 ph3 vss vss nmos_lvt nfin=12 l=80n  $ same as stage 1
Np3 ph0 ph3 vring vring pmos_lvt nfin=12 l=80n  $ same as stage 1
Nn7 ph4 ph7 vss vss nmos_lvt nfin=12 l=80n  $ same as stage 1
Np7 ph4 ph7 vring vring pmos_lvt nfin=12 l=80n  $ same as stage 1

* cross-coupled latches
Nl0a ph4 ph0 vss vss nmos_lvt nfin=6 l=80n  $ half the stage so the stage flips it
Npl0a ph4 ph0 vring vring pmos_lvt nfin=6 l=80n  $ half the stage so the stage flips it
Nl0b ph0 ph4 vss vss nmos_lvt nfin=6 l=80n  $ same as the first latch
Npl0b ph0 ph4 vring vring pmos_lvt nfin=6 l=80n  $ same as the first latch
Nl1a ph5 ph1 vss vss nmos_lvt nfin=6 l=80n  $ same as the first latch
Npl1a ph5 ph1 vring vring pmos_lvt nfin=6 l=80n  $ same as the first latch
Nl1b ph1 ph5 vss vss nmos_lvt nfin=6 l=80n  $ same as the first latch
Npl1b ph1 ph5 vring vring pmos_lvt nfin=6 l=80n  $ same as the first latch
Nl2a ph6 ph2 vss vss nmos_lvt nfin=6 l=80n  $ same as the first latch
Npl2a ph6 ph2 vring vring pmos_lvt nfin=6 l=80n  $ same as the first latch
Nl2b ph2 ph6 vss vss nmos_lvt nfin=6 l=80n  $ same as the first latch
Npl2b ph2 ph6 vring vring pmos_lvt nfin=6 l=80n  $ same as the first latch
Nl3a ph7 ph3 vss vss nmos_lvt nfin=6 l=80n  $ same as the first latch
Npl3a ph7 ph3 vring vring pmos_lvt nfin=6 l=80n  $ same as the first latch
Nl3b ph3 ph7 vss vss nmos_lvt nfin=6 l=80n  $ same as the first latch
Npl3b ph3 ph7 vring vring pmos_lvt nfin=6 l=80n  $ same as the first latch

* band bits inverted, a switch is on while its bit is low
Nbi0 bandn0 band0 vss vss nmos_lvt nfin=2 l=20n  $ small, drives only switch gates
Nbip0 bandn0 band0 vdd vdd pmos_lvt nfin=2 l=20n  $ small, drives only switch gates
Nbi1 bandn1 band1 vss vss nmos_lvt nfin=2 l=20n  $ small, drives only switch gates
Nbip1 bandn1 band1 vdd vdd pmos_lvt nfin=2 l=20n  $ small, drives only switch gates
Nbi2 bandn2 band2 vss vss nmos_lvt nfin=2 l=20n  $ small, drives only switch gates
Nbip2 bandn2 band2 vdd vdd pmos_lvt nfin=2 l=20n  $ small, drives only switch gates

* band bank, binary weighted
Cb00 ph0 s00 {0.8f*cap_scale}
Ns00 s00 bandn0 vss vss nmos_lvt nfin=4 l=20n  $ 4 fins per unit cap, ron well under the cap's impedance
Cb01 ph0 s01 {1.6f*cap_scale}
Ns01 s01 bandn1 vss vss nmos_lvt nfin=8 l=20n  $ scaled with its cap
Cb02 ph0 s02 {3.2f*cap_scale}
Ns02 s02 bandn2 vss vss nmos_lvt nfin=16 l=20n  $ scaled with its cap

Cb10 ph1 s10 {0.8f*cap_scale}
Ns10 s10 bandn0 vss vss nmos_lvt nfin=4 l=20n  $ same as ph0
Cb11 ph1 s11 {1.6f*cap_scale}
Ns11 s11 bandn1 vss vss nmos_lvt nfin=8 l=20n  $ same as ph0
Cb12 ph1 s12 {3.2f*cap_scale}
Ns12 s12 bandn2 vss vss nmos_lvt nfin=16 l=20n  $ same as ph0

Cb20 ph2 s20 {0.8f*cap_scale}
Ns20 s20 bandn0 vss vss nmos_lvt nfin=4 l=20n  $ same as ph0
Cb21 ph2 s21 {1.6f*cap_scale}
Ns21 s21 bandn1 vss vss nmos_lvt nfin=8 l=20n  $ same as ph0
Cb22 ph2 s22 {3.2f*cap_scale}
Ns22 s22 bandn2 vss vss nmos_lvt nfin=16 l=20n  $ same as ph0

Cb30 ph3 s30 {0.8f*cap_scale}
Ns30 s30 bandn0 vss vss nmos_lvt nfin=4 l=20n  $ same as ph0
Cb31 ph3 s31 {1.6f*cap_scale}
Ns31 s31 bandn1 vss vss nmos_lvt nfin=8 l=20n  $ same as ph0
Cb32 ph3 s32 {3.2f*cap_scale}
Ns32 s32 bandn2 vss vss nmos_lvt nfin=16 l=20n  $ same as ph0

Cb40 ph4 s40 {0.8f*cap_scale}
Ns40 s40 bandn0 vss vss nmos_lvt nfin=4 l=20n  $ same as ph0
Cb41 ph4 s41 {1.6f*cap_scale}
Ns41 s41 bandn1 vss vss nmos_lvt nfin=8 l=20n  $ same as ph0
Cb42 ph4 s42 {3.2f*cap_scale}
Ns42 s42 bandn2 vss vss nmos_lvt nfin=16 l=20n  $ same as ph0

Cb50 ph5 s50 {0.8f*cap_scale}
Ns50 s50 bandn0 vss vss nmos_lvt nfin=4 l=20n  $ same as ph0
Cb51 ph5 s51 {1.6f*cap_scale}
Ns51 s51 bandn1 vss vss nmos_lvt nfin=8 l=20n  $ same as ph0
Cb52 ph5 s52 {3.2f*cap_scale}
Ns52 s52 bandn2 vss vss nmos_lvt nfin=16 l=20n  $ same as ph0

Cb60 ph6 s60 {0.8f*cap_scale}
Ns60 s60 bandn0 vss vss nmos_lvt nfin=4 l=20n  $ same as ph0
Cb61 ph6 s61 {1.6f*cap_scale}
Ns61 s61 bandn1 vss vss nmos_lvt nfin=8 l=20n  $ same as ph0
Cb62 ph6 s62 {3.2f*cap_scale}
Ns62 s62 bandn2 vss vss nmos_lvt nfin=16 l=20n  $ same as ph0

Cb70 ph7 s70 {0.8f*cap_scale}
Ns70 s70 bandn0 vss vss nmos_lvt nfin=4 l=20n  $ same as ph0
Cb71 ph7 s71 {1.6f*cap_scale}
Ns71 s71 bandn1 vss vss nmos_lvt nfin=8 l=20n  $ same as ph0
Cb72 ph7 s72 {3.2f*cap_scale}
Ns72 s72 bandn2 vss vss nmos_lvt nfin=16 l=20n  $ same as ph0

* start-up kick
Nen enn en vss vss nmos_lvt nfin=2 l=20n  $ small, drives one gate
Nenp enn en vdd vdd pmos_lvt nfin=2 l=20n  $ small, drives one gate
Nk0 ph0 enn vss vss nmos_lvt nfin=8 l=20n  $ strong enough to pull ph0 below the trip point against stage 4
* off copies of the kick device keep every node equally loaded
Nk1 ph1 vss vss vss nmos_lvt nfin=8 l=20n  $ matches the kick device on ph0
Nk2 ph2 vss vss vss nmos_lvt nfin=8 l=20n  $ matches the kick device on ph0
Nk3 ph3 vss vss vss nmos_lvt nfin=8 l=20n  $ matches the kick device on ph0
Nk4 ph4 vss vss vss nmos_lvt nfin=8 l=20n  $ matches the kick device on ph0
Nk5 ph5 vss vss vss nmos_lvt nfin=8 l=20n  $ matches the kick device on ph0
Nk6 ph6 vss vss vss nmos_lvt nfin=8 l=20n  $ matches the kick device on ph0
Nk7 ph7 vss vss vss nmos_lvt nfin=8 l=20n  $ matches the kick device on ph0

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
