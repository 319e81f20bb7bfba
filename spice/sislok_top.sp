.subckt sislok_top vdd vss ref_in clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 div_out div2
+ band2 band1 band0 code5 code4 code3 code2 code1 code0 nsel1 nsel0 pre_en sel1 sel0 cp_en en

* detector, pump and filter
Xpfd vdd vss ref_in div_out up upb dn dnb sislok_pfd
Xcp vdd vss up upb dn dnb code5 code4 code3 code2 code1 code0 ibias_cp cp_en vctrl sislok_cp
Xlf vdd vss vctrl vc1 sislok_lf
Xpreset vdd vss vctrl vc1 pre_en sel1 sel0 sislok_preset

* bias and ring supply
Xref vdd vss en ibias_cp ibias_amp sislok_ref
Xreg vdd vss vctrl ibias_amp en vring sislok_reg

* oscillator
Xring vdd vss vring en band2 band1 band0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sislok_ring

* phase buffers
Xbuf0 vdd vss ph0 ph4 clk0 sislok_buf
Xbuf1 vdd vss ph1 ph5 clk1 sislok_buf
Xbuf2 vdd vss ph2 ph6 clk2 sislok_buf
Xbuf3 vdd vss ph3 ph7 clk3 sislok_buf
Xbuf4 vdd vss ph4 ph0 clk4 sislok_buf
Xbuf5 vdd vss ph5 ph1 clk5 sislok_buf
Xbuf6 vdd vss ph6 ph2 clk6 sislok_buf
Xbuf7 vdd vss ph7 ph3 clk7 sislok_buf

* divider buffer on ph0, dummies keep the other ring nodes equally loaded
Xbufdiv vdd vss ph0 ph4 divclk sislok_buf
Xdummy1 vdd vss ph1 ph5 dummy1 sislok_buf
Xdummy2 vdd vss ph2 ph6 dummy2 sislok_buf
Xdummy3 vdd vss ph3 ph7 dummy3 sislok_buf

* Gates on each dummy output as on divclk, so that no buffer output carries wire alone.
* On wire alone their sub-picosecond edges stopped the loop bench's whole deck at ff.
Ndummyn1 vss dummy1 vss vss nmos_lvt nfin=7 l=20n  $ as the benches' divider clock load
Ndummyp1 vdd dummy1 vdd vdd pmos_lvt nfin=7 l=20n  $ as the benches' divider clock load
Ndummyn2 vss dummy2 vss vss nmos_lvt nfin=7 l=20n  $ same as dummy1
Ndummyp2 vdd dummy2 vdd vdd pmos_lvt nfin=7 l=20n  $ same as dummy1
Ndummyn3 vss dummy3 vss vss nmos_lvt nfin=7 l=20n  $ same as dummy1
Ndummyp3 vdd dummy3 vdd vdd pmos_lvt nfin=7 l=20n  $ same as dummy1

* dividers
Xdiv2 vdd vss divclk div2 sislok_div2
Xdiv58 vdd vss div2 divclk nsel1 nsel0 div_out sislok_div58

* wiring between blocks
cup up vss {wire_cap}
cupb upb vss {wire_cap}
cdn dn vss {wire_cap}
cdnb dnb vss {wire_cap}
cibcp ibias_cp vss {wire_cap}
cibamp ibias_amp vss {wire_cap}
cvring vring vss {wire_cap}
cph0 ph0 vss {wire_cap}
cph1 ph1 vss {wire_cap}
cph2 ph2 vss {wire_cap}
cph3 ph3 vss {wire_cap}
cph4 ph4 vss {wire_cap}
cph5 ph5 vss {wire_cap}
cph6 ph6 vss {wire_cap}
cph7 ph7 vss {wire_cap}
cdivclk divclk vss {wire_cap}
cdummy1 dummy1 vss {wire_cap}
cdummy2 dummy2 vss {wire_cap}
cdummy3 dummy3 vss {wire_cap}
.ends
