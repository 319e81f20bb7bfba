.subckt sislok_lf vdd vss vctrl vc1
* zero resistor, integrating and ripple capacitors
rzero vctrl vc1 {5k*res_scale}
c1 vc1 vss {19p*cap_scale}
c2 vctrl vss {0.5p*cap_scale}
.ends
