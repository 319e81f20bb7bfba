* four lane sampler inputs merged into one device of each kind, plus their wire
.subckt sislok_sampler_load in vdd vss
* four inputs of one 4-fin nmos_lvt each
Nn vss in vss vss nmos_lvt nfin=16 l=20n
* four inputs of two 2-fin pmos_lvt each
Np vdd in vdd vdd pmos_lvt nfin=16 l=20n
cwire in vss {sampler_wire}
.ends
