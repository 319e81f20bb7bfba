.subckt pump_garbled vdd vss in out
Ngood out in vss vss nmos_lvt nfin=1 l=20n
Nbroken out in vdd vdd pmos_lvt l=20n
.ends
