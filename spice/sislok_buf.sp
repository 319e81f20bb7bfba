* ring node to full-swing clock
.subckt sislok_buf vdd vss in inb out

* input inverters from vdd
Nin1 xa in vss vss nmos_lvt nfin=6 l=20n  $ nmos over pmos keeps the trip point below the ring's top; 6 fins for its offset
Nip1 xa in vdd vdd pmos_lvt nfin=3 l=40n  $ times the clock edge most; long for a lower offset per unit of ring load and a trip point nearer mid-swing
Nin2 xb inb vss vss nmos_lvt nfin=6 l=20n  $ matches the in side
Nip2 xb inb vdd vdd pmos_lvt nfin=3 l=40n  $ matches the in side

* latch restores the rail and averages both edges
Nln1 xa xb vss vss nmos_lvt nfin=1 l=20n  $ weaker than the input inverters so they can flip it
Nlp1 xa xb vdd vdd pmos_lvt nfin=1 l=20n  $ weaker than the input inverters so they can flip it
Nln2 xb xa vss vss nmos_lvt nfin=1 l=20n  $ mirror of the xa side
Nlp2 xb xa vdd vdd pmos_lvt nfin=1 l=20n  $ mirror of the xa side

* dummy of the first driver, so xa and xb see equal loads
Ndn1 xd xa vss vss nmos_lvt nfin=4 l=20n  $ same as Nd1n
Ndp1 xd xa vdd vdd pmos_lvt nfin=6 l=20n  $ same as Nd1p

* Gates on xd as on x1, so that no node carries wire alone. With xd on wire alone its
* sub-picosecond edges stopped the ring and phases benches with "timestep too small".
Nxn vss xd vss vss nmos_lvt nfin=11 l=20n  $ same as Nd2n
Nxp vdd xd vdd vdd pmos_lvt nfin=14 l=20n  $ same as Nd2p

* drivers into the sampler load
Nd1n x1 xb vss vss nmos_lvt nfin=4 l=20n  $ 4 fins halve its offset's share of the edge against 2; fanout of about two from xb
Nd1p x1 xb vdd vdd pmos_lvt nfin=6 l=20n  $ pmos wider to even the edges
Nd2n out x1 vss vss nmos_lvt nfin=11 l=20n  $ fanout of about three into the sampler gates; 11 fins centre the duty cycle over the corners
Nd2p out x1 vdd vdd pmos_lvt nfin=14 l=20n  $ pmos wider to even the edges

cxa xa vss {wire_cap}
cxb xb vss {wire_cap}
cx1 x1 vss {wire_cap}
cxd xd vss {wire_cap}
.ends
