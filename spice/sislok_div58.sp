* counter dividing div2 by 5 + nsel, retimed on the ring clock
.subckt sislok_div58 vdd vss div2 clk nsel1 nsel0 div_out

* the count runs up to 7 and reloads 3 - nsel, so every state leads into the cycle

* state bit 0, tspc flip-flop
Nf0p1 a0 d0 vdd vdd pmos_lvt nfin=1 l=20n  $ minimum size, the count clock is at most 2 ghz
Nf0p2 s01 div2 a0 vdd pmos_lvt nfin=1 l=20n  $ minimum size
Nf0n1 s01 d0 vss vss nmos_lvt nfin=1 l=20n  $ minimum size
Nf0p3 s02 div2 vdd vdd pmos_lvt nfin=1 l=20n  $ minimum size
Nf0n2 s02 s01 b0 vss nmos_lvt nfin=1 l=20n  $ minimum size
Nf0n3 b0 div2 vss vss nmos_lvt nfin=1 l=20n  $ minimum size
Nf0p4 nq0 s02 vdd vdd pmos_lvt nfin=1 l=20n  $ minimum size
Nf0n4 nq0 div2 c0 vss nmos_lvt nfin=1 l=20n  $ minimum size
Nf0n5 c0 s02 vss vss nmos_lvt nfin=1 l=20n  $ minimum size
Nq0n q0 nq0 vss vss nmos_lvt nfin=1 l=20n  $ minimum size, drives the next-state gates
Nq0p q0 nq0 vdd vdd pmos_lvt nfin=1 l=20n  $ minimum size

* state bit 1, tspc flip-flop
Nf1p1 a1 d1 vdd vdd pmos_lvt nfin=1 l=20n  $ minimum size, the count clock is at most 2 ghz
Nf1p2 s11 div2 a1 vdd pmos_lvt nfin=1 l=20n  $ minimum size
Nf1n1 s11 d1 vss vss nmos_lvt nfin=1 l=20n  $ minimum size
Nf1p3 s12 div2 vdd vdd pmos_lvt nfin=1 l=20n  $ minimum size
Nf1n2 s12 s11 b1 vss nmos_lvt nfin=1 l=20n  $ minimum size
Nf1n3 b1 div2 vss vss nmos_lvt nfin=1 l=20n  $ minimum size
Nf1p4 nq1 s12 vdd vdd pmos_lvt nfin=1 l=20n  $ minimum size
Nf1n4 nq1 div2 c1 vss nmos_lvt nfin=1 l=20n  $ minimum size
Nf1n5 c1 s12 vss vss nmos_lvt nfin=1 l=20n  $ minimum size
Nq1n q1 nq1 vss vss nmos_lvt nfin=1 l=20n  $ minimum size, drives the next-state gates
Nq1p q1 nq1 vdd vdd pmos_lvt nfin=1 l=20n  $ minimum size

* state bit 2, tspc flip-flop
Nf2p1 a2 d2 vdd vdd pmos_lvt nfin=1 l=20n  $ minimum size, the count clock is at most 2 ghz
Nf2p2 s21 div2 a2 vdd pmos_lvt nfin=1 l=20n  $ minimum size
Nf2n1 s21 d2 vss vss nmos_lvt nfin=1 l=20n  $ minimum size
Nf2p3 s22 div2 vdd vdd pmos_lvt nfin=1 l=20n  $ minimum size
Nf2n2 s22 s21 b2 vss nmos_lvt nfin=1 l=20n  $ minimum size
Nf2n3 b2 div2 vss vss nmos_lvt nfin=1 l=20n  $ minimum size
Nf2p4 nq2 s22 vdd vdd pmos_lvt nfin=1 l=20n  $ minimum size
Nf2n4 nq2 div2 c2 vss nmos_lvt nfin=1 l=20n  $ minimum size
Nf2n5 c2 s22 vss vss nmos_lvt nfin=1 l=20n  $ minimum size
Nq2n q2 nq2 vss vss nmos_lvt nfin=1 l=20n  $ minimum size, drives the next-state gates
Nq2p q2 nq2 vdd vdd pmos_lvt nfin=1 l=20n  $ minimum size

* next bit 0, reload value from nsel0
Ng0n1 d0 q0 x00 vss nmos_lvt nfin=1 l=20n  $ minimum size, settles well within a count cycle
Ng0n2 x00 nq1 vss vss nmos_lvt nfin=1 l=20n  $ minimum size
Ng0n3 x00 nq2 vss vss nmos_lvt nfin=1 l=20n  $ minimum size
Ng0n4 x00 nsel0 vss vss nmos_lvt nfin=1 l=20n  $ minimum size
Ng0p1 d0 q0 vdd vdd pmos_lvt nfin=1 l=20n  $ minimum size
Ng0p2 d0 nq1 y00 vdd pmos_lvt nfin=1 l=20n  $ minimum size
Ng0p3 y00 nq2 y01 vdd pmos_lvt nfin=1 l=20n  $ minimum size
Ng0p4 y01 nsel0 vdd vdd pmos_lvt nfin=1 l=20n  $ minimum size

* next bit 1, reload value from nsel1
Ng1n1 d1 nq0 x10 vss nmos_lvt nfin=1 l=20n  $ minimum size, settles well within a count cycle
Ng1n2 x10 nq1 vss vss nmos_lvt nfin=1 l=20n  $ minimum size
Ng1n3 d1 q0 x11 vss nmos_lvt nfin=1 l=20n  $ minimum size
Ng1n4 x11 q1 x12 vss nmos_lvt nfin=1 l=20n  $ minimum size
Ng1n5 x12 nq2 vss vss nmos_lvt nfin=1 l=20n  $ minimum size
Ng1n6 x12 nsel1 vss vss nmos_lvt nfin=1 l=20n  $ minimum size
Ng1p1 y10 nq0 vdd vdd pmos_lvt nfin=1 l=20n  $ minimum size
Ng1p2 y10 nq1 vdd vdd pmos_lvt nfin=1 l=20n  $ minimum size
Ng1p3 d1 q0 y10 vdd pmos_lvt nfin=1 l=20n  $ minimum size
Ng1p4 d1 q1 y10 vdd pmos_lvt nfin=1 l=20n  $ minimum size
Ng1p5 y11 nq2 y10 vdd pmos_lvt nfin=1 l=20n  $ minimum size
Ng1p6 d1 nsel1 y11 vdd pmos_lvt nfin=1 l=20n  $ minimum size

* next bit 2, cleared on reload
Ng2n1 d2 q2 x20 vss nmos_lvt nfin=1 l=20n  $ minimum size, settles well within a count cycle
Ng2n2 x20 q1 x21 vss nmos_lvt nfin=1 l=20n  $ minimum size
Ng2n3 x21 q0 vss vss nmos_lvt nfin=1 l=20n  $ minimum size
Ng2n4 d2 nq2 x22 vss nmos_lvt nfin=1 l=20n  $ minimum size
Ng2n5 x22 nq0 vss vss nmos_lvt nfin=1 l=20n  $ minimum size
Ng2n6 x22 nq1 vss vss nmos_lvt nfin=1 l=20n  $ minimum size
Ng2p1 y20 q2 vdd vdd pmos_lvt nfin=1 l=20n  $ minimum size
Ng2p2 y20 q1 vdd vdd pmos_lvt nfin=1 l=20n  $ minimum size
Ng2p3 y20 q0 vdd vdd pmos_lvt nfin=1 l=20n  $ minimum size
Ng2p4 d2 nq2 y20 vdd pmos_lvt nfin=1 l=20n  $ minimum size
Ng2p5 y21 nq0 y20 vdd pmos_lvt nfin=1 l=20n  $ minimum size
Ng2p6 d2 nq1 y21 vdd pmos_lvt nfin=1 l=20n  $ minimum size

* retime bit 2 on the ring clock
* a tspc output can dip just after a div2 edge, but that edge follows a rising clk edge,
* while the master is closed, so the dip never reaches div_out
Nckn clkb clk vss vss nmos_lvt nfin=1 l=20n  $ clock complement for the c2mos flip-flop
Nckp clkb clk vdd vdd pmos_lvt nfin=2 l=20n  $ pmos wider to even the edges
* master, open while clk is low
Nmp1 ma nq2 vdd vdd pmos_lvt nfin=2 l=20n  $ 2 fins in the series pair for 4 ghz
Nmp2 m clk ma vdd pmos_lvt nfin=2 l=20n  $ 2 fins in the series pair for 4 ghz
Nmn2 m clkb mb vss nmos_lvt nfin=2 l=20n  $ 2 fins in the series pair for 4 ghz
Nmn1 mb nq2 vss vss nmos_lvt nfin=2 l=20n  $ 2 fins in the series pair for 4 ghz
* slave, open while clk is high
Nsp1 sa m vdd vdd pmos_lvt nfin=2 l=20n  $ 2 fins in the series pair for 4 ghz
Nsp2 sl clkb sa vdd pmos_lvt nfin=2 l=20n  $ 2 fins in the series pair for 4 ghz
Nsn2 sl clk sb vss nmos_lvt nfin=2 l=20n  $ clk directly on the falling edge of sl, which sets the loop delay
Nsn1 sb m vss vss nmos_lvt nfin=2 l=20n  $ 2 fins in the series pair for 4 ghz
* output driver into the detector
Non div_out sl vss vss nmos_lvt nfin=2 l=20n  $ drives the detector input gates
Nop div_out sl vdd vdd pmos_lvt nfin=3 l=20n  $ pmos wider to even the edges

ca0 a0 vss {wire_cap}
cs01 s01 vss {wire_cap}
cs02 s02 vss {wire_cap}
cb0 b0 vss {wire_cap}
cnq0 nq0 vss {wire_cap}
cc0 c0 vss {wire_cap}
cq0 q0 vss {wire_cap}
cd0 d0 vss {wire_cap}
ca1 a1 vss {wire_cap}
cs11 s11 vss {wire_cap}
cs12 s12 vss {wire_cap}
cb1 b1 vss {wire_cap}
cnq1 nq1 vss {wire_cap}
cc1 c1 vss {wire_cap}
cq1 q1 vss {wire_cap}
cd1 d1 vss {wire_cap}
ca2 a2 vss {wire_cap}
cs21 s21 vss {wire_cap}
cs22 s22 vss {wire_cap}
cb2 b2 vss {wire_cap}
cnq2 nq2 vss {wire_cap}
cc2 c2 vss {wire_cap}
cq2 q2 vss {wire_cap}
cd2 d2 vss {wire_cap}
cx00 x00 vss {wire_cap}
cy00 y00 vss {wire_cap}
cy01 y01 vss {wire_cap}
cx10 x10 vss {wire_cap}
cx11 x11 vss {wire_cap}
cx12 x12 vss {wire_cap}
cy10 y10 vss {wire_cap}
cy11 y11 vss {wire_cap}
cx20 x20 vss {wire_cap}
cx21 x21 vss {wire_cap}
cx22 x22 vss {wire_cap}
cy20 y20 vss {wire_cap}
cy21 y21 vss {wire_cap}
cclkb clkb vss {wire_cap}
cma ma vss {wire_cap}
cm m vss {wire_cap}
cmb mb vss {wire_cap}
csa sa vss {wire_cap}
csl sl vss {wire_cap}
csb sb vss {wire_cap}
.ends
