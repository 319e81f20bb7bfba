.subckt sislok_pfd vdd vss ref fb up upb dn dnb

* input inverters make both sides rising-edge triggered
Nrefinp refb ref vdd vdd pmos_lvt nfin=2 l=20n  $ logic only
Nrefinn refb ref vss vss nmos_lvt nfin=2 l=20n  $ logic only
Nfbinp fbb fb vdd vdd pmos_lvt nfin=2 l=20n  $ logic only
Nfbinn fbb fb vss vss nmos_lvt nfin=2 l=20n  $ logic only

* reference side
Nsetrefp0 setref refb vdd vdd pmos_lvt nfin=2 l=20n  $ logic only
Nsetrefp1 setref upint vdd vdd pmos_lvt nfin=2 l=20n  $ logic only
Nsetrefn0 setref refb setrefs0 vss nmos_lvt nfin=2 l=20n  $ logic only
Nsetrefn1 setrefs0 upint vss vss nmos_lvt nfin=2 l=20n  $ logic only
Nholdrefp0 holdref setref vdd vdd pmos_lvt nfin=2 l=20n  $ logic only
Nholdrefp1 holdref holdrefb vdd vdd pmos_lvt nfin=2 l=20n  $ logic only
Nholdrefn0 holdref setref holdrefs0 vss nmos_lvt nfin=2 l=20n  $ logic only
Nholdrefn1 holdrefs0 holdrefb vss vss nmos_lvt nfin=2 l=20n  $ logic only
Nholdrefbp0 holdrefb holdref vdd vdd pmos_lvt nfin=2 l=20n  $ logic only
Nholdrefbp1 holdrefb resetd vdd vdd pmos_lvt nfin=2 l=20n  $ logic only
Nholdrefbn0 holdrefb holdref holdrefbs0 vss nmos_lvt nfin=2 l=20n  $ logic only
Nholdrefbn1 holdrefbs0 resetd vss vss nmos_lvt nfin=2 l=20n  $ logic only
Nupintp0 upint setref vdd vdd pmos_lvt nfin=2 l=20n  $ logic only
Nupintp1 upint holdref vdd vdd pmos_lvt nfin=2 l=20n  $ logic only
Nupintp2 upint resetd vdd vdd pmos_lvt nfin=2 l=20n  $ logic only
Nupintn0 upint setref upints0 vss nmos_lvt nfin=2 l=20n  $ logic only
Nupintn1 upints0 holdref upints1 vss nmos_lvt nfin=2 l=20n  $ logic only
Nupintn2 upints1 resetd vss vss nmos_lvt nfin=2 l=20n  $ logic only

* feedback side
Nsetfbp0 setfb fbb vdd vdd pmos_lvt nfin=2 l=20n  $ logic only
Nsetfbp1 setfb dnint vdd vdd pmos_lvt nfin=2 l=20n  $ logic only
Nsetfbn0 setfb fbb setfbs0 vss nmos_lvt nfin=2 l=20n  $ logic only
Nsetfbn1 setfbs0 dnint vss vss nmos_lvt nfin=2 l=20n  $ logic only
Nholdfbp0 holdfb setfb vdd vdd pmos_lvt nfin=2 l=20n  $ logic only
Nholdfbp1 holdfb holdfbb vdd vdd pmos_lvt nfin=2 l=20n  $ logic only
Nholdfbn0 holdfb setfb holdfbs0 vss nmos_lvt nfin=2 l=20n  $ logic only
Nholdfbn1 holdfbs0 holdfbb vss vss nmos_lvt nfin=2 l=20n  $ logic only
Nholdfbbp0 holdfbb holdfb vdd vdd pmos_lvt nfin=2 l=20n  $ logic only
Nholdfbbp1 holdfbb resetd vdd vdd pmos_lvt nfin=2 l=20n  $ logic only
Nholdfbbn0 holdfbb holdfb holdfbbs0 vss nmos_lvt nfin=2 l=20n  $ logic only
Nholdfbbn1 holdfbbs0 resetd vss vss nmos_lvt nfin=2 l=20n  $ logic only
Ndnintp0 dnint setfb vdd vdd pmos_lvt nfin=2 l=20n  $ logic only
Ndnintp1 dnint holdfb vdd vdd pmos_lvt nfin=2 l=20n  $ logic only
Ndnintp2 dnint resetd vdd vdd pmos_lvt nfin=2 l=20n  $ logic only
Ndnintn0 dnint setfb dnints0 vss nmos_lvt nfin=2 l=20n  $ logic only
Ndnintn1 dnints0 holdfb dnints1 vss nmos_lvt nfin=2 l=20n  $ logic only
Ndnintn2 dnints1 resetd vss vss nmos_lvt nfin=2 l=20n  $ logic only

* reset and its delay
Nresetp0 reset holdref vdd vdd pmos_lvt nfin=2 l=20n  $ logic only
Nresetp1 reset setref vdd vdd pmos_lvt nfin=2 l=20n  $ logic only
Nresetp2 reset setfb vdd vdd pmos_lvt nfin=2 l=20n  $ logic only
Nresetp3 reset holdfb vdd vdd pmos_lvt nfin=2 l=20n  $ logic only
Nresetn0 reset holdref resets0 vss nmos_lvt nfin=2 l=20n  $ logic only
Nresetn1 resets0 setref resets1 vss nmos_lvt nfin=2 l=20n  $ logic only
Nresetn2 resets1 setfb resets2 vss nmos_lvt nfin=2 l=20n  $ logic only
Nresetn3 resets2 holdfb vss vss nmos_lvt nfin=2 l=20n  $ logic only
Ndelay1p delay1 reset vdd vdd pmos_lvt nfin=1 l=40n  $ 1 fin, slow on purpose against the dead zone
Ndelay1n delay1 reset vss vss nmos_lvt nfin=1 l=40n  $ 1 fin, slow on purpose against the dead zone
Ndelay2p delay2 delay1 vdd vdd pmos_lvt nfin=1 l=40n  $ 1 fin, slow on purpose against the dead zone
Ndelay2n delay2 delay1 vss vss nmos_lvt nfin=1 l=40n  $ 1 fin, slow on purpose against the dead zone
Ndelay3p delay3 delay2 vdd vdd pmos_lvt nfin=1 l=40n  $ 1 fin, slow on purpose against the dead zone
Ndelay3n delay3 delay2 vss vss nmos_lvt nfin=1 l=40n  $ 1 fin, slow on purpose against the dead zone
Ndelay4p resetd delay3 vdd vdd pmos_lvt nfin=1 l=40n  $ 1 fin, slow on purpose against the dead zone
Ndelay4n resetd delay3 vss vss nmos_lvt nfin=1 l=40n  $ 1 fin, slow on purpose against the dead zone

* up outputs, one inverter against a pass gate for equal delay
Nupbufp upmid upint vdd vdd pmos_lvt nfin=2 l=20n  $ logic only
Nupbufn upmid upint vss vss nmos_lvt nfin=2 l=20n  $ logic only
Nupap upnext upmid vdd vdd pmos_lvt nfin=2 l=20n  $ logic only
Nupan upnext upmid vss vss nmos_lvt nfin=2 l=20n  $ logic only
Nupdrivep up upnext vdd vdd pmos_lvt nfin=4 l=20n  $ drives the dummy gates
Nupdriven up upnext vss vss nmos_lvt nfin=4 l=20n  $ drives the dummy gates
Nuppassn upmid vdd upbpass vss nmos_lvt nfin=2 l=20n  $ matches an inverter delay
Nuppassp upmid vss upbpass vdd pmos_lvt nfin=2 l=20n  $ matches an inverter delay
Nupbdrivep upb upbpass vdd vdd pmos_lvt nfin=4 l=20n  $ drives the switch gates
Nupbdriven upb upbpass vss vss nmos_lvt nfin=4 l=20n  $ drives the switch gates

* down outputs, mirror of the up side
Ndnbufp dnmid dnint vdd vdd pmos_lvt nfin=2 l=20n  $ logic only
Ndnbufn dnmid dnint vss vss nmos_lvt nfin=2 l=20n  $ logic only
Ndnap dnnext dnmid vdd vdd pmos_lvt nfin=2 l=20n  $ logic only
Ndnan dnnext dnmid vss vss nmos_lvt nfin=2 l=20n  $ logic only
Ndndrivep dn dnnext vdd vdd pmos_lvt nfin=4 l=20n  $ drives the switch gates
Ndndriven dn dnnext vss vss nmos_lvt nfin=4 l=20n  $ drives the switch gates
Ndnpassn dnmid vdd dnbpass vss nmos_lvt nfin=2 l=20n  $ matches an inverter delay
Ndnpassp dnmid vss dnbpass vdd pmos_lvt nfin=2 l=20n  $ matches an inverter delay
Ndnbdrivep dnb dnbpass vdd vdd pmos_lvt nfin=4 l=20n  $ drives the dummy gates
Ndnbdriven dnb dnbpass vss vss nmos_lvt nfin=4 l=20n  $ drives the dummy gates

* wire loads
cdelay1 delay1 vss {wire_cap}
cdelay2 delay2 vss {wire_cap}
cdelay3 delay3 vss {wire_cap}
cdnbpass dnbpass vss {wire_cap}
cdnint dnint vss {wire_cap}
cdnints0 dnints0 vss {wire_cap}
cdnints1 dnints1 vss {wire_cap}
cdnmid dnmid vss {wire_cap}
cdnnext dnnext vss {wire_cap}
cfbb fbb vss {wire_cap}
choldfb holdfb vss {wire_cap}
choldfbb holdfbb vss {wire_cap}
choldfbbs0 holdfbbs0 vss {wire_cap}
choldfbs0 holdfbs0 vss {wire_cap}
choldref holdref vss {wire_cap}
choldrefb holdrefb vss {wire_cap}
choldrefbs0 holdrefbs0 vss {wire_cap}
choldrefs0 holdrefs0 vss {wire_cap}
crefb refb vss {wire_cap}
creset reset vss {wire_cap}
cresetd resetd vss {wire_cap}
cresets0 resets0 vss {wire_cap}
cresets1 resets1 vss {wire_cap}
cresets2 resets2 vss {wire_cap}
csetfb setfb vss {wire_cap}
csetfbs0 setfbs0 vss {wire_cap}
csetref setref vss {wire_cap}
csetrefs0 setrefs0 vss {wire_cap}
cupbpass upbpass vss {wire_cap}
cupint upint vss {wire_cap}
cupints0 upints0 vss {wire_cap}
cupints1 upints1 vss {wire_cap}
cupmid upmid vss {wire_cap}
cupnext upnext vss {wire_cap}
.ends
