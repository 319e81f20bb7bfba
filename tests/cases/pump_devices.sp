.subckt pump_cases vdd vss in out bias
* plain lines, upper and lower case
Nplain out in vss vss nmos_lvt nfin=1 l=20n
nlower out in vdd vdd pmos_lvt nfin=4 l=40n
NUPPER bias bias vss vss NMOS_LVT NFIN=2 L=200N

* continuation lines
Nsplit out in mid vss nmos_lvt
+ nfin=3
* comment between the parts
+ l=20n
Ncommented mid bias vss vss nmos_lvt nfin=8 l=20n $ sink
rload out vdd 10k
cload out vss 1f
.ends
