* clock driver of the benches, two inverters so a source edge reaches a block with a real slope
.subckt bench_driver in out vdd vss
Np1 mid in vdd vdd pmos_lvt nfin=2 l=20n
Nn1 mid in vss vss nmos_lvt nfin=2 l=20n
Np2 out mid vdd vdd pmos_lvt nfin=4 l=20n
Nn2 out mid vss vss nmos_lvt nfin=4 l=20n
cmid mid vss {wire_cap}
.ends
