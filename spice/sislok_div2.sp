* tspc divide-by-2 on the divider clock
.subckt sislok_div2 vdd vss clk div2

* precharge stage, input from the fed-back output
Np1 a q vdd vdd pmos_lvt nfin=2 l=20n  $ 2 fins in the series pair for 4 ghz
Np2 s1 clk a vdd pmos_lvt nfin=2 l=20n  $ 2 fins in the series pair for 4 ghz
Nn1 s1 q vss vss nmos_lvt nfin=1 l=20n  $ single device, half the series pair

* evaluate stage
Np3 s2 clk vdd vdd pmos_lvt nfin=1 l=20n  $ single device precharges s2
Nn2 s2 s1 b vss nmos_lvt nfin=2 l=20n  $ 2 fins in the series pair for 4 ghz
Nn3 b clk vss vss nmos_lvt nfin=2 l=20n  $ 2 fins in the series pair for 4 ghz

* output stage, q is the complement of the sampled q
Np4 q s2 vdd vdd pmos_lvt nfin=2 l=20n  $ strong pull-up keeps the rising edge fast
Nn4 q clk c vss nmos_lvt nfin=2 l=20n  $ 2 fins in the series pair for 4 ghz
Nn5 c s2 vss vss nmos_lvt nfin=2 l=20n  $ 2 fins in the series pair for 4 ghz

* output driver for the counter clocks
Nn6 div2 q vss vss nmos_lvt nfin=2 l=20n  $ drives three flip-flop clock inputs and the logic
Np6 div2 q vdd vdd pmos_lvt nfin=3 l=20n  $ pmos wider to even the edges

ca a vss {wire_cap}
cs1 s1 vss {wire_cap}
cs2 s2 vss {wire_cap}
cb b vss {wire_cap}
cq q vss {wire_cap}
cc c vss {wire_cap}
.ends
