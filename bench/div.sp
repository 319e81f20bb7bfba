sislok divider chain from its own phase buffer at 4 GHz
.option method=trap

.param vring=0.55
.param period=250p
.param sel1=1
.param sel0=1

* supplies ramped from zero, because the dynamic nodes have no dc solution
vsup vdd 0 pwl(0 0 100p {vdd})
vdiv vdiv 0 pwl(0 0 100p {vdd})
vring ring 0 pwl(0 0 100p {vring})

* ring-level drivers from vring
vpa pa 0 pulse(0 {vring} 100p 20p 20p {period/2-20p} {period})
vpb pb 0 pulse({vring} 0 100p 20p 20p {period/2-20p} {period})
Nan in pa 0 0 nmos_lvt nfin=4 l=20n
Nap in pa ring ring pmos_lvt nfin=4 l=20n
Nbn inb pb 0 0 nmos_lvt nfin=4 l=20n
Nbp inb pb ring ring pmos_lvt nfin=4 l=20n

xbuf vdd 0 in inb clk sislok_buf

vns1 nsel1 0 pwl(0 0 100p {vdd*sel1})
vns0 nsel0 0 pwl(0 0 100p {vdd*sel0})
xdiv2 vdiv 0 clk div2 sislok_div2
xdiv58 vdiv 0 div2 clk nsel1 nsel0 div_out sislok_div58

* detector as the load, reference held low
xpfd vdd 0 0 div_out up upb dn dnb sislok_pfd

.control
set bits1 = ( 0 0 1 1 )
set bits0 = ( 0 1 0 1 )
set index = 1
foreach n 10 12 14 16
  alterparam sel1 = $bits1[$index]
  alterparam sel0 = $bits0[$index]
  reset
  let tstop = 2.5n + 3*$n*250p
  tran 2p $&tstop uic

  let mid = v(vdd)[length(v(vdd)) - 1]/2
  meas tran td1 when v(div_out)=mid rise=1 from=2n
  meas tran td2 when v(div_out)=mid rise=2 from=2n
  meas tran td3 when v(div_out)=mid rise=3 from=2n
  meas tran tc1 when v(clk)=mid rise=1 from=td1
  meas tran tc9 when v(clk)=mid rise=9 from=td1
  let tstart = td3 - 240p
  meas tran tcl when v(clk)=mid rise=1 from=tstart
  meas tran i_avg avg i(vdiv) from=td1 to=td3

  let tclk = (tc9 - tc1)/8
  let ratio = (td3 - td1)/(2*tclk)
  let ratio_spread = abs((td3 - td2) - (td2 - td1))/tclk
  let delay_ps = (td3 - tcl)*1e12
  let i_vdd_ua = -i_avg*1e6
  echo "ratio_n$n = $&ratio"
  echo "ratio_spread_n$n = $&ratio_spread"
  echo "delay_ps_n$n = $&delay_ps"
  echo "i_vdd_ua_n$n = $&i_vdd_ua"
  if $n = 16
    echo "ratio = $&ratio"
    echo "delay_ps = $&delay_ps"
    echo "i_vdd_ua = $&i_vdd_ua"
  end
  destroy all
  let index = $index + 1
  set index = "$&index"
end
.endc
.end
