.subckt sislok_cp vdd vss up dn vctrl
Nupswitch vctrl up vdd vdd pmos_lvt nfin=8 l=20n  $ switch
Ndnswitch vctrl dn vss vss nmos_lvt nfin=8 l=20n  $ switch
.ends
.subckt sislok_lf vdd vss vctrl vc1
rzero vctrl vc1 {5k*res_scale}
c1 vc1 vss {19p*cap_scale}
.ends
.subckt sislok_pfd vdd vss ref fb up dn
Nrefinp refb ref vdd vdd pmos_lvt nfin=2 l=20n
Nrefinn refb ref vss vss nmos_lvt
+ nfin=2 l=20n
Xinner refb up sislok_ref_stage
.ends
.subckt sislok_ref vdd vss en ibias_cp ibias_amp
Nmaster ibias_cp ibias_cp vdd vdd pmos_lvt nfin=10 l=200n
.ends
.subckt sislok_preset vdd vss vctrl vc1
Nmid vctrl vc1 vss vss nmos_lvt nfin=48 l=20n
.ends
