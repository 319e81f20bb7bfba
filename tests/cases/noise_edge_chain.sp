* a nand of a and b, a pass gate and an inverter, for the edge trace
.subckt chain vdd vss a b out
Npa x a vdd vdd pmos_lvt nfin=1 l=20n  $ nand pull-up
Npb x b vdd vdd pmos_lvt nfin=1 l=20n  $ nand pull-up
Nna x a mid vss nmos_lvt nfin=1 l=20n  $ upper device of the stack
Nnb mid b vss vss nmos_lvt nfin=1 l=20n  $ lower device of the stack
Npass x vdd y vss nmos_lvt nfin=1 l=20n  $ pass gate, always on
Nside vss x vss vss nmos_lvt nfin=1 l=20n  $ gate load on x, so that x is no stack net
Np1 out y vdd vdd pmos_lvt nfin=1 l=20n  $ output inverter
Nn1 out y vss vss nmos_lvt nfin=1 l=20n  $ output inverter
cy y vss 1f
.ends
